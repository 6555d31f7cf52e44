# Detector-and-pump bench

The pump bench (benches/pump.py, bench `pump` of signoff/curlew.toml and of benches/pump.toml) runs pfd, cp, bias_cgm and loop_filter on transistors at 250 MHz, with vctrl preset where the VCO runs at 8.0 GHz, and finds the feedback offset at which the pump's net charge per cycle is zero. That offset is the static phase error; the vctrl ripple at it, with the VCO's measured gain, gives the reference spur. It prints:

| Figure | Meaning | Row |
|---|---|---|
| spur_dbc | reference sideband, 20 log10(Kvco A1 / (2 fref)), A1 the 250 MHz component of vctrl at the zero-charge offset | ref_spur (every corner), ref_spur_mismatch (10 samples at typ): at most -40 dBc |
| spe_ps | size of zero_offset_ps | static_phase_error (stretch): under 25 ps |
| zero_offset_ps | feedback minus reference at the detector's inputs where the net charge is zero; negative means the feedback sits ahead, as the loop bench's static_offset_ps | none |
| ripple_mv | A1 | none |
| kvco_mhz_per_v, vctrl_v, band | VCO gain, vctrl for 8.0 GHz and the band the search keeps | none |
| charge_fc_m40, charge_fc_p40 | net charge per cycle at -40 and +40 ps (positive into the filter) | none |
| icp_ua | slope of the net charge against the offset | none |
| zero_run_charge_fc | net charge of the run nearest the zero-charge offset, on which the ripple is read | none |
| charge_spread_fc | largest spread of the net charge over the judged cycles of any run | none |
| release_error_fc | first cycle after the detector's release against the settled cycles, on the run nearest the zero-charge offset | none |
| dump_standby_mv, dump_return_mv | dump node against vctrl in standby (run nearest the zero), and the largest change of that 0.1 ns before a judged reference edge (any run) | none |
| source_swing_mv, sink_swing_mv | peak-to-peak of the two steering nodes over the judged cycles of that run | none |
| input_skew_ps | offset at the detector's inputs less the one set at the sources | none |
| probe_cpu_s, pump_cpu_s | CPU time of the ngspice processes of the VCO probes, and of the detector-and-pump decks | none |
| cpu_s | wall time of the whole bench | none |

## How the bench runs

