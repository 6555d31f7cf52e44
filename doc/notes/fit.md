# Block fit

The edge-by-edge loop model takes its physics from one JSON object of parameters a corner, in the form of the model's `Parameters`. benches/fit.py measures the blocks at the corner that signoff sets, each in its own small deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and always on the transistor schematics, except ilfd_core, which is its extracted layout from commit 4bb9d12 on, fits the parameters and writes them to `parameters.json` in $SIGNOFF_DIR. `measure(bench, figures=None, scope="plant")` returns the same JSON text to any bench built on the loop bench's `Bench`, so the model and agree benches can call it. Run it as bench `fit` (scope plant) or `fit_loop` (scope loop) of benches/model.toml:

`signoff sim benches/model.toml fit --corner typ --samples 0 --out build/runs/fit_typ`

`signoff sim benches/model.toml fit_loop --corner typ --samples 0 --out build/runs/fit_loop_typ`

The bench fails (exit 1) on a failed simulation, a missing or garbled printed reading, a filter fit that misses the impedance by more than 5%, a threshold outside its search range, a divider code that does not lock at its centre or still locks 30% out, a free run with no steady output, a tuning point whose windows do not form one settling exponential, a tuning curve that does not rise, or any failure of the standby exit bench's release checks.

## Scopes

| Scope | Measures | Leaves out | For |
|---|---|---|---|
| plant | everything below | nothing | the logic bench's `Plant` and the model bench |
| loop | filter and vmid, pump, PFD reset, the band that the loop bench's search keeps at 250 MHz (its own vmid probes, four or five), that band's settled tuning, its divider code, leakage, the varactor branch | lock_det, monitor, release, the other bands and codes | the loop bench's `Loop`; 183 to 325 CPU seconds on the slow machine with nine tuning points (doc/notes/loop.md), before the divider's fixed-frequency lock runs, which took 217 s of 313 at typ (Divider edges) |

The loop scope's JSON has no lock_det, monitor or release section; the model reads it, runs `Loop` and `closed_loop` on it, and its `Plant` refuses it. In both scopes divider.codes covers only the codes that the map gives to bands with tuning points.

## Measurements

| Block | Deck | What it reads | Parameter |
|---|---|---|---|
| loop_filter | AC sweep, 1 kHz to 10 GHz, 10 points a decade, hold open; operating point of a second filter with hold closed | R, C1 and C2 by a Gauss-Newton fit of R + C1 in series with C2 across, on the relative error; the held node's voltage | filter, vmid_v |
| cp | operating points at icp_trim = 4 with up (or dn) held on, vctrl through 10 Ohm from vmid - 0.35 to vmid + 0.35 V in 50 mV steps | current into vctrl with up on, out of it with dn on | pump |
| pfd | 10.5 ns transient at 250 MHz with no offset, loaded by lock_det and the pump; the second edge pair after the reset is released | mean width of the upb and dn pulses | reset_s |
| lock_det | five trials of 9.2 ns, each an arming cycle with both edges together and then one edge pair a reference period later, a lead copy and a lag copy of pfd and lock_det in each, bisected together over 0.45 to 1.65 ns | phase error where phase_ok falls, to 37.5 ps; the smaller of lead and lag | lock_det |
| vctrl_mon | DC sweeps of vctrl up (hi) and down (lo) | vctrl where hi rises and where lo rises | monitor |
| VCO search | the loop bench's vmid probe of curlew_clock (40 cycles from the 16th rise of an 8.5 ns start) for every band that the logic's search visits at 240 to 250 MHz in 1 MHz steps with one-count errors, the readings taken both as read and to the chip's tank (`pll.tank_hz` at the runs' 4 ps step); each reference's search stops at its first unprobed band, and the bands so asked are probed in one deck a round | frequency over 40 cycles | vco, one point a band; vco.step_s, the runs' step |
| VCO tuning | one 62.7 ns run of curlew_clock for every band the search can keep, described below | nine points 62.5 mV apart over vmid plus or minus 0.25 V, settled; the tank swing and common mode in each point's last window | vco, nine points a kept band |
| ilfd_core | the range bench's free runs, all four codes in one deck (10 ns each, the drive at its common mode); then each div_band that a band with points uses, driven as the VCO drives it at the smallest tuned swing and its common mode, by fixed-frequency lock runs of the VCO-and-divider bench (24 ns at a 2.5 ps largest step, judged on the last 10 ns), each edge sought by the range bench's search to 0.25% of the centre (Divider edges, below) | twice the free-running output frequency; the last locked input frequency on each side | divider |
| release | 31.2 ns of curlew_analog on the band kept at 250 MHz, vctrl preset for 8 GHz from its settled points; four releases, as the standby exit bench makes, at 17 ns and then each a reference period and a quarter div_clk period (62.5 ps) after the one before (Release bounds, below) | first feedback edge minus the PFD's reference edge and the div_clk wait of each release, bounded over the VCO phase by the standby exit bench's offset_bounds | release |
| leakage | operating point of curlew_analog in standby, vctrl forced to the preset | current the source takes from vctrl | leakage |
| varactor branch | AC run of curlew_clock on the band kept at 250 MHz, vctrl driven at its preset, 100 kHz to 10 GHz, 20 points a decade; checked on that band's settled tuning steps | the admittance at vctrl up to 300 MHz, fitted as Cv in series with Cm across Rb; the six gates' transfer | varactor |

In the probes and the tuning runs div16 is held in reset. It then switches nothing, which saves a fifth to a third of each run; over 25 ns of band 12 at typ the frequency moved by under 2 ppm.

## Settled tuning

The loop bench's probe reads a VCO that has not settled. The varactor gates are AC-coupled to the tank and biased through about 30 kOhm, so after the start, and after every vctrl step, the frequency creeps as that bias relaxes. You see it in 90 ns scratch runs of band 12 (start at vmid, step to vmid + 0.25 V at 30 ns and to vmid - 0.25 V at 60 ns, 2.5 ns windows, on commit 129fd10 and its working tree):

