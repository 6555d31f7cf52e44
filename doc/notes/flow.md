# Flow

curlew_ctrl (rtl/curlew_ctrl.sv) goes through the kit's stock OpenROAD flow, OpenROAD-flow-scripts on platform ihp-sg13g2, from the RTL to a routed and filled layout. flow/flow.py runs it and judges the result; it is bench `flow` of signoff/curlew.toml (`python3 flow/flow.py`, no corners), which gives the rows flow_setup, flow_hold and flow_routed. You run it by hand with `make flow`; NUM_CORES sets the flow's threads (2 unless set). Every work folder of the flow (results, logs, reports, objects) lies under build/flow.

## Files

| File | What it holds |
|---|---|
| flow/config.mk | the flow's configuration (DESIGN_CONFIG) |
| flow/curlew_ctrl.sdc | clocks, derates, port budgets and the bounds of the asynchronous inputs and crossings |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid; global routing's layer adjustment |
| flow/flow.py | runs each stage, times the final database at each corner alone, checks its routing, prints the figures |
| flow/report.tcl | one corner's timing of 6_final.odb: extraction, check_setup, worst slacks, area and cells |
| flow/drc.tcl | a fresh routing check (drt::check_drc) of 6_final.odb, fill cells included |
| flow/tests/test_flow.py | the parsers' and worst-picking's known answers and refusals, on tests/cases/flow |

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, as `make synth` reads it |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; the kit's sg13g2_stdcell slow_1p08V_125C and fast_1p32V_m40C | the flow repairs both corners; the kit's Liberty (revision 0.1.4) is newer than the platform's copies (0.1.3), whose tables differ |
| TYP_LIB_FILES | the kit's typ_1p20V_25C | synthesis maps to the same revision |
| ABC_CLOCK_PERIOD_IN_PS | 7000 | clk_ctrl's period |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | a die of 323 um square, its core well over the 100 um that the power ring needs |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns, 0.10 ns | repair past zero, so that the routed wires keep a positive slack |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree's leaves and root too |
| MAKE_TRACKS | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, offset 0 | the platform's tracks miss the 0.48 um site and the 0.42 um row pitch |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | leaves the detailed router room; the platform's is 0.05 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| OR_SEED | 7 | the flow's only seed, fixed; two runs gave the same figures |
| NUM_CORES | from the environment, else 2 | the machine is shared |

The flow's `make lvs` fails as installed and is not run.

## Constraints

clk_ctrl is timed at 7.0 ns and fb_half at 6.0 ns, every delay is derated by 5% (`set_timing_derate -early 0.95`, `-late 1.05`, cells and nets, clock and data), and every input is driven by an sg13g2_buf_4, every output loads 10 fF.

| Clock or ports | Constraint | Why |
|---|---|---|
| clk_ctrl | 7.0 ns, uncertainty 0.15 ns setup and 0.05 ns hold | the reference halved: 8.0 ns at 250 MHz |
| fb_half | 6.0 ns, likewise; both edges | the feedback halved: 125 MHz in lock, some 135 MHz (7.4 ns) while the search runs band 15 at the fast corner (8.6 GHz at 0.9 V, the VCO note); its paths have 3.5 ns of slack, so the margin costs nothing |
| reg_addr, reg_wdata, reg_we | input delay 30% of clk_ctrl (2.1 ns), min 0 | the register port, written on clk_ctrl |
| reg_rdata | output delay 2.1 ns, min 0 | the combinational read |
| band, div_band, icp_trim, en_vco, en_div, en_cp, en_out, hold, lock, cal_fail | output delay 2.1 ns, min 0 | static controls into the analog blocks |
| div_rst | output delay 4.0 ns (half a period and 0.5 ns), min 0 | the release flop clears on the rising reference edge half a clk_ctrl period after the launch |
| en, standby, phase_ok, vctrl_hi, vctrl_lo, rst_n | `set_max_delay -ignore_clock_latency 7.0`, `set_false_path -hold` | asynchronous: each goes through two flops, or (rst_n) releases registers whose next state equals their reset value while en_s is low and fb_half is held |
| fb_half to clk_ctrl | `set_max_delay -ignore_clock_latency 6.0`, `set_false_path -hold` | the Gray counts: their bits skew by under one fb_half period, so a sample is at most one count off |

check_setup finds no unconstrained endpoint, unclocked register, loop or clock fault, and flow/flow.py fails if it does.

## How the bench judges

flow/flow.py clears build/flow, runs the stages synth, floorplan, place, cts, route and finish with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, and stops at the first that fails. It then opens 6_final.odb once for each corner, with that corner's Liberty alone, reads flow/curlew_ctrl.sdc, extracts the wires with the platform's RCX rules and reads the worst slacks (build/flow/timing_slow.txt, timing_fast.txt). The detailed router's last violation count and the last antenna check come from its log (5_2_route.log); drt::check_drc then checks 6_final.odb afresh, with the fill cells that were placed after routing (build/flow/final_drc.rpt).

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | worst slack at each corner; setup_tns_*, hold_tns_* the totals |
| setup_slack_ns, hold_slack_ns | the worst of the two corners |
| router_violations, final_drc_violations, antenna_violations | the router's last count, the fresh check's count, the nets that break the antenna rule |
| route_violations | the larger of the first two (they see the same wires) plus the antenna nets |
| cells, fill_cells, area_um2 | instances other than fill, fill cells, cell area |
| cpu_s, wall_s | the CPU of every child process, and the wall time |