1. It finds the band as the logic will and vctrl for 8.0 GHz on it with the loop bench's clock-path circuit and search (`search_band`, `solve_vctrl` and the circuit of the probe deck of benches/loop.py): curlew_clock with bias_cgm, cml_buf into 150 fF a side and div16, held in reset, into 5 fF, each point from its own operating point and a 40 mV kick across the tank. A probe runs 4.9 ns and reads eight cycles from the first rising zero crossing of the tank after 3.5 ns (see "The probe window" below). It probes the bands the search visits at vmid, then one point 0.15 V from vmid on the target's side of the kept band, and takes the vctrl for 8.0 GHz on the line through the two (`line_vctrl`). It then probes 0.04 V either side of that vctrl; Kvco is the slope between those two, and vctrl is solved again from the three of the four points nearest 8.0 GHz.
2. One deck runs the detector, pump and filter at feedback offsets of -40 and +40 ps, each run from an operating point with the detector held in reset and the pump enabled, so both currents flow into the dump node (the standby state of the Design review's finding 22). The reset is released 1 ns before the first reference edge, and each run lasts 10 reference cycles. ref and fb come from pulse sources with 40 ps edges through kit `sg13g2_buf_1` buffers. vctrl and the filter's inner node start at the vctrl of step 1, and a 0 V source between cp and the filter counts the charge. The decks run with trap integration at reltol 1e-4 and chgtol 1e-15, with a largest step of 20 ps; the edges set the steps (see "Results").
3. For each run it reads the offset at the detector's inputs from the buffered edges, and refuses the run if any of the ten edges is missing, if the offset moves by more than 0.5 ps from cycle to cycle, or if it lies more than 10 ps from the one asked for. The net charge of a cycle is the pump current integrated from a quarter period before one reference edge to a quarter period before the next; the last four cycles are averaged.
4. It interpolates the zero of the net charge between the two runs that bracket it (model/spur.py `zero_offset`, which also refuses a charge that falls with the offset or crosses zero twice). Unless a run lies within 2 ps of that zero, it runs once more at the zero, less the mean skew of the inputs; where no pair brackets it, it runs 2 ps past the linear estimate instead (`next_run`). After three such runs without a run on the zero, the bench fails.
5. The ripple is the 250 MHz Fourier component of vctrl over the last four whole cycles of the run nearest the zero, with the drift between its first and last cycle taken out (`fundamental`). The spur is the narrowband FM sideband (`sideband_dbc`).

Any ngspice error, missing wave file or vector, non-finite sample, missing edge or unbracketed zero ends the bench with exit status 1. model/tests/test_spur.py and benches/tests/test_pump.py hold the known answers.

The bench leaves the VCO's varactors off vctrl. At 250 MHz they add about 0.2 pF (six rfmode varactors in series with their 120 fF coupling capacitors, estimated) to the filter's 0.5 pF C2, so the ripple read here is somewhat larger than in the loop, and the spur conservative.

## The probe window

The varactor gates are AC-coupled through 31 kOhm, so after a probe's kick they settle with a time constant of about 5 ns and the frequency still falls through the run. The loop bench counts 40 cycles from the 16th rising crossing of its 8.5 ns probe, about 2 to 7 ns. This bench counts eight cycles from the first rising crossing after 3.5 ns, which sits at about the same point of that fall, and stops at 4.9 ns, 58% of the loop bench's run.

Read on the same settings, the short window gives up to 114 ppm more than the loop bench's window, most on the bands far below the target, which the search only passes:

| Setting | typ: loop window (GHz) | short window (GHz) | difference (ppm) |
|---|---|---|---|
| band 8 at vmid | 7.69145 | 7.69201 | +73 |
| band 10 at vmid | 7.84412 | 7.84463 | +65 |
| band 11 at vmid | 7.92230 | 7.92249 | +24 |
| band 12 at vmid | 8.00988 | 8.01004 | +20 |
| band 12 at 0.45 V | 7.95975 | 7.95999 | +30 |

| Setting | slow: loop window (GHz) | short window (GHz) | difference (ppm) |
|---|---|---|---|
| band 8 at vmid | 7.45301 | 7.45386 | +114 |
| band 12 at vmid | 7.78355 | 7.78419 | +82 |
| band 14 at vmid | 7.96337 | 7.96338 | +1 |
| band 15 at vmid | 8.05641 | 8.05647 | +7 |
| band 15 at 0.420 V | 8.00216 | 8.00218 | +2 |
| band 15 at 0.374 V | 7.98709 | 7.98703 | -8 |
| band 15 at 0.454 V | 8.01389 | 8.01396 | +9 |

At typ the loop window's figures come from the bench before this change (benches/pump.py of commit 68895e5, which probes with the loop bench's own deck), run by hand with the header and cells that signoff wrote for the typ run of commit a93227d, and the short window's from that signoff run. At slow both come from the same 8.5 ns runs, `python3 benches/pump.py --compare-windows` of commit 6b33abd run by hand with the header and cells of the slow run in "Results" (76 CPU s). All are schematic runs. On the kept band the difference stays within 9 ppm: it moves vctrl by 0.03 mV and Kvco by 0.5% at slow (335.0 against 336.6 MHz/V, 0.04 dB of spur), and by 0.4 mV and 0.03% at typ (see "Results"). At most 0.9 MHz, it is 3% of a band count's step (about 30 MHz), so only a band whose count lies within 0.9 MHz of a step could be kept otherwise.

A probe needs nine periods between 3.5 and 4.9 ns, so one below 6.4 GHz finds no crossing, and its missing measure fails the bench; the slowest probe of these runs, band 8 at slow, ran at 7.45 GHz. With `--compare-windows` the bench reads every probe over both windows on the loop bench's 8.5 ns runs, prints the kept vctrl and Kvco from each and the worst difference of a point, and stops before the pump decks; a signoff run does not pass it.

## Results

The figures of this section, of "Run cost", "Results at commit a8350fe" and "The loop bench on these cells" come from the schematics, with the ILFD core's estimated wire loads on the clock path that the probes run, in the runs named. Those of "Sources of the zero-charge offset" come from runs with the ILFD core simulated from its extracted layout and every other block from its schematic.