| Corner | Ratio of successive window differences after the start (time constant) | Left in the 20 to 22.5 ns window, against the fitted exponential |
|---|---|---|
| typ | 0.63 (5.4 ns) | 59 ppm |
| slow | 0.72 (7.6 ns) | 179 ppm |
| fast | 0.61 (5.1 ns) | 36 ppm |

Waiting the start out to 0.01% would take 27 ns at slow on band 12, and longer on band 11, whose window differences at 20 ns were still 100 to 136 ppm. So each kept band runs once, like this:

| Time (ns) | vctrl | Read |
|---|---|---|
| 0 | vmid, tank kicked by 40 mV | |
| 5 to 13 | vmid | four 2 ns windows, fitted with one exponential: vmid |
| 13.3 | vmid - 0.25 V | three 2 ns windows from 2.5 ns after the step, by Aitken's extrapolation |
| 22.1 | vmid + 0.25 V | the same |
| 30.9, 36.2, 41.5 | vmid + 0.1875, + 0.125, + 0.0625 V | two 2 ns windows from 1 ns after the step, extrapolated with the ratio of the first full step's windows |
| 46.8, 52.1, 57.4 | vmid - 0.0625, - 0.125, - 0.1875 V | the same |
| 62.7 | | end |

The two full steps give the varactor branch's check and the ratio that the fine steps use. The six fine steps fill in the curve, so the model's Kvco at a lock point comes from the points either side of it, 62.5 mV apart, and not from a cubic through three points 0.25 V apart that misses the varactor slices' bend (finding 31 of the review of the logic, the model and the corners). Each fine step is an eighth of a full one, so its fast part is too, and 1 ns of gap does. Every fine step goes down, as the first full step does, so two windows and that step's ratio q give the point as w2 + (w2 - w1) q / (1 - q). The hazard is a fine step that settles unlike the full one: in the tests a synthetic run whose whole move lags reads within 0.035% when the fine steps settle 0.5 ns faster or slower than the full step (0.03% with the 1.5 ns gap and 2.5 ns windows before), and the schematic's VCO moves four fifths of each step at once, so its error is about a fifth of that.

Until commit 7556c6f the run was 76.7 ns: the wait closed at 15 ns, every window was 2.5 ns and each fine step's gap 1.5 ns. Windows of 2 ns were first refused for scattering by up to 300 ppm; that was before each window read the phase between every other edge. About a fitted exponential, the held run of the tuning check at slow (below) scatters by 1.4 ppm rms (2.4 ppm at most) in 2 ns windows, 1.7 ppm in 2.5 ns and 1.7 ppm in 1 ns. Read again in place from the 76.7 ns run of band 15 at slow (build/runs/tuning_check_base, the same history), 2 ns windows from 1 ns after each fine step move the fine points by -18 to +32 ppm, 2 ns windows move the full steps' points by +4 and -11 ppm and the start's by +22 ppm; 1.5 ns windows from 1 ns would move the fine points by up to 52 ppm, and from 0.75 ns by up to 85 ppm, so the windows stop at 2 ns.

### Tuning check

benches/tuning_check.py (bench `tuning_check` of benches/model.toml) tunes one band as the fit does, then holds it at one vctrl for 40 ns, kicked at the start as in the tuning run, and reads windows of the fit's width from 5 ns on. It prints the model's tuning at that vctrl, the fit's extrapolation from the first four windows, the lowest and the last window, and the model's error against the last window. From `signoff sim benches/model.toml tuning_check --corner slow --samples 0 --out build/runs/NAME` on the schematics, before the cheaper run (commit 68895e5, build/runs/tuning_check_base) and after it (commit 7556c6f, build/runs/tuning_check):

| Band 15 at slow, vctrl 0.45 V (GHz) | 76.7 ns run (68895e5) | 62.7 ns run (7556c6f) |
|---|---|---|
| the model's tuning (nine points, monotone cubic) | 7.99560 | 7.99505 |
| held run, last window | 7.99566 (35 to 37.5 ns) | 7.99560 (37 to 39 ns) |
| held run, lowest window | the last | the last |
| held run, extrapolated from the first four windows | 7.99480 (5 to 15 ns) | 7.99459 (5 to 13 ns) |
| model's error against the last window | -8 ppm | -68 ppm |
| CPU of the bench (s), the tuning run's deck (s, wall) | 204, 153 | 197, 166 |

Both lie within the 0.02% asked. Rerun on commit a47ee6f, whose tuning run is 7556c6f's, as `signoff sim benches/model.toml tuning_check --corner slow --samples 0 --out build/runs/tuning_check_slow`, the check gave the same figures (7.995053 GHz for the model, 7.99560 GHz for the last window, -68.4 ppm) in 112 CPU seconds of this machine at a load of 5 to 6 on 8 cores. The held run still fell by 9 ppm between its last two 2 ns windows, so its settled value lies some 20 to 30 ppm below the last window, and the model's error against it is nearer -40 ppm. The 62.7 ns run reads its points earlier on the slow creep that the start leaves, so its points lie 14 to 75 ppm below the 76.7 ns run's except at vmid (+21 ppm) and vmid + 0.1875 V (+69 ppm); a point read later reads higher, as below. The two runs shared the machine with five other workers at a load near 11 on 8 cores, the second more than the first (the same 40 ns held deck took 61 s and 114 s of wall time), so their CPU times are not a clean comparison. With commit c626496, before the standby definitions were merged, the same check gave 7.99403 GHz for the model against 7.99418 GHz for the last window (-18 ppm), and the three-point cubic of finding 31 gave 8.0004 GHz.

The first 5 ns hold the swing's build-up, which is not one exponential; from 5 ns on the ratio of 2.5 ns windows stays within 0.6 to 0.76 at every corner (0.66 to 0.80 over 2 ns windows). After a step a faster part dies in the first 2 ns: windows from 1.5 ns after a 0.5 V step read up to 400 ppm off, from 2.5 ns on within 60 ppm of the window 27 ns after it at every corner. Each window's frequency comes from the phase between every other rising tank edge, which cancels the ILFD's pull that alternates from one VCO cycle to the next, and each point's last window ends 0.3 ns before the next step. A point is refused when its ratio lies outside 0 to 0.919 (a time constant over 23.7 ns, as 0.9 was over 2.5 ns windows), or when the fitted exponential misses its windows by more than a fifth of their largest difference.

