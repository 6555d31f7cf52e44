# Model and agreement benches

benches/model_bench.py is one script behind two benches of signoff/curlew.toml. As bench `model` it measures every block at the corner (benches/fit.py, scope plant), fits the loop model (model/pll.py), and prints the rows cold_lock, relock, bandwidth and peaking. As bench `agree` (`--agree`) it measures what the locked loop needs (scope loop), runs the whole transistor loop through a 0.5 rad reference step (benches/step_run.py) and compares vctrl with the model's for the row model_agreement. No figure is typed in: every parameter comes from a run in the same bench at the same corner.

Every figure in this note comes from the schematics, with the ILFD core's estimated wire loads, or from the model fitted on them, in the runs named, except Results on the extracted core and its part below. Since commit 4bb9d12 the fit drives the extracted ILFD core.

## Model bench

| Step | What runs | Figures |
|---|---|---|
| fit | the blocks in their own decks (doc/notes/fit.md) | parameters.json in the run folder, and parameters_chip.json, the same with every VCO frequency taken to the chip's tank (`Parameters.on_chip`, the model note, Gain table), which the steps below judge |
| worst loop | `pll.worst_loop`: each 156.25 kHz reference range's lower edge, the reference 1 kHz below its upper edge, and both sides of every reference where the set of kept bands changes (`pll.judged_references`), every band the search can keep at each with a count one off, the linear loop at the lock point on the settled tuning, Kvco the nine-point curve's local slope, the pump at the icp_trim that the logic's gain table gives for the reference's range and the band | `bw_mhz` twice (the narrowest and the widest, so the row judges both), `peaking_db`, and the band, reference and trim of each |
| cold lock | curlew_ctrl under cocotb around the fitted Plant (tb/around_model.py, model cases), the reference range written into register 12 before en, from en at 240, 245 and 250 MHz; the Plant's pump follows the logic's icp_trim, and a check compares it at lock with the table | `cold_lock_us`, the worst, and one figure per reference |
| relock | once locked, 16 standbys in a row, each with the next release phase: short (99 us, under the 100 us standby limit, so C1 keeps vctrl with the fitted leakage; at 250 MHz, since these standbys cost most of the cases' time) and long (the limit written to 1 us, 2 us of standby, so hold takes vctrl to vmid; at 240 and 250 MHz) | `relock_us`, the worst, and `relock_short_us`, `relock_long_us` |

Lock time, as the Curlew architecture (Logic) defines it, ends when lock is high and the reference-referred phase error stays within 20 ps from then on; cold lock counts from en, relock from standby falling. The release phases spread the first feedback edge evenly over the bounds that the fit's own release run measures. That run starts the VCO kicked, as the loop bench does, and from commit 4b30d59 on it makes four releases a quarter div_clk period apart, as the standby exit bench does. Its latencies agree with that bench's within 10 ps, and at typ its bounds, -132 to +199 ps, lie within 28 ps of that bench's (Block fit, Release bounds). With the fit's earlier two releases the early bound lay 87 ps earlier, and the model's relock read 0.69 us at typ against 0.61 us now.

The planted fault filter_resistor (tests/faults/filter_resistor.patch: R1 of loop_filter given m=2) halves the fitted resistor and fails the bandwidth row. On a copy with the patch the bench gave 2.21 to 2.43 MHz and 2.79 dB at typ (`signoff sim signoff/curlew.toml model --corner typ --samples 0` on a copy of commit faa9187, before the varactor branch was added to the model).

## Agreement

The agreement now runs inside the loop bench's two-run form (doc/notes/loop.md), where the step run and the model fitted in the same script give `loop.vctrl_error_pct`. The former agreement bench (`model_bench.py --agree`) ran the same comparison on its own and has been removed; attempts 1 to 3 below were made with it, attempt 4 with the loop bench.

The transistor half is benches/step_run.py (doc/notes/agree.md): started in lock on the band the fit keeps at 250 MHz, at the vctrl that the settled tuning gives for 8.0 GHz, two cycles in lock, then every reference edge 318 ps earlier, 40 cycles after. The model's `Loop` starts at the transistor's vctrl and C1 on the first compared edge, with the same first feedback offset, and is fed the PFD's own reference edges, which carry the step. `vctrl_error_pct` is the largest difference of the two traces over the 40 edges after the step, as a share of the transistor trace's largest excursion from its value on the step's edge. The run folder keeps both traces in agree_trace.csv.

### Attempts at the agreement row

Each run is `signoff sim signoff/curlew.toml agree --corner CORNER --samples 0` on the schematics; the figure is vctrl_error_pct against at most 20%.

| Attempt | Change | typ | slow | fast | Commit |
|---|---|---|---|---|---|
| 1 | the model as first built: R, C1 and C2 of loop_filter alone at vctrl, the VCO on vctrl itself | 26.2 | | | faa9187 |
| 2 | the varactor branch (Cv, Cm, Rb, fitted from an AC run of curlew_clock at the lock point): the VCO follows its gate-to-channel voltage | 15.5 | 28.6 | 18.1 | 613dbaf |
| 3 | as 2, with ten cycles in lock before the step instead of five, so the VCO's start drift has passed | 17.1 | 29.8 | 18.2 | 613dbaf with STEP_BEFORE = 10 |
| 4 | each band tuned at nine points 62.5 mV apart with Kvco from the local slope, in the loop bench's two-run form, five cycles before the step | | 23.75 | | 80386ce, slow's step run driven by hand on the fit of its run (doc/notes/loop.md) |
| 5 | the loop bench's two-run form with the loop filter's R1 at 12 kOhm and C1 at 27.5 pF (the same zero, more damping) and the pump at the gain table's code on the band kept at 250 MHz (2, 3 and 2) | 19.9 | 19.6 | 19.7 | CI run of 1041975 (`signoff run signoff/curlew.toml`): met |

Attempt 2 stands, since 3 was no better and cost about 100 CPU seconds more a corner. On the first edge after the step the model's vctrl still rises about 20 mV more than the transistor's at typ and slow, and at slow the transistor's vctrl then peaks 37 mV above the model's and settles some 15 mV above it. Replays of the recorded traces through the model (benches/agree_replay.py and scratch variants of the fitted parameters) gave these figures (typ, slow, fast):

| Variant of the fitted parameters | typ | slow | fast |
|---|---|---|---|
| as fitted | 15.8 | 28.2 | 18.3 |
| C2 plus 200 fF | 12.1 | 26.2 | 13.5 |
| pump currents times 1.1 | 20.7 | 22.4 | 23.2 |
| Kvco times 1.1 | 16.6 | 25.7 | 22.5 |
| every band 0.09% slower | 30.7 | 19.6 | 27.6 |

Until attempt 5 no single change that a measurement supports brought slow under 20%. With the filter of attempt 5 the row is met at every corner, by 0.1 to 0.4 points, so a small change to the loop or the model can take it out again. The slow corner's VCO is still drifting 20 ns after its start (doc/notes/fit.md), and the cause of the difference before attempt 5 has not been found.

## Fitted values at each corner

From the model bench's own fit in the CI run of commit 749b1a8 (parameters.json in each corner's run folder), on the schematics. Each value sits beside the measurement it came from (doc/notes/fit.md describes each deck).