From `signoff sim signoff/curlew.toml pump --corner CORNER --samples 0` on the schematics, commit 4e7ac84; runs of commits a93227d and 6b33abd, whose decks are the same, gave the same figures. "Before" is the bench before this change (benches/pump.py of commit 68895e5) run by hand with the header and cells that signoff wrote for the same corner: at typ those of commit a93227d, at slow those of commit 6b33abd, whose cells are those of 4e7ac84.

| Figure | typ | slow | fast | before, typ | before, slow |
|---|---|---|---|---|---|
| band, vctrl (V) | 12, 0.5717 | 15, 0.4136 | 9, 0.6401 | 12, 0.5721 | 15, 0.4136 |
| Kvco (MHz/V) | 349.0 | 336.6 | 326.8 | 348.9 | 335.2 |
| net charge at -40 / +40 ps (fC a cycle) | -6.952 / +8.576 | -5.374 / +7.379 | -9.558 / +9.487 | -6.956 / +8.568 | -5.398 / +7.391 |
| slope of the charge, `icp_ua` (uA) | 193.5 | 159.3 | 237.6 | 194.0 | 159.6 |
| zero-charge offset, `zero_offset_ps` (ps) | -3.89 | -5.81 | +0.57 | -3.85 | -5.77 |
| static phase error, `spe_ps` (ps; under 25 aimed at) | 3.89 | 5.81 | 0.57 | 3.85 | 5.77 |
| run the ripple is read on (ps), its net charge (fC) | -4.15, -0.050 | -6.33, -0.084 | +0.16, -0.098 | -3.92, -0.013 | -5.88, -0.018 |
| ripple A1 (mV) | 0.962 | 1.140 | 0.627 | 0.961 | 1.138 |
| reference spur, `spur_dbc` (dBc; at most -40) | -63.46 | -62.30 | -67.75 | -63.47 | -62.35 |
| first cycle after release, error (fC) | 0.22 | 0.17 | 0.18 | 0.66 (0 ps run) | 0.75 (0 ps run) |
| dump against vctrl in standby (mV) | -1.9 | +2.4 | -2.6 | -1.9 | +2.4 |
| dump return before an edge, worst (mV) | 2.1 | 2.9 | 2.5 | 2.1 | 2.9 |
| source and sink node swing on that run (mV) | 89, 126 | 86, 92 | 86, 114 | 89, 127 | 87, 92 |
| spread over the judged cycles, worst run (fC) | 1.03 | 0.76 | 0.71 | 1.03 | 0.76 |
| `probe_cpu_s`, `pump_cpu_s` (s) | 60.5, 68.0 | 47.2, 52.3 | 47.2, 69.5 | | |
| `cpu_s`, wall (s) | 129 | 100 | 117 | 260 | 252 |

Both rows hold at all three corners (the bench before the change was not run at fast), and the figures agree with the bench before the change to 0.05 dB of spur, 0.05 ps of zero, 0.5% of Kvco and 0.4 mV of vctrl. The first cycle after the release is now read on the run at the zero, where the bench before read it on the run at 0 ps; the two are different figures.

The 20 ps step, not the probe window, makes the difference at typ: the detector-and-pump decks of the typ run of commit a93227d, rerun by hand as one deck at 5 ps and chgtol 1e-16 on the same vctrl and offsets, give the net charges below, and the zero they interpolate (-3.850 ps) is that of the bench before the change (-3.849 ps), where the 20 ps decks give -3.893 ps.

| Run | 20 ps, chgtol 1e-15 (fC; offset at the detector, ps) | 5 ps, chgtol 1e-16 (fC; ps) | ripple at 20 ps, 5 ps (mV) |
|---|---|---|---|
| -40 ps | -6.9522; -40.11 | -6.9570; -40.02 | 1.6454, 1.6462 |
| +40 ps | +8.5760; +40.14 | +8.5700; +40.02 | 1.4918, 1.4911 |
| at the zero | -0.0498; -4.15 | -0.0730; -4.22 | 0.9619, 0.9629 |

