# curlew_ctrl

curlew_ctrl is the PLL's control logic: synthesisable SystemVerilog (rtl/curlew_ctrl.sv) on clk_ctrl, the reference halved (8 ns at 250 MHz, 8.33 ns at 240 MHz). It starts the analog blocks, finds the VCO band by counting fb_half against clk_ctrl, hands the loop to the pump, judges lock, and runs standby. It follows the Curlew architecture, Logic and Standby, and answers findings 1 to 5 of the review of the first plan. Every output is a flip-flop on clk_ctrl with an asynchronous reset, except reg_rdata, which is a combinational read of reg_addr.

## Ports

| Port | Dir | Reset | Meaning |
|---|---|---|---|
| clk_ctrl | in | | reference / 2 |
| rst_n | in | | asynchronous reset, low active |
| en, standby | in | | requests, two flops each |
| fb_half | in | | feedback / 2; both edges counted in its own domain |
| phase_ok, vctrl_hi, vctrl_lo | in | | from lock_det and vctrl_mon, two flops each |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | | register port, written on clk_ctrl |
| reg_rdata[7:0] | out | | combinational read of reg_addr |
| band[3:0] | out | 8 | VCO bank code |
| div_band[1:0] | out | map(8) = 2 | ILFD bank code, always map(band) |
| icp_trim[2:0] | out | 4 | pump trim, from the gain table by the range in register 12 and the band, or from register 3 with the table off |
| en_vco, en_div, en_cp, en_out | out | 0 | analog enables |
| div_rst | out | 1 | holds div16, fb_half and the PFD; the release flop takes it on the next rising reference edge |
| hold | out | 1 | vctrl hold switch to vmid |
| lock, cal_fail | out | 0 | status |

## Sequence

You read the state in bits 7:4 of the status register. Lengths are clk_ctrl cycles; en and standby act two cycles after they change.

| State | Code | en_vco, en_div, en_out | en_cp | div_rst | hold | Length | Next |
|---|---|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | 1 | 1 | while en is low | BIAS |
| BIAS | 1 | 0 | 0 | 1 | 1 | 25 (200 ns) | START |
| START | 2 | 1 | 0 | 0 | 1 | 13 (0.1 us) | SETTLE, band 8 |
| SETTLE | 3 | 1 | 0 | 0 | 1 | 8 | COUNT |
| COUNT | 4 | 1 | 0 | 0 | 1 | 128, 256 for the LSB trial and its neighbour | SETTLE with the next trial, PUMP, or CAL_FAIL |
| CAL_FAIL | 5 | 1 | 0 | 0 | 1 | until en toggles or a restart | START |
| PUMP | 6 | 1 | 1 | 1 | kept | 12, or 1 after a standby with the pump on | TRACK: div_rst and hold fall on the same edge |
| TRACK | 7 | 1 | 1 | 0 | 0 | while tracking | START after 1 us unlocked with vctrl inside |
| STANDBY | 8 | 0 | kept | 1 | kept, 1 after the limit | while standby is high | WAKE, START, BIAS or CAL_FAIL |
| WAKE | 9 | 1 | kept | 1 | kept | 13 | PUMP |

en low sends every state to IDLE, clears cal_done and cal_fail and sets band 8. The registers written through the port (icp_trim, map, both limits) keep their values; only rst_n resets them.

### Search

Two free-running 10-bit Gray counters count fb_half's rising and falling edges in its own domain, reset only by rst_n. Each passes two flops into clk_ctrl and is turned back to binary; a window's count is the change of their sum, 256 over 128 cycles at lock. A stopped fb_half counts zero, so the search always ends.

| Step | band | Window | Decision |
|---|---|---|---|
| 1 to 3 | trial: the kept bits with the next bit set, from the MSB (8, then 4 or 12, then an even code) | 128 cycles, 256 counts at lock | count under 256 (VCO slow): keep the bit |
| 4 | the LSB trial t: the kept bits with bit 0 set | 256 cycles, 512 counts at lock | record its count; count under 512: the neighbour is t + 1 (15 stays 15), else t - 1 |
| 5 | the neighbour | 256 cycles | keep the band of the pair (t, neighbour) with the smaller weighted distance from 512; a tie keeps the lower code |

