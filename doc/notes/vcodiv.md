# VCO-and-divider bench

The vcodiv bench (benches/vcodiv.py, a command bench) judges the first divider against the VCO that drives it, at the swing the VCO keeps once its amplitude control has settled, and reads the terminal voltages of every device in the VCO, the output buffer, the ILFD and its buffer, on every band from a start with the tail at its full current. Every RF block is its transistor schematic with its coil model, except ilfd_core, which is its extracted layout from commit 4bb9d12 on (ILFD core layout, Checks), and every V/R current comes from bias_cgm. The feedback divider is cut to its first halving stage, which stays as ilfd_buf's load (see How the bench runs). It prints these figures:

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
| bands_measured, starts_longer | kept bands whose spans were run, and full-tail starts that went on past 5 ns | none |
| lock_runs, decks, cpu_s, wall_s | cost of the run | none |
| cpu_search_s, cpu_spans_s, cpu_starts_s, cpu_rest_s, cpu_divider_s | CPU of each part of the run | none |

The log names the device and the run that set the stress figure of each cell, and of each band's start.

## How the bench runs

1. It finds every band that the search can keep for a reference from 240 to 250 MHz, in 50 kHz steps, with the search of model/bands.py (search_outcomes, kept_bands): a binary search from band 8 with vctrl held at vmid = vdd/2, each count read at its floor and one above where that changes a decision. A band is measured only when the search asks for it. Each probe is a 4.5 ns run of the clock path with bias_cgm, started as step 2 says. The clock path is curlew_clock as spice/curlew_clock.spice holds it (VCO, cml_buf into 150 fF a side, ILFD with its mapped div_band, ilfd_buf), with div16 cut to its first tspc_div2 stage into 5 fF; the bench builds it from that file as the subcircuit clock_head. The three later halving stages cost two thirds of each run and change nothing that the bench reads: a 4.5 ns probe of band 8 at fast read the same frequency to 1e-8 and the same swing to 0.001 mV with them and without them, and the start from rest of band 15 at slow read every cell's stress to 0.1 mV the same (scratch runs beside the runs below). A probe of 4.5 ns reads within 0.04% of one of 6.5 ns, under a tenth of a band step. Bands not yet probed are guessed from the nearest probed ones only to steer which bands the search asks for; the kept bands come from probed bands alone.
2. A probe starts from an operating point with the tank rung at 40 mV across the coil, as the vco bench does, and the VCO's tail gate preset near its regulated value (the vco bench's line through the three corners' settled values). A settled run starts the same way with the control's nodes (tail gate, peak detector and ivr_vco) preset where the band's probe ended, and lasts 10 ns at a 4 ps largest step. The frequency is read over the last 3 ns. The swing, the smaller of the two sides' peaks, is read over the last 2 ns and must agree with the 2 ns before within 5 mV, or the bench stops: at slow a smaller kick left the swing still falling by 3 to 4 mV a nanosecond at 8.5 ns, the review's unsettled drive.
3. On each kept band it runs a settled run at vmid minus 0.25 V and vmid plus 0.25 V. That is the range over which the pump's up and down currents match within 2% (the architecture's pump budget), so it is the range the loop can use once the pump runs. The two runs give the band's span, the VCO's settled swing and common mode at each end, and a check that the divider follows the VCO.
4. It starts all 16 bands at vmid plus 0.25 V from an operating point with the tail at its full current, as the search, a calibration failure or a band step may run any band, and reads every device's terminal voltages. Each start pauses at 5 ns after the same kick and goes on a nanosecond at a time while either tank node's highest in the last nanosecond passes its highest before by more than 0.9 mV, to 12 ns at most; the bench then judges the whole run at 1 mV, and a start still rising at 12 ns stops the bench.
5. It starts the kept band of the largest settled swing from rest: every RF enable rises at 0.2 ns with the bias already running, the tanks are kicked at 10 ns, once the VCO's tail mirror has come up (some 20 ns at slow), and the run lasts 45 ns.
6. It finds the divider's lock edges at the VCO's settled drive. The VCO can't be pulled to the divider's edges without leaving the band whose drive is judged, so the divider (ilfd_core with its coil, ilfd_buf and one tspc_div2 stage as its load, with bias_cgm) is driven by a differential sine with the settled swing and common mode at that end of the span, through the half-tank loss resistance of the VCO, Q ω L / 2 (162 Ohm at 7.84 GHz for the 0.66 nH, Q = 10 coil). Each trial runs 24 ns at a 2.5 ps largest step and is judged on ilfd_buf's output over the last 10 ns: locked when it drifts less than 300 ppm from half the input and wanders less than 0.03 cycles (the ILFD sweep's judgement).
7. The margin search bisects the first side between 0 and 8% beyond the span (or between 0 and the span's centre where the span end itself does not lock, since a trial past the centre would meet the other lock edge), five steps to 0.25%. Every later side is tried once at the worst margin found so far and bisected below it, four steps, only when it fails there. The sides are taken in this order: first the low side of each kept band that is the lowest of its code in the divider map and the high side of each that is the highest, since a code's lock range is fixed in frequency; then the low side of the lowest kept band and the high side of the highest; then the rest. A band's span runs (step 3) are run when its first side is asked for. Once the worst margin is under the row's bound (read from the limits file), the bench prints it with the band and side and stops, before the remaining bands, the full-tail starts and the start from rest; it then prints no stress figure, so the stress row reads as not measured. A margin of 8% means every side locked 8% beyond its span, the top of the search.
8. It reads every device's terminal voltages from the waveforms of the span runs, the full-tail starts, the start from rest and every divider trial. model/stress.py maps each sg13_lv_nmos and sg13_lv_pmos instance of the four cells to its hierarchical nets from the flattened netlist (the cells' subcircuits and the deck's own top level, which holds clock_head), the bench saves those nets, and the worst of |Vgs|, |Vgd|, |Vgb| and |Vds| over time is taken for each device; the worst over the 16 starts must hold a reading for every band and no other.

Should the divider follow the VCO in neither span run of the first band, one divider trial at the span's centre decides. If that does not lock either, the bench prints margin_pct = -100 (the divider locks nowhere) and stops before the 16 starts, so a dead divider costs only the search, one band's spans and one trial. A failed simulation, a missing waveform, a missing net, a VCO with fewer than 10 cycles in its window, a swing that has not settled, a start still rising at 12 ns, a band without a stress reading or a cell without stress figures stops the bench with a non-zero exit.

The runs use trap integration, reltol 2e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-15, with a 4 ps largest step in the clock path (as the loop bench's probes) and 2.5 ps in the divider trials.

benches/ilfd_sweep.py, which finds the ILFD's whole locking range code by code, takes its drive from the same settled runs: it runs this bench's search and span runs in its own run folder and drives the divider at the smallest settled swing and its common mode over the kept bands, through the VCO's half-tank resistance at each trial's frequency.

## Results

The figures of the next two sections come from the schematics, with the ILFD core's estimated wire loads, in the runs named. The drawn core's are in On the extracted core.

### On the cut clock path

`signoff sim signoff/curlew.toml vcodiv --corner CORNER --samples 0 --out build/runs/vcodiv.CORNER.a`, on the schematics, with up to five other helpers' simulations beside each run on this machine: slow on commit e655395, typ and fast on commit eb7073c, which only drops an operating-point fallback that no run of e655395 reached. Commit d617ff6 after them changes only when the first band's divider is read as dead, which needs both its span runs to miss, and no span run of these missed. The figures of commit 5452054, on the whole clock path, follow in brackets.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| bands kept (references 240 to 250 MHz) | 8 to 12 (8 to 12) | 11 to 15 (11 to 15) | 4 to 9 (4 to 9) | |
| lowest span end, highest span end (GHz) | 7.617, 8.072 (7.617, 8.072) | 7.614, 8.115 (7.614, 8.115) | 7.588, 8.067 (7.588, 8.067) | |
| settled VCO swing, smallest and largest (V) | 0.274 (band 8, low end), 0.289 (0.275, 0.290) | 0.230 (band 11, low end), 0.264 (0.230, 0.265) | 0.295 (band 4, low end), 0.302 (0.295, 0.302) | |
| margin_pct (%) | at least 8.0 (at least 8.0) | 3.50, band 13, low side, div_band 0 (3.52) | at least 8.0 (at least 8.0) | divider_margin: at least 1.5 |
| stress_v (V) | 1.502 (1.502) | 1.386 (1.385) | 1.594 (1.594) | stress: at most 1.6 |
| set by | vco_core M30, gate-bulk, full-tail start of band 15 (the same) | the same (the same) | the same (the same) | |
| full-tail starts, band 0 to band 15 (V) | 1.424 rising to 1.502 (the same) | 1.293 rising to 1.386 (1.293 to 1.385) | 1.529 rising to 1.594, band 12 1.580 (the same) | |
| stress in cml_buf (V) | 1.417, M1, gate-bulk, start of band 15 (1.417) | 1.289, the same device (1.289) | 1.526, the same device (1.526) | |
| stress in ilfd_core (V) | 1.398, M13, gate-source, from rest (1.355, M7, gate-bulk, start of band 15) | 1.319, M4, drain-source, from rest, at 4.7 ns (1.243, M7, gate-bulk, start of band 15) | 1.461, M16, gate-source, from rest (1.406, M8, gate-bulk, start of band 15) | |
| stress in ilfd_buf (V) | 1.323, M5, drain-source, from rest (1.313, M13) | 1.260, M5, drain-source, from rest, at 0.24 ns (1.246, M9) | 1.375, M5, drain-source, from rest (1.372, M13, a divider trial) | |
| span runs in which the divider had not yet pulled in | 0 (0) | 0 (0) | 0 (0) | |
| full-tail starts that went on past 5 ns | 0 (none run again) | 10: bands 0 to 3 to 7 ns, 4 to 8 and 10 to 6 ns (9 run again for 12 ns) | 0 (none run again) | |
| divider trials | 11 (11) | 16 (26) | 13 (13) | |

Every figure that sets a row or a band's start reads as it did on the whole clock path, to the last digit printed; at fast the stress row still holds by 6 mV.

The start from rest reads ilfd_core and ilfd_buf higher than on commit 5452054, by up to 76 mV, at slow in the first 5 ns after the enables rise and before the kick. The start from rest of band 15 at slow run again with the whole div16 read every cell the same to 0.1 mV, so the cut path does not cause it; the ILFD's standby parking, merged since (commit 358d262), changes the state that the enables release, and the cause was not looked into further. The highest, ilfd_core at fast, stays under the row by 0.14 V.

### Every corner, on the whole clock path

Figures from `signoff sim signoff/curlew.toml vcodiv --corner CORNER --samples 0 --out build/runs/vcodiv.CORNER.b` on commit 5452054 (the bench's code as committed after it; later commits change only its time limit and the notes), on the schematics: the VCO with its amplitude control and its centre tap fed through R42 of 10u x 1.3u (commit fd23404), the ILFD of the last round, and cml_buf with its gates at 0.9 vdd. Each run ran with one other simulation beside it on this machine.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| bands kept (references 240 to 250 MHz) | 8 to 12 | 11 to 15 | 4 to 9 | |
| lowest span end, highest span end (GHz) | 7.617, 8.072 | 7.614, 8.115 | 7.588, 8.067 | |
| settled VCO swing on the kept bands, smallest and largest (V peak, the smaller side) | 0.275 (band 8, low end), 0.290 | 0.230 (band 11, low end), 0.265 | 0.295 (band 4, low end), 0.302 | |
| margin_pct (%) | at least 8.0 | 3.52 (band 13, low side, div_band 0) | at least 8.0 | divider_margin: at least 1.5 |
| stress_v (V) | 1.502 | 1.385 | 1.594 | stress: at most 1.6 |
| set by | vco_core M30 (varactor), gate-bulk, full-tail start of band 15 | the same | vco_core M30, gate-bulk, start of band 15 | |
| full-tail starts, band 0 to band 15 (V) | 1.424 rising to 1.502 | 1.293 rising to 1.385 | 1.529 rising to 1.594 | |
| stress in cml_buf (V) | 1.417 (M1, gate-bulk, start of band 15) | 1.289 (M1, gate-bulk, start of band 15) | 1.526 (M1, gate-bulk, start of band 15) | |
| stress in ilfd_core (V) | 1.355 (M7, gate-bulk, start of band 15) | 1.243 (M7, gate-bulk, start of band 15) | 1.406 (M8, gate-bulk, start of band 15) | |
| stress in ilfd_buf (V) | 1.313 (M13, drain-source, from rest) | 1.246 (M9, drain-source, from rest) | 1.372 (M13, drain-source, divider trial lock_b9_high_3) | |
| span runs in which the divider had not yet pulled in | 0 | 0 | 0 | |
| divider trials | 11 | 26 | 13 | |

A margin of at least 8% means that every side of every kept band locked 8% beyond its span, the top of the search. At slow the tightest side is the low end of band 13, the lowest band that the map sends to div_band 0, as before: 3.52% at a drive of 0.241 V, against 4.61% at the unsettled 0.259 V and the review's estimate of about 3.4% at 0.221 V with the shorter feed. The settled swing at slow is 0.230 V, not the review's 0.221 V, since the longer feed's drop at the held current adds to the held swing. The margin stays above 3%, so the divider's range was not widened.

At fast the row holds by 6 mV: band 15, which the search runs but never keeps there, peaks at 1.594 V and band 12 at 1.580 V, against 1.622 and 1.600 V with the shorter feed (review's finding 33). Every full-tail start rises with the band, so the highest band sets the row at every corner, and at every corner the varactor slice biased at vdd (M30, gate to bulk: vdd plus the swing coupled through C40) sets it. The settled runs read lower, and the start from rest lower still. In the start from rest the divider did not follow the VCO over the last 3 ns at typ or slow (rest_b12, rest_b15), though every span run and every divider trial at those frequencies locks; that run is read for stress only. The injection bias vbi was still charging from vss, where standby parks it, with 5 uA: at 40 to 45 ns it had reached 0.37 V at typ and 0.28 V at slow, against about 0.9 V once locked (ILFD core and buffer, The bias feed on the extracted core, from the CI run of 8dec35b's waves).

At slow the full-tail starts of bands 0 to 8 were still rising at 5 ns and were run again for 12 ns; at typ and fast every start had peaked by 5 ns.

How settled the drive is: the swing must agree within 5 mV between the last two 2 ns windows, and the runs read changes of +0.2 to +1.5 mV. At slow the control has a slow mode. On band 14 at vmid minus 0.25 V a 10 ns run started by a small kick fell to 0.257 V and one started at the ring rose to 0.247 V (scratch runs of the bench's span), so the settled swing there lies between the two, and the bench's figure may sit some 5 mV under the final value; by the review's figures (1.26% of low edge for 38 mV) that is under 0.2% of margin.

### On the extracted core

`signoff sim signoff/curlew.toml vcodiv --corner slow --samples 0` on commit 4bb9d12, with ilfd_core as Magic's extraction with its parallel fingers merged (ILFD core layout, Checks), at slow only, with little else running on this machine. typ and fast were not run on the extracted core.

| Figure | slow | Row |
|---|---|---|
| margin_pct (%) | 4.25, band 13, low side | divider_margin: at least 1.5 |
| stress_v (V) | 1.386 | stress: at most 1.6 |
| swing_min_v (V) | 0.2297 | |
| lock runs | 16 | |
| CPU of the whole bench, this machine | 341 s | |

The drawn wiring first moved the ranges down. Before the tank capacitor was trimmed (commit 255caf5, Magic's unmerged netlist, C4 of 7.4 um) the same bench gave 7.00% on band 13's low side and 1.75% on band 12's high side, where it was stopped. The schematic with its estimated wire loads gave 3.50% on band 13's low side (CI run of 609067f). ILFD core layout (Re-centring the divider) gives the cause and the trim.

The planted fault on the extracted core, with the patch cutting both views (the schematic's wire and the layout's via from R1 to the injection gate), at fast: margin_pct 0.19% on band 5's high side, so divider_margin fails and the fault is caught, in 206 s of CPU here. It ran on commit 4bb9d12 with the patch of commit 84589dc applied to a copy. slow and typ were not run with the fault on the extracted core.

In the whole `.ci/run` on a clean clone of commit 8dec35b, on the extracted core, vcodiv gave divider_margin 7.00% (band 9 high), 4.25% (band 13 low) and 8.0% (the top of the search) at typ, slow and fast, and stress 1.502, 1.386 and 1.594 V, in 383, 363 and 323 s of CPU on this 8-core machine, whose one thread runs the 24 ns release run of the whole loop at typ in 132 to 179 s alone (53 s on the budget's machine); the unbiased_injection fault read 1.25, -0.58 and 0.19%, in 128, 116 and 199 s.

## Cost

CPU of the bench and its ngspice runs on this machine, which runs 3.4 times slower a thread than the reference machine (179 s against 53 s for the agreement bench's 24 ns release run of the whole loop at typ), from the runs on the cut clock path above. The figures of commit 5452054, on the whole clock path with probes of 6.5 ns and starts run again for 12 ns, follow in brackets.

| Part | typ (eb7073c) | slow (e655395) | fast (eb7073c) |
|---|---|---|---|
| search (probes of 4.5 ns) | 52 s, 10 probes (294 s) | 28 s, 7 probes (276 s) | 40 s, 10 probes (276 s) |
| span runs (settled runs of 10 ns, two a kept band) | 92 s, 5 bands (347 s) | 82 s, 5 bands (315 s) | 88 s, 6 bands (308 s) |
| full-tail starts (16 from 5 ns) | 73 s (375 s) | 76 s, 10 went on to 6 or 7 ns (621 s) | 82 s (302 s) |
| start from rest (45 ns) | 33 s (96 s) | 32 s (84 s) | 27 s (86 s) |
| divider trials (24 ns each) | 162 s, 11 (267 s) | 267 s, 16 (566 s) | 176 s, 13 (322 s) |
| whole bench (cpu_s) | 412 s, 6.9 min (1379 s) | 485 s, 8.1 min (1864 s) | 412 s, 6.9 min (1293 s) |
| on the reference machine (divided by 3.4) | 2.0 min (6.8) | 2.4 min (9.1) | 2.0 min (6.3) |
| ngspice decks | 20 (21) | 25 (38) | 23 (24) |

The three corners take 1309 CPU s here, 21.8 minutes, against 4536 s before. The cut clock path drops the 48 MOS devices of three tspc_div2 stages, whose sharp edges cost more than their count: it costs about 0.8 s of one thread a simulated nanosecond here at its 4 ps step, against 2.1 to 3.3 s for the whole path. The divider trials now cost more than all the clock-path runs together, 11 to 21 s of wall time each here. Slow is over 8 minutes by 5 s: its first side (band 13, low) takes 7 trials to bisect and each of the nine others one, at 3.50%.

Two cuts of the divider trials were tried and not taken. A 4 ps largest step instead of 2.5 ps saves 31% of a trial, but near a lock edge it pulls the divider closer to lock: at the faulted copy's band 6 low side at fast, a trial 2.75% out read 2177 ppm against 7948 ppm at 2.5 ps, so the edge would move outward, on the side that flatters the margin. Replacing the tspc_div2 load by a capacitor saves 23% and changes ilfd_buf's load. Replacing the three later halving stages in the clock path, by contrast, leaves ilfd_buf's load as it is.

These costs are of the schematic runs; the extracted core's run at slow is in On the extracted core. The bench's time limit (`minutes` of the vcodiv entry) is three times the slow corner's reference-machine time.

## Planted fault

tests/faults/unbiased_injection.patch cuts R1 from the injection gate, so M7's gate is only AC-coupled from the VCO and floats at whatever its leakage gives (0.59 V at the operating point at slow, near the tank's common mode). The divider still locks near the middle of each band through the device's overlap capacitance, so the bench does not take it for a dead divider, but the range shrinks. signoff's faults check applies the patch to a copy, runs `make netlists` and reruns divider_margin at every corner. The runs in this section are on the schematics, with the ILFD core's estimated wire loads; the fault on the extracted core is in On the extracted core. In the CI run of d678f37 it read:

| Corner | margin_pct, faulted | Worst side | Divider trials | Whole bench (cpu_s) | divider_margin |
|---|---|---|---|---|---|
| typ | 0.04% | band 9, high | 31 | 407 s | fails |
| slow | -0.94% | band 13, low | 44 | 478 s | fails |
| fast | 0.0% | band 9, high | 23 | 359 s | fails |

The row fails at every corner, so the fault is caught. With the first VCO's larger swing at fast (commit d2b0458) the faulted copy still read 2.34% there and passed at that corner. A faulted run cost more than a clean one because every side that misses is bisected on its own; the bench now stops once the margin is under the row's bound.

In the CI run of 9abc739, on the settled drive, the faulted copy read -0.90% at typ and -0.16% at slow, but at fast the span run on band 7 failed its operating point (gmin and source stepping and the transient operating point all failed, the injection gate held only by its coupling capacitor), so fast gave no value and the fault went on the pending list.

The faulted copy now completes at every corner and fails the row. Each run below is `signoff sim signoff/curlew.toml vcodiv --corner CORNER --samples 0 --out build/runs/fault.CORNER.X` in a copy of the worktree outside the repository, with the patch applied by `git apply` and `make netlists` run, on the schematics:

| Commit | Corner | Clock path | margin_pct, faulted | Worst side | Bands measured | Divider trials | Whole bench (cpu_s, this machine) |
|---|---|---|---|---|---|---|---|
| d765292 | fast | whole div16 | 0.625% | band 5, high | 2 of 6 | 13 and a centre trial | 462 s |
| e655395 | fast | cut to the first stage | 0.625% | band 5, high | 2 of 6 | 13 and a centre trial | 360 s |
| eb7073c | fast | cut | 0.625% | band 5, high | 2 of 6 | 13 and a centre trial | 328 s |
| eb7073c | slow | cut | -100% (read as a dead divider) | band 13 | 1 of 4 | a centre trial | 53 s |
| d617ff6 | fast | cut | 0.625% | band 5, high | 2 of 6 | 13 | 295 s |
| d617ff6 | slow | cut | -0.90% | band 13, low | 1 of 4 | 2 | 88 s |
| d617ff6 | typ | cut | 0.25% | band 10, low | 1 of 5 | 7 | 186 s |

At fast the search keeps bands 4 to 9, as on the design. Band 6's low side, the first in the order, bisects to 2.50%; band 5's high side fails there, locks at its span end and bisects to 0.625% (7.8304 GHz locked, 7.8426 GHz free at 685 ppm). The margin is then under 1.5%, so the bench stops before bands 4, 7, 8 and 9, the starts and the start from rest, and prints no stress figure. At typ band 10's low side, the first, locks at its span end and bisects to 0.25%, and the bench stops after that band. At slow the search keeps bands 11 to 14; the divider follows the VCO at band 13's high end but neither at its low end nor at the span's centre, so the low edge lies beyond the centre and the bench prints the centre's margin, -0.90%, after two trials. In the faulted runs of eb7073c and d617ff6 every operating point that needed stepping converged with dynamic gmin stepping. A faulted divider that follows the VCO at neither end of the first band and does not lock at its centre still stops the bench after one trial with -100%.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first probe runs, started from rest with the kick at the enable, showed a VCO swing of 2 mV at 10 ns | The kick came while the VCO's tail was still off, and the tail mirror takes some 20 ns at slow to come up, so the oscillation had to grow from round-off | The span runs start with the enables high and a kick at 0.2 ns; one start from rest per corner kicks at 10 ns and runs 45 ns |
| Every probe and span run at slow read the divider as unlocked although the divider trials locked at the same drive | The lock judgement of the ILFD sweep (300 ppm over 10 ns) was applied to a 3 ns window, in which a divider still pulling in drifts 1000 ppm | The span runs only check that the divider follows within 0.03 cycles over 3 ns; lock edges come from the divider trials alone |
| The faulted copy read -8%, the search's floor, though its worst span end missed the lock edge by about 0.1% | A negative margin was sought 8% in from the span's end, past the far lock edge of a narrow range, so the bisection met two edges | Negative margins are sought no further in than the span's centre |
| The divider's margin was judged at the VCO's swing 5.5 to 8.5 ns after a full-tail start, 0.259 V at slow against about 0.22 V settled (the review's finding 32) | the span runs started with the tail at its full current and the amplitude control had not settled by their window | settled runs: the tank rung and the control preset, a settle check on the swing, and the divider driven at each end's settled swing |
| With the tail gate preset by the vco bench's line and a 1 mA kick, the settle check stopped the bench at slow (band 14, -5.2 mV between windows at 10 ns) | the tank grew from the small kick while the control let the tail gate rise, then overshot and fell on the control's slow mode | the settled runs ring the tank at 40 mV across the coil, as the vco bench does, and preset the tail gate, the peak detector and ivr where the band's probe ended |
| Stress was read only on the bands the search keeps: 1.622 V on band 15 at fast from a full-tail start (the review's finding 33) | the search and the band steps run bands it never keeps | 16 full-tail starts a corner; R42 lengthened (vco_core's note) |
| Full-tail starts of bands 0 to 8 at slow were still rising at 5 ns | at slow the unregulated low bands grow slowly from the kick | a band still rising at 5 ns goes on a nanosecond at a time, to 12 ns at most, and one still rising then stops the bench (run again from the start for 12 ns before commit d765292) |
| The faulted copy's span run on band 7 at fast failed its operating point in CI (commit 9abc739), so fast gave no value | With the injection gate held only by its capacitor, the whole clock path's operating point is marginal: on that span here (commit e655395 with the whole div16 put back, a scratch run), dynamic and true gmin stepping failed and source stepping converged, and in CI source stepping failed too; in the faulted run of commit d765292 at fast, 14 of the 28 operating points that needed stepping went on to source stepping | The clock path keeps only div16's first stage, and dynamic gmin stepping converges at every operating point of the faulted runs at fast |
| A transient operating-point fallback in 10 ps steps for 3 ns (commit d765292) failed when forced on that span (timestep too small); with a 1 ns supply ramp it converged, but a faulted divider trial that the operating point reads locked (173 ppm) then read free | A transient from zero leaves the floating gate at the ramp's charge, not at its leakage level, and it drops the settled runs' ring, so their VCO never started | Dropped; a failed operating point stops the bench, which signoff counts as a failure and not as a catch |
| Under the fault at slow the bench printed -100%, the figure of a divider that locks nowhere, though the divider followed the VCO at band 13's high end | the dead-divider shortcut ran when either span run of the first band missed | it runs only when both miss; otherwise the margin search seeks the edge no further in than the span's centre |