The coarser step moves the offset read at the detector's inputs by up to 0.12 ps; the net charge moves by up to 0.03 fC, the zero by 0.05 ps and the ripple by 0.1%.

## Run cost

| Part | Transistors | Length | CPU at typ (s) | Before, wall at typ (s) |
|---|---|---|---|---|
| band search, four probes | 155 (bias_cgm 28, vco_core 26, cml_buf 7, ilfd_core 17, ilfd_buf 13, four tspc_div2 64) and the two coil models | 4.9 ns each (before 8.5 ns), 4 ps largest step | 32.0 | 64 |
| tuning probe, one point (before two) | same | same | 9.9 | 26 |
| gain probes, two points | same | same | 18.6 | 23 |
| offsets in one deck, two (before three) | 204 (pfd 102, cp 57, bias_cgm 28, loop_filter 6, two kit buffers 8, three bias loads 3) | 42 ns each, 20 ps largest step (before 5 ps), reltol 1e-4 | 50.2 | 105 |
| runs at the zero, one at typ and at slow | 204 | 42 ns each | 17.8 | 42 |
| whole bench | | | 128.4: `probe_cpu_s` 60.5, `pump_cpu_s` 68.0 | 260 |

The CPU times are those of the ngspice processes, read by the bench, on this 8-core machine (the one that runs the loop's 24 ns release run at typ in 179 s), with up to five other benches running beside it (load average 5 to 6), at commit 4e7ac84. The same typ run took 103.4 CPU s at commit a93227d and 109.2 at 6b33abd, with the same figures; at slow the bench used 47.2 s in its probes and 52.3 s in its pump decks, 99.5 s in all (99.5 s at 6b33abd too), against 252 s before; at fast 47.2 s and 69.5 s, 116.6 s in all. The bench before the change does not read CPU time; its figures are the wall times of its decks, each one ngspice thread, which on this machine lie within 1% of the CPU time (129.0 s wall against 128.4 s CPU in the typ run above). At about the same load the change cuts a run to 0.40 to 0.49 of its time at typ and 0.40 at slow.

The same deck's CPU time moves with the load on the machine by up to a factor of 2: the bench before the change took 14 to 17 s a band probe at typ and 9 to 11 s at slow. The CI run of commit 9abc739, at a heavier load, reported 124 CPU minutes for the bench's 13 runs (three corners and ten mismatch samples at typ); at 0.40 to 0.49 of that, the 13 runs cost about 50 to 61 CPU minutes at that load, and 13 times 1.7 to 2.1, about 22 to 28, at the load above; the target was 2.5 CPU minutes a run here.

The ten mismatch samples of ref_spur_mismatch have not been run on this change.

You run it with `signoff sim signoff/curlew.toml pump --corner CORNER --samples 0`. Without `--samples 0`, signoff runs the ten mismatch samples of ref_spur_mismatch at typ as well, all at once.

## Results at commit a8350fe

These came from the bench before this change, with three offsets, five tuning points and the loop bench's probe window, on the cells of that commit.

From `signoff sim benches/pump.toml pump --corner CORNER --samples 0` on the schematics, commit a8350fe:

| Figure | typ | slow | fast |
|---|---|---|---|
| band, vctrl (V) | 12, 0.452 | 14, 0.615 | 9, 0.512 |
| Kvco (MHz/V) | 285 | 363 | 253 |
| net charge at -40 / 0 / +40 ps (fC a cycle) | -7.49 / +0.16 / +8.02 | -5.01 / +1.08 / +7.32 | -10.02 / -0.35 / +9.62 |
| slope of the charge, `icp_ua` (uA) | 194 | 154 | 245 |
| zero-charge offset, `zero_offset_ps` (ps) | -0.82 | -7.04 | +1.42 |
| static phase error, `spe_ps` (ps; under 25 aimed at) | 0.82 | 7.04 | 1.42 |
| run the ripple is read on, its net charge (fC) | 0 ps, +0.16 | -7.0 ps, -0.02 | 0 ps, -0.35 |
| ripple A1 (mV) | 0.80 | 1.48 | 0.55 |
| reference spur, `spur_dbc` (dBc; at most -40) | -66.8 | -59.4 | -71.1 |
| first cycle after release, error (fC) | 0.30 | 0.85 | 0.04 |
| dump against vctrl in standby (mV) | +1.9 | -5.2 | +1.2 |
| dump return before an edge, worst (mV) | 2.0 | 3.3 | 2.8 |
| source and sink node swing on that run (mV) | 95, 90 | 74, 148 | 100, 78 |
| spread over the judged cycles, worst run (fC) | 1.13 | 0.68 | 1.01 |
| cpu_s (s) | 116 | 118 | 130 |

The same bench run by hand at typ on the first cut's pfd and cp (commit 3f193a8), with this branch's other cells, gives +11.5 fC a cycle at equal phase, a zero-charge offset of -57.1 ps, a ripple of 3.06 mV and a spur of -55.2 dBc, with the steering nodes swinging 293 and 320 mV and the first cycle after release 3.3 fC off. The loop bench read -77 ps at typ on those cells (CI run of commit e3ecfe9) and -13.1 ps on these (below): in both the loop sits 12 to 20 ps further toward an early feedback than the pump bench, which leaves out the analog top's reference and feedback buffers and the loop's own settling.

The slope of the net charge is 1 to 10% below the DC Icp (205, 171 and 248 uA in pump_iv); the bench does not separate why. The steering nodes still move by 74 to 148 mV during a change-over, while both switches of a pair conduct, at the start and again at the end of each pulse; what that leaves over a cycle is within the net charge at equal phase above. The first pulse after the release carries its settled net charge to within 0.85 fC (about 5 ps of phase), so the pump held enabled through standby is ready when the detector is released.

The ten mismatch samples at typical (row ref_spur_mismatch) were run one at a time, each with the header that signoff writes for sample N: the kit's `mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch` and `hbt_typ_mismatch` sections and `.option seed=N`. The kit draws each device's threshold, mobility and size offsets with `agauss` from that seed, so every device of every deck differs from sample to sample, the VCO probes' as well as the pump's. `signoff sim` starts all ten at once, so they were run by setting its environment for benches/pump.py by hand, commit a8350fe:

| Sample (seed) | zero-charge offset (ps) | spur (dBc) | ripple (mV) | Kvco (MHz/V) | vctrl (V) | band | slope (uA) | net charge at 0 ps (fC) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -27.0 | -65.4 | 0.95 | 282 | 0.437 | 12 | 196 | +5.49 | 146 |
| 2 | -0.2 | -69.1 | 0.62 | 281 | 0.438 | 12 | 193 | -0.15 | 128 |
| 3 | +12.3 | -66.5 | 0.82 | 291 | 0.467 | 12 | 191 | -2.57 | 142 |
| 4 | +3.6 | -67.1 | 0.79 | 279 | 0.443 | 12 | 191 | -0.73 | 141 |
| 5 | -1.1 | -66.3 | 0.83 | 293 | 0.466 | 12 | 194 | +0.68 | 132 |
| 6 | -15.3 | -66.3 | 0.82 | 297 | 0.463 | 12 | 192 | +2.74 | 123 |
| 7 | -8.9 | -64.7 | 1.00 | 291 | 0.459 | 12 | 191 | +1.56 | 138 |
| 8 | +14.9 | -71.2 | 0.51 | 269 | 0.437 | 12 | 193 | -2.61 | 119 |
| 9 | -12.4 | -65.4 | 0.93 | 291 | 0.451 | 12 | 196 | +2.61 | 132 |
| 10 | -20.3 | -66.4 | 0.82 | 289 | 0.448 | 12 | 198 | +4.28 | 119 |

The spur holds at -64.7 dBc or better in every sample. The zero-charge offset moves by -27.0 to +14.9 ps (mean -5.5 ps, standard deviation 13.7 ps), so mismatch, not the nominal design, sets the static phase error now: sample 1 lies beyond the 25 ps aimed at. The bench does not separate the sources; the kit flip-flops' minimum-size devices, the drivers' pre-drivers and the dump buffer's offset are the likely ones.

The net charge per cycle still rings slightly over the ten cycles after the release: up to about 1.1 fC over the last four cycles at 40 ps, and about 0.2 fC at the zero-charge offset, where vctrl does not move. The zero is therefore placed to about 1 ps (0.2 fC at 0.19 fC a picosecond).

## Sources of the zero-charge offset

Over the ten mismatch samples at typ the zero-charge offset ran from -31.5 to +10.0 ps in the CI run of commit d678f37 (-31.8 to +10.0 ps in that of 8dec35b), about its nominal -3.8 ps; sample 1 lay beyond the 25 ps aimed at. The kit draws every device's threshold, mobility, width and length from one seed a sample, and a device whose draw is switched off (`mm_ok=0`) shifts every later device's draw, so a group's share can't be taken by sampling one group at a time with the same seeds. benches/pump_sources.py takes it from sensitivities instead.

It runs the pump bench's detector-and-pump deck (pfd, cp, bias_cgm, loop_filter and the two kit input buffers, vctrl held by the filter's initial charge) for six reference cycles and reads the net charge over the last three. Every MOS device of the detector (its own and those of each kit cell instance, each cell instance copied so that it moves alone), the pump and the two input buffers gets a source in series with its gate; one run moves one source by three of that device's kit threshold sigmas (3.9 mV um for NMOS, 2.2 mV um for PMOS, over the root of m W L, all fingers drawn together). The zero moves by the change of the net charge over its slope, from two runs 10 ps either side. The root sum of squares over the devices estimates the zero's spread from the threshold alone; the mobility, width and length draws are left out. The pump's logic devices (enable and trim inverters, trim pass switches, tail switches) and M3 were left out, since they carry no mismatch between the up and the down path.

