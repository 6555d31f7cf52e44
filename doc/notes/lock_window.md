# Lock window

A locked loop keeps its band while the die warms or cools. The lock window is the vctrl span between vctrl_mon's two thresholds. Lock rises only with vctrl inside it. Once lock is high, vctrl passing a threshold no longer drops lock: curlew_ctrl sets status bit 3 (edge) and leaves the band alone, since a band change is a 75 MHz jump in the converter's clock. Lock then falls only when the phase goes (phase_ok, or the slip monitor), and only then, after 1 us unlocked, does the band step toward the window. A standby exit with bit 3 set searches again. The logic's part is in the curlew_ctrl note; the thresholds are in the vctrl_mon note.

You size the window against two things: the pump, which is matched over vmid plus or minus 0.25 V (the cp note), and the search, whose kept band leaves the lock point some way from vmid. Between the window's edge and the pump's edge lies the room that the band's drift over temperature may use up.

## Window

The thresholds are shares of vdd, from an rppd ladder; the pump's range is a fixed 0.25 V either side of vmid = vdd/2. At 1.26 V (fast) the pump's range is 0.302 to 0.698 vdd, at 1.14 V (slow) 0.281 to 0.719 vdd.

| Threshold | Before | Now | Reason |
|---|---|---|---|
| high_ref | 0.692 vdd | 0.692 vdd | at fast it already sits 14 mV under the pump's edge; above vmid the search's lock points reach past any high threshold that leaves the typical drift room (below) |
| low_ref | 0.308 vdd | 0.323 vdd | at slow the band speeds up by 13 to 15 MHz as the die cools 50 C, moving vctrl down by up to 44 mV: 0.308 vdd left 31 mV of room there, 0.323 vdd leaves 49 mV, and still holds the lowest lock point of the search (vmid - 0.17 V at slow) by 30 mV |

The window that the drift bench measures with a DC sweep of vctrl_mon, as millivolts from vmid:

| Corner | Low edge | High edge | Pump's range |
|---|---|---|---|
| typ (1.20 V, 25 C) | -213.8 | +226.8 | -250 to +250 |
| slow (1.14 V, 125 C) | -201.4 | +222.1 | -250 to +250 |
| fast (1.26 V, -40 C) | -225.4 | +235.4 | -250 to +250 |

The monitor bench's ramp reads the same thresholds within 2 mV, and at the four crossings the window stays within vmid - 228 mV and vmid + 236 mV (vctrl_mon note).

## Drift bench

benches/drift.py, bench `drift` of signoff/curlew.toml, runs the clock path on its transistor schematics, ilfd_core on its extracted layout from commit 4bb9d12 on (curlew_clock with bias_cgm, the coils, cml_buf into 150 fF a side, the ILFD and its buffer on the logic's divider code; div16 held in reset, which keeps the tank's loads) through the loop bench's probe deck. Each probe starts from its own operating point with the 40 mV kick, sets the temperature with `option temp` before its run, and counts 20 VCO cycles after the 12th, in 5 ns at a 4 ps largest step.

| Step | What it does |
|---|---|
| window | DC sweep of vctrl_mon with bias_cgm: the two thresholds at the corner |
| search | each band the search visits at vmid, measured once; model/bands.py's search with each count read at its floor or one more, at every 0.25 MHz from 240 to 250 MHz, gives the bands that can be kept and the references that keep each |
| lock points | each kept band's lowest and highest lock point (its lowest and highest reference), placed from vmid with 320 MHz/V below and 260 MHz/V above and probed; probed again at the secant's lock point where that lies over 30 mV away; a lock point beyond the window is taken at the window's edge, where the logic leaves it (beyond it, lock can't rise and the band steps) |
| drift | the points within 0.1 V of a pump edge probed at the corner's temperature plus and minus 50 C, inside -40 to 125 C; then the others that 1.5 times the largest move seen, carried over the whole 165 C, could bring to an edge |
| figures | the frequency change at each point, the vctrl that holds the lock point after it (from the local secant slope), and the temperature span until that vctrl meets the pump's edge, linear in the 50 C drift and capped at 165 C |

