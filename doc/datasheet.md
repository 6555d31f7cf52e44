# Curlew-synth datasheet

Curlew-synth is an integer-N charge-pump PLL for IHP SG13G2 that makes the 7.68 to 8.0 GHz differential sampling clock of a time-interleaved converter from a 240 to 250 MHz reference, with N = 32. It runs on the kit's 1.2 V CMOS devices alone. Its first divider is a direct-injection injection-locked divide-by-2 (ILFD): a small NMOS across the divider's tank, its gate AC-coupled from the VCO and biased near threshold, so no CML latch loads the 8 GHz tank. A counter-based search sets the VCO and divider banks together with the control voltage held at mid-rail, a gain table trims the pump by band and reference range, and a standby state keeps the codes so that the clock returns within 1.5 us.

The IP comes as two parts that you join: the analog top curlew_analog (SPICE over xschem leaves, spice/curlew_analog.spice) and the control logic curlew_ctrl (synthesisable SystemVerilog, rtl/curlew_ctrl.sv), which runs on clk_ctrl, the reference halved inside the analog top. The ILFD core is the one drawn block. Every other block is a schematic, and no level above the two parts has been written.

## Block diagram

![Block diagram](block_diagram.png)

`.venv/bin/python benches/plot_block_diagram.py doc/block_diagram.png` draws the diagram. The reference passes a buffer and a release delay of fourteen kit buffers to the detector, so that after a standby the divider's first edge lands on the detector's copy of the edge that released it. The ILFD's bank follows the VCO's through a register map.

## Pins

The IP's pins:

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| vdd, vss | supply | | 1.14 to 1.26 V |
| ref | in | reference, 240 to 250 MHz | CMOS reference, into a kit inverter |
| clkp, clkn | out | VCO, 7.68 to 8.0 GHz | differential CML clock, at least 0.6 V ppd into 150 fF a side |
| en | in | asynchronous | starts the bias and, through the logic, the cold start; low turns everything off and clears the calibration |
| standby | in | asynchronous | high stops the VCO, ILFD and output buffer and keeps the codes; low starts the relock |
| rst_n | in | asynchronous | resets the logic and its registers, low active |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | clk_ctrl | register port, written on clk_ctrl |
| reg_rdata[7:0] | out | reg_addr, combinational | register read |
| lock | out | clk_ctrl | the loop is locked |
| cal_fail | out | clk_ctrl | the search found no band |
| fb | out | reference | feedback clock, VCO / 32, for observation; loaded with 5 fF in every bench |
| vctrl | analog | | the loop filter's node, for observation only |

The nets that join curlew_analog and curlew_ctrl:

| Net | From | To | Meaning |
|---|---|---|---|
| clk_ctrl | analog | logic | reference / 2, the logic's clock |
| fb_half | analog | logic | feedback / 2, counted on both edges by the search and the slip monitor |
| phase_ok | analog (lock_det) | logic | the phase error is within about 1 ns |
| vctrl_hi, vctrl_lo | analog (vctrl_mon) | logic | vctrl above 0.692 vdd or below 0.323 vdd, the lock window's edges |
| band[3:0] (band3 to band0) | logic | analog | VCO bank code |
| div_band[1:0] | logic | analog | ILFD bank code, map(band) |
| icp_trim[2:0] (trim2 to trim0) | logic | analog | pump trim from the gain table |
| en_vco, en_div, en_cp, en_out | logic | analog | enables of the VCO, the ILFD and its buffer, the pump and the output buffer |
| div_rst | logic | analog | holds div16, fb_half and the PFD; released on the next rising reference edge |
| hold | logic | analog | holds vctrl at vmid = vdd / 2 |

## Registers