The weighted distance of a final count c is 3 (512 - c) below 512 and c - 512 at or above it. A count under 512 means the band locks above vmid, and at the cold corners the varactor's curve flattens there (at the slow-and-cold crossing band 12 tunes at 363 MHz/V just below vmid and at 92 MHz/V from vmid + 0.19 V to vmid + 0.25 V; the note on the model and agreement benches, Slow-and-cold crossing with the weighted search), so a band left slow by a given share of a step puts its lock point further from vmid, at a lower loop gain, than one left fast by the same share. The weight moves the choice between k and k + 1 from half a step to a quarter of a step above k. When hot the varactor's steep part lies above vmid instead, so there the weight keeps lock points of lower gain, and only a gain table chosen with this search answers for both (Failures met).

The LSB trial and its neighbour are counted over 256 cycles because one count of a 128-cycle window (31 MHz at the VCO) is 0.4 of a band step, and a count reads its floor or one more with the window's phase, so a 128-cycle count can't place the choice at a quarter step; over 256 cycles a count is 0.2 of a step. The LSB trial's own count serves both its binary decision and the final pair: its neighbour across the target is the other band of the bracketing pair, so the search counts three short windows and two long ones, one short window fewer than four binary steps followed by the pair.

The search takes 13 + 3 (8 + 128) + 2 (8 + 256) = 949 cycles from the enables to en_cp: 7.59 us at 250 MHz and 7.91 us at 240 MHz, 133 cycles (1.06 us at 250 MHz) more than five equal 128-cycle windows. cal_fail is set when the kept code is 15 with a final count below 512 - 2 limit, or 0 with one above 512 + 2 limit (the limit register is in counts of a 128-cycle window); hold stays on, the pump off and lock low. Otherwise cal_done is set and PUMP starts the tracking.

model/bands.py holds the only copy of the rule (`search_band`, `search_outcomes`, `WEIGHT_ABOVE`, `WEIGHT_BELOW`, `FINAL_COUNT_CYCLES`). The fit, the loop, drift and model benches read the kept bands from it, and the directed tests compare the bands that the logic counts, in order, with the bands that `search_band` reads.

### Lock

| Condition | Effect |
|---|---|
| phase_ok high and vctrl inside the window for 32 cycles running, slip difference under 2 | lock rises |
| phase_ok low in 4 of the last 8 cycles | lock falls |
| vctrl_hi or vctrl_lo while lock is high | lock and band kept; status bit 3 (edge) set |
| slip difference of 2 either way | lock falls and stays low until tracking starts again |
| lock low for 125 cycles (1 us) in TRACK, vctrl_hi | band + 1, div_band = map(band), timer restarted |
| the same with vctrl_lo | band - 1, likewise |
| the same with vctrl inside, or a step beyond 0 to 15 | search again from START |

A locked loop never changes band on its own. Once lock is high, vctrl_hi or vctrl_lo only sets status bit 3: the die has warmed or cooled since the search, and vctrl has reached a window edge while the phase still holds. Lock then falls only by phase_ok or the slip monitor, and only then, after 1 us unlocked, does the band step. Bit 3 stays set until the band changes: a band step, a search (START), or en falling clears it. The window and its sizing are in the lock window note.

The slip monitor takes its baseline 8 cycles after the release, once fb_half runs and its count has passed the synchronisers; from then on it adds each 64-cycle count less 128 to the running difference. Taking the baseline at the release itself would read the divider's start as a slip of 2 to 4 counts. The running difference is cleared when tracking starts and on each band step.

### Standby

Standby, in any state but IDLE, drops lock, raises div_rst and turns off en_vco, en_div and en_out. en_cp and hold keep their values: after lock the PFD held in reset dumps the pump's currents and C1 keeps vctrl. Codes, the map and cal_done are kept. After the standby limit (in microseconds, counted as 125 cycles) hold rises and vctrl goes to vmid.

| On exit, when | Next |
|---|---|
| cal_fail is set | CAL_FAIL, enables on |
| cal_done is set and status bit 3 clear | WAKE: enables on, 13 cycles, PUMP, release with hold low |
| the bias wait was done (cal_done clear, or bit 3 set) | START: the search again |
| otherwise | BIAS |

An exit with bit 3 set searches again, since its band had reached a window edge before standby and the die may have moved further while it slept. An exit whose band stopped fitting during standby, with bit 3 clear, wakes on the kept band; lock can't rise with vctrl outside the window, so 1 us later the band steps toward it (logic bench cases exit_after_edge and exit_moved_in_standby). A search always starts by clearing cal_done, so standby or en falling during a search leaves cal_done clear and the exit searches. The exit reaches the release 14 cycles (112 ns) after the enables rise. A pump that stayed on through standby has settled with its currents dumped, so PUMP then lasts one cycle; after a standby taken during the search the exit searches and the pump waits its 12 cycles as usual.