| Figure | Meaning |
|---|---|
| span_c | least span over the kept bands, their lock points and both directions (the row lock_temperature_span) |
| span_hot_c, span_cold_c | the same, warming and cooling; a corner at an end of the range has one |
| drift_hot_mhz, drift_cold_mhz | largest frequency change at a lock point over 50 C, signed |
| drift_hot_mv, drift_cold_mv, drift_mv | largest move of the held vctrl over 50 C, signed, and its size |
| drift_pct | largest frequency change over 50 C, as a share |
| search_low_mv, search_high_mv | extreme lock points of the search, from vmid |
| lock_low_mv, lock_high_mv | the same, taken at the window's edge where beyond it |
| held_low_mv, held_high_mv | extreme held vctrl after 50 C |
| window_low_mv, window_high_mv | the thresholds, from vmid |
| unprobed_points | lock points left out by the rule above |
| probes, cpu_s | probe runs and ngspice CPU time |

The bench refuses a probe with no frequency, a garbled or repeated one, a window line that is missing, garbled or does not straddle vmid, a falling or flat tuning, and a corner temperature outside the range (benches/tests/test_drift.py).

## Results

From the drift bench on the schematics, with the ILFD core's estimated wire loads on the clock path it probes, `signoff sim signoff/curlew.toml drift --corner CORNER --samples 0` on commit 932e0df (run with the configuration's patience at 3, as the bench's 6 minutes are reference-machine minutes). Millivolts are from vmid; a drift is over 50 C.

| Figure | typ | slow | fast |
|---|---|---|---|
| temperatures (C) | 25 against 75 and -25 | 125 against 75 | -40 against 10 |
| kept bands | 8 to 12 | 11 to 15 | 4 to 9 |
| search_low_mv, search_high_mv | -151.1, +261.6 | -171.3, +298.5 | -125.7 (a guess), +220.7 |
| lock_low_mv, lock_high_mv (in the window) | -151.1, +226.8 | -171.3, +222.1 | -125.7 (a guess), +220.7 |
| drift_hot_mhz, drift_hot_mv | -4.84, +20.4 | | +3.29, -12.2 |
| drift_cold_mhz, drift_cold_mv | -2.57, +16.9 | +14.77, -79.0 | |
| drift_pct | 0.061 | 0.192 | 0.043 |
| held_low_mv, held_high_mv | -153.9, +247.2 | -209.2, +154.3 | +168.8, +208.5 (probed points only) |
| span_hot_c | 56.7 | | 165 |
| span_cold_c | 68.7 | 102.8 | |
| span_c (row lock_temperature_span, at least 50) | 56.7 | 102.8 | 165 |
| probes, unprobed_points | 29, 5 | 28, 0 | 21, 7 |
| cpu_s here | 297 | 303 | 283 |

At fast seven lock points lie over 94 mV from an edge against a largest move of 40 mV over the range, so they were not probed; the low extremes there are the guess from vmid, and held_low_mv covers only the probed points, which all lie above vmid.

Where the span comes from at each corner:

| Corner | Limiting point | Lock | 50 C later | Span |
|---|---|---|---|---|
| typ | band 8 at 242.25 MHz, warming | at the window's edge, +226.8 mV (the search leaves it at +261.6 mV; the logic steps that band) | -2.30 MHz at 113 MHz/V: +247.2 mV | 56.7 C |
| typ | the same point, cooling | +226.8 mV | -1.90 MHz: +243.7 mV | 68.7 C |
| slow | band 12 at 241.5 MHz, cooling | 0.4014 V, -168.6 mV | +13.07 MHz: -208.2 mV | 102.8 C |
| fast | band 4 at 241 MHz, warming | 0.8507 V, +220.7 mV | +3.29 MHz: +208.5 mV, away from the edge | 165 C |

