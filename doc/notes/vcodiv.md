# VCO-and-divider bench

The vcodiv bench (benches/vcodiv.py, a command bench) judges the first divider against the VCO that drives it, at the swing the VCO keeps once its amplitude control has settled, and reads the terminal voltages of every device in the VCO, the output buffer, the ILFD and its buffer, on every band from a start with the tail at its full current. Every RF block is its transistor schematic with its coil model, and every V/R current comes from bias_cgm. It prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| margin_pct | the divider's locking range beyond the VCO's span, on the worst side of the worst band the search can keep, in % of the frequency at that end of the span, the divider driven at that end's settled swing | divider_margin (at least 1.5%) |
| stress_v | highest gate-source, gate-drain, gate-bulk or drain-source voltage of any device in vco_core, cml_buf, ilfd_core and ilfd_buf, over every run below | stress (at most 1.6 V) |
| stress_start_v, stress_start_band | the same over the 16 full-tail starts alone, and the band that sets it | none |
| stress_start_v_bN | the full-tail start of band N | none |
| stress_v_CELL | the same as stress_v, cell by cell | none |
| margin_band, margin_side_high | the band and side (1 for high) that set margin_pct | none |
| bands_kept, lowest_band, highest_band, span_low_ghz_bN, span_high_ghz_bN | the bands the search can keep and each one's span | none |
| swing_low_v_bN, swing_high_v_bN, swing_min_v | settled VCO swing, the smaller side, at each end of each kept band's span, and the smallest of them | none |
| vco_follow_misses | span runs in which ilfd_buf's output is not within 0.03 cycles of half the VCO over the last 3 ns | none |
| lock_runs, decks, cpu_s, wall_s | cost of the run | none |
| cpu_search_s, cpu_spans_s, cpu_starts_s, cpu_rest_s, cpu_divider_s | CPU of each part of the run | none |

The log names the device and the run that set the stress figure of each cell, and of each band's start.

## How the bench runs