Writes take effect on the clk_ctrl edge that sees reg_we. Only rst_n resets the registers.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | control | 0 | write | 0 | 1 restarts the search (self-clearing) |
| 1 | status | 0 lock, 1 cal_fail, 2 cal_done, 3 edge, 7:4 state | read | state 0 | edge: a locked loop's vctrl has reached a window edge; state: IDLE 0 to WAKE 9 |
| 2 | band | 3:0 band, 5:4 div_band | read | 8, 2 | the codes held |
| 3 | icp_trim | 2:0 | read, write | 4 | the pump trim while the gain table is off |
| 4 to 7 | map | two bits a band, band 4k in bits 1:0 of register 4 + k | read, write | 0xFF, 0xAF, 0x5A, 0x01 | div_band of each band |
| 8 | cal_fail limit | 7:0 | read, write | 2 | counts of a 128-cycle window that an end band may miss by |
| 9 | standby limit | 7:0 | read, write | 100 | microseconds of standby after which hold closes |
| 10, 11 | last window count | 7:0, then 9:8 in register 11 | read | 0 | the last window's count; after a search, the neighbour's 256-cycle count |
| 12 | gain | 5:0 range k, 7 table off | read, write | 0 | you write the range of your reference, 240 + 0.15625 k to 240.15625 + 0.15625 k MHz, its lower edge included (250 MHz is in range 63); bit 6 reads 0 |
| 13 to 15 | | | read 0 | | |

The sequence, the search and the lock rules are in the curlew_ctrl note.

## Operating conditions

| Condition | Range |
|---|---|
| supply vdd | 1.14 to 1.26 V (1.20 V typical) |
| temperature | -40 to 125 C |
| reference | 240 to 250 MHz, CMOS levels; register 12 set to its 156.25 kHz range |
| output load | 150 fF on clkp and on clkn |
| divide ratio | 32, fixed |

Every figure below is judged at three corners: typ (tt, 1.20 V, 25 C), slow (ss, 1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). The model's rows are also judged at slow_cold (ss, 1.14 V, -40 C, passives wcs), fast_hot (ff, 1.14 V, 125 C, passives bcs) and fast_hot_high (ff, 1.26 V, 125 C, passives bcs).

## Results

