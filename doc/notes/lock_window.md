# Lock window

A locked loop keeps its band while the die warms or cools. The lock window is the vctrl span between vctrl_mon's two thresholds. Lock rises only with vctrl inside it. Once lock is high, vctrl passing a threshold no longer drops lock: curlew_ctrl sets status bit 3 (edge) and leaves the band alone, since a band change is a 75 MHz jump in the converter's clock. Lock then falls only when the phase goes (phase_ok, or the slip monitor), and only then, after 1 us unlocked, does the band step toward the window. A standby exit with bit 3 set searches again. The logic's part is in the curlew_ctrl note; the thresholds are in the vctrl_mon note.

You size the window against two things: the pump, which is matched over vmid plus or minus 0.25 V (the cp note), and the search, whose kept band leaves the lock point some way from vmid. Between the window's edge and the pump's edge lies the room that the band's drift over temperature may use up.

## Window

The thresholds are shares of vdd, from an rppd ladder; the pump's range is a fixed 0.25 V either side of vmid = vdd/2. At 1.26 V (fast) the pump's range is 0.302 to 0.698 vdd, at 1.14 V (slow) 0.281 to 0.719 vdd.

| Threshold | Before | Now | Reason |
|---|---|---|---|
| high_ref | 0.692 vdd | 0.692 vdd | at fast it already sits 14 mV under the pump's edge; above vmid the search's lock points reach past any high threshold that leaves the typical drift room (below) |
| low_ref | 0.308 vdd | 0.323 vdd | at slow the band speeds up by 13 to 15 MHz as the die cools 50 C, moving vctrl down by up to 43 mV: 0.308 vdd left 31 mV of room there, 0.323 vdd leaves 49 mV, and still holds the lowest lock point of the search (vmid - 0.17 V at slow) by 34 mV |

The window that the drift bench measures with a DC sweep of vctrl_mon, as millivolts from vmid:

| Corner | Low edge | High edge | Pump's range |
|---|---|---|---|
| typ (1.20 V, 25 C) | WTL | WTH | -250 to +250 |
| slow (1.14 V, 125 C) | WSL | WSH | -250 to +250 |
| fast (1.26 V, -40 C) | WFL | WFH | -250 to +250 |

## Drift bench

benches/drift.py, bench `drift` of signoff/curlew.toml, runs the clock path on its transistor schematics (curlew_clock with bias_cgm, the coils, cml_buf into 150 fF a side, the ILFD and its buffer on the logic's divider code; div16 held in reset, which keeps the tank's loads) through the loop bench's probe deck. Each probe starts from its own operating point with the 40 mV kick, sets the temperature with `option temp` before its run, and counts 20 VCO cycles after the 12th, in 5 ns at a 4 ps largest step.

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

RESULTS

## Logic bench cases

The logic bench runs on the plan's values, whose search (exact floor counts) leaves the lock points within 0.45 to 0.70 V, 0.12 V inside the plan's thresholds (0.31 and 0.69 vdd). The cases drift the Plant from the bench side through its bank scale, which moves the band's frequency and the ILFD's ranges together.

| Case | Reference | Plant | Checks |
|---|---|---|---|
| drift_after_lock_high | 247.125 MHz, lock at 0.705 V on band 8 | the band 0.19% slower over 200 us after lock | lock high and the band kept throughout; bit 3 set exactly when vctrl passed a threshold |
| drift_after_lock_low | 249.5 MHz, lock at 0.453 V on band 10 | the band 0.19% faster over 200 us | the same |
| drift_to_the_edge | 247.125 MHz | 0.5% slower over 200 us: vctrl from 0.702 to past the 0.828 V threshold, standing for a lock point at the transistor search's residual drifting over the range | the same, and vctrl reaches the threshold |
| exit_after_edge | 247.125 MHz | 0.5% slower over 20 us, standby 2 us, a further 0.3% in standby | bit 3 set before standby; the exit searches; lock within 12 us of the exit on the nearest or next band of the moved table, vctrl inside the window |
| exit_moved_in_standby | 247.125 MHz | 0.8% slower in a 2 us standby, bit 3 clear | lock within 12 us of the exit on a fitting band (the exit wakes, lock can't rise, and the band steps after 1 us) |

LOGIC

## Findings

FINDINGS

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| A locked loop would jump a band as the die warmed | lock fell on vctrl_hi or vctrl_lo, and 1 us later the band stepped | a locked loop keeps lock and band at a threshold, and flags it in status bit 3 |
| The drift bench's first form cost 556 s of CPU at typ here (164 s on the reference machine) | every kept band's both lock points probed at each temperature, each lock point probed twice | points far from an edge left out by a stated rule, a second probe only beyond 30 mV, 20 counted cycles |
| The first count of 24 cycles from the 12th, shortened to 20 from the 10th, read the drift 8% larger | the amplitude control still settles over the count, and its settling moves with temperature | count from the 12th cycle |
| Lock points at typ and slow lay beyond the monitor's high threshold and, at slow, beyond the pump's range | the search's count ambiguity (below) | taken at the window's edge, where the logic leaves them; the search itself is a finding |

## Runs

RUNS