A kept band's table holds these nine points only; the search's short probe is not among them, and the parameters' source text says so. A band that the search only visits keeps its short probe alone. The search first decides on the short probes, which read about 0.15% high; on the settled points the model's search may visit or keep other bands (at typ it asked for band 14, which had no point). So after tuning, the search runs again with each tuned band read as the model reads it, through its tuning curve at the measured vmid, probes any new band it visits and tunes any new band it keeps, until it keeps no untuned band. A band tuned once stays tuned, so the band kept at 250 MHz on the short probes, which the release and the loop bench use, is always among them. Each reference's search stops at the first band that it has no reading for, and the bands so asked are probed together; until commit 7556c6f the search read such a band as 8.0 GHz and went on, so each round also probed the bands down a guessed path. At typ that probed bands 0 to 2 and 5, which the search on measured values never reads (14 bands in four decks then, 10 in five now).

Against long single-point runs of band 12 at typ (60 ns at one vctrl, div16 held in reset, scratch runs on commit 129fd10), from `signoff sim benches/model.toml fit --corner typ` on commit bfe58e1:

| vctrl (V) | Settled point (GHz) | Long run, lowest window (GHz) | Long run, 55 to 57.5 ns (GHz) | Difference from the long run's range | Short probe (GHz) |
|---|---|---|---|---|---|
| 0.35 | 7.91814 | 7.91803 | 7.91811 | +4 ppm | |
| 0.6 | 7.99264 | 7.99258 | 7.99273 | within | 8.00495 |
| 0.85 | 8.06916 | 8.06920 | 8.06984 | -5 ppm | |

All three agree within 0.02%. The long runs show a second, slower part that the start leaves: after their lowest window (15 to 32 ns) they rise again, by 10 ppm at vmid - 0.25 V, 19 ppm at vmid and 79 ppm at vmid + 0.25 V by 57.5 ns, and have not stopped. A point that the schedule reads earlier or later moves with it: the same band read with the first step at 20.3 ns in place of 15.3 ns (commit 1ad23f4) gave 8.06975 GHz at vmid + 0.25 V, 73 ppm higher. The tests put the reading of a synthetic run (a start 12 MHz off settling with 5 ns, a step down with 8 ns and up with 5 ns, cycles alternating by 0.2%) within 20 ppm of each point.

## Varactor branch

The AC run sees the clock path's operating point at rest. You read the admittance at vctrl as Y / s = Clow - D s tau / (1 + s tau): Clow is Cv, the drop D is Cv^2 / (Cv + Cm) and tau is Rb (Cv + Cm). For each tau the fit is linear in Clow and D; a golden section on log tau finds the best, on the relative error up to 300 MHz (above that the tank shows). The fit fails when it misses by more than 3%, when the drop is under 1% of Clow or above it, or when the corner lies outside the sweep. As a check the fit logs the six gates' mean transfer at 316 MHz against the branch's sRbCv / (1 + s tau).

The running VCO is checked on the settled tuning run's two steps, which the fit already makes. The ratio q of the three window differences gives tau = -2.5 ns / ln q, and the first window's share of the whole move, against the mean of 1 - (1 - f) e^(-t / tau) over 2.5 to 5 ns after the step, gives the instant fraction f. Where the AC run's tau or Cm / (Cv + Cm) differs from the steps' mean by more than 20%, the steps' values set Cm and Rb (Cv stays the AC run's), since the running VCO carries the tank's swing on the varactor gates; branch_from_running then reads 1.

## Printed figures

| Figure | Meaning |
|---|---|
| vmid_v, reset_ps, icp_up_ua, icp_down_ua | hold voltage, PFD reset pulse, pump currents at the sweep point nearest vmid |
| resistor_kohm, c1_pf, c2_pf | the filter fit |
| threshold_ps, lead_ps, lag_ps | lock_det: the smaller threshold, and each side (plant scope) |
| monitor_low_v, monitor_high_v | vctrl where lo and hi change (plant scope) |
| bands_probed, bands_kept, bands_tuned, band_250, vctrl_preset_v, swing_min_v | the probes' count, the bands kept on the final search and those tuned on any, the release band and its preset, the divider's drive |
| vco_vmid_ghz_bN, probe_vmid_ghz_bN, kvco_mhz_per_v_bN | each tuned band's settled vmid, its short probe, and its slope at vmid (the secant over vmid +- 62.5 mV) |
| divider_low_ghz_dN, divider_high_ghz_dN, divider_free_ghz_dN | each measured div_band's lock edges and free-running frequency, in VCO frequency |
| release_early_ps, release_late_ps | the release bounds (plant scope) |
| leakage_na | net current into vctrl in standby; negative droops |
| varactor_cv_ff, varactor_cm_ff, varactor_rb_kohm | the branch written to the parameters |
| branch_ac_tau_ns, branch_ac_fraction | the AC fit's Rb (Cv + Cm) and Cm / (Cv + Cm) |
| branch_gate_transfer, branch_fit_gate_transfer | the six gates' mean transfer at 316 MHz, and the fitted branch's |
| branch_running_tau_ns, branch_running_fraction | the tuning steps' mean time constant and instant fraction |
| branch_from_running | 1 when the running VCO's values set Cm and Rb |
| cpu_s | CPU time of the script and its simulations |

## Results

From `signoff sim benches/model.toml fit --corner CORNER --samples 0 --out build/runs/fit_CORNER` and `signoff sim benches/model.toml fit_loop --corner typ --samples 0 --out build/runs/fit_loop_typ`, on the schematics, commit bfe58e1, against the short-probe run at typ on commit 0ca565c. All figures come from the schematics, with the ILFD core's estimated wire loads, as does every figure of this section and of its parts below, except Divider edges and Release bounds, which come from the extracted core and say so. For the ILFD capture edges (div_band 0 to 3), the drawn core's lock ranges at slow, from the range bench, are in ILFD range bench (On the extracted core).