The drift is not one-signed, so a span past 50 C is a linear extrapolation. Near the top of a band at typ both 75 C and -25 C slow the band by about 2 MHz, so vctrl climbs whichever way the die moves; at the lowest lock point warming slows it by 4.8 MHz and cooling speeds it up by 0.9 MHz. At slow, cooling from 125 C speeds every band up, by 8 MHz near the top and 13 to 15 MHz lower down. At fast, warming from -40 C speeds the bands up by 2 to 3 MHz. The figure for the band extremes in the tool notes (Design facts: under 0.05% from -40 to 125 C at typ) is of the varactor's saturated ends; at the lock points the bench measured up to 0.19% over 50 C.

A locked loop calibrated at 25 C therefore holds its band, with vctrl inside the pump's matched range, from -40 C (68.7 C of room) to about 82 C on the worst lock point, one calibrated at 125 C down to about 22 C, and one calibrated at -40 C over the whole range. The aim, the whole -40 to 125 C from calibration at any temperature, is met at fast only. Past the pump's range the loop still keeps lock and band (bit 3 is set from the window's edge on) until the pump's mismatch or the varactor's end costs it the phase.

In the CI run of commit 8dec35b, with the ILFD core simulated from its extracted layout (the ILFD core layout note), the row reads 165, 59.0 and 165 C at typ, slow and fast: the whole -40 to 125 C holds at typ and fast, and at slow a locked loop holds 59 C either way.

## Logic bench cases

The logic bench runs on the plan's values, whose weighted search (the curlew_ctrl note, Search) leaves the lock points within 0.40 to 0.70 V, and within 0.45 to 0.65 V where every count reading keeps the same band (`pll.kept_bands` on the plan's values in steps of 125 kHz or finer from 240 to 250 MHz, a scratch call), inside the plan's thresholds (0.31 and 0.69 vdd). The cases drift the Plant from the bench side through its bank scale, which moves the band's frequency and the ILFD's ranges together.