| Value | typ | slow | fast | Measurement |
|---|---|---|---|---|
| vmid (V) | 0.5974 | 0.5671 | 0.6287 | loop_filter's hold divider, operating point |
| R (kOhm), C1 (pF), C2 (pF) | 9.995, 33.03, 0.503 | 11.22, 36.33, 0.552 | 8.918, 29.72, 0.454 | loop_filter's impedance at vctrl, AC, fitted |
| Cv (fF), Cm (fF), Rb (kOhm) | 279, 987, 4.79 | 329, 1172, 5.02 | 296, 843, 4.60 | the clock path's admittance at vctrl at the lock point, AC, fitted (the varactor branch) |
| pump up, down at vmid (uA) | 205.0, 204.8 | 170.6, 170.5 | 248.0, 247.6 | the pump's currents against vctrl at icp_trim = 4, DC sweep |
| PFD reset (ps) | 446 | 630 | 324 | the PFD loaded by the pump, transient |
| lock_det threshold (ps) | 863 | 1038 | 713 | bisection of the phase error at which phase_ok falls, lead and lag |
| monitor low, high (V) | 0.367, 0.827 | 0.352, 0.793 | 0.386, 0.865 | vctrl_mon's sweep of vctrl |
| tuned bands; their secant Kvco over vmid +- 0.25 V (MHz/V) | 8 to 12; 270 to 302 | 11 to 15; 273 to 310 | 4 to 9; 256 to 291 | one settled run a band, vctrl stepped, each point extrapolated |
| release bounds (ps) | -137 to +238 | -156 to +282 | -157 to +215 | two releases of curlew_analog, VCO kicked at the start |
| leakage into vctrl in standby (nA) | +0.20 | +2.10 | +0.47 | operating point of curlew_analog in the standby state |

## Results

