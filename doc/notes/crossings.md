# Crossings

The signed-off corners bundle process, supply and temperature one way: slow is ss at 1.14 V and 125 C with wcs passives, fast is ff at 1.26 V and -40 C with bcs passives. The specification's ranges (1.14 to 1.26 V, -40 to 125 C) also allow the other bundles, and before the corners count as closed each block's shortest bench must run once at them. benches/crossings.toml defines the four crossings:

| Crossing | Process | Supply (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot | ff | 1.14 | 125 | bcs |
| slow_passives_fast | ss | 1.14 | 125 | bcs |
| fast_passives_slow | ff | 1.26 | -40 | wcs |

The model's rows at slow_cold and fast_hot (bandwidth, peaking, cold lock, relock) run in every CI run through signoff/cross.toml and are not repeated here.

## Benches

`make -j2 crossings` runs each bench below once at each crossing through `signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`, two at a time, every ngspice run on one thread. The configuration includes the specification's limits, so each bench is judged by the rows it feeds. The drawn ILFD core is simulated from its extraction (`make extracted`), every other block from its schematic.

| Block | Bench | Rows judged |
|---|---|---|
| bias_cgm | bias (benches/bias.sp) | none; figures against the bias note |
| vco_core | vco (benches/vco.sp, benches/vco_post.py) | vco_cover_low, vco_cover_high, vco_band_overlap |
| cml_buf | vco, which reads the buffer's swing at every point | output_swing_buffer (below) |
| ilfd_core, extracted, with ilfd_buf | vcodiv (benches/vcodiv.py): 245 to 490 s here against 469 to 643 s for the ILFD range bench in CI, and it judges the divider's margin over the kept bands | divider_margin, stress |
| tspc_div2 | div16 (benches/div16.sp) | div16_speed, div16_ratio, div16_reset (below) |
| pfd | pfd (benches/pfd.sp) | none; figures against the PFD note |
| cp | pump_iv (benches/pump_iv.sp) and pump (benches/pump.py) | ref_spur, static_phase_error (stretch) |
| loop_filter | pump_iv (its R and C), pump (the ripple on it) | ref_spur |
| lock_det | lock_det (benches/lock_det.sp) | lock_det_sample, lock_det_in_lock_lead and _lag, lock_det_out_lead and _lag (below) |
| vctrl_mon | vctrl_mon (benches/vctrl_mon.sp) | none; figures against the monitor note |
| standby exit (curlew_analog) | standby (benches/standby_exit.py) | standby_exit |

The ILFD range bench (signoff/ilfd.toml) was not run at the crossings.

The specification has no row for some of these benches, so benches/crossings.toml adds its own, each on a figure the bench already prints:

| Row | Figure | Limit | Reason |
|---|---|---|---|
| output_swing_buffer | vco.buf_swing_in_range_min_vppd | at least 0.6 V | output_swing's limit; the loop, which judges output_swing, is not run at the crossings |
| div16_speed | div16.fmax_ghz | at least 4.2 GHz | the first stage's requirement in the Curlew architecture (Blocks) |
| div16_ratio | div16.ratio | 15.95 to 16.05 | divides by 16 at 4.2 GHz |
| div16_reset | div16.reset_holds | 1 | q stays low in reset |
| lock_det_sample | lock_det.rc_margin_ns | at least 0 ns | the one-shot's RC node must be back above mid-rail before the next reference edge (lock detector note); a node that never crosses or never returns reads -1 ns. Before commit 52b7461 the figure was the RC node's crossing before ref fell |
| lock_det_in_lock_lead, _lag | lock_det.phase_ok_p500, _m500 | 1 | phase_ok stays high at 0.5 ns of error either way |
| lock_det_out_lead, _lag | lock_det.phase_low_p1500, _m1500 | 1 | phase_ok stays low at 1.5 ns of error either way |

### Reference duty

lock_det samples on a delayed copy of ref, which before commit 52b7461 had to rise before ref fell, and the standby exit releases the divider on a retimed reference edge, so both are also run with the reference at 40% and 60% duty. lock_det.sp takes `.param duty` and benches/standby_exit.py reads `SIGNOFF_DUTY`, both 0.5 by default; `make crossings` passes `--at duty=0.4` or `0.6`. lock_det also runs at both duties at slow and slow_cold, where its RC delay is longest.

The stimulus was checked before the figures were read. lock_det prints the duty it measures on ref at the detector's input, 39.99% and 59.99% at typ. In the standby bench's exit deck every high time of the reference is 1.600 or 2.400 ns, every period 4.000 to 4.0625 ns (the releases' quarter-cycle shifts) and the shortest low time 1.6 ns, so no pulse is a runt. benches/tests/test_standby_exit.py checks the edges of `reference_points` at 40, 50 and 60%.

## Running it

Run `make -j2 crossings` from the project's root; it builds the netlists, the Python environment and the extracted core first if they are missing, and leaves each run's folder, log and record (`NAME.json`: command, exit status, CPU time) in build/runs/crossings, named BENCH.CORNER or BENCH.CORNER.PERCENT, and writes build/runs/crossings/summary.md at the end. benches/crossings.py reads signoff's own spec table of each run and gives one of four outcomes:

| Outcome | Meaning |
|---|---|
| met | every row met |
| missed | a row missed; the run is recorded and the target goes on |
| ran | the bench judges no row and exited cleanly |
| not run | no record, a configuration error, a row not measured, or a failed exit with no missed row |

The target exits non-zero only when a run could not run, and names it; with standby refused at slow_cold it does so today. You can run a subset with `make crossings CROSSING_RUNS="vco.slow_cold lock_det.typ.40"`.

## Results

All figures come from `make -j2 crossings` started on commit f3d9837, with the runs named in the last table repeated after the fixes of commits 9209297, 9fbbabb and 11d86e1 (each run names its commit there). Specification rows and project rows:

| Row | Limit | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| vco_cover_low (GHz) | at most 7.68 | 6.849 | 7.362 | 7.428 | 6.780 |
| vco_cover_high (GHz) | at least 8.0 | 8.137 | 8.574 | 8.671 | 8.072 |
| vco_band_overlap (%) | at least 30 | 37.1 | 92.1 | 75.2 | 75.6 |
| output_swing_buffer (V ppd) | at least 0.6 | 0.730 | 0.799 | 0.679 | 0.869 |
| divider_margin (%), extracted core | at least 1.5 | 5.00 (band 15, high side) | 5.15 (band 9, high) | 5.69 (band 5, high) | 8.0 (the top of the search) |
| stress (V) | at most 1.6 | 1.427 | 1.412 | 1.445 | 1.546 |
| div16_speed (GHz) | at least 4.2 | 5.0 | 7.5 | 5.0 | 9.0 |
| div16_ratio, div16_reset | 16, 1 | 16, 1 | 16, 1 | 16, 1 | 16, 1 |
| ref_spur (dBc) | at most -40 | -63.0 | -65.4 | -59.9 | -66.8 |
| static_phase_error (ps), stretch | under 25 | 9.6 | 0.7 | 10.2 | 5.1 |
| lock_det_sample (ns) | at least 0 | 0.428 | 0.862 | 0.835 | 0.468 |
| lock_det_in_lock_lead, _lag | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| lock_det_out_lead, _lag | 1 | **0, 0 (missed)** | 1, 1 | 1, 1 | 1, 1 |
| standby_exit (rad) | at most 0.5 | **not measured: a runt at the first release (0.819 rad read through it on ebd3cf0)** | 0.313 | 0.273 | 0.392 |

Every row holds at fast_hot, slow_passives_fast and fast_passives_slow. At slow_cold the lock detector of commit 62f9cf0 missed its out-of-lock rows and the standby bench refuses its run; both are described under Failures met. The lock detector's rows above are those of the cell before commit 52b7461; its one-shot cell meets every row at the four crossings and at both duties (The mended lock detector, below). The standby bench's refusal waits on the pending list.

### Blocks' own figures

bias (against typ, slow and fast of 50.0, 42.4 and 59.0 uA; nbias load 10.2, 11.6 and 10.3 uA):

| Figure | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| ivr_cp (uA) | 43.4 | 52.2 | 51.7 | 48.4 |
| ivr_div (uA) | 41.6 | 53.3 | 49.4 | 52.2 |
| nbias load (uA) | 6.5 | 16.4 | 15.0 | 8.1 |
| start-up from en (ns) | 43.4 | 25.7 | 31.5 | 33.3 |
| power (mW) | 0.241 | 0.335 | 0.326 | 0.303 |

These equal the crossing runs of commit 3f193a8 in the bias note.

pump_iv (against worst mismatch 0.35, 0.33 and 0.45% and Icp x R 2.05, 1.91 and 2.21 V at typ, slow and fast):

| Figure | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| worst up/down mismatch over vmid +- 0.25 V (%) | 0.29 | 0.99 | 0.31 | 0.49 |
| Icp at vmid (uA) | 169.3 | 217.2 | 205.8 | 205.9 |
| loop filter R (kOhm), total C (pF) | 10.89, 36.8 | 9.18, 30.2 | 9.18, 30.2 | 10.89, 36.8 |
| Icp x R (V) | 1.84 | 1.99 | 1.89 | 2.24 |
| dump node off vctrl, worst over vmid +- 0.25 V (mV) | 7.7 | 13.0 | 16.1 | 6.0 |

Mismatch stays within the 2% that the Curlew architecture budgets for the spur, but reaches 0.99% at fast_hot, twice the worst signed-off corner. Icp x R spans 1.84 to 2.24 V against 1.91 to 2.21 V at the corners, since the passives and the transistors no longer move together. The model's bandwidth holds at slow_cold and fast_hot in CI; the two passive crossings have no model run, so the bandwidth at Icp x R of 1.89 V (slow_passives_fast) and 2.24 V (fast_passives_slow) has not been judged. `make crossings` now runs the model bench there too (commit fc5c5c2). Its first runs, on commit 3b839f9, were stopped: slow_passives_fast ended at once on the block fit's lock_det trial (the one-shot started disarmed, the block fit note, Failures met), and fast_passives_slow was stopped after 11 minutes to give the machine to CI.

On commit fc5c5c2 (the fit's arming cycle in place; `make crossings CROSSING_RUNS="model.slow_passives_fast model.fast_passives_slow"`) both runs miss the loop's dynamics:

| Figure | slow_passives_fast | fast_passives_slow | Limit |
|---|---|---|---|
| bandwidth, narrowest (MHz) | **2.78** (band 7 at 246 MHz, trim 3) | 3.13 (band 14 at 244 MHz, trim 4) | 3 to 5 |
| bandwidth, widest (MHz) | 4.45 (band 4 at 241 MHz, trim 5) | **6.03** (band 12 at 241 MHz, trim 5) | 3 to 5 |
| peaking (dB) | **1.54** (band 7 at 246 MHz) | 1.04 | at most 1.5 |
| cold_lock (us) | 8.95 | 8.99 | at most 12 |
| relock (us) | 0.85 | 1.11 | at most 1.5 |
| CPU here (s) | 730 | 787 | |

The gain table gives icp_trim by reference range and kept band, and was chosen from fits where the bank's MIM capacitors and the MOS varactors move together. With passives against transistors the same band sits at another frequency and another Kvco, so the table's trim for that band is wrong by up to a factor that takes the loop out of 3 to 5 MHz. The fix the Curlew architecture (Loop) names is a trim from a measured Kvco rather than from the band; it is not built, and this miss stays on signoff/pending (crossings). The dump buffer's offset reaches 16.1 mV at slow_passives_fast, past the 13.3 mV that the pending row dump_buffer_offset gives for slow.

pfd (against reset 0.445, 0.630 and 0.323 ns at typ, slow and fast):

| Figure | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| reset pulse (ns) | 0.610 | 0.413 | 0.628 | 0.324 |
| skew_up_ps, skew_dn_ps | -32.2, 53.9 | -26.0, 41.3 | -36.7, 56.9 | -19.2, 31.2 |
| vctrl_on_skew_ps, vctrl_off_skew_ps | -19.9, -36.0 | -13.4, -15.3 | -19.0, -31.9 | -10.9, -14.2 |
| worst width error against the offset (ps) | 19.9 | 5.5 | 17.1 | 5.6 |
| up and dn held in reset | yes | yes | yes | yes |

Both skews keep the make-before-break sign at every crossing. The width error is 19.9 ps at slow_cold against 15.3 ps at slow; the pump bench's static phase error, which measures the charge itself, stays at 9.6 ps there.

div16 (against 5.0 GHz at slow):

| Figure | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| highest clock still divided by 16 (GHz) | 5.0 | 7.5 | 5.0 | 9.0 |
| stage 1 delay (ps) | 97.6 | 76.7 | 99.0 | 63.9 |
| input capacitance (fF) | 11.2 | 11.4 | 10.7 | 12.2 |

lock_det (against delays of 1.61, 2.06 and 1.25 ns and thresholds of 0.75 to 1.0, 1.0 to 1.25 and 0.5 to 0.75 ns at typ, slow and fast):

| Figure | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| ref to delayed ref (ns) | 2.24 | 1.34 | 1.53 | 1.74 |
| RC node crossing before ref falls (ns) | 0.428 | 0.86 | 0.83 | 0.47 |
| threshold, from the sweep (ns) | above 1.5 | 0.5 to 0.75 | 0.5 to 0.75 | 1.0 to 1.25 |

vctrl_mon: the thresholds and currents equal the crossing runs of commit 3f193a8 in the monitor note to the digits given there (hi 0.687 to 0.701 vdd, lo 0.319 to 0.326 vdd; 17.0 to 40.8 uA; 410 nA disabled at fast_hot).

vco (against the vco note's typ, slow and fast):

| Figure | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| Kvco at vmid, band 8 (MHz/V) | 268 | 297 | 312 | 297 |
| swing a side, smallest and largest (V) | 0.205, 0.323 | 0.309, 0.377 | 0.253, 0.323 | 0.234, 0.281 |
| cml_buf worst cycle, all points (V ppd) | 0.573 (band 0) | 0.781 | 0.639 | 0.741 |
| highest device voltage, sweep and start from rest (V) | 1.363, 1.417 | 1.390, 1.365 | 1.369, 1.424 | 1.439, 1.489 |

vcodiv kept bands 11 to 15 at slow_cold, 5 to 9 at fast_hot, 3 to 8 at slow_passives_fast and 12 to 15 at fast_passives_slow, with the VCO's smallest settled swing 0.285, 0.265, 0.272 and 0.274 V a side.

pump: the band kept and its Kvco were 14 at 231 MHz/V (slow_cold), 9 at 329 (fast_hot), 8 at 323 (slow_passives_fast) and 15 at 377 (fast_passives_slow), with 1.53, 0.82, 1.56 and 0.60 mV of ripple.

standby (against 0.317, 0.292 and 0.428 rad at typ, slow and fast in the CI run of 8dec35b):

| Figure | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|
| first edge, earliest and latest over the VCO's phase (ps) | -109, +200 | -154, +174 | -126, +250 |
| bound (rad) | 0.313 | 0.273 | 0.392 |
| band kept | 9 | 8 | 15 |
| divider latency, reference delay (ps) | 702, 738 | 1075, 1137 | 561, 582 |

### Reference duty

The lock detector's runs below are those of the cell of commit 62f9cf0; the one-shot cell's are under The mended lock detector.

| Run | Duty read at the input (%) | RC node before ref falls (ns) | Threshold (ns) | Rows |
|---|---|---|---|---|
| lock_det typ 40% | 39.99 | 0.280 | 0.75 to 1.0 | met |
| lock_det typ 50% (lock detector note) | | 0.68 | 0.75 to 1.0 | |
| lock_det typ 60% | 59.99 | 1.087 | 0.75 to 1.0 | met |
| lock_det slow 40% | 39.99 | lost: ref falls before the node crosses | 1.0 to 1.25 lagging; a lead is not seen up to 1.5 | **lock_det_sample (-1 ns) and lock_det_out_lead missed** |
| lock_det slow 60% | 59.99 | 0.787 | 1.0 to 1.25 | met |
| lock_det slow_cold 40% | 39.99 | 0.023, and the delayed ref never rises | above 1.5 | **lock_det_out_lead and _lag missed** |
| lock_det slow_cold 60% | 59.99 | 0.850 | 1.0 to 1.25 | met |

| Run | First edge, earliest and latest (ps) | Bound (rad) | standby_exit |
|---|---|---|---|
| standby typ 40% | -159.8, +202.0 | 0.3174 | met |
| standby typ 50% (CI run of 8dec35b) | | 0.317 | met |
| standby typ 60% | -160.0, +201.9 | 0.3171 | met |

At typ the detector keeps 0.28 ns between its RC node's crossing and the fall of a 40% reference, and its threshold does not move. At slow the node crosses mid-rail about 1.65 ns after ref rises, so a reference high for less than about 41% of its period loses the sampling clock of ref's flip-flop: at 40% it never rises, phase_ok no longer sees ref leading, and a 1.5 ns lead reads as in lock. At slow_cold a 40% reference leaves the node 23 ps and the delayed clock still does not rise. At 60% both corners keep 0.79 and 0.85 ns. The specification sets no duty for the reference; these cases stay in `make crossings` as rows.

The standby exit does not move with the reference's duty: each release is taken on a rising edge, and the bench's div_rst falls at a fixed time 1.5 ns before it, so the duty reaches the circuit only through the buffered reference's own falling edges. The logic's timing of div_rst from clk_ctrl is not part of this bench.

## The mended lock detector

The one-shot cell of commit 52b7461 (lock detector note) starts each delay on its input's rising edge, ends it on the delayed edge, and samples up and dn only while the other pulse is absent. It was run at the four crossings with `signoff sim benches/crossings.toml lock_det --corner CROSSING --samples 0` and in the six duty runs with `make crossings CROSSING_RUNS="lock_det.typ.40 lock_det.typ.60 lock_det.slow.40 lock_det.slow.60 lock_det.slow_cold.40 lock_det.slow_cold.60"`, all on commit e19ec28, from the schematic. lock_det_sample now reads the RC node's return above mid-rail against the next reference edge.

| Row or figure | Limit | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| lock_det_sample (ns) | at least 0 | 1.765 | 2.640 | 2.259 | 2.429 |
| lock_det_in_lock_lead, _lag | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| lock_det_out_lead, _lag | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| ref to delayed ref (ns) | | 1.89 | 1.17 | 1.42 | 1.42 |
| threshold, from the sweep (ns) | | 1.25 to 1.5 | 0.75 to 1 | 0.75 to 1 | 1 to 1.25 |
| CPU time, this machine | | 169 s | 134 s | 132 s | 142 s |

| Run | Duty read at the input (%) | ref to delayed ref (ns) | `rc_margin_ns` (ns) | Threshold (ns) | Outcome | CPU (this machine) |
|---|---|---|---|---|---|---|
| lock_det typ 40% | 40.00 | 1.38 | 2.40 | 0.75 to 1 | met (5 rows met) | 136 s |
| lock_det typ 60% | 60.00 | 1.38 | 2.40 | 0.75 to 1 | met (5 rows met) | 140 s |
| lock_det slow 40% | 40.00 | 1.81 | 1.86 | 1.25 to 1.5 leading, 1 to 1.25 lagging | met (5 rows met) | 141 s |
| lock_det slow 60% | 60.00 | 1.81 | 1.86 | 1.25 to 1.5 leading, 1 to 1.25 lagging | met (5 rows met) | 134 s |
| lock_det slow_cold 40% | 40.00 | 1.89 | 1.76 | 1.25 to 1.5 | met (5 rows met) | 161 s |
| lock_det slow_cold 60% | 60.00 | 1.89 | 1.77 | 1.25 to 1.5 | met (5 rows met) | 161 s |

With the one-shots the delay and the threshold do not move with the reference's duty, and the RC node is back at the rail 1.7 ns or more before the next edge.

## The mended benches at the signed-off corners

The vco bench and the standby bench also run in CI, so the deck's gmin stepping and the standby probes' rshunt reach the signed-off corners. The vco bench at typ on commit 9fbbabb (`signoff sim signoff/curlew.toml vco --corner typ --samples 0 --out build/runs/vco.typ.check`, 340 s of CPU here) gave 7.0889 and 8.3630 GHz and 75.14% of overlap, the CI run of 8dec35b's 7.089, 8.363 and 75.1%. The standby bench at typ on the same commit (`signoff sim signoff/curlew.toml standby --corner typ --samples 0 --out build/runs/standby.typ.check`, 388 s) kept band 12 with a preset 0.07 mV above the unshunted probes' (0.57665 against 0.57659 V in the 40% run) and gave -159.7 to +201.9 ps, 0.3172 rad, against 0.317 in CI. slow and fast were not rerun with either change.

## Failures met

| Failure | Cause | Fix, or pending |
|---|---|---|
| The vco bench found no operating point at slow_cold for bands 0 to 5 (12 of 34 points), so the bench gave no figure | source stepping ends on a singular matrix at -40 C with both ILFD bank bits set (div_band 3), and the transient start then fails; gmin stepping had been turned off for the whole sweep | the deck takes dynamic gmin stepping for the points with both bank bits set (commit 9209297). It converges there, and at typ, slow and fast on band 0 it lands within 0.6 mV of source stepping's solution on every node. Rerun at slow_cold: every row met |
| The lock_det bench found no operating point at slow_cold | the load flip-flop, its clock held low, holds a latch with no preferred state, and every stepping method failed on it at -40 C | a nodeset on the flip-flop's outputs (commit 9209297); rerun at slow_cold |
| The standby bench's tuning probe ran for over 20 minutes at fast_passives_slow in a transient start, and was stopped | band 15 at 0.93 V found no operating point by gmin or source stepping | the standby bench's probes take rshunt=1e12, 1 pA at 1 V on every node (commit 9fbbabb); the rerun gave 0.392 rad, met |
| lock_det at slow with a 40% reference gave no figure | ref fell before the RC node crossed mid-rail, so the delayed clock never rose and the deck's measures found nothing | the deck reads a lost sample as -1 ns (commit 11d86e1), so the case is judged as a miss; the detector is unchanged (next rows) |
| lock_det at slow_cold keeps phase_ok high at 1.5 ns of error either way (lock_det_out_lead and _lag missed) | the RC delay grows to 2.24 ns at ss, 1.14 V and -40 C with wcs passives, against 2.06 ns at slow, so the threshold passes 1.5 ns; with a 60% reference it reads 1.0 to 1.25 ns | the flip-flops sample up and dn only while the other pulse is absent, so the PFD's reset pulse leaves the threshold, and R1 and R2 go from 21 to 15 um (commit 52b7461, lock detector note); rerun: met, threshold 1.25 to 1.5 ns |
| lock_det with a 40% reference loses ref's sampling clock at slow and slow_cold (lock_det_sample at -1 ns at slow, lock_det_out_lead missed at both) | the RC node crosses mid-rail 1.65 ns after ref rises at slow, later than a 1.6 ns high time | each delay is a one-shot that the input's rising edge starts and the delayed edge ends (commit 52b7461); rerun at 40% and 60%: met |
| The one-shot cell's bench found no operating point at slow_cold for lags of 1.25 and 1.5 ns | fb's first edge came before the start, so fb was high at the operating point, where the one-shot has two states | the deck's first reference edge moves from 1 to 2 ns (commit e19ec28); rerun: met |
| The standby bench refused its run at slow_cold: the first two feedback edges were 4.075 ns apart against 16 div_clk periods of 4.008 ns, past its 62.5 ps tolerance | at the first release node a of div16's first stage fell only to 0.41 V and recovered, and q1's first pulse peaked at 0.79 V, 268 ps before a full one: a runt from a release that falls in the first stage's capture window. Reading the same waves with the grid check left out (a scratch script, not committed) gives first edges of +353, +104, +46 and -8 ps for the four releases, 0.554 rad at the first, and a bound of -173 to +508 ps, 0.797 rad. On ebd3cf0 the same release gave a runt of 0.770 V that passed the grid check (52 ps), and the bench gave 0.819 rad; it now refuses a first q1 pulse under 0.9 vdd | not mended. The release reached div16's first stage in its capture window, which exists at every corner and is 3 ps wide at slow_cold in scratch runs at 4 GHz; a kit clock gate, a release latch and a release flop on div_clk were tried there, and none removes the window without adding one to several div_clk periods of latency, which the reference delay's buffers cannot match over the corners (standby exit note, Release window). Pending |

## Runs

CPU time is this machine's (8 cores shared with other work; its one thread runs the whole loop's 24 ns release run at typ in 132 to 179 s, against 53 s on the machine of the project's CPU budget), from each run's record.

| Run | Commit | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| vco | 9209297 | 342 s | 350 s | 368 s | 368 s |
| vcodiv | f3d9837 at slow_cold, 9209297 elsewhere | 356 s | 490 s | 443 s | 245 s |
| standby | f3d9837 at slow_cold, 9209297 at fast_hot and slow_passives_fast, 9fbbabb at fast_passives_slow | 407 s (refused) | 388 s | 424 s | 364 s (first run stopped after 1302 s) |
| lock_det | 11d86e1 at slow_cold, 9209297 elsewhere | 113 s | 109 s | 116 s | 103 s |
| pump | as vcodiv | 73 s | 76 s | 70 s | 69 s |
| div16 | as vcodiv | 37 s | 70 s | 34 s | 80 s |
| pfd | as vcodiv | 141 s | 136 s | 124 s | 117 s |
| pump_iv, bias, vctrl_mon | as vcodiv | 4, 2, 10 s | 4, 2, 13 s | 3, 2, 10 s | 3, 2, 11 s |

| Duty run | Commit | CPU |
|---|---|---|
| lock_det typ 40%, 60% | 11d86e1 | 110 s, 108 s |
| lock_det slow 40%, 60% | 11d86e1 | 102 s, 106 s |
| lock_det slow_cold 40%, 60% | 11d86e1 | 110 s, 112 s |
| standby typ 40%, 60% | f3d9837 | 406 s, 410 s |

The standby run at slow_cold was repeated on ebd3cf0, with the probes' shunts, in 403 s; it read 0.819 rad through a runt at its first release, which the bench refuses since e07c8cc (standby exit note, Release window).

The first `make -j2 crossings` took 73 minutes of wall time and 132 CPU minutes here, the stopped standby run included. The 48 runs as recorded above add up to 126 CPU minutes here, some 37 on the budget's machine; `make crossings` is not part of CI.