`python3 benches/pump_sources.py HEADER CELLS FOLDER --vctrl=0.62 --offset-ps=-4 --jobs=2 "--skip=^cp\.XM([1-9]|1[0-7]|35|41|47|53)$" "--together=^cp\.XM(48|54)$"`, HEADER and CELLS those of the typ loop run of commit a323eaf (schematics, ILFD core extracted, no mismatch), commit a87fc9e, 142 devices in 146 runs of two decks side by side: 1229 CPU s here (11 min 21 s of wall time). Then the same on commit cd68d10's cp with `--devices=^cp\.`, 36 devices: 354 CPU s (3 min 15 s).

| Device | Group | sigma (mV) | a87fc9e (ps a sigma) | cd68d10 (ps a sigma) |
|---|---|---|---|---|
| cp M19, M21 | replica of the sink's base and trim2 legs | 1.95, then 0.97 | -4.70 each | -2.44 each |
| cp M18, M20 | the sink's base and trim2 legs | 0.97, then 0.49 | +2.28 each | +1.19 each |
| cp M27 | replica source | 0.40 | -1.89 | -1.93 |
| cp M26 | source | 0.20 | +0.94 | +0.96 |
| cp M30, M31, M33 | down switches, replica down switch | 3.12, 3.12, 6.24 | +0.91, -0.56, -0.58 | +1.00, -0.72, -0.51 |
| pfd x1 (ref) and x2 (fb) flip-flops, XN8 | kit sg13g2_dfrbp_1, 0.74u/0.13u | 12.6 | +2.31, -2.31 | not rerun |
| the same, XP7 | 0.42u/0.13u | 9.4 | -2.22, +2.21 | not rerun |
| the same, XN14, XN15, XN16, XN2 | 0.74u/0.13u | 12.6 | 1.0 to 1.4 each | not rerun |
| dump buffer, matching amplifier | M36 to M57 | | 0.17 or less each | 0.17 or less each |