From the CI run of commit 34f6342 (`signoff run signoff/curlew.toml` on a clean clone), on the schematics; the model's figures come from the model fitted at each corner. The CI run of commit 749b1a8, with the short standby path at 240 MHz too, the pump probes running div16, lock_det bisected in six steps and the divider chirped at 2.5 ps, gave the same figures except the short path's (0.54, 0.91 and 0.55 us).

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| cold lock, worst of 240, 245, 250 MHz (us) | 7.51 | 8.05 | 7.87 | cold_lock, at most 12 |
| relock, worst of 16 phases over both paths (us) | 0.63 | 1.30 | 0.77 | relock, at most 1.5 |
| relock, short path at 250 MHz; long path at 240 and 250 MHz (us) | 0.49; 0.63 | 0.91; 1.30 | 0.44; 0.77 | |
| bandwidth, narrowest to widest (MHz) | 3.60 to 4.13 | 3.36 to 4.05 | 3.53 to 4.96 | bandwidth, 3 to 5 |
| band and reference of the narrowest; of the widest | 9 at 241; 12 at 250 | 11 at 241; 15 at 250 | 8 at 246; 8 at 249 | |
| peaking, largest (dB) | 1.09 | 0.98 | 1.32 | peaking, at most 1.5 |
| agreement with the transistor loop (%) | 15.5 | 28.6 | 18.1 | model_agreement, at most 20 (missed at slow) |
| largest transistor vctrl excursion after the step (mV) | 113.8 | 125.5 | 123.1 | |
| CPU of the model bench; of the agreement bench, in CI with the other benches running (s) | 368; 612 | 330; 565 | 378; 574 | |

The widest bandwidth at fast lies within 1% of the 5 MHz edge, on band 8 at 249 MHz, where the search's residual leaves vctrl at 0.805 V, 0.18 V above vmid, and Kvco at 330 MHz/V; the Curlew architecture's fallback for that, an icp_trim table by reference and kept band, is gain_table on signoff/pending.

## Results with the gain table

Each corner's blocks were fitted once by the model bench with the nine-point tuning (doc/notes/fit.md, Nine-point tuning), on the schematics; the bench then ran its model rows with icp_trim at 4. The rows with the gain table (chosen from typ, slow, fast and fast_hot, the final commit of this work) come from the same script's model part (`model_bench.model_rows`) rerun by a scratch call on each run's parameters.json with the code of that commit: the worst loop and the cocotb cases with the logic's table, the range written as a user would. The fit's code was the same in both; only the trim differs. No bench ran the table end to end at a crossing.