You restart the search by writing 1 to bit 0 of the control register. The restart acts in every state but IDLE, BIAS and STANDBY: it clears cal_done and cal_fail and starts the search from START.

## Registers

Writes take effect on the clk_ctrl edge that sees reg_we. A map write reaches div_band on the next cycle.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | control | 0: restart, self-clearing | write | 0 |
| 1 | status | 0: lock, 1: cal_fail, 2: cal_done, 3: edge, 7:4: state | read | state 0 |
| 2 | band | 3:0: band, 5:4: div_band | read | 8, 2 |
| 3 | icp_trim | 2:0 | read, write | 4 |
| 4 | map, bands 0 to 3 | two bits a band, band 0 in 1:0 | read, write | 0xFF |
| 5 | map, bands 4 to 7 | | read, write | 0xAF |
| 6 | map, bands 8 to 11 | | read, write | 0x5A |
| 7 | map, bands 12 to 15 | | read, write | 0x01 |
| 8 | cal_fail limit | 7:0, counts of a 128-cycle window | read, write | 2 |
| 9 | standby limit | 7:0, microseconds | read, write | 100 |
| 10 | last window count (after a search, the neighbour's 256-cycle count) | 7:0 | read | 0 |
| 11 | last window count | 1:0: bits 9:8 | read | 0 |
| 12 | gain | 5:0: reference range k, 240 + 0.15625 k to 240.15625 + 0.15625 k MHz; 6: reads 0; 7: table off | read, write | 0 |
| 13, 14 | | | read 0 | |
| 15 | | | read 0 | |

### Gain table

The pump's trim follows the loop's gain: icp_trim comes from GAIN_TABLE, a constant of 1024 three-bit trims (3072 bits) indexed by the reference range in register 12 and the band held. Entry 16 r + b, the trim of band b in range r, lies in bits 3 (16 r + b) + 2 to 3 (16 r + b). You write the range that your reference lies in, its lower edge included: range k covers 240 + 0.15625 k to 240.15625 + 0.15625 k MHz, and 250 MHz is in range 63. The ranges are narrow because a kept band's lock point moves with the reference across the varactor's curve, and Kvco moves with it.

model/gain_table.py chooses the table over every reference that the model bench judges and a 50 kHz grid between them, from the fits at typ, slow, fast, slow_cold, fast_hot and fast_hot_high, made by the fit bench on commit 186d607 with the loop filter's R1 at 12 kOhm and C1 at 27.5 pF and the weighted search, each taken to the chip's tank (the model note, Gain table). model/gain_table.json records the table with the fits it read and the bandwidth and peaking it leaves at each, and a test (model/tests/test_gain_table.py) checks that GAIN_TABLE and the record agree. Choose the table again whenever the search rule or the loop filter changes, since the kept bands and the loop's gain move with them.

icp_trim is a flop that follows band one cycle later, so a band step in tracking takes the trim of its new band. Setting bit 7 of register 12 hands icp_trim to register 3.

## Checks

Every figure below is from commit d92a302, run on RTL under Icarus 13 and Yosys 0.69; no analog corner bears on them, and none comes from the model or a schematic.

| Check | Command | Result |
|---|---|---|
| reset test | `python3 tb/logic.py build/runs/logic` (the `logic` bench) | unknown_outputs = 0 over the first 64 edges after reset |
| synthesis | `make synth`: read_slang, synth, typical Liberty (1.20 V, 25 C) | 1504 cells (265 flip-flops), 25316 um2; no latch, no unmapped cell |
| directed tests | `make test` (tb/tests/test_ctrl_directed.py) | 15 of 15 pass, about 4 s |
| logic bench in signoff | `signoff sim` on a copy of the configuration with the `logic` bench added | row logic_reset met (0); logic_bench not measured, as nothing prints failures yet |

With the lock window (status bit 3), run here on commit 932e0df's RTL:

| Check | Command | Result |
|---|---|---|
| synthesis | `make synth` | 1525 cells (266 flip-flops), 25563 um2; no latch, no unmapped cell |
| directed tests | `make test` | 19 of 19 pass |
| logic bench in signoff | `signoff sim signoff/curlew.toml logic`, working tree of 2582c34 | unknown_outputs 0; 0 failed checks of 184, drift cases included (lock window note) |

The reset test (tb/curlew_ctrl_reset_tb.sv) holds rst_n low for 8 edges with the inputs X or Z, releases it with the inputs driven, en high and fb_half running, steps reg_addr over all 16 registers, and counts the output bits that are X or Z at any of the 64 edges. It prints `reset_test edges=64 unknown_bits=N`; tb/logic.py refuses a run with no such line, a garbled one or fewer edges.

The directed tests drive the RTL with a band table test double (tb/band_table_double.py), not the Curlew model: each band is 3% faster than the one below, the feedback sits at 32 x reference on a chosen band, and once hold opens it stands for a locked loop. The test drives phase_ok and the vctrl flags itself.

| Test | Covers |
|---|---|
| registers_reset_and_write | reset values on the pins and the port; icp_trim (with the gain table off) and map writes |
| search_keeps_the_weighted_band | targets on bands 0.1, 4.1, 4.2, 7.8, 8.4, 11.9 and 14.7: the band that model/bands.py keeps, and the only one it can keep with any count one more (band 9 at 8.4, where band 8 is nearer in frequency); the bands counted, in order, those that `search_band` reads, except at 4.1, where band 4 reads 255 or 256 and either path ends on 4; div_band = map(band); the count register within 1.5 of the neighbour's final count |
| search_timing_and_release | 25-cycle bias wait, 949 cycles from the enables to en_cp, 12 cycles of dumped pump, div_rst and hold falling together |
| cal_fail_slow_end, cal_fail_fast_end | a bank too slow ends on 15, too fast on 0, with cal_fail, hold on, pump off; a restart and an en toggle clear it; band 15 0.1 step slow passes |
| feedback_stopped_from_enable | fb_half never starts: the search ends on 15 with a count of 0 and cal_fail |
| standby_inside_a_count | standby in the second count: cal_done clear, the exit searches |
| standby_at_twenty_points_of_the_search | standby at 20 points of the search: every exit keeps the band of the weighted rule |
| en_falling_in_the_search | everything off as at reset; en rising starts a cold start, which keeps band 3 for a target at 2.4 |
| standby_after_lock | codes kept, hold low, en_cp high; the exit releases 14 cycles after the enables with no search, and lock returns |
| standby_limit_closes_hold | a 2 us limit closes hold after 250 cycles; the exit opens it at the release |
| lock_lost_by_phase_ok | 3 failing cycles in 8 keep lock, 4 drop it; the search restarts 1 us later with vctrl inside |
| lock_lost_by_slip, slip_monitor_quiet_in_lock | a feedback 1% fast, then 1% slow, with phase_ok high drops lock; an exact one keeps it over 20 slip windows |
| band_steps_toward_the_window | lock lost by phase_ok with vctrl_hi: 1 us later the band steps up, with vctrl_lo down, and lock returns |
| locked_loop_keeps_its_band_at_the_edge | vctrl_hi, then vctrl_lo, each for 3 us with phase_ok high: lock and band kept, bit 3 set and kept after the flag clears |
| lock_waits_inside_the_window | after a search with vctrl_lo high lock stays low and bit 3 clear; lock rises once vctrl is inside |
| standby_exit_searches_after_an_edge | bit 3 set before standby: the exit searches, clears bit 3 and keeps the band of the weighted rule on the moved table; a second standby with bit 3 clear wakes without a search |
| edge_flag_cleared_by_a_band_step | lock lost at the low edge: the band steps down and bit 3 clears |
| gain_table_band8, gain_table_band11 | register 12 reads 0 at reset; on the kept band icp_trim is the table's entry for each range written, in the order 63, 19, 8, 50, 33, 0, each read back, with lock held; bit 7 written with range 40 hands it to register 3 and reads back as written; range 40 alone hands it back to the table |

With the weighted search (LSB trial and neighbour over 256 cycles), run here on commit f28c6f0's RTL; none of these figures comes from the model or a schematic, except the logic bench's Plant, which runs on the plan's values:

| Check | Command | Result |
|---|---|---|
| synthesis | `make synth` | 1710 cells (273 flip-flops), 27555 um2; no latch, no unmapped cell |
| directed tests | `.venv/bin/python -m pytest -q tb/tests/test_ctrl_directed.py` | 21 of 21 pass |
| logic bench | `python3 tb/logic.py build/runs/logic_search2`, venv on PATH | unknown_outputs 0; 0 failed checks of 188; 119.5 CPU seconds here |
| planted fault search_direction | the same, on a copy of the tree outside the repository with tests/faults/search_direction.patch applied | caught: 103 failed checks of 146, unknown_outputs 0; 64.8 CPU seconds here |

With the gain table by 156.25 kHz reference range and band, run here on commit 6b2330a's RTL (the table of commit e7d338f synthesises to 1863 cells, 29021 um2); none of these figures comes from the model or a schematic, except the logic bench's Plant, which runs on the plan's values:

| Check | Command | Result |
|---|---|---|
| synthesis | `make synth` | 1839 cells (276 flip-flops), 28866 um2; no latch, no unmapped cell |
| directed tests | `.venv/bin/python -m pytest -q tb/tests` | 21 of 21 directed tests pass; 33 of 33 tests in tb/tests, in 18 s |
| logic bench | `python3 tb/logic.py build/runs/logic`, venv on PATH | unknown_outputs 0; 0 failed checks of 188; 99.3 CPU seconds here |

The kit's stock flow takes curlew_ctrl to a routed layout with no violation and positive setup and hold slack at the slow and fast corners with a 5% derate (the flow note). Not run yet: a gate-level simulation of the mapped netlist.

## Failures met

The model bench's figures below come from models fitted on the schematics, with the ILFD core's estimated wire loads in the first four rows and its extracted layout in the last two.

| Failure | Cause | Fix |
|---|---|---|
| At the slow-and-cold crossing the model bench gave 1.27 MHz narrowest bandwidth and 2.12 dB peaking (band 11 at 242 MHz) | the search kept the nearer band of its final pair on counts of 0.4 of a band step, which left the lock point about 0.2 V above vmid, where the cold varactor is flat | the final pair counted over 256 cycles, a count under the target weighed three times (Search): 3.04 to 4.07 MHz and 1.03 dB at that crossing (the note on the model and agreement benches) |
| The logic bench's drift cases failed 3 of 188 checks with the weighted search: vctrl reached only 0.584 V and bit 3 stayed clear | their reference, 247.125 MHz, now keeps band 9 below vmid instead of band 8 at 0.702 V, so a 0.5% drift no longer reaches the threshold | the cases drift from 249.0 MHz, band 9 at 0.652 V, by 0.7% and 1.0% (the lock window note, Logic bench cases) |
| With the weighted search the model bench at typ gave 2.98 MHz narrowest bandwidth (band 10 at 243 MHz, icp_trim 3), under 3 MHz | the rule keeps bands that the former search did not, and the gain table's trims for them were filled from other bands | the gain table chosen again from the fits of typ, slow, fast, slow_cold and fast_hot made with this search (commit f725d1f): 3.63 to 4.35 MHz and 1.08 dB at typ (the note on the model and agreement benches, Gain table chosen again for the weighted search) |
| With the weighted search the fast-and-hot crossing gave 2.33 MHz and 1.80 dB (band 9 at 248 MHz, icp_trim 3) | hot, the varactor is flat below vmid, where the weight now puts the lock points; the gain table was chosen without these bands | the same table: 3.27 to 4.41 MHz and 1.37 dB at that crossing (the same section) |
| On the extracted ILFD core the model bench at fast gave 2.61 MHz and 1.68 dB (band 10 at 250 MHz, icp_trim 3; CI run of commit 40b47b8) | the extracted core loads the VCO less than the schematic's estimated wire loads, so the search can keep band 10 at 250 MHz at fast, at 0.42 V where Kvco is 206 MHz/V, and the table's trim for it came from other corners | the gain table chosen again from that CI run's fits (the model note, Gain table): trim 7 there; the model bench at fast on commit 1e890cf gave 3.80 to 4.65 MHz and 1.25 dB |
| With the worst loop judging each range's edges and both sides of every band switch, the table by eight 1.25 MHz ranges gave 2.50 to 5.94 MHz and up to 1.70 dB over the six corners (the model part rerun on the model bench's fits of commit fe89963) | within a 1.25 MHz range a kept band's lock point moves some 130 mV across the varactor's curve, where Kvco changes by up to 1.5 times; the model had judged whole megahertz only | 64 ranges of 156.25 kHz in register 12 and a table of 1024 trims chosen over the judged references; the loop filter's R1 at 12 kOhm so that the trims reach the hot fast corner, with C1 at 27.5 pF to keep the zero (the loop filter note) |