| Parameter | typ, short probes (0ca565c) | typ | slow | fast | typ, loop scope |
|---|---|---|---|---|---|
| vmid (V) | 0.5974 | 0.5974 | 0.5671 | 0.6287 | 0.5974 |
| PFD reset (ps) | 445.9 | 445.9 | 630.4 | 323.8 | 445.9 |
| pump up, down at vmid (uA) | 205.03, 204.82 | 205.03, 204.82 | 170.64, 170.50 | 248.01, 247.58 | 205.03, 204.82 |
| R (kOhm), C1 (pF), C2 (pF) | 9.995, 33.03, 0.5025 | 9.995, 33.03, 0.5025 | 11.22, 36.33, 0.5515 | 8.918, 29.72, 0.4537 | 9.995, 33.03, 0.5025 |
| lock_det lead, lag (ps) | 887.5, 862.5 | 887.5, 862.5 | 1037.5, 1037.5 | 712.5, 712.5 | not measured |
| monitor lo, hi (V) | 0.3670, 0.8270 | 0.3670, 0.8270 | 0.3520, 0.7925 | 0.3860, 0.8650 | not measured |
| bands probed at vmid | 12 | 14 (0 to 2, 4 to 14) | 12 (0 to 2, 4, 8 to 15) | 11 (0 to 2, 4 to 10, 12) | 4 (8, 10 to 12) |
| bands kept, tuned | 8 to 12 | 8 to 12 | 11 to 15 | 4 to 9 | 12 |
| band at 250 MHz, preset vctrl (V) | 12, 0.5852 | 12, 0.6243 | 15, 0.4517 | 9, 0.6825 | 12, 0.6243 |
| that band at vmid: settled, short probe (GHz) | 8.00493 (probe) | 7.99264, 8.00495 | 8.03734, 8.05188 | 7.98436, 7.99316 | 7.99264, 8.00495 |
| Kvco of the kept bands at vmid (MHz/V) | 296.5 to 331.8 (short probes, secant over +-0.15 V) | 269.6, 276.8, 285.0, 293.1, 302.1 (settled, secant over +-0.25 V) | 272.9, 283.2, 291.6, 300.1, 309.6 | 256.1, 262.2, 269.8, 276.1, 285.3, 291.2 | 302.1 |
| smallest tuned swing (V peak a side) | 0.258 | 0.256 | 0.221 | 0.272 | 0.264 |
| div_band 0: low, high, free (GHz) | 7.448, 9.276, 8.279 | 6.962, 9.298, 8.279 | 6.638, 8.770, 8.071 | not needed | not needed |
| div_band 1 | 6.767, 8.848, 8.005 | 7.141, 8.871, 8.005 | 6.940, 8.467, 7.780 | 6.733, 9.278, 8.219 | 6.956, 8.757, 8.005 |
| div_band 2 | 6.715, 8.412, 7.708 | 6.555, 8.434, 7.708 | 5.809, 8.041, 7.474 | 6.501, 8.904, 7.935 | not needed |
| div_band 3 | 6.289, 8.332, 7.484 | 6.553, 8.355, 7.484 | 6.256, 7.843, 7.245 | 6.733, 8.855, 7.721 | not needed |
| release bounds over the VCO phase (ps) | -134.9 to +300.9 | -136.7 to +237.6 | -156.4 to +282.3 | -157.1 to +214.8 | not measured |
| standby leakage into vctrl (nA) | +0.286 | +0.204 | +2.103 | +0.470 | +0.204 |
| cpu_s | 373 | 328 | 306 | 333 | 69 |

Kvco is lower than the short probes' figure mostly because it is now the secant over 0.5 V of an S-shaped curve rather than over 0.3 V; the settled points themselves lie 0.11 to 0.18% below the probes at vmid. The preset vctrl at typ rose by 39 mV with the settled band 12, and the late release bound fell by 63 ps with it.

The plant scope is over its 300 CPU seconds at every corner, by 6 to 33 s. The parts at typ, from the deck times in its log: vmid probes 67 s (14 bands in four decks, the last from the search on settled points), tuning 99 s (5 runs), divider 66 s (four codes, since the settled search visits bands 13 and 14), release 66 s, lock_det 17 s, the rest 11 s. Against the short-probe run, div16 in reset took a third off each probe and tuning costs 20 s a band in place of 27 s, but the second search round and div_band 0 added 26 s. The probes stay the loop bench's own, since the fit's band at 250 MHz must be the loop bench's. What is left to trim: an earlier first release where ilfd_buf has started (it starts 10 ns after the start at slow), or a narrower lock_det range; neither was tried.

The divider's low capture edges moved from run to run by more than their table suggests: div_band 1's low edge read 6.899, 7.141 and 6.956 GHz in three typ runs whose smallest swings were 0.2562, 0.2561 and 0.2638 V, and a 25% chirp at the same rate in place of the 30% one moved div_band 3's by 6% (commit 1ad23f4). The last slip before capture comes at a point that the chirp's phase history decides. The high edges and the free-running frequencies stayed within 2%. From commit 4b30d59 on the edges come from fixed-frequency runs (Divider edges, below).

The release bounds, -137 to +238 ps at typ, lay within 91 ps of the standby exit bench's -228 to +180 ps at typ (commit d678f37) at both ends. Release bounds, below, finds why and gives the fit four releases from commit 4b30d59 on.

The varactor branch at typ, loop scope, from `signoff sim benches/model.toml fit_loop --corner typ --samples 0 --out build/runs/fit_loop_typ` on the schematics, commit 163455b (the branch deck took under a second; the whole run 52.5 CPU seconds), and again as build/runs/fit_loop2_typ on commit 96f4721 with the same values (65.9 CPU seconds). The plant scope's run inside the model bench (`signoff sim signoff/curlew.toml model --corner typ --samples 0 --out build/runs/model2_typ`, commit 33f078c) read the same branch from band 12:

| Reading | AC run at 0.6243 V | Running steps (vmid to -0.25 V, then to +0.25 V) |
|---|---|---|
| Cv (fF) | 279.2 | |
| Cm (fF) | 987.5 | |
| Rb (kOhm) | 4.789 | |
| tau (ns) | 6.07 | 7.75, 4.67 (mean 6.21) |
| instant fraction Cm / (Cv + Cm) | 0.780 | 0.849, 0.791 (mean 0.820) |
| gates' mean transfer at 316 MHz | 0.217 against the branch's 0.220 | |

The two agree within 20%, so the AC run's values stand. The design's parts are 6 x 123 fF = 738 fF of MIM and six 31 kOhm resistors (5.17 kOhm in parallel); the lumped Cm comes out larger because the slices are biased differently, so each gate's transfer differs (0.35, 0.19 and 0.12 a side at 300 MHz), and one lumped branch fits their sum. The down step reads slower than the up step, as the varactors' capacitance is larger at low vctrl.

### Nine-point tuning

From `signoff sim` of the model bench (`build/scratch` copies of signoff/curlew.toml and signoff/cross.toml with `patience = 3`, the model bench alone) on the schematics, benches/fit.py as in commit c626496 (slow, fast_hot) and 79db05e with the standby definitions merged (fast, slow_cold). Kvco is the secant over vmid plus or minus 62.5 mV.

| Corner | Bands kept | Kvco at vmid (MHz/V) | Band at 250 MHz, preset vctrl (V) | Run, CPU of the bench (s) |
|---|---|---|---|---|
| slow | 11 to 15 | 332, 346, 356, 365, 376 | 15, 0.468 | build/runs/model1.slow, 1486 |
| fast_hot | 4 to 9 | 272, 280, 286, 295, 301, 308 | 9, 0.628 | build/runs/model1.fast_hot, 1618 |
| fast | 4 to 9 | from its log; the bench stopped at the leakage deck | | build/runs/model1.fast |
| slow_cold | 11 to 14, band 10 tuned too | from its log; the bench stopped at the release run | | build/runs/model1.slow_cold |

The local slope at vmid lies 15 to 22% above the old secant over 0.5 V at slow (273 to 310 MHz/V), and its top, 376 MHz/V on band 15, passes the Loop budget's 370. The preset at slow rose from 0.4517 to 0.468 V, the 20 mV that finding 31 put between the three-point model's lock point and the transistor's.

The curve's shape follows temperature: at fast_hot the steep part lies above vmid (band 4: 145 MHz/V over the lowest step, rising to 303 MHz/V 0.16 V above vmid), at slow_cold below it (band 12: 302 MHz/V over the lowest step, 360 MHz/V just below vmid, then 344, 308, 247, 176 and 94 MHz/V up to vmid + 0.25 V). At slow_cold a lock point 0.2 V above vmid, where the search can leave band 11 at 242 MHz, sees about 110 MHz/V.

CPU on this machine (179 s for the agreement bench's 24 ns release run at typ), from the deck times of the fast_hot run: vmid probes 194 s, tuning 915 s (six bands, 134 to 170 s each for 76.7 ns), divider 117 s, release 200 s, lock_det 45 s, pump and PFD 24 s, the rest 12 s; the model cases 110 s. The tuning was 35.9 ns a band before, about 71 s here, so the six fine steps add about 490 s a corner here (145 s on the reference machine). The bench took 1486 s at slow and 1618 s at fast_hot, 437 and 476 s on the reference machine against the 420 s (7 minutes) allowed: it is over by up to 13%. Cheaper fine steps (2 ns windows, a 1 ns gap) or an earlier first release were not tried then; commit 7556c6f took the cheaper fine steps (CPU by part, below). The loop scope, which tunes one band, was not run on this code; by the same deck times it grows by about 80 s here (24 s on the reference machine) from its 69 s.

### CPU by part

The fit charges its CPU time, its simulations' included, to its parts as it goes and logs them in one line, `CPU by part`. At slow, on the schematics, commit a47ee6f, on this machine with five other workers (load 5 to 6 on 8 cores):

| Part | Fit bench (s) | Fit inside the model bench (s) |
|---|---|---|
| filter, pump and PFD | 14 | 14 |
| lock_det, four trials | 17 | 21 |
| monitor | 2 | 2 |
| vmid probes, bands 8, 10 to 15 in four decks | 67 | 61 |
| tuning, bands 11 to 15, 62.7 ns each (58 to 79 s of wall time a deck) | 353 | 353 |
| divider, div_bands 0 to 2 | 70 | 69 |
| release | 91 | 110 |
| leakage | 4 | 4 |
| varactor branch | 1 | 1 |
| the fit | 619 | 635 |
| the model's worst loop and cases | | 103 |
| the bench | 619 | 738 |

The runs are `signoff sim benches/model.toml fit --corner slow --samples 0 --out build/runs/fit_base_slow` and `signoff sim signoff/curlew.toml model --corner slow --samples 0 --out build/runs/model_slow`. Both fits gave the same figures; the same decks took up to 20% more CPU in the second, as the load rose. The tuning is 57% of the fit and the release, the divider and the probes 11 to 15% each. The model bench at slow is over the 8 CPU minutes (480 s) aimed at by 258 s; without the tuning it would take 385 s.

The loop scope at slow (`signoff sim benches/model.toml fit_loop --corner slow --samples 0 --out build/runs/fit_loop_slow`, same commit and load) took 154 CPU seconds: filter, pump and PFD 12 s, vmid probes of bands 8, 12, 14 and 15 45 s, the tuning of band 15 70 s, div_band 0 24 s, leakage 3 s, varactor branch 1 s. It lies under the 3 CPU minutes aimed at.

Each cut below was tried at slow on commit a47ee6f and refused; the fit is unchanged.

| Cut | Saves at slow | What it does to the figures | Run |
|---|---|---|---|
| divider chirps of 16 ns in place of 24 ns, over the same 30% | 24 s (46 s in place of 70 s) | the high edges move out by 9.6% (div_band 0: 8.678 to 9.512 GHz), 2.6% and 2.4%, the low edges by -0.8%, +1.6% and +0.3%: the faster chirp ends its last slip further out, so it overstates the lock range | scratch call of `measure_divider` at the fit's smallest swing, 0.2324 V about 1.010 V; the 24 ns edges from build/runs/fit_base_slow |
| the probe's largest step 5 ps in place of 4 ps | 7% of each probe (8.96 s in place of 9.62 s, band 11) | the probe reads 0.12% low (7.68355 against 7.69250 GHz); at 6 ps it costs more (11.2 s) and reads 0.19% low. At 5 ps the run takes 15% fewer steps but more iterations a step | scratch copies of the vmid3 deck |
| vmid from three windows, 5 to 11 ns, by Aitken's extrapolation | 2 ns a band, about 11 s | vmid moves by -74 to +75 ppm | read again in place from the tuning runs of build/runs/fit_base_slow, bands 11 to 14 |
| fine steps from two 1.5 ns windows | 6 ns a band, about 34 s | the fine points move by -49 to +38 ppm, which moves the local Kvco by up to 4% (neighbouring points lie 2100 to 3000 ppm apart) | the same |
| fine steps from one 2 ns window, the lagging share taken from the first full step's time constant and instant fraction | 12 ns a band, about 67 s | the fine points move by -258 to +88 ppm, beyond the 0.02% asked | the same, bands 11 to 15 |
| one deck's operating point shared by the bands | under 1% | none: parsing and the operating point of a probe deck take 0.5 CPU s | scratch copy of the vmid0 deck with `op` for `tran` |
| the divider only on the div_bands of the kept bands | div_band 2, 23 s | the logic's search drives div_band for every band it visits (band 8 first), and the Plant refuses a visited band whose code has no range, so the code stays | |

The search already tunes only the bands it keeps over 240 to 250 MHz: five at slow, all of them kept on the settled points. What remains is the tuning run itself, which reads each point as briefly as its accuracy allows. A tuning that continued from its band's vmid probe (the probe is the run's first 8.5 ns) would save 8.5 ns of 62.7 ns a band, about 48 s at slow; it was not tried.