| Case | Reference | Plant | Checks |
|---|---|---|---|
| drift_after_lock_high | 249.0 MHz, lock at 0.652 V on band 9, the highest lock point that every count reading keeps | the band 0.19% slower over 200 us after lock | lock high and the band kept throughout; bit 3 set exactly when vctrl passed a threshold |
| drift_after_lock_low | 249.5 MHz, lock at 0.453 V on band 10 | the band 0.19% faster over 200 us | the same |
| drift_to_the_edge | 249.0 MHz | 0.7% slower over 200 us: vctrl from 0.652 to past the 0.830 V threshold, standing for a lock point at the transistor search's residual drifting over the range | the same, and vctrl reaches the threshold |
| exit_after_edge | 249.0 MHz | 0.7% slower over 20 us, standby 2 us, a further 0.3% in standby | bit 3 set before standby; the exit searches; lock within 12 us of the exit on the nearest or next band of the moved table, vctrl inside the window |
| exit_moved_in_standby | 249.0 MHz | 1.0% slower in a 2 us standby, bit 3 clear | lock within 12 us of the exit on a fitting band (the exit wakes, lock can't rise, and the band steps after 1 us) |

From `signoff sim signoff/curlew.toml logic` on the working tree of commit 2582c34 with the plant drift at 0.19% (committed as 3b606a0): 184 checks passed, 0 failed, unknown_outputs 0. In drift_after_lock_high vctrl moved from 0.702 to 0.754 V and in drift_after_lock_low from 0.453 to 0.401 V, lock high and the band kept over the 200 us; drift_to_the_edge took vctrl to 0.841 V with lock and band kept and bit 3 set; exit_after_edge locked 7.45 us after the exit, on band 9, searching; exit_moved_in_standby locked 2.38 us after the exit, on band 9, by a band step.

With the weighted search, from `python3 tb/logic.py build/runs/logic_search2` (the `logic` bench by hand) on commit f28c6f0: 188 checks passed, 0 failed, unknown_outputs 0. drift_after_lock_high moved vctrl from 0.652 to 0.703 V and drift_after_lock_low from 0.453 to 0.401 V, lock high and the band kept; drift_to_the_edge took vctrl from 0.652 to 0.846 V with lock and band kept and bit 3 set; exit_after_edge locked 8.66 us after the exit, on band 11, searching; exit_moved_in_standby locked 2.43 us after the exit, on band 10, by a band step. At 247.125 MHz, the former high reference, the weighted search keeps band 9 at 0.450 V, from which 0.5% moves vctrl only to 0.584 V (the same bench on the working tree of commit 13cfe4d: 3 of 188 checks failed, all in drift_to_the_edge and exit_after_edge), so the cases moved to 249.0 MHz and to larger moves.

## Findings

| Finding | Where | Figure | What would fix it |
|---|---|---|---|
| The search can keep a band whose lock point lies past the window, and at typ and slow past the pump's range | the search's decision on counts of one in 256 (about 31 MHz at the VCO, 0.4 of a band step), each read at its floor or one more, with the tuning flattening above vmid | typ: band 8 at 242.25 MHz locks at +261.6 mV; slow: band 11 at 242.25 MHz at +298.5 mV (drift bench) | the logic leaves such a lock point: lock can't rise outside the window, so 1 us later the band steps, which adds about 1 us and a relock to the cold lock. The model bench's search reads exact floor counts and never meets this, so its cold_lock does not include the step. A final decision weighted by side is now built: the search counts its last pair over 256 cycles and weighs a count under the target three times, in curlew_ctrl's search and model/bands.py together (the curlew_ctrl note, Search). The drift bench, whose search_low_mv and search_high_mv above come from the former search, has not been run with it |
| The plan's monitor thresholds | model/plan.py | 0.31 and 0.69 vdd against the schematic's 0.323 and 0.692 | MONITOR_LOW_V at 0.323 vdd; the logic bench runs on the plan's values |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| A locked loop would jump a band as the die warmed | lock fell on vctrl_hi or vctrl_lo, and 1 us later the band stepped | a locked loop keeps lock and band at a threshold, and flags it in status bit 3 |
| The drift bench's first form cost 556 s of CPU at typ here (164 s on the reference machine) | every kept band's both lock points probed at each temperature, each lock point probed twice | points far from an edge left out by a stated rule, a second probe only beyond 30 mV, 20 counted cycles |
| A count of 20 cycles from the 10th read the drift 8% larger than one of 24 from the 12th (band 8 at vmid and band 9 at 0.818 V, typ, 25 against 75 C, a scratch run of the probe) | the amplitude control still settles over the count, and its settling moves with temperature | the count starts at the 12th cycle; 20 cycles are counted |
| Lock points at typ and slow lay beyond the monitor's high threshold and beyond the pump's range | the search's count ambiguity (Findings) | taken at the window's edge, where the logic leaves them; the search itself is a finding |

## Runs

CPU time is ngspice's, summed over the bench's runs, on this machine, where the agreement bench's 24 ns release run of the whole loop at typ took 179 s (53 s on the reference machine, 3.4 times faster a thread). The same probes cost up to 27% more CPU in a run on a busier machine (commit 2582c34 below). The bench's `minutes` is 6: three times its worst reference-machine time, 111 s, rounded up.

| Run | Corners | Probes | CPU here | Reference machine |
|---|---|---|---|---|
| drift, commit 932e0df | typ, slow, fast | 29, 28, 21 | 297, 303, 283 s | 87, 89, 83 s |
| drift, commit 2582c34 (the same probes) | typ, slow, fast | 29, 28, 21 | 378, 340, 261 s | 111, 100, 77 s |
| drift, first form (commit 8c646a7, 24 counted cycles, every point at every temperature) | typ | 42 | 556 s | 164 s |
| vctrl_mon, commit b882a9b | typ, slow, fast, four crossings | | 27 to 28 s a corner (whole signoff run) | about 8 s |
| logic, working tree of 2582c34 | | | 236 s (whole signoff run) | 69 s |