| Figure | slow | fast_hot | fast (proxy) | typ | slow_cold |
|---|---|---|---|---|---|
| bandwidth at icp_trim 4, narrowest to widest (MHz) | 3.26 to 4.87 | 2.74 (band 8, 246 MHz) to 4.62 | 3.44 to 5.34 (band 8, 249 MHz) | not run at trim 4 | not measured |
| peaking at icp_trim 4 (dB) | 1.00 | 1.58 (band 8, 246 MHz) | 1.35 | | |
| bandwidth with the table (MHz) | 3.58 (band 14, 248 MHz, trim 2) to 4.60 (band 14, 249 MHz, trim 4) | 3.32 (band 9, 249 MHz, trim 3) to 4.37 (band 5, 241 MHz, trim 5) | 3.76 (band 7, 245 MHz, trim 3) to 4.58 (band 5, 241 MHz, trim 5) | 3.56 (band 11, 247 MHz, trim 2) to 4.35 (band 12, 250 MHz, trim 3) | |
| peaking with the table (dB) | 0.94 (band 14, 248 MHz) | 1.36 (band 9, 249 MHz) | 1.26 (band 7, 245 MHz) | 1.10 (band 11, 247 MHz) | |
| cold lock, worst of 240, 245, 250 MHz, with the table (us) | 7.94 | 7.88 | not judged | 7.51 | |
| relock, worst of both paths, with the table (us) | 1.23 | 0.78 | not judged | 0.62 | |
| failed model checks, with the table (the logic's icp_trim at lock against the table among them) | 0 | 0 | | 0 | |
| fit run | build/runs/model1.slow, commit c626496 | build/runs/model1.fast_hot, commit c626496 | build/runs/model1.fast, commit 79db05e (stopped at the leakage deck) | build/runs/model1.typ, commit f5c4caf (fit complete; its model part stopped on the older table's definition) | build/runs/model1.slow_cold, commit 79db05e (stopped at the release run) |

A table chosen without typ (commit f5c4caf, from slow, fast and fast_hot) gave 2.68 to 5.97 MHz at typ, since typ's bands fell in cells filled from other corners' bands; typ's fit was then added to the choice. A corner between those fitted may meet the same, so the table needs fits at more points of the range (the crossings with passives against transistors, and slow_cold) before it is trusted.

At fast the bench stopped before writing its parameters, so the fast column is a proxy: the tuned bands, vmid and filter R from that run's log, with C1, C2, the pump, the varactor branch and the monitor from the fast column above (CI run of 749b1a8). Its bandwidth and peaking serve the table's choice; its cold lock and relock are not judged, since its lock_det and release come from slow. Without the table the widest bandwidth at fast passes 5 MHz with the nine-point Kvco, as finding 31 feared.

At slow_cold no row is measured. From a proxy (slow's parameters with slow_cold's tuned bands, vmid and filter R from its log) the search can keep band 11 at 242 MHz with its lock point 0.2 V above vmid, where Kvco is about 111 MHz/V: 1.52 MHz and 1.87 dB at icp_trim 4 and 2.00 MHz and 1.49 dB at icp_trim 7. No trim serves that point; the table was chosen without slow_cold. Band 12, which the search can also keep there, locks 0.13 V below vmid at 340 MHz/V.

The bench took 1486 CPU seconds at slow and 1618 at fast_hot on this machine (the agreement bench's 24 ns release run at typ took 179 s here, 53 s on the reference machine): 437 and 476 s on the reference machine, over the 420 s allowed a corner (doc/notes/fit.md gives the parts). Its `minutes` in signoff/curlew.toml and signoff/cross.toml is 24, three times 476 s. The scratch reruns of the model part took about 3 minutes of one thread each.

## Results at slow with the cheaper tuning run

From `signoff sim signoff/curlew.toml model --corner slow --samples 0 --out build/runs/model_slow` on commit a47ee6f, on the schematics: the fit with each band's tuning run 62.7 ns long (commit 7556c6f), the rows with the logic's gain table. The figures before come from the rerun of the model part on the fit of commit c626496 (Results with the gain table, above), whose tuning run was 76.7 ns long.

| Figure | slow, 62.7 ns tuning run | slow, 76.7 ns tuning run | Row |
|---|---|---|---|
| bandwidth, narrowest to widest (MHz) | 3.49 (band 14, 248 MHz, trim 2) to 4.59 (band 14, 249 MHz, trim 4) | 3.58 to 4.60, on the same bands and trims | bandwidth, 3 to 5 |
| peaking, largest (dB) | 0.95 (band 14, 248 MHz) | 0.94 | peaking, at most 1.5 |
| cold lock at 240, 245, 250 MHz (us) | 7.51, 7.86, 8.01 | worst 7.94 | cold_lock, at most 12 |
| relock, short path; long path (us) | 0.60; 1.19 | worst 1.23 | relock, at most 1.5 |
| failed model checks | 0 | 0 | |
| band at 250 MHz, preset vctrl (V) | 15, 0.4651 | 15, 0.468 | |
| CPU of the bench (s, this machine) | 738: the fit 635, the model part 103 | 1486 | |

The 738 s were taken at a load of 5 to 6 on 8 cores and the 1486 s at a load near 11, and the later fit also probes fewer bands (seven in place of twelve, commit 7556c6f), so only part of the difference is the shorter run; the fit's parts are in doc/notes/fit.md (CPU by part). The bench stays over the 8 CPU minutes aimed at here by 258 s, most of it the five bands' tuning (353 s).

## Slow-and-cold crossing with the weighted search

From `signoff sim signoff/cross.toml model --corner slow_cold --samples 0 --out build/runs/cross_slow_cold` on commit df2e8ec (its model/, rtl/, benches/ and the model cases are those of 13cfe4d), on the schematics; every figure comes from the model fitted in that run, with the gain table as committed. The search is the curlew_ctrl note's (Search): the LSB trial and its neighbour counted over 256 cycles, a count under the target weighed three times. Before it, the same bench at this crossing kept band 11 at 242 MHz with its lock point about 0.2 V above vmid and gave 1.27 to 4.07 MHz and 2.12 dB (commits a01ca8a and ea9648d).

| Row | Result | Limit |
|---|---|---|
| bandwidth_cross, narrowest to widest (MHz) | 3.04 (band 13 at 247 MHz, trim 4) to 4.07 (band 14 at 249 MHz, trim 4) | 3 to 5 |
| peaking_cross (dB) | 1.03 (band 13 at 247 MHz) | at most 1.5 |
| cold_lock_cross, worst of 240, 245, 250 MHz (us) | 9.09 (9.03, 9.09, 9.08) | at most 12 |
| relock_cross, worst of both paths (us) | 1.30 (short 0.49, long 1.30) | at most 1.5 |
| failed model checks | 0 | |

Every band the search can keep, with any count one more, locks within vmid - 0.19 V to vmid + 0.10 V (vmid 0.567 V):

| Reference (MHz) | Band | vctrl (V) | Kvco (MHz/V) | icp_trim | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|
| 240 | 11 | 0.516 | 337 | 4 | 4.02 | 0.84 |
| 241 | 11 | 0.615 | 302 | 4 | 3.61 | 0.91 |
| 242 | 12 | 0.440 | 343 | 3 | 3.51 | 0.92 |
| 243 | 12 | 0.530 | 337 | 3 | 3.50 | 0.93 |
| 244 | 12; 13 | 0.629; 0.377 | 283; 322 | 4; 4 | 3.38; 3.71 | 0.95; 0.89 |
| 245 | 13 | 0.469 | 379 | 3 | 3.92 | 0.85 |
| 246 | 13 | 0.559 | 332 | 3 | 3.46 | 0.94 |
| 247 | 13; 14 | 0.663; 0.390 | 255; 341 | 4; 4 | 3.05; 3.95 | 1.03; 0.85 |
| 248 | 14 | 0.478 | 386 | 2 | 3.42 | 0.94 |
| 249 | 14 | 0.566 | 340 | 4 | 4.07 | 0.83 |
| 250 | 15 | 0.404 | 368 | 3 | 3.74 | 0.88 |

The narrowest bandwidth sits 1.5% above the 3 MHz edge, on band 13 at 247 MHz, 96 mV above vmid, where the cold varactor has begun to flatten (band 12's settled points in this run: 363 MHz/V between 0.445 and 0.507 V, 92 MHz/V between 0.757 and 0.820 V). The gain table was chosen from fits made with the former search, and this crossing was not among them; a table chosen again with this run's fit may widen that point. The longer counts cost 1.06 us of cold lock at 250 MHz; the worst, 9.09 us, leaves 2.9 us to the limit. The bench took 950 CPU seconds on this machine (945.8 s user and 4.6 s system, one thread, 15 min 51 s of wall time with other runs beside it), where the agreement bench's 24 ns release run at typ took 179 s: about 280 s on the reference machine. The typical corner's and the fast-and-hot crossing's runs follow; slow and fast have not been run with this search.

### Typical corner with the weighted search

From `signoff sim signoff/curlew.toml model --corner typ --samples 0 --out build/runs/model_typ` on commit 5c545ee, on the schematics, with the gain table as committed: the bandwidth row misses at typ, where it was met with the former search (3.56 to 4.35 MHz above).

| Row | Result | Limit |
|---|---|---|
| bandwidth, narrowest to widest (MHz) | 2.98 (band 10 at 243 MHz, trim 3) to 4.35 (band 12 at 250 MHz, trim 3): missed | 3 to 5 |
| peaking (dB) | 1.25 (band 10 at 243 MHz) | at most 1.5 |
| cold_lock, worst of 240, 245, 250 MHz (us) | 8.51 (8.51, 8.37, 8.17), 1.0 us more than with the former search | at most 12 |
| relock, worst of both paths (us) | 0.58 (short 0.48, long 0.58) | at most 1.5 |
| failed model checks | 0 | |

The weighted rule keeps band 10 at 243 MHz, which the former search did not keep there; it locks at 0.425 V, vmid - 0.17 V, at 259 MHz/V, and the table's trim for that range (242.5 to 243.75 MHz) and band, 3, was filled without it. A scratch call of `pll.closed_loop` on that run's parameters.json gives 3.39 MHz and 1.14 dB at trim 4 there, and band 9 in the same range 4.42 MHz at trim 4. The gain table has to be chosen again (model/gain_table.py) from fits made with this search at typ, slow, fast, fast_hot and slow_cold; slow and fast have not been run with it (below). The bench took 812 CPU seconds here (807.8 s user, 4.2 s system, 13 min 31 s of wall time), about 240 s on the reference machine.

### Fast-and-hot crossing with the weighted search

From `signoff sim signoff/cross.toml model --corner fast_hot --samples 0 --out build/runs/cross_fast_hot` on commit 2f50050, on the schematics, with the gain table as committed: both bandwidth_cross and peaking_cross miss at this crossing, where they were met with the former search (3.27 to 4.41 MHz, 1.37 dB).

| Row | Result | Limit |
|---|---|---|
| bandwidth_cross, narrowest to widest (MHz) | 2.33 (band 9 at 248 MHz, trim 3) to 4.41 (band 5 at 241 MHz, trim 5): missed | 3 to 5 |
| peaking_cross (dB) | 1.80 (band 9 at 248 MHz): missed | at most 1.5 |
| cold_lock_cross, worst of 240, 245, 250 MHz (us) | 9.81 (8.88, 8.36, 9.81) | at most 12 |
| relock_cross, worst of both paths (us) | 0.78 (short 0.57, long 0.78) | at most 1.5 |
| failed model checks | 0 | |

When hot, the varactor's steep part lies above vmid, so the lock points that the weight now prefers, below vmid, have the lower gain: band 9 at 248 MHz locks at 0.395 V, vmid - 0.17 V, at 197 MHz/V. The bench took 883 CPU seconds here (878.9 s user, 4.3 s system, 14 min 41 s of wall time), about 260 s on the reference machine.

Scratch calls of `pll.worst_loop` and `gain_table.choose` on the parameters.json of the three runs above (typ, slow_cold, fast_hot), with model/bands.py's weight set by hand, give:

| Weight of a count under the target | typ | slow_cold | fast_hot | Worst margin of a table chosen from these three |
|---|---|---|---|---|
| 1 (the 256-cycle pair alone) | 3.45 to 4.35 MHz, 1.12 dB | 1.27 to 4.07 MHz, 2.12 dB | 3.27 to 4.41 MHz, 1.37 dB | -38.6% (no trim serves band 11 at 242 MHz at slow_cold) |
| 3 (as built) | 2.98 to 4.35 MHz, 1.25 dB | 3.05 to 4.07 MHz, 1.03 dB | 2.33 to 4.41 MHz, 1.80 dB | +9.1% |

The first three columns use the table as committed and match the bench runs. So no weight serves all three with the present table, while the weighted search with a table chosen again leaves 9.1% to the nearest limit at these three; slow and fast have no fit with this search yet, so that table is not built.

## Gain table chosen again for the weighted search

The gain table (the model note, Gain table) is now chosen from fits made with the weighted search at all five points, on the schematics: typ, slow_cold and fast_hot from the three runs above (commits 5c545ee, df2e8ec and 2f50050), slow and fast from `signoff sim benches/model.toml fit --corner CORNER --samples 0 --out build/runs/fit_CORNER` (slow on commit 234a3de; fast on commit 4fe6e37, whose first try on 234a3de passed the fit's 15-minute limit in the release run). The search rule and the fit's code are the same in all five. The choice, commit f725d1f, leaves 3.2% to the nearest limit, at fast_hot's band 9 at 249 MHz. A table chosen from the four fits without fast (commit a1a1232) left 9.1% over those four but gave 4.93 MHz at fast (band 9 at 250 MHz, trim 4), 1.4% under the 5 MHz edge; it differs from the committed one in ranges 1, 3, 4 and 7 on bands 0 to 10, where the committed table's trim is one lower, and only fast and fast_hot keep those bands.

| Figure | typ | fast_hot | slow_cold | slow | fast |
|---|---|---|---|---|---|
| bandwidth, narrowest to widest (MHz) | 3.63 (band 9 at 241 MHz, trim 4) to 4.35 (band 12 at 250 MHz, trim 3): met | 3.27 (band 9 at 249 MHz, trim 3) to 4.41 (band 5 at 241 MHz, trim 5): met | 3.45 (band 13 at 246 MHz, trim 3) to 4.03 (band 12 at 242 MHz, trim 4) | 3.64 (band 12 at 241 MHz, trim 5) to 4.38 (band 11 at 240 MHz, trim 4) | 3.83 (band 7 at 245 MHz, trim 3) to 4.84 (band 5 at 241 MHz, trim 5) |
| peaking (dB) | 1.08 (band 9 at 241 MHz): met | 1.37 (band 9 at 249 MHz): met | 0.93 (band 13 at 246 MHz) | 0.93 (band 12 at 241 MHz) | 1.24 (band 7 at 245 MHz) |
| cold lock, worst of 240, 245, 250 MHz (us) | 8.51 (8.51, 8.37, 8.17) | 9.81 (8.88, 8.36, 9.81) | 9.09 (9.03, 9.09, 9.08) | not run | 8.83 (8.83, 8.34, 8.22) |
| relock, worst of both paths (us) | 0.58 (short 0.48, long 0.58) | 0.78 (short 0.57, long 0.78) | 1.30 (short 0.49, long 1.30) | not run | 0.73 (short 0.46, long 0.73) |
| failed model checks | 0 | 0 | 0 | | 0 |
| run | `signoff sim signoff/curlew.toml model --corner typ --samples 0 --out build/runs/model_typ2`: 934 CPU seconds here (929.4 s user, 4.6 s system, 15 min 33 s of wall time), about 275 s on the reference machine | `signoff sim signoff/cross.toml model --corner fast_hot --samples 0 --out build/runs/cross_fast_hot2`: 984 CPU seconds here (979.5 s user, 4.5 s system, 16 min 23 s of wall time), about 290 s on the reference machine | `model_bench.model_rows` called by a scratch script on the parameters.json of the slow-and-cold run above, with the table of commit a1a1232, whose trims at every slow_cold lock point are the committed table's: 85 CPU seconds here | the generator's summary on the fit alone | the generator's summary; cold lock and relock from the same scratch call on the fit of build/runs/fit_fast with the table of commit f725d1f: 88 CPU seconds here |

Every lock point of typ, slow and slow_cold takes the same trim from either table, so the figures of typ and slow_cold hold for both. The table uses trims 5, 6 and 7, whose pump currents are the finger count's scaling (the cp note); no bench has measured them. Limits: bandwidth 3 to 5 MHz, peaking at most 1.5 dB, cold lock at most 12 us, relock at most 1.5 us.

The typ and fast_hot runs started on commit a1a1232, whose table came from the four fits without fast; the five-fit table was written into the worktree while their fits ran, and each run's log shows that its model part read the table of commit f725d1f, which differs from a1a1232 only in that table, so their rows are those of f725d1f. With it every row of the model bench is met at typ and at the fast-and-hot crossing: at typ 3.63 to 4.35 MHz and 1.08 dB, against 3.56 to 4.35 MHz and 1.10 dB with the former search and its table, and the fast-and-hot crossing's narrowest point moves to band 9 at 249 MHz, 9% above the 3 MHz edge. Cold lock and relock at both are the same as with the former table. The slow-and-cold crossing was not run again as a bench; slow and fast were not run as model benches. The fit bench took 779 CPU seconds at slow (775.0 s user, 3.9 s system) and 907 at fast (902.7 s user, 4.1 s system, 15 min 7 s of wall time; the first try used 837 before its time-out), here, one thread each, with other runs beside them.

## Results on the extracted core

In the whole `.ci/run` on a clean clone of commit 8dec35b, with the ILFD core simulated from its extracted layout and the gain table chosen again from the first CI run on it (the model note, Gain table), the model bench gave, at typ, slow and fast: bandwidth 3.59 to 4.36, 3.61 to 4.36 and 3.80 to 4.65 MHz; peaking 1.09, 0.93 and 1.25 dB; cold lock 8.51, 8.97 and 8.83 us; relock 0.69, 1.19 and 0.73 us. At the crossings (signoff/cross.toml): 3.47 to 4.13 and 3.42 to 4.53 MHz, 0.93 and 1.32 dB, 9.09 and 8.85 us, 1.31 and 0.77 us at slow_cold and fast_hot. The loop bench's agreement row read 21.3, 23.4 and 21.6%. The bench took 549, 472 and 574 s of CPU, and 548 and 555 s at the crossings, on this 8-core machine, whose one thread runs the 24 ns release run of the whole loop at typ in 132 to 179 s alone (53 s on the budget's machine).

### Results on the fixed-frequency divider and four releases

From `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/curlew.toml model --corner CORNER --samples 0 --out build/runs/model_CORNER` on commit 4b30d59 (fast on 0597e6c, which fits the same way), on the extracted ILFD core: the fit's divider edges from fixed-frequency lock runs and its release bounds from four releases (Block fit, Divider edges and Release bounds). The CI run of 8dec35b is beside it; the same bench on commit 46cb327 printed that run's typ figures again to the last digit.

| Figure | typ (4b30d59) | typ (CI, 8dec35b) | slow (4b30d59) | slow (CI, 8dec35b) | fast (0597e6c) | fast (CI, 8dec35b) | Row |
|---|---|---|---|---|---|---|---|
| cold lock at 240, 245, 250 MHz (us) | 8.51, 8.51, 8.17 | the same | 8.51, 8.79, 8.94 | 8.51, 8.85, 8.97 | 8.81, 8.34, 8.26 | 8.83, 8.34, 8.21 | cold_lock, at most 12 |
| relock, short path; long path (us) | 0.428; 0.612 | 0.464; 0.692 | 0.552; 1.168 | 0.692; 1.192 | 0.472; 0.713 | 0.524; 0.725 | relock, at most 1.5 |
| bandwidth (MHz) | 3.59 to 4.36 | the same | 3.61 to 4.36 | the same | 3.80 to 4.65 | the same | bandwidth, 3 to 5 |
| peaking (dB) | 1.09 | the same | 0.93 | the same | 1.25 | the same | peaking, at most 1.5 |
| failed model checks | 0 | 0 | 0 | 0 | 0 | 0 | |
| release bounds (ps) | -132.1 to +198.5 | -246.9 to +198.4 | -161.8 to +213.5 | -161.8 to +351.3 | -91.6 to +229.0 | -149.6 to +286.4 | |
| CPU of the bench, this machine (s) | 849 | 549 (494 on 46cb327) | 684 | 472 | 890 | 574 | |

Every row is still met. Relock fell by 0.01 to 0.14 us, since the four releases bound the first edge more tightly. Cold lock moved by up to 0.07 us (245 MHz at slow), and bandwidth and peaking did not move. The bench costs 210 to 320 s more here, almost all of it in the divider's lock runs. 890 s at fast is about 262 s on the budget's machine, 13.1 of the bench's 18 minutes.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The model bench sat over 7 minutes in one VCO probe at fast, then failed (band 0 at vmid) | it probed through the loop bench's deck, with div16 running; that operating point defeated gmin and source stepping, and ngspice fell back to a slow transient operating point | the model bench probes with div16 held in reset, as the fit does (commit a45f0a5) |
| The agreement row read 26.2% at typ | the model left out the varactors' gate network, which loads vctrl and makes the VCO follow vctrl with a 6 to 8 ns lag | the varactor branch, fitted at each corner (attempt 2 above) |
| The script named benches/model.py could not import the model | with benches/ first on the path, `from model import pll` found the script itself | the script is benches/model_bench.py |
| Every logic case after the first passed in no simulated time | each case's Plant starts at zero, but the simulator's clock runs on from the case before | the harness offsets each case's Plant by the simulated time at its start |
| At the fast-and-hot crossing the narrowest bandwidth read 2.74 MHz and the peaking 1.58 dB (band 8 at 246 MHz), and with the nine-point tuning the widest at fast read 5.34 MHz (band 8 at 249 MHz) | Kvco at the lock point runs from 207 to 389 MHz/V over the corners and crossings: the varactor's S-shaped curve moves with temperature (its steep part lies above vmid when hot and below it when cold), and the search leaves the lock point up to 0.2 V from vmid | the gain table by reference range and band (doc/notes/model.md, Gain table); a table of four 2.5 MHz ranges left no trim that served fast and fast_hot on band 8 between 245 and 247.5 MHz, so the ranges are 1.25 MHz |
| The logic cases failed on references outside 240 to 250 MHz once they wrote the reference range | the search cases aim at bands 0 to 15, whose references lie outside the specification's range | those cases write the nearest range |
| At slow_cold the bench stopped in the release run: ngspice's operating point of the running curlew_analog failed (gmin and source stepping, then "timestep too small" at the first point) | not found; the standby operating point converges there since the nodes of curlew_analog were defined in standby | none yet: the rows at slow_cold are not measured |
| At fast the bench stopped in the standby leakage deck after the merge of the standby definitions: gmin and source stepping failed and the transient operating point did not converge | not found; the same deck converged at fast before the merge and at typ after it (8 CPU seconds) | none yet: the rows at fast are not measured |
| The bench stopped at fast in the fit's leakage deck and at the slow-and-cold crossing in its release run ("timestep too small" after gmin and source stepping) | with every ILFD and filter node parked at a rail in standby, ngspice's fallback to source stepping and a transient operating point no longer found the standby and release points; each change alone converged, all together did not | the fit solves those two operating points by direct iteration and gmin stepping alone (OP_STEPS in benches/fit.py, commit 2686c90) |
| At the fast-and-hot crossing the filter fit missed the impedance by 5.4% | the parked vmid divider gives the open hold switch's leakage, about 100 MOhm at 125 C and ff, a path to vss, which bends the 1 kHz points off a pure R-C1-C2 network | the filter sweep starts at 10 kHz, the foot of the jitter band (commit ea9648d); the leakage deck measures the leak on its own |
| At slow the bench stopped in the divider capture: "locked from the start of the chirp" on div_band 1 | the chirp from 30% below the free-running frequency read as locked throughout, where a chirp from 50% out finds the edge 7.7% below | a chirp that the divider follows from its start is run again from 50% out (commit a01ca8a) |
| In CI both crossings gave no value at slow_cold | the crossings ran at nice 10 beside the corners, and the starved bench passed its time limit | the crossings run at the corners' priority (commit 4fe1edc) |
| At the slow-and-cold crossing the narrowest bandwidth read 1.27 MHz and the peaking 2.12 dB (band 11 at 242 MHz, icp_trim 3) | the search kept the nearer of the bracketing pair on counts of one in 256, 0.4 of a band step, which left band 11 locking about 0.2 V above vmid, where the cold varactor is flat, and no trim serves that point | the search counts its LSB trial and the neighbour across the target over 256 cycles and weighs a count under the target three times, in curlew_ctrl and model/bands.py together (commits b2cff2b and df2e8ec): 3.04 to 4.07 MHz and 1.03 dB (above) |
| With the weighted search the bandwidth at typ read 2.98 MHz (band 10 at 243 MHz, icp_trim 3), under the 3 MHz edge | the search now keeps band 10 there, locking 0.17 V below vmid at 259 MHz/V, and the gain table was chosen from the kept bands of the former search | the gain table chosen again from fits made with this search at typ, slow, fast, slow_cold and fast_hot (commit f725d1f): 3.63 to 4.35 MHz and 1.08 dB at typ (Gain table chosen again for the weighted search) |
| With the weighted search the fast-and-hot crossing gave 2.33 MHz and 1.80 dB (band 9 at 248 MHz, icp_trim 3) | the weight keeps lock points below vmid, where the hot varactor is flat, and the gain table was chosen from the former search's bands | the gain table chosen again from the five fits made with this search (commit f725d1f): 3.27 to 4.41 MHz and 1.37 dB at that crossing (Gain table chosen again for the weighted search) |
| The fit bench at fast stopped at its 15-minute limit in the release run (837 CPU seconds, with other runs beside it) | the fit bench's configuration had no patience, where the sign-off configurations double every time-out | patience = 2 in benches/model.toml (commit 4fe6e37); the rerun took 907 CPU seconds and 15 min 7 s |
| A gain table chosen from typ, slow, slow_cold and fast_hot gave 4.93 MHz at fast (band 9 at 250 MHz, trim 4), 1.4% under the 5 MHz edge | fast keeps bands 0 to 10 in ranges that the other four fill only from fast_hot | the table is chosen from all five fits (commit f725d1f), one trim lower there: 3.2% to the nearest limit |
| Every model case crashed at every corner on commit e7d338f (`model: the model cases gave no relock_us`): the cocotb harness looked for a parameters file called 'peaking' | model_rows took the parameters file's name as `name`, which its loop over the bandwidth and peaking figures then reused | the argument renamed `source` (commit 3d0b3c4) |
| signoff/curlew.toml failed in the CI run of commit 1041975 with every row met: "nothing fails under the pending row curlew:spec:model_agreement: remove the row" | the loop filter of R1 12 kOhm and C1 27.5 pF brought model_agreement to 19.9, 19.6 and 19.7%, and its pending row stood on | the row removed (commit 1ec16c5) |