| Sum of squares, root (ps) | a87fc9e | cd68d10 |
|---|---|---|
| cp | 7.80 | 4.64 |
| pfd's ref flip-flop (x1), fb flip-flop (x2) | 4.19, 4.19 | not rerun |
| pfd's own drivers | 1.62 | not rerun |
| input buffers (ref, fb) | 1.01, 0.99 | not rerun |
| and2, nor2 of the reset | 0.02, 0.01 | not rerun |
| all, from the threshold | 10.03 | 7.83, taking the others from a87fc9e |
| slope of the net charge (uA), zero of this deck (ps) | 189.6, -3.47 | 188.8, -4.68 |

The pump's sink against its replica was the dominant pair: M18 to M21 gave 7.4 ps of the 10.0 ps. Each mV of either side's threshold moves the zero by 2.4 ps, since the matching loop sets the up current from the replica's sink, so the two currents differ by the sink's ratio error and the overlap of the up and down pulses turns that into phase. The flip-flops' minimum devices follow, 5.9 ps for the two together; they are kit cells of the detector. From commit cd68d10 the sink and its replica are drawn of 2u/2u fingers (four times the area, the same W/L, the pump note's Trim and Design), which halves their share: the pump's part falls from 7.8 to 4.6 ps and the estimate from 10.0 to 7.8 ps, the flip-flops now first.

