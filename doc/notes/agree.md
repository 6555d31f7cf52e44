# Model agreement: the transistor step run

The model_agreement row compares the edge-by-edge model with the whole transistor loop over the 40 reference cycles after a 0.5 rad reference phase step. Both traces are vctrl sampled at each reference edge at the PFD, and the row takes their largest difference as a share of the transistor trace's largest excursion from its value before the step, at most 20% at every corner. The loop bench's two-run form (bench `loop` of signoff/curlew.toml, doc/notes/loop.md) runs both halves in one script run at each corner: the fit of the model, the transistor step run (benches/step_run.py, `run_step`) and the comparison (benches/agree_replay.py). This note covers the step run and the comparison.

## The run

`StepRun` is a loop bench (benches/loop.py) and runs the same deck: curlew_analog with every block on its schematic, except ilfd_core, which is its extracted layout from commit 4bb9d12 on, and the two coil models, the reference through 50 Ohm with 50 ps edges, the logic pins through 1 kOhm, 150 fF on clkp and clkn, trap integration with a 4 ps largest step. `run_step(band, vctrl, before, after)` does three things.

1. A release run of 24 ns, with an unshifted reference, reads where the feedback edges fall after the dividers and the PFD leave reset on the reference edge at 17 ns. It stops after the second of them, which the PFD compares first with its delayed copy of the reference edge at 21 ns.
2. From those edges it takes the reference shift that puts that first comparison at zero error (the loop bench's `release_shift` with no error wanted). The first falling edge after 18 ns moves by half the shift and every later edge by all of it.
3. The run proper starts with vctrl and C1 at the preset, is released with no phase error, runs `before` reference cycles in lock, and then steps every later reference edge. It ends `after` cycles past the step.

The step is +0.5 rad of reference phase: the reference advances, so every edge from the step on comes 318.3 ps earlier and `step_s` is negative. The feedback then lags by 0.5 rad, the pump sources current and vctrl rises. This sign keeps the samples clean. With a lagging feedback the pump is off just before each reference edge. With a leading one the sample at the reference edge would fall in the middle of a dn pulse. The model takes the same time shift (`shift_reference(step_s)`).

The step starts three quarters of a period ahead of the rising edge that carries it. The fall between them moves by half the step, so no pulse narrows by more than 159 ps. The step comes `before` cycles after the first comparison, long after the release at 17 ns.

| Time (source, typ) | Event |
|---|---|
| 0 | operating point with vctrl and C1 at the preset, tank kicked by 40 mV |
| 14 ns | div_rst falls |
| 17 ns | the reference edge releases div16, fb_half and the PFD |
| 21 ns + shift | first compared reference edge, zero error (the PFD sees it about 0.9 ns later at typ and 1.3 ns later at slow) |
| 21 ns + shift + (before - 0.75) periods | the step starts: the next fall moves by half of it |
| 21 ns + shift + before periods + step | first rising edge that carries the whole step |
| 21 ns + shift + (before + after + 0.5) periods | end of the run |

## What it returns

| Key | Meaning |
|---|---|
| reference_s | the PFD's reference edges (rising crossings of v(xana.ref_int) at vdd/2), from the first comparison on, before + after + 1 of them |
| feedback_s | the feedback edge (v(xana.fb_int)) nearest each reference edge |
| vctrl_v, c1_v | vctrl and the C1 node v(xana.xfilter.zero), 20 ps before each reference edge |
| step_index | index of the first reference edge that carries the step (equal to before) |
| step_s | the step, measured from the reference's own edges (-318.3 ps for +0.5 rad) |
| first_error_s, delay_s | feedback minus reference at the first comparison, and the PFD's reference delay behind the source |

The loop bench calls `run_step` with before = 5 and after = 40, on the band that the fit keeps at 250 MHz and the preset vctrl that its settled tuning gives for 8.0 GHz. `step_figures` then reads the run: the VCO cycles from the first to the last feedback edge of the trace (32 a reference cycle, or the bench fails), the correction (the lag on the stepped edge must carry at least half the step with its sign, and over the next 10 cycles the lag must shrink and vctrl move the way that speeds the VCO up, or the bench fails), power and the worst cycle's swing over the last 20 cycles, and the comparison below. It writes step_trace.csv (reference_s, vctrl_v, c1_v) and agree_trace.csv (reference_s, transistor_v, model_v) to the run folder. The loop note lists the printed figures.

## What it refuses

Before the run it checks the stimulus.

| Check | Refused when |
|---|---|
| pulse width | any reference pulse is shorter than a quarter period (loop.reference_pwl) |
| step size | the step read from the PWL's own edges misses 0.5 rad by more than 2% |
| step grid | a rising edge after the step is off the stepped grid |
| shift range | a shift lies outside minus half a period to one period |

After the run it checks the loop.

| Check | Refused when |
|---|---|
| first comparison | feedback minus reference misses zero by more than 0.05 rad (31.8 ps) |
| feedback edges | any reference edge of the trace has no feedback edge within half a period |
| step index | the step reaches the PFD on another edge than `before` |
| trace length | the run has fewer than before + after + 1 reference edges at the PFD |
| wave file | it is missing, empty, garbled, lacks a vector, or its time runs backwards |

benches/tests/test_step_run.py holds the known-answer tests: the two-shift reference with steps of each sign and of 0.5, 1.5 and nearly the largest size on four start shifts (no pulse under a quarter period, the step read back to 1 fs), the step index, sampling on a synthetic trace, and whole `run_step` calls on made-up waves. Those with an advancing and a retarding step pass. Those with a missing feedback edge, a first error of 60 ps, a step 3% off its size (refused before the stepped run starts), a step out of range, or a missing or garbled wave file must fail. For the loop bench's reading of the run: the correction of a 332 ps lag falling to 196 ps with vctrl 117 mV up (and down with a falling tuning) passes, and a vctrl move of the wrong sign for either sign of Kvco, a lag that grows, a stepped edge that leads or lags by only 40% of the step, a short, unequal or NaN trace must fail; `step_figures` on a made-up run of 42 cycles reads 1344 VCO cycles, 12.0 mW from 10 mA at 1.2 V and the later 0.5 V swing, and a VCO at 16, 31 or 64 times the reference, a correction of the wrong sign, a Kvco of zero or a missing clock wave must fail. benches/tests/test_agree_replay.py checks the comparison: the model against its own trace reads 0%, a trace off by a tenth of its excursion reads 10%, differences of 12 and 7 mV on a 100 mV excursion read 12% in either order, and unequal lengths, fewer than 40 cycles after the step, a NaN or a flat transistor trace must fail.

## Results of the step run alone

These figures come from the step run's own bench before it joined the loop bench (`signoff sim benches/agree.toml step --corner CORNER --samples 0`, before = 2), on the schematics, with the ILFD core's estimated wire loads: typ and slow at commit b9a33d7, fast at commit 832cfbc, with the same bench code. A second typ run at commit 1025022 gave the same trace. They are transistor-loop figures; no model was run.

| Figure | typ | slow | fast |
|---|---|---|---|
| band, preset vctrl (V) | 12, 0.5863 | 15, 0.4270 | 9, 0.6512 |
| feedback edges after the release (ns) | 17.920, 21.949 | 18.352, 22.420 | 17.641, 21.664 |
| reference shift, first fall's shift (ps) | +35, +17 | +141, +71 | -7, -4 |
| PFD's reference delay behind the source (ps) | 914 | 1279 | 672 |
| first error (ps, 0 wanted) | +0.01 | -0.00 | -0.00 |
| step from the PWL, as the PFD sees it (ps) | -318.31, -318.36 | -318.31, -318.36 | -318.31, -318.35 |
| vctrl at the first comparison (V) | 0.5908 | 0.4354 | 0.6465 |
| vctrl, C1 before the step (V) | 0.5895, 0.5864 | 0.4368, 0.4272 | 0.6490, 0.6510 |
| largest vctrl excursion (mV), its cycle after the step | +129.7, 6 | +128.1, 7 | +133.8, 5 |
| vctrl move 10, 20 and 40 cycles after the step (mV) | +117.3, +70.5, +34.5 | +113.7, +71.3, +35.4 | +122.4, +67.1, +30.8 |
| C1 move over the 40 cycles (mV) | +28.3 | +25.9 | +31.0 |
| feedback lag 1, 10 and 40 cycles after the step (ps) | 332, 196, 11 | 331, 216, 28 | 329, 173, -4 |

The lags come from the run's wave file (feedback minus reference at the PFD). The stimulus passed every check at every corner: the first comparison sits within 0.01 ps of zero and the PFD sees the step within 0.05 ps of the PWL's.

The loop does not start exactly in lock. The lag grows by 5 ps over the first cycle before the step at every corner, and C1 climbs by 26 to 31 mV over the 40 cycles after it. The Closed loop note (Results) records the same offset: in lock vctrl sits 28 to 38 mV above the preset that the probes find. So the trace's tail, 31 to 35 mV at cycle 40, is partly that frequency offset settling, not the step alone.

An earlier run at typ with before = 5 and the loop bench's 30 ns release run (commit 1f8e8ba) gave a +129.95 mV excursion at cycle 6 and took 578 CPU seconds.

## Run length and CPU time of the step run alone

Each corner runs the probe (four band probes, four tuning points and a check, 8.5 ns each), the 24 ns release run and the step run of 42.5 reference cycles after the first comparison (191 ns at typ). The budget is 9 CPU minutes a corner, the probe and release run included.

| Part | typ, beside slow | typ, alone | slow, beside typ | fast, alone |
|---|---|---|---|---|
| probe: band search, tuning points and check (s) | 59 | 70 | 55 | 69 |
| release run, 24 ns (s) | 53 | 55 | 45 | 61 |
| step run, 191 ns at typ (s) | 447 | 465 | 389 | 472 |
| whole bench, cpu_s (s) | 557 (9.3 min) | 586 (9.8 min) | 486 (8.1 min) | 599 (10.0 min) |

The part times are wall times of one ngspice thread each; cpu_s is the CPU time of the script and its simulations. The first typ and the slow run ran at the same time at commit b9a33d7. The second typ run ran alone at commit 1025022, with the same bench code, and wrote the same trace to the last digit; the fast run ran alone at commit 832cfbc. The machine also carried other work each time.

The slow corner meets the 9-minute budget; typ passes it by 17 to 46 s and fast by 59 s. The step run took 9.4 to 9.9 s a reference cycle at typ and fast, against the loop bench's 7.6 s in the CI run of d678f37. At 8 s a cycle the typ bench would take about 490 to 500 s. At the rate measured, the 40 cycles after the step cost about 390 s and the 21 ns ahead of the first comparison about 50 s. Only `before` is left to trim, at about 10 s a cycle, and even before = 1 would not bring typ within 9 minutes at that rate. before = 2 keeps one whole cycle in lock ahead of the step.

The largest step stays at the loop bench's 4 ps, because the probes find the preset with that step. The trapezoidal rule's frequency warping, (2 pi f h)^2 / 12, puts a 5 ps run about 0.2% slower than a 4 ps one. That is an estimate; no 5 ps run was made.

## The comparison

benches/agree_replay.py (`replay`, `agreement_pct`) starts the model's `Loop` on the first compared edge with the run's band, vctrl_v[0], c1_v[0] and first feedback offset, and feeds it the PFD's own reference edges, which carry the step; it reads the model's vctrl just before each edge. The figure is the largest difference over the 40 samples after step_index, divided by the largest move of the transistor trace from vctrl_v[step_index] over the same samples. The model's parameters come from the fit in the same script at the same corner, so the preset sits on the fit's settled tuning, where the transistor loop locks. `python3 benches/agree_replay.py agree_trace.csv parameters.json --band B --c1 V --first-error-ps T --step-index 5` replays a recorded trace without the transistor loop.

## Attempts at the row

Attempts 1 to 3 are in the model bench's note (Attempts at the agreement row): 15.5, 28.6 and 18.1% at typ, slow and fast with the varactor branch (attempt 2). The later ones run the loop bench's code on the schematics, with the ILFD core's estimated wire loads; none has been run on the extracted core.

| Attempt | Change | typ | slow | fast | Run |
|---|---|---|---|---|---|
| 4 | each kept band tuned at nine settled points 62.5 mV apart, the preset and the model's curve from them; the comparison inside the loop bench | not run | 23.75 | not run | the fit of `signoff sim signoff/curlew.toml loop --corner slow --samples 0 --out build/runs/loop.slow` at commit 80386ce (band 15, preset 0.4680 V), then its step run by a scratch driver calling TwoRun.run_step and step_figures at commit d847ee2, after the bench passed its time limit |

At slow the nine points took the figure from 28.6 to 23.75%, still over 20%. The transistor run gave a 119.2 mV excursion at cycle 6, a 309 ps lag on the stepped edge, 1440 VCO cycles in 45 reference cycles, 10.57 mW and 0.686 V ppd; vctrl stood at 0.4721 V before the step and 0.4681 V at cycle 40, within 0.2 mV of the fit's preset, so the preset now sits at the transistor loop's lock point, which finding 31 asked for. What is left is in the loop's dynamics over the first 20 cycles: the model's vctrl is 16 mV above the transistor's on the first cycle after the step and 28 mV below it at the peak (cycle 6, the worst), and the two meet from cycle 30 on; agree_trace.csv in build/scratch/step_slow holds both traces for a replay. typ and fast were not run on this commit.