1. It finds every band that the search can keep for a reference from 240 to 250 MHz, in 50 kHz steps, with the search of model/bands.py (search_outcomes, kept_bands): a binary search from band 8 with vctrl held at vmid = vdd/2, each count read at its floor and one above where that changes a decision. A band is measured only when the search asks for it. Each probe is a settled run (step 2) of the whole clock path, curlew_clock (VCO, cml_buf into 150 fF a side, ILFD with its mapped div_band, ilfd_buf and div16 into 5 fF), with bias_cgm.
2. A settled run starts from an operating point with the VCO's tail gate preset near its regulated value (the vco bench's line through the three corners' settled values), rings the tank with a 1 mA, 100 ps kick at 0.2 ns and lasts 10 ns at a 4 ps largest step. The frequency is read over the last 3 ns. The swing, the smaller of the two sides' peaks, is read over the last 2 ns and must agree with the 2 ns before within 5 mV, or the bench stops: at slow a smaller kick left the swing still falling by 3 to 4 mV a nanosecond at 8.5 ns, the review's unsettled drive.
3. On each kept band it runs a settled run at vmid minus 0.25 V and vmid plus 0.25 V. That is the range over which the pump's up and down currents match within 2% (the architecture's pump budget), so it is the range the loop can use once the pump runs. The two runs give the band's span, the VCO's settled swing and common mode at each end, and a check that the divider follows the VCO.
4. It starts all 16 bands at vmid plus 0.25 V from an operating point with the tail at its full current, as the search, a calibration failure or a band step may run any band, and reads every device's terminal voltages. Each start lasts 5 ns after the same kick; a band whose tank still reaches its highest in the last nanosecond is run again for 12 ns, and one still rising then stops the bench.
5. It starts the kept band of the largest settled swing from rest: every RF enable rises at 0.2 ns with the bias already running, the tanks are kicked at 10 ns, once the VCO's tail mirror has come up (some 20 ns at slow), and the run lasts 45 ns.
6. It finds the divider's lock edges at the VCO's settled drive. The VCO can't be pulled to the divider's edges without leaving the band whose drive is judged, so the divider (ilfd_core with its coil, ilfd_buf and one tspc_div2 stage as its load, with bias_cgm) is driven by a differential sine with the settled swing and common mode at that end of the span, through the half-tank loss resistance of the VCO, Q ω L / 2 (162 Ohm at 7.84 GHz for the 0.66 nH, Q = 10 coil). Each trial runs 24 ns at a 2.5 ps largest step and is judged on ilfd_buf's output over the last 10 ns: locked when it drifts less than 300 ppm from half the input and wanders less than 0.03 cycles (the ILFD sweep's judgement).
7. The margin search bisects the first side between 0 and 8% beyond the span (or between 0 and the span's centre where the span end itself does not lock, since a trial past the centre would meet the other lock edge), five steps to 0.25%. Every later side is tried once at the worst margin found so far and bisected below it, four steps, only when it fails there. The sides are taken in order of falling swing. A margin of 8% means every side locked 8% beyond its span, the top of the search.
8. It reads every device's terminal voltages from the waveforms of the span runs, the full-tail starts, the start from rest and every divider trial. model/stress.py maps each sg13_lv_nmos and sg13_lv_pmos instance of the four cells to its hierarchical nets from the flattened netlist (the cells' subcircuits, spice/div16.spice, spice/curlew_clock.spice and the deck's own top level), the bench saves those nets, and the worst of |Vgs|, |Vgd|, |Vgb| and |Vds| over time is taken for each device; the worst over the 16 starts must hold a reading for every band and no other.

Should the divider fail to follow the VCO in either span run of the first band, one divider trial at the span's centre decides. If that does not lock either, the bench prints margin_pct = -100 (the divider locks nowhere) and stops before the 16 starts, so a dead divider costs only the search, one band's spans and one trial. A failed simulation, a missing waveform, a missing net, a VCO with fewer than 10 cycles in its window, a swing that has not settled, a start still rising at 12 ns, a band without a stress reading or a cell without stress figures stops the bench with a non-zero exit.

The runs use trap integration, reltol 2e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-15, with a 4 ps largest step in the clock path (as the loop bench's probes) and 2.5 ps in the divider trials.

benches/ilfd_sweep.py, which finds the ILFD's whole locking range code by code, takes its drive from the same settled runs: it runs this bench's search and span runs in its own run folder and drives the divider at the smallest settled swing and its common mode over the kept bands, through the VCO's half-tank resistance at each trial's frequency.

## Results

Figures from the whole `.ci/run` on a clean clone of commit d678f37 (bench vcodiv of signoff/curlew.toml), on the schematics: the ILFD of this round (20 um injection device, bias from the centre tap), the VCO with its amplitude control and centre-tap feed, and cml_buf with its gates at 0.9 vdd.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| bands kept (references 240 to 250 MHz) | 8 to 12 | 11 to 15 | 4 to 9 | |
| lowest span end, highest span end (GHz) | 7.608, 8.066 | 7.607, 8.111 | 7.578, 8.060 | |
| smallest VCO swing on a kept band (V peak, each side) | 0.287 | 0.259 | 0.290 | |
| margin_pct (%) | at least 8.0 | 4.61 (band 13, low side, div_band 0) | at least 8.0 | divider_margin: at least 1.5 |
| stress_v (V) | 1.482 | 1.384 | 1.577 | stress: at most 1.6 |
| set by | vco_core M30 (varactor), gate-bulk | vco_core M30, gate-bulk | vco_core M2 (pair), gate-bulk | |
| stress in cml_buf (V) | 1.393 (M1, gate-bulk) | 1.287 (M1, gate-bulk) | 1.485 (M1, gate-bulk) | |
| stress in ilfd_core (V) | 1.329 (M7, gate-bulk) | 1.238 (M8, gate-bulk) | 1.366 (M7, gate-bulk) | |
| stress in ilfd_buf (V) | 1.314 (M13, drain-source, from rest) | 1.246 (M9, drain-source, from rest) | 1.372 (M13, drain-source) | |
| span runs in which the divider had not yet pulled in | 0 | 0 | 0 | |
| divider trials, whole bench (CPU s) | 11, 258 | 31, 353 | 13, 274 | |

A margin of at least 8% means that every side of every kept band locked 8% beyond its span, the top of the search. At slow the tightest side is the low end of band 13, the lowest band that the map sends to div_band 0.

Every stress figure is set in a span run (high_bN: the top of the band's span, vmid plus 0.25 V), which starts from an operating point with the tail at its full current and the tank kicked, before the amplitude control has acted; the start from rest stays lower. The fast corner has 23 mV of margin. With the first VCO, whose tank sat on vdd with no amplitude control, the row read 1.697 V at fast on the cross pair's gate to bulk, and with the amplitude control alone 1.689 V (vco_core's note, design failures).

## Cost

From the CI run of d678f37:

| Corner | ngspice decks | Divider trials | Whole bench (cpu_s) | Transistors |
|---|---|---|---|---|
| typ | 20 | 11 | 258 s | 162 and 73 |
| slow | 41 | 31 | 353 s | 162 and 73 |
| fast | 23 | 13 | 274 s | 162 and 73 |

The clock-path deck holds 162 MOS devices (bias_cgm 28 and curlew_clock 134: vco_core, cml_buf, ilfd_core, ilfd_buf and div16, counted from the netlists of d678f37) and costs about 0.6 s of one thread a simulated nanosecond at its 4 ps step. A divider trial holds 73 (bias_cgm, ilfd_core, ilfd_buf and one tspc_div2) and costs 6 to 9 s. A corner takes 5 to 6 CPU minutes, inside the 8 minutes that the CI budget gives this bench.

## Planted fault

tests/faults/unbiased_injection.patch cuts R1 from the injection gate, so M7's gate is only AC-coupled from the VCO and floats at whatever its leakage gives (0.59 V at the operating point at slow, near the tank's common mode). The divider still locks near the middle of each band through the device's overlap capacitance, so the bench does not stop early, but the range shrinks. signoff's faults check applies the patch to a copy, runs `make netlists` and reruns divider_margin at every corner. In the CI run of d678f37 it read:

| Corner | margin_pct, faulted | Worst side | Divider trials | Whole bench (cpu_s) | divider_margin |
|---|---|---|---|---|---|
| typ | 0.04% | band 9, high | 31 | 407 s | fails |
| slow | -0.94% | band 13, low | 44 | 478 s | fails |
| fast | 0.0% | band 9, high | 23 | 359 s | fails |

The row fails at every corner, so the fault is caught. With the first VCO's larger swing at fast (commit d2b0458) the faulted copy still read 2.34% there and passed at that corner. A faulted run costs more than a clean one because every side that misses is bisected on its own.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first probe runs, started from rest with the kick at the enable, showed a VCO swing of 2 mV at 10 ns | The kick came while the VCO's tail was still off, and the tail mirror takes some 20 ns at slow to come up, so the oscillation had to grow from round-off | The span runs start with the enables high and a kick at 0.2 ns; one start from rest per corner kicks at 10 ns and runs 45 ns |
| Every probe and span run at slow read the divider as unlocked although the divider trials locked at the same drive | The lock judgement of the ILFD sweep (300 ppm over 10 ns) was applied to a 3 ns window, in which a divider still pulling in drifts 1000 ppm | The span runs only check that the divider follows within 0.03 cycles over 3 ns; lock edges come from the divider trials alone |
| The faulted copy read -8%, the search's floor, though its worst span end missed the lock edge by about 0.1% | A negative margin was sought 8% in from the span's end, past the far lock edge of a narrow range, so the bisection met two edges | Negative margins are sought no further in than the span's centre |