### The samples after the change

`signoff sim signoff/curlew.toml pump --corner typ --out build/runs/pump_mc` on commit cd68d10 (schematics, ILFD core extracted), which runs the nominal deck and the ten samples side by side: 827 CPU s here for the eleven runs (3 min 4 s of wall time, 78 to 111 s a sample), with the machine's other work beside it.

| Sample | zero-charge offset (ps) | spur (dBc) | ripple (mV) | Kvco (MHz/V) | vctrl (V) | band | slope (uA) | dump in standby (mV) | input skew (ps) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -27.1 | -61.7 | 1.11 | 372 | 0.600 | 12 | 187 | +3.6 | +1.42 | 97 |
| 2 | -2.3 | -65.3 | 0.77 | 351 | 0.575 | 12 | 192 | -1.1 | -0.99 | 100 |
| 3 | +0.7 | -63.2 | 0.98 | 354 | 0.586 | 12 | 188 | -3.8 | -1.07 | 106 |
| 4 | -3.6 | -63.7 | 0.95 | 344 | 0.559 | 12 | 188 | -3.9 | -0.25 | 109 |
| 5 | -1.9 | -63.5 | 0.93 | 360 | 0.597 | 12 | 188 | -3.0 | +2.39 | 111 |
| 6 | -14.6 | -63.9 | 0.91 | 350 | 0.574 | 12 | 191 | +2.0 | -1.08 | 109 |
| 7 | -13.7 | -61.9 | 1.12 | 358 | 0.589 | 12 | 186 | -2.8 | -0.82 | 103 |
| 8 | +7.1 | -67.2 | 0.65 | 339 | 0.567 | 12 | 192 | -3.4 | +1.51 | 81 |
| 9 | -14.1 | -62.7 | 1.03 | 355 | 0.580 | 12 | 190 | +0.0 | +0.93 | 79 |
| 10 | -21.4 | -63.5 | 0.94 | 357 | 0.587 | 12 | 191 | -1.3 | +1.26 | 78 |

The zero now runs from -27.1 to +7.1 ps (mean -9.1, standard deviation 10.7 ps), against -31.5 to +10.0 ps in the CI run of commit d678f37 and a standard deviation of 13.7 ps at commit a8350fe (the table of that commit); the same seed draws the same normalised offsets for the same devices, so sample 1 is the same sample, 4.4 ps nearer the reference. It still lies 2.1 ps beyond the 25 ps aimed at, so pump_mismatch_spe stays open. The spur holds at -61.7 dBc or better (ref_spur_mismatch met). The threshold estimate (7.8 ps) falls short of the 10.7 ps measured by about what the left-out mobility, width and length draws would add.

On the same commit the nominal runs (`signoff sim signoff/curlew.toml pump --corner CORNER --samples 0`) gave:

| Figure | typ | slow | fast | CI run of d678f37 (1.005u/1u) |
|---|---|---|---|---|
| zero-charge offset (ps; static_phase_error: under 25) | -5.62 | -9.56 | -0.57 | -3.8, -6.3, +0.9 |
| spur (dBc; ref_spur: at most -40) | -63.66 | -62.14 | -67.96 | |
| ripple (mV), Kvco (MHz/V), vctrl (V), band | 0.936, 351, 0.575, 12 | 1.157, 338, 0.417, 15 | 0.609, 328, 0.644, 9 | |
| slope `icp_ua` (uA) | 190.9 | 159.3 | 234.9 | |
| source and sink swing (mV) | 89, 93 | 86, 71 | 86, 85 | |
| dump in standby, return before an edge (mV) | -2.0, 2.2 | +2.2, 3.2 | -2.7, 2.4 | |
| cpu_s, this machine (s) | 68.6 (70.1 with signoff) | 68.0 | 81.3 | |