Every figure in this section comes from one whole `.ci/run` on a clean clone of commit 1041975, unless a row says otherwise: SIGNOFF PASS for signoff/cross.toml and signoff/ilfd.toml, and every row of signoff/curlew.toml met, that configuration failing only on its pending row for model_agreement, which the run met and which was then removed. A second whole run on a clean clone of commit 1ec16c5 gave SIGNOFF PASS for all three configurations and every figure of the first to the last digit. Transistors means the blocks' schematics with the ILFD core's extracted layout (Magic's extraction, parallel fingers merged) in place of its schematic wherever the bench holds the core. Model means the edge-by-edge loop model, fitted in the same bench at that corner on those transistors. RTL means curlew_ctrl under Icarus. The jitter rows are estimates from `.noise` and the impulse sensitivity function, not a noise simulation.

Rows of the specification's limits (signoff/curlew.limits.toml), and the project's own lock_temperature_span:

| Row | Limit | typ | slow | fast | Status | Bench and run |
|---|---|---|---|---|---|---|
| vco_cover_low (GHz) | at most 7.68 | 7.089 | 6.844 | 7.347 | met | vco (benches/vco.sp, rows by benches/vco_post.py) |
| vco_cover_high (GHz) | at least 8.0 | 8.363 | 8.138 | 8.586 | met | vco |
| vco_band_overlap (%) | at least 30 | 75.1 | 49.7 | 98.8 | met | vco |
| divider_margin (%), after extraction | at least 1.5 | 7.00 | 4.25 | 8.00 (top of the search) | met | vcodiv (benches/vcodiv.py), extracted core, at each kept band's settled swing |
| ilfd_range (%), the drawn core alone | at least 10 | 18.18 | 10.53 | 25.24 | met | ilfd (benches/ilfd_range.py, signoff/ilfd.toml), extracted core, worst of the four codes at the VCO's smallest settled swing |
| stress (V) | at most 1.6 | 1.502 | 1.386 | 1.594 | met | vcodiv, all 16 bands from a full-tail start |
| lock_typ, lock: wander (ps) | at most 10 | 4.31 | 3.30 | 3.75 | met | loop (benches/loop.py --two-run): settling run, behavioural clock path tuned by the fit |
| lock_8g0 (ppm) | at most 100 | 55.5 | 39.4 | 50.9 | met | loop: settling run |
| power (mW) | at most 35 at typ | 13.31 |  |  | met | loop: transistor step run |
| output_swing (V ppd, worst cycle) | at least 0.6 | 0.919 | 0.717 | 1.013 | met | loop: transistor step run |
| model_agreement (%) | at most 20 | 19.9 | 19.6 | 19.7 | met, with little margin | loop: transistor step run against the model fitted in the same script |
| ref_spur (dBc) | at most -40 | -63.7 | -62.1 | -68.0 | met | pump (benches/pump.py) |
| ref_spur_mismatch (dBc), 10 samples at typ | at most -40 | -61.8 worst |  |  | met | pump |
| static_phase_error (ps), stretch | under 25 | 5.6 | 9.5 | 0.5 | met | pump |
| standby_exit (rad) | at most 0.5 | 0.315 | 0.296 | 0.426 | met | standby (benches/standby_exit.py), four releases a quarter div_clk period apart |
| cold_lock (us) | at most 12 | 8.94 | 9.12 | 8.67 | met | model (benches/model_bench.py): the logic around the loop model, with the gain table |
| relock (us) | at most 1.5 | 0.84 | 1.31 | 0.70 | met | model |
| bandwidth (MHz), narrowest to widest | 3 to 5 | 3.42 to 4.27 | 3.46 to 4.44 | 3.69 to 4.76 | met | model, with the gain table, at every range's edges and both sides of every band switch |
| peaking (dB) | at most 1.5 | 1.17 | 1.00 | 1.32 | met | model |
| jitter (ps rms, 10 kHz to 100 MHz), an estimate | at most 1.5 | 0.441 | 0.579 | 0.331 | met | noise (benches/noise.py): .noise and the impulse sensitivity function, shaped by the fitted loop |
| jitter_stretch (ps rms), an estimate | at most 1.2 | 0.441 | 0.579 | 0.331 | met | noise |
| logic_bench, logic_reset | no failed check, no unknown output | 0 of 188, 0 |  |  | met | logic (tb/logic.py) |
| flow_setup, flow_hold (ns): worst slack at the slow and fast corners | at least 0 | 0.196 setup (slow), 0.121 hold (fast) |  |  | met | flow (flow/flow.py): the kit's OpenROAD flow, 5% derate, routed layout |
| flow_routed (violations) | 0 | 0 |  |  | met | flow |
| lock_temperature_span (C), the project's own row | at least 50 | 165.0 | 59.0 | 165.0 | met | drift (benches/drift.py): drift over 50 C, extrapolated linearly |

The loop rows come from the specification's two-run form, since the whole transistor loop takes 28 to 105 minutes a corner on the machine of this run. The settling run closes curlew_analog with a behavioural clock path tuned by the fit, from the fit's preset and a 0.5 rad reference phase error, for 140 reference cycles, and is judged over the last 20. The step run is the whole transistor loop started in lock and stepped by 0.5 rad; it counts 1440 VCO cycles in 45 reference cycles at every corner and gives power, swing and the agreement. Both runs set the pump's trim from the logic's gain table on the band kept at 250 MHz (code 2 at typ and fast, 3 at slow).

Rows at the crossings (signoff/curlew_cross.limits.toml, signoff/cross.toml, the model bench):

| Row | Limit | slow_cold | fast_hot | fast_hot_high | Status |
|---|---|---|---|---|---|
| bandwidth_cross (MHz) | 3 to 5 | 3.32 to 4.25 | 3.25 to 4.10 | 3.45 to 4.43 | met |
| peaking_cross (dB) | at most 1.5 | 1.00 | 1.42 | 1.41 | met |
| cold_lock_cross (us) | at most 12 | 9.30 | 8.73 | 8.90 | met |
| relock_cross (us) | at most 1.5 | 1.20 | 0.76 | 0.80 | met |

Rows of the drawn ILFD core (signoff/curlew_ilfd.limits.toml, signoff/ilfd.toml):

| Row | Limit | typ | slow | fast | Status | Source |
|---|---|---|---|---|---|---|
| ilfd_range (%), worst of the four bank codes at the VCO's smallest swing | at least 10 | 18.18 | 10.53 | 25.24 | met | extracted layout, with its coil model, bias and buffer |
| drc | no violation | no violation | | | met | layout |
| lvs | match | 36 devices and 11 ports match | | | met | layout against the schematic |

The project's own row lock_temperature_span, the temperature a locked loop holds either way with vctrl inside the pump's matched range, is under Temperature span below.

## Tuning curves

![VCO tuning](vco_tuning.png)

`make vco-plot` runs the vco bench at every corner and draws doc/vco_tuning.png with benches/plot_vco.py. The picture comes from `make vco-plot` on commit c39a2c6, transistors with the ILFD core's extracted layout, which gave the vco rows above to the last digit. Each band is measured at vctrl 0.3 and 0.9 V, over the whole clock path with its real loads.

| Figure | typ | slow | fast |
|---|---|---|---|
| band step, mean (MHz) | 75.1 | 77.6 | 71.9 |
| tuning span of a band from 0.3 to 0.9 V, mean (MHz) | 144.3 | 126.8 | 157.8 |
| Kvco in band 8 about vmid (MHz/V) | 309 | 290 | 317 |
| ngspice's elapsed time here (s) | 345 | 352 | 334 |

## Lock transient

![Lock transient](lock_transient.png)

benches/plot_loop.py draws doc/lock_transient.png from a loop run's folder (`.venv/bin/python benches/plot_loop.py RUN_FOLDER LABEL doc/lock_transient.png`). The picture is the whole transistor loop at typ, `make lock CORNER=typ` on commit 2046b68, transistors with the ILFD core's extracted layout. From the 318 ps of the 0.5 rad error the offset falls to 23.5 ps by 200 ns, and the filter zero's slow tail then takes it to 9.6 ps at 400 ns and +4.5 ps on average over the last 20 cycles. The run gave the same figures as the typ column below, in 1722 s of CPU on this machine.

The whole transistor loop, `make lock CORNER=...` (bench loop_whole of benches/loop.toml), has been run by hand at every corner on the extracted ILFD core: typ and slow on commit 59296d3, fast on commit 1e87271. It starts from the band and vctrl that short VCO probes find, settles a 0.5 rad error over 140 reference cycles and is judged over the last 20. Those runs predate three changes: the pump's sinks widened to 2u/2u, the pump trim taken from the gain table (the runs held code 4), and lock_det's one-shot delays. The whole loop was started again at every corner on commit 3b839f9 and stopped after 12 minutes to give the machine to CI; at typ it then ran on commit a44c865, which has all three changes: 2.46 ps of wander, +32.4 ppm, 13.36 mW, 0.918 V ppd, +5.0 ps of static offset, 640 VCO cycles in the last 20 feedback cycles, 1910 CPU seconds here. None of these runs has the loop filter's R1 at 12 kOhm with C1 at 27.5 pF or the gain table by 156.25 kHz range, so the present design has no whole-loop record (whole_loop_record on signoff/pending). The two-run form's figures of the CI run of commit a44c865, the design of the typ run, stand beside it.

| Figure | typ, whole loop | typ, two-run | slow, whole loop | slow, two-run | fast, whole loop | fast, two-run |
|---|---|---|---|---|---|---|
| wander over the last 20 cycles (ps) | 2.12 | 4.63 | 3.87 | 3.82 | 0.08 | 3.82 |
| frequency error (ppm) | +28.1 | 63.5 | +50.6 | 49.0 | -0.7 | 54.0 |
| power (mW) | 13.36 | 13.35 | 10.74 | 10.75 | 16.21 | 16.18 |
| output swing, worst cycle (V ppd) | 0.918 | 0.919 | 0.717 | 0.717 | 1.012 | 1.012 |
| static offset, feedback minus reference at the PFD (ps) | +4.5 | -18.3 | +10.8 | -25.6 | +1.5 | -9.2 |
| CPU on this machine (s) | 1847 (wall) | 1436, whole bench | 1707 (wall) | 1225, whole bench | 1927 (wall) | 1435, whole bench |

The whole loop's CPU figures are the bench's wall time (its `cpu_s` counted wall time until commit 4b0fff3); in the single-threaded run of 2046b68 the two agreed within 0.1%.

## Phase noise and jitter

![Phase noise by source](phase_noise.png)

Every figure in this section is an estimate: ngspice's devices are silent in a transient run and it has no periodic noise analysis, so the noise bench (benches/noise.py, doc/notes/noise.md) takes the VCO's impulse sensitivity function from 28 small charge kicks in one transient, the VCO's device noise from `.noise` at 8 bias points of its cycle, the pump, bias and filter from `.noise` at the lock point, and the reference path and dividers from a stage count of one kit inverter's edge jitter. It shapes each source by the fitted loop's closed-loop transfer at that corner and integrates from 10 kHz to 100 MHz. The reference source is taken as -150 dBc/Hz flat at 250 MHz, the architecture's assumption.

From the noise bench in the CI run of commit 1041975, transistors with the extracted ILFD core, at the band kept at 250 MHz and the vctrl for 8.0 GHz; the loop holds icp_trim 4 in this bench and leaves out the varactor branch:

| Source | typ (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| pump (cp) | 0.404 | 0.533 | 0.298 |
| varactor bias (a bound) | 0.109 | 0.137 | 0.085 |
| reference source, -150 dBc/Hz taken | 0.078 | 0.073 | 0.079 |
| VCO devices | 0.059 | 0.074 | 0.046 |
| bias_cgm | 0.048 | 0.065 | 0.036 |
| loop filter | 0.059 | 0.074 | 0.046 |
| reference path edges (stage count) | 0.053 | 0.087 | 0.034 |
| divider edges (stage count) | 0.038 | 0.062 | 0.025 |
| total | 0.441 | 0.579 | 0.331 |
| L(f) at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | -100.2, -104.4, -113.1 | -98.0, -101.8, -111.0 | -102.5, -106.9, -115.8 |
| pump's share (%) | 83.8 | 84.9 | 81.1 |

The pump's flicker noise in band sets most of it. `.venv/bin/python benches/plot_noise.py RUN_FOLDER LABEL doc/phase_noise.png` draws the picture from a noise run's folder; the picture is from the noise bench at typ on commit 8828042 (0.451 ps), before the pump's sinks were widened and before the loop filter's R1 went to 12 kOhm with C1 at 27.5 pF, and its shape is the same. The estimate leaves out what doc/notes/noise.md lists: the amplitude control's loop is open in the held `.noise`, the varactor bias is a bound, and the edges are stage counts.

## Layout

![ILFD core layout](ilfd_core_layout.png)

`make layout-plot` draws doc/ilfd_core_layout.png from the GDS that layout/ilfd_core.py writes (`make layout`). The ILFD core is placed from the kit's PCells and wired by explicit coordinates; its coil stays a pi model outside and joins at outp, outn and ct on the lower edge. Magic's extraction, merged by layout/merge_parallel.py, stands in for the schematic in every bench.

## Power by block

Power in lock at typ, each block's supply current read through its own 0 V source and averaged over whole reference cycles after settling. `make power-blocks` runs benches/power_blocks.py (bench power_blocks of benches/loop.toml): the loop bench's fit finds its lock point (band and preset vctrl), a release run sets zero phase error at the first comparison, and the whole transistor loop, the ILFD core from its extracted layout, runs from there; the bench checks that the blocks add up to the supply's own power and to the loop bench's 13.35 mW.

From `make power-blocks` on commit d2abe96 (typ, band 12, preset vctrl 0.6214 V from the fit, averaged over the 8 reference cycles from 37.9 to 69.9 ns after 4 cycles of settling), transistors with the ILFD core's extracted layout. The run took 336 s of CPU on this machine (the fit 100 s), about 100 s on the budget's machine.

| Block | Instances | Power (mW) | Architecture budget (mW) |
|---|---|---|---|
| vco_core | the VCO with its bank, varactors and amplitude control | 3.783 | 4.2 |
| cml_buf | the output buffer into 150 fF a side | 6.116 | 4.8 |
| ilfd_core | the ILFD core, extracted | 1.279 | 2.4 |
| ilfd_buf | the ILFD's buffer to CMOS levels | 0.700 | 1.2 |
| div16 | four TSPC halving stages | 0.289 | 2.5, the dividers together |
| halving stages | clk_ctrl's and fb_half's TSPC stages and their buffers | 0.028 | in the line above |
| pfd | the detector | 0.150 | 0.9, with the pump and monitors |
| cp | the pump | 0.468 | in the line above |
| lock_det | the lock detector | 0.114 | in the line above |
| vctrl_mon | the two comparators and their ladder | 0.033 | in the line above |
| loop_filter | the filter and its hold divider, parked in tracking | under 0.001 | |
| bias_cgm | the constant-gm bias and V/R reference | 0.311 | 0.4 |
| reference path | the reference's inverters, the release flop and the fourteen delay buffers with their loads | 0.082 | |
| feedback buffers | the detector's and the fb pin's buffers | 0.013 | |
| sum | | 13.365 | 16.4 without the logic |

The blocks add up to the run's own supply power, 13.365 mW, and lie 0.1% above the loop bench's 13.35 mW at typ in the CI run of 8dec35b; the two halves of the window read 13.369 and 13.362 mW. The output buffer is 1.3 mW over its first-cut budget and the dividers and the ILFD well under theirs, so the sum stays 3 mW under the budget and 21.6 mW under the specification's 35 mW. Slow and fast were not run. The table predates two changes: the pump's sinks widened to 2u/2u and lock_det's one-shot delays (150 transistors against 90), so lock_det's line is of its former cell. The loop bench's step run on commit a44c865 reads 13.35 mW in all at typ.

The logic is not simulated with the loop, so its power is not in the sum. The architecture budgets 1.0 mW for it.

## Area

| Part | Area | Run |
|---|---|---|
| ilfd_core, drawn | 6622.3 um2 (58.1 x 114.1 um) | lvs check of signoff/ilfd.toml, CI run of 1041975 |
| curlew_ctrl, placed and routed by the kit's OpenROAD flow | 40251 um2 of die, 2806 cells besides fill | flow bench, CI run of 1041975 (doc/notes/flow.md) |
| curlew_ctrl, synthesised to the kit's typical cells, unplaced | 29021 um2, 1863 cells | `make synth` on commit e7d338f (the curlew_ctrl note) |
| every other block | not drawn, so not measured | |

The specification asks for area as a report only. The loop filter's C1 of 27.5 pF takes eight MIM devices of 2285 um2.

## Standby and relock

In standby the VCO, the ILFD, its buffer and the output buffer stop; the bias, the pump (its currents steered to its dump node), clk_ctrl and the codes stay, and C1 keeps vctrl. On exit the logic raises the enables, releases div_rst 14 clk_ctrl cycles (112 ns at 250 MHz) later, and the first feedback edge lands within 0.5 rad of the detector's reference.

| Figure | typ | slow | fast | Source and run |
|---|---|---|---|---|
| first feedback edge after the exit, worst over the VCO's phase (rad) | 0.315 | 0.296 | 0.426 | transistors, standby bench, CI run of 1041975 |
| relock from standby with kept codes (us) | 0.84 | 1.31 | 0.70 | model with the RTL, CI run of 1041975 |
| enables to the release (ns) | 112 | 112 | 112 | RTL, 14 clk_ctrl cycles at 250 MHz |
| standby supply current, largest over bands 15, 10, 6 and 0 (uA) | 702.0 | 635.4 | 813.7 | transistors, standby_op bench (`make standby-op CORNER=...`) on commit 25d8db4 |
| standby power at the corner's supply (mW) | 0.842 | 0.724 | 1.025 | the same runs |

The same bench gave 542.0 uA at slow_cold and 901.0 uA at fast_hot. Every band converged with no node held by leakage alone. The leakage into vctrl, which droops the held control voltage, is at most 1.3 nA at the three corners and slow_cold, and -6.0 nA at fast_hot. Each run took 21 to 26 s of CPU here. At the slow-and-cold crossing the standby bench refuses its run: div16's first stage can give a runt when the release reaches it inside a capture window about 3 ps wide, so roughly one exit in a hundred may start with a first feedback edge one div_clk period off (crossings on signoff/pending, standby exit note). A standby longer than the standby limit (register 9, 100 us at reset) closes hold, and the exit then settles from vmid.

## Temperature span

A locked loop never changes band on its own. As the die warms or cools, vctrl moves to hold the lock point; the drift bench measures each kept band's drift over 50 C at its lock points and extrapolates linearly to the temperature at which vctrl meets the edge of the pump's matched range (vmid plus or minus 0.25 V).

| Figure | typ | slow | fast | Source and run |
|---|---|---|---|---|
| lock_temperature_span, least span either way (C), at least 50 | 165 | 59.0 | 165 | transistors, drift bench, CI run of 1041975 |

The whole -40 to 125 C holds from a calibration at typ or fast; from a calibration at slow a locked loop holds 59 C either way. Spans past 50 C are extrapolated, and the aim of the whole range from a calibration at any temperature stays on signoff/pending (lock_window).

## Open items

signoff/pending lists what is not met, each row with its best figure and its recorded attempts. In short:

| Item | Why it is open |
|---|---|
| lock_window | the whole -40 to 125 C from a calibration at any temperature holds at typ and fast, not at slow (59 C either way); three recorded attempts |
| crossings | at the slow-and-cold crossing the standby bench refuses its run on a runt of div16's first stage at one release (three recorded attempts at a synchronous release) |
| passives | the model's rows at the two passive crossings have no configuration yet; the gain table's trim by band assumes that the bank's capacitors and the varactors move together, and reads 2.21 MHz with 1.91 dB and 6.88 MHz there; they need the loop to measure its own gain |
| vco_core | the VCO core is not drawn yet, so its row vco_core_margin has no bench |
| whole_loop_record | the whole transistor loop has no run on the present design |
| ci_budget | the CI run scales to about 197 CPU minutes on the budget's machine by this machine's reading of the reference run, against 150; the previous reading of the same reference scaled a like run to about 100 |
| pump_mismatch_spe | over the ten mismatch samples at typ the zero-charge offset reaches 19.7 ps in this run, but 27.1 ps on another ordering of the same draws; about half of it comes from the detector's kit flip-flops; three recorded attempts |
| dump_buffer_offset | the pump's dump buffer sits up to 13.3 mV off vctrl at slow (16.1 mV at slow_passives_fast), costing at most 6.2 ps of static phase error; four recorded resizes |
| extraction_shorted_junction | tool: signoff's Magic extraction gives the ILFD core's dummy M8 on ct a junction of the node's whole Metal1 area; the project's merge gives it its drain-side junction on both sides |