### Divider edges

From commit 4b30d59 the fit measures the divider as the ILFD range bench does, by calling that bench's code rather than a copy. The free-running frequencies are the range bench's centres: twice the output frequency of a 10 ns free run, all four codes in one deck. Each edge is found by the range bench's search (a guess, a walk and a bisection; the first code starts at 5% by 1%, each later code on the line through the codes before it by 0.25%). Each trial is the VCO-and-divider bench's fixed-frequency lock run and judgement, through a view of the fit's bench that leaves out that bench's stress. The fit stops at 0.25% of the centre where the range bench goes to 0.125%, which saves a run on each edge; the model only asks on which side of an edge the VCO lies.

At typ on the extracted core, in GHz of input frequency, from the fit inside `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/curlew.toml model --corner typ --samples 0 --out build/runs/model_typ` on commit 4b30d59, the same bench on commit 46cb327 (build/runs/model_base_typ, chirps; it printed the CI run's figures to the last digit), and the range bench in the CI run of commit 8dec35b:

| div_band | Chirps, fit (46cb327 and CI run of 8dec35b) | Fixed frequency, fit (4b30d59) | Range bench (CI run of 8dec35b) | Chirp against range bench, low and high | Fit against range bench, low and high |
|---|---|---|---|---|---|
| 0 | 6.5156 to 9.2286 | 7.3392 to 8.9747 | 7.3287 to 8.9641 | -11.09%, +2.95% | +0.14%, +0.12% |
| 1 | 6.4188 to 8.9041 | 7.1348 to 8.6807 | 7.1346 to 8.6705 | -10.03%, +2.69% | +0.00%, +0.12% |
| 2 | 6.2371 to 8.5459 | 6.9206 to 8.3584 | 6.9299 to 8.3580 | -10.00%, +2.25% | -0.13%, +0.00% |
| 3 | 6.6522 to 8.2416 | 6.7634 to 8.1272 | 6.7724 to 8.1269 | -1.78%, +1.41% | -0.13%, +0.00% |
| free-running, div_band 0 to 3 | 8.1663, 7.9192, 7.6638, 7.4671 (6 ns run) | 8.1774, 7.9276, 7.6682, 7.4733 | 8.1771, 7.9273, 7.6679, 7.4730 | | |
| drive | 0.276 V peak about 1.065 V | the same | 0.274 V peak about 1.066 V, band 8's span end | | |

At slow, from the same bench on commit 4b30d59 (`--corner slow`, build/runs/model_slow; the fit's drive 0.233 V peak about 1.010 V) against the CI run of 8dec35b (chirps, and the range bench at 0.230 V peak about 1.012 V), in GHz:

| div_band | Chirps, fit (CI run of 8dec35b) | Fixed frequency, fit (4b30d59) | Range bench (CI run of 8dec35b) | Chirp against range bench | Fit against range bench |
|---|---|---|---|---|---|
| 0 | 7.0898 to 8.6126 | 7.4898 to 8.4485 | 7.4896 to 8.4483 | -5.34%, +1.94% | +0.00%, +0.00% |
| 1 | 6.6670 to 8.1646 | 7.2597 to 8.1478 | 7.2692 to 8.1477 | -8.28%, +0.21% | -0.13%, +0.00% |
| 2 | 6.4185 to 7.9841 | 7.0216 to 7.8411 | 7.0308 to 7.8410 | -8.71%, +1.83% | -0.13%, +0.00% |

At fast, from the same bench on commit 0597e6c, which measures the divider as 4b30d59 does (`--corner fast`, build/runs/model_fast; the fit's drive 0.296 V peak about 1.129 V), against the CI run of 8dec35b (the range bench at 0.296 V peak about 1.130 V), in GHz:

| div_band | Chirps, fit (CI run of 8dec35b) | Fixed frequency, fit (0597e6c) | Range bench (CI run of 8dec35b) | Chirp against range bench | Fit against range bench |
|---|---|---|---|---|---|
| 1 | 6.4723 to 9.1921 | 7.0015 to 9.1526 | 7.0011 to 9.1521 | -7.55%, +0.44% | +0.01%, +0.01% |
| 2 | 6.5443 to 8.8715 | 6.8299 to 8.8376 | 6.8197 to 8.8469 | -4.04%, +0.28% | +0.15%, -0.11% |
| 3 | 6.6911 to 8.5399 | 6.6893 to 8.6115 | 6.6889 to 8.6206 | +0.03%, -0.94% | +0.01%, -0.11% |

The fit's edges now lie within 0.15% of the range bench's at every corner, inside the two searches' resolutions and the up to 3 mV between their drives. The chirps missed by far more, mostly outward. Their low edges lay 1.8 to 11.1% low at typ, 5.3 to 8.7% at slow and up to 7.6% at fast, and their high edges up to 3.0% high. Two chirped edges lay inside the range instead: div_band 3's at fast, whose high edge read 0.94% low, and div_band 3's at typ, whose low edge even lay above div_band 2's. Run again on the same commit, a chirp gives the same figures to the last digit, so the scatter between runs came from the drive and the code, not from the solver. The model never met the difference. The model part, rerun by a scratch call of `model_bench.model_rows` on the typ parameters of the CI run of 8dec35b with the range bench's edges in place of the chirps', printed every figure the same (cold lock 8.5125, 8.5143 and 8.172 us, relock 0.464 and 0.692 us, bandwidth 3.593 to 4.358 MHz, peaking 1.087 dB). No case took the VCO between the two sets of edges.

The edges cost 31 lock runs at typ (9 a side for div_band 0, then 2 or 3 a side), 17 at slow, where the first code lies nearer the 5% guess, and 32 at fast, where it lies 13 to 14% out. The divider part took 372, 219 and 364 CPU seconds at typ, slow and fast, against 53 and 47 s with chirps at typ and slow. The model bench took 849, 684 and 890 s, against 549, 472 and 574 s in the CI run (this machine, which runs the 24 ns release run of the whole loop at typ in 132 to 179 s alone). 890 s is about 262 s on the budget's machine, tripled 13.1 minutes, against the model bench's 18. The loop scope measures one code. At typ (`PATH=$PWD/.venv/bin:$PATH signoff sim benches/model.toml fit_loop --corner typ --samples 0 --out build/runs/fit_loop_typ`, commit a259ba4) it took 18 lock runs, 217 s of its 313 CPU seconds. That is 4.6 of the 6 minutes benches/model.toml gives it, and the loop bench's two-run form pays the same. Its div_band 1 locks from 7.1150 to 8.7005 GHz at 0.284 V peak, band 12's smallest swing, which is wider than the plant scope's 0.276 V.

### Release bounds

The fit bounds the first edge over the VCO phase with the standby exit bench's offset_bounds. For each release the first edge less its div_clk wait is the latency. The capture threshold lies at or before the smallest wait and after the largest wait less a div_clk period (250 ps). The bounds take the worst of that span, so the closer the waits bunch, the wider the bounds. Both benches read each release with the same functions (first_edge, capture_wait). From the CI run of commit 8dec35b on the extracted core (first edge and wait of each release, ps):

| Corner | Fit, two releases from the kicked start at 17 and 21.06 ns | Latency | Bounds | Standby bench, four releases from rest, 97 to 125 ns | Latency | Bounds |
|---|---|---|---|---|---|---|
| typ | (+3, 37), (-52, -22) | -34, -30 | -246.9 to +198.4 | (+91, 134), (+49, 91), (-4, 30), (-49, -19) | -43 to -30 | -159.7 to +201.9 |
| slow | (+124, 155), (+66, 133) | -31, -67 | -161.8 to +351.3 | (-52, -11), (-66, -24), (+105, 170), (+105, 149) | -65 to -41 | -146.3 to +186.0 |
| fast | (+101, 130), (+36, 61) | -29, -25 | -149.6 to +286.4 | (+183, 193), (+133, 162), (+65, 91), (+7, 32) | -29 to -10 | -86.8 to +272.7 |

The latencies agree within 10 ps. The fit's lie inside the standby bench's span at typ and fast, and at slow 10 ps above it and 2 ps below it, while the standby bench's own four releases spread by 13 to 24 ps. So neither the kicked start against the start from rest, nor the release at 17 ns against 97 ns, nor which edge starts the count moves the first edge. The bounds differ because two waits bracket the threshold loosely: 59, 22 and 69 ps apart at typ, slow and fast, against 152, 194 and 161 ps for the standby bench's four. The fit's bounds were therefore wider than the standby bench's by 84 ps at typ, 181 ps at slow and 76 ps at fast.

From commit 4b30d59 the fit makes four releases as the standby bench does: the first at 17 ns, then each one reference period and a quarter div_clk period (62.5 ps) later than the one before, with div_rst high between them (release schedule in the tests). The run grows from 23.1 to 31.2 ns. At typ (model bench, commit 4b30d59) the releases read (+3, 37), (-52, -22), (+132, 165) and (+70, 117), latencies -47 to -30 ps, and bounds -132.1 to +198.5 ps against the standby bench's -159.7 to +201.9 ps. At slow they read (+124, 155), (+66, 133), (+3, 65) and (-49, -5), latencies -67 to -31 ps, waits 160 ps apart, and bounds -161.8 to +213.5 ps against the standby bench's -146.3 to +186.0 ps (+351.3 ps with two releases). At fast (commit 0597e6c) they read (+101, 130), (+36, 61), (-21, -1) and (+167, 188), latencies -29 to -20 ps, and bounds -91.6 to +229.0 ps against the standby bench's -86.8 to +272.7 ps. Here the fit's four waits bracket the threshold more tightly than the standby bench's, and its latest latency lies 10 ps before that bench's first release from rest (-10 ps), so its late bound lies 44 ps earlier. Both bounds are worst cases over the phase. The model's relock at fast read 0.472 and 0.713 us on the fit's four releases against 0.512 and 0.721 us on the standby bench's bounds (below), so the 44 ps shorten relock by 0.01 to 0.04 us. The release part took 92, 91 and 82 CPU seconds at typ, slow and fast, against 63 and 73 s with two releases at typ and slow.

| Release bounds (ps), typ unless named | Source | Relock, short path; long path (us) |
|---|---|---|
| -246.9 to +198.4 | fit, two releases (CI run of 8dec35b, and build/runs/model_base_typ) | 0.464; 0.692 |
| -159.7 to +201.9 | standby bench (CI run of 8dec35b), in the CI run's typ parameters; scratch rerun of the model part | 0.428; 0.633 |
| -132.1 to +198.5 | fit, four releases (build/runs/model_typ, commit 4b30d59) | 0.428; 0.612 |
| slow: -161.8 to +351.3 | fit, two releases (CI run of 8dec35b) | 0.692; 1.192 |
| slow: -146.3 to +186.0 | standby bench (CI run of 8dec35b), in the CI run's slow parameters; scratch rerun of the model part | 0.512; 1.164 |
| slow: -161.8 to +213.5 | fit, four releases (build/runs/model_slow, commit 4b30d59) | 0.552; 1.168 |
| fast: -149.6 to +286.4 | fit, two releases (CI run of 8dec35b) | 0.524; 0.725 |
| fast: -86.8 to +272.7 | standby bench (CI run of 8dec35b), in the CI run's fast parameters; scratch rerun of the model part | 0.512; 0.721 |
| fast: -91.6 to +229.0 | fit, four releases (build/runs/model_fast, commit 0597e6c) | 0.472; 0.713 |

All of them lie within the relock row's 1.5 us, the slow ones by 0.31 to 0.34 us. The early bound sets the longest relock, so the two-release bounds overstated it by 0.06 to 0.08 us at typ; at slow the late bound sets the short path, which they overstated by 0.14 to 0.18 us. Cold lock, the worst of the three references, moved by under 0.03 us (8.968 to 8.944 us at slow, 8.940 with the standby bench's bounds), and bandwidth and peaking did not move. The rows of both model bench runs on commit 4b30d59 are in the model bench note (Results on the fixed-frequency divider and four releases).

### Failures met in the divider and release fits

| Failure | Cause | Fix |
|---|---|---|
| The chirped low edges of the extracted core at typ lay 1.8 to 11.1% below the range bench's, the high edges 1.4 to 3.0% above them, and their scatter between runs with drives under 3% apart reached 4% | Where a chirp's last slip ends depends on its phase history, not only on the lock range; a fixed-frequency run has no such history | The fit calls the range bench's search on fixed-frequency lock runs (commit 4b30d59); its edges now lie within 0.15% of that bench's |
| The model bench stopped at slow and at fast_hot with "phase_ok lead threshold is outside 450 to 1650 ps" (CI run of commit 3b839f9, after lock_det's one-shot cell): every trial read phase_ok high, up to 1612 ps of error | each trial had one edge pair; the one-shot's latches have two states at the operating point, and at slow and fast_hot they started disarmed, so the first edge fired no delayed clock and nothing was sampled. A scratch rerun of the 1050 ps trial at fast_hot read phase_ok high with one edge pair and low with an arming cycle before it | each trial starts with an arming cycle, both edges together, and its edge pair comes one reference period later (commit a44c865, `lock_edges`); the model bench then read 806 and 769 ps at fast_hot and 1256 and 1219 ps at slow (`signoff sim signoff/cross.toml model --corner fast_hot` and `signoff/curlew.toml model --corner slow` on a44c865) |
| The fit's release bounds lay up to 181 ps wider than the standby bench's, the early one 87 ps earlier at typ | Two releases' waits bracket the capture threshold only to their spread, 22 to 69 ps against a 250 ps period | Four releases a quarter div_clk period apart, as the standby bench makes (commit 4b30d59) |
| The model judged lock points some 90 mV above the chip's (fast_hot_high, band 9 at 0.53 V: 7.94379 GHz read at the tuning runs' 4 ps step against 7.96971 GHz at 0.5 ps) | trapezoidal integration at a step h runs a tank at f as atan(pi f h) / (pi h), 0.34% slow at 8 GHz and 4 ps | the fit records its step (vco.step_s), the model bench and the gain table's generator judge `Parameters.on_chip()`, and the plant's search also reads its probes at the chip's tank, so that every band the chip keeps is tuned (up to seven bands a corner, against five or six) |

## Tests

benches/tests/test_fit.py holds known-answer tests: the filter fit on synthetic impedances rounded to six digits (the plan values, R halved, unequal capacitors), the lock edges of a synthetic code on both sides (unequal, in both orders), a later code guessed from those before (two runs a side), a code that does not lock at its centre or locks beyond the search, a lock run that fails and a garbled offset before (all refused), the lock runs' deck on the bench's header and netlist, the divider's codes from synthetic centres and windows and a code without a centre (missing or NaN, refused), the four releases' schedule (and a single release refused), the release bounds from two and from four waits, the lock_det bisection with lead and lag unequal in both orders, Aitken's extrapolation of rising and falling exponentials, the fitted exponential over five windows with and without noise, windows that ramp, swing or grow (refused), the window frequency under an alternating pull, synthetic runs stepping down then up and up then down, starts that settle (kept) and that don't (refused, named at vmid), a step that settles with 60 ns (refused), the schedule, the search run again on settled points until it keeps no untuned band (a bank 30 MHz slower than typ, where band 13 is kept only on settled points), the probes limited to the bands that the search reads on the whole bank (banks 30 MHz slower, at and 45 MHz faster than typ) and a probe deck without a frequency refused, the time-constant limit of the 2 ns windows (20 ns kept, 27 ns refused), the CPU ledger's charges on a synthetic clock, the JSON writer against the keys of the model's Parameters in both scopes (the loop scope's JSON reads into Parameters, runs the linear loop and is refused by Plant), and garbled or missing readings from tests/cases/fit_*.txt, which must fail. For the varactor branch: the fit on synthetic admittances rounded to six digits (Cv below and above Cm, and Rb doubled) within 0.1%, a lone capacitor and a resistor refused, a NaN refused, the AC table read and refused when garbled or short of columns (tests/cases/branch_garbled.txt, tests/cases/branch_missing_column.txt) or missing, synthetic running steps down and up giving their time constant and fraction exactly, and steps that do not settle or do not move refused.