A report, section or line that is missing or can't be parsed, a slack of INF, a router's log that does not complete, or a tool that fails ends the bench with exit 1 and no figures.

## Results

From the extracted routed layout of the flow (not the model or a schematic), at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, with the 5% derate:

| Figure | slow | fast | Worst |
|---|---|---|---|
| setup slack (ns) | 0.196 | 1.622 | 0.196 (flow_setup, at least 0) |
| hold slack (ns) | 0.366 | 0.121 | 0.121 (flow_hold, at least 0) |
| total negative slack (ns) | 0 | 0 | |
| router's violations, fresh check, antenna nets | | | 0, 0, 0: route_violations 0 (flow_routed, at most 0) |
| cells, fill cells, area | | | 2806, 14155, 40251 um2 |

Run: the flow bench in the whole CI run of commit 1041975, the gain table of 1024 trims as chosen on the chip's tank. It took 555 s of CPU and 372 s of wall time on two threads beside the other benches. The bench's `minutes` is 9.

`make flow` (`python3 flow/flow.py`, NUM_CORES=2) on commit 6b2330a, with the first table of 1024 trims, gave setup 0.159 ns at slow, hold 0.125 ns at fast, no violation, 2710 cells, 13830 fill cells and 39402 um2 (45% of the core). Its worst setup path was the register read, reg_addr[1] to reg_rdata[4] through its 2.1 ns budgets at each end, and its worst hold path rise_binary[7] into rise_gray[6] at fast, inside fb_half's count of rising edges. It took 598 s of CPU and 372 s of wall time here with the machine's load at about 9 on its 8 cores: synth 11 s, floorplan 7, place 23, cts 9, route 293 (detailed routing 253), finish 16, the bench's own timing and check 13 s.

Earlier runs, with the gain table of 128 trims, gave these figures:

| Run | setup, slow (ns) | hold, fast (ns) | route_violations | cells, fill cells, area | CPU, wall here |
|---|---|---|---|---|---|
| `make flow` on commit 21df72e | 0.159 | 0.120 | 0 | 2470, 12593, 37155 um2 (46% of the core) | 471 s, 322 s: synth 10 s, floorplan 7, place 17, cts 6, route 256 |
| `make flow` on commit 6d59426, fb_half at 7.0 ns | 0.159 | 0.120 | 0 | the same | 444 s, 294 s: synth 7 s, floorplan 6, place 16, cts 6, route 236 (detailed routing 214), finish 13, timing and check 10 |
| `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/curlew.toml flow --out build/runs/flow` on commit 56d857f | 0.1585 | 0.1199 | 0 | the same | 503 s, 336 s (route 272 s, on a busier machine) |
| the same on commit ba8d265 | 0.1585 | 0.1199 | 0 | the same | 475 s, 345 s |
| the whole CI run of commit a44c865 | 0.1585 | 0.1199 | 0 | | 456.6 s |

On commit 6d59426 fb_half's worst setup slack at slow went from 4.51 to 3.51 ns with its period, and an earlier run of its files gave the same figures. On that run's database the worst setup path was reg_addr[1] to reg_rdata[0], and the worst between registers 0.57 ns, into div_band[0] (a scratch query); without the derate the slow corner's setup slack read 0.277 ns and its hold slack 0.391 ns (a scratch copy of the constraints). The worst hold path then was reg_wdata[0] into cal_limit_q[0] at fast, through a delay cell (sg13g2_dlygate4sd3_1) that the flow's hold repair added.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| `make synth`'s netlist, timed at slow with these constraints and ideal clocks, read -0.86 ns | that netlist is mapped to typical cells without sizing; its worst path has two nets of high fanout (0.7 and 0.9 ns) | none needed: the flow's own synthesis and its repair after placement leave no setup violation |
| After global routing, repair_timing stopped at -0.071 ns against its 0.05 ns margin (RSZ-0062) | global routing's estimate of the wires is pessimistic | none: the extracted routed layout reads +0.159 ns at slow |
| `check_drc` is an invalid command in openroad | it is only drt::check_drc | flow/drc.tcl calls drt::check_drc; a database with three cells moved by 0.13 um gave three spacing violations, so the check is live |
| Tracks offset by half a pitch (0.24 um in x, 0.21 um in y) left 3039 violations after the first routing iteration, against 900 at offset 0, and routed slower | the cells' pins lie on the tracks at offset 0 | offset 0, as the technology's own layers; the run was stopped in its second iteration |