The wider sink moved the nominal zero 1.8 to 3.3 ps toward an early feedback. Its fingers' drains carry twice the junction of the 1.005u/1u fingers; drawn with two gate fingers a device (ng=2, shared drains, attempt 2 below) the typ zero came back to -4.18 ps, but Icp fell to 196.1 uA, so the unit would have to be widened again.

### Attempts on the spread

| Attempt | How it was judged | Best figure |
|---|---|---|
| 1: sink, replica sink and M3 in 2u/2u fingers (commit cd68d10) | the ten samples at typ, above | -27.1 to +7.1 ps; 10.7 ps standard deviation; threshold estimate 7.8 ps (pump's part 4.6) |
| 2: as 1, each sink device drawn as two gate fingers (ng=2), scratch netlist | nominal pump bench at typ (`signoff sim signoff/curlew.toml pump --corner typ --samples 0` with cp.sch changed by hand over commit cd68d10) and pump_trim at typ | nominal zero -4.18 ps (+1.44 ps against attempt 1), so sample 1 would sit near -25.7 ps if its spread held; Icp 196.1 uA at code 4, off by 4.4% |
| 3: as 1, the replica at half size (M19, M21 m=8, M23 m=4, M25 m=2, replica source M27 6 fingers, replica switches M32, M33 two units), scratch netlist | pump_sources with `--devices=^cp\.` (316 CPU s), the nominal pump bench and pump_trim at typ, on cp.sch changed by hand over commit cd68d10 | pump's part 3.68 ps (M19, M21 1.72 ps a sigma each, M27 1.36), so 7.3 ps in all by the estimate; nominal zero -5.94 ps, spur -63.6 dBc; Icp and the DC mismatch as attempt 1 (the replica scales exactly) |

Attempts 2 and 3 were not taken: neither brings the estimate near what would put sample 1 inside 25 ps with a margin, 3 costs another 51 uA in the replica, and neither was run over the samples (the ten samples run once, on attempt 1). What is left is shared: the detector's two kit flip-flops give 5.9 ps of the 7.8 ps estimate, 4.2 ps each, most from minimum devices (0.42u and 0.74u by 0.13u, 9 to 17 mV of threshold sigma) on the path from the clock to Q; the pump gives 4.6 ps, about equally from its replica sink, replica source and sink. A flip-flop of larger devices in the detector, outside the pump, is the step that would cut the spread next.

## The loop bench on these cells

`signoff sim signoff/curlew.toml loop --corner CORNER`, one corner at a time, on the schematics with the pfd and cp of commit ce06b4d (unchanged since):

| Figure | typ | slow | fast | Before (CI run of e3ecfe9) |
|---|---|---|---|---|
| static offset, `static_offset_ps` (ps; within 25 aimed at) | -13.1 | -20.6 | -13.1 | -77.1 / -117.1 / -51.8 |
| wander over the last 20 cycles (ps; at most 10) | 2.65 | 2.06 | 4.69 | 2.98 / 3.13 / 5.72 |
| frequency error (ppm; at most 100) | 31.5 | 22.0 | 59.8 | 35.9 / 36.0 / 72.7 |
| supply power (mW; at most 35 at typ) | 13.98 | 10.99 | 17.69 | 13.86 / 10.89 / 17.56 |
| output swing, worst cycle (V ppd; at least 0.6) | 0.919 | 0.691 | 1.060 | 0.918 / 0.691 / 1.060 |
| band, preset vctrl (V), vctrl at the end (V) | 12, 0.452, 0.469 | 14, 0.614, 0.626 | 9, 0.512, 0.519 | |
| cpu_s (s) | 1312 | 1157 | 1349 | |

The loop figures for the first cut are those of the loop's note. The feedback still sits 13 to 21 ps ahead of the reference, against 0.8 to 7 ps in the pump bench; the power rises by about 0.1 mW. An earlier typ run with the reset delay buffer still in the detector (commit 209c850) read -13.4 ps, 2.57 ps and 30.6 ppm.
