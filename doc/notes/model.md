# Loop model

model/pll.py is an edge-by-edge time-domain model of the Curlew loop in pure Python (numpy, no simulator). It steps from event to event: reference edges, feedback edges, the end of the PFD's reset pulse, the lock detector's samples and the release. Between events every current is constant, so the filter is solved exactly and the VCO's phase is integrated along the exact vctrl trajectory. It serves three users: the logic bench, which runs curlew_ctrl under cocotb against the `Plant`; the agree bench, which compares the `Loop` with the transistor loop after a 0.5 rad step; and the model bench's bandwidth and peaking rows, from `closed_loop` and `worst_loop`. One corner's loop is a `Parameters` object, written as JSON by benches/fit.py; model/plan.py gives the plan's values for the logic bench.

The sections lock_det, monitor and release serve only the `Plant`. They may be absent from the JSON (None in Python), as the fit's loop scope writes them for the agree bench; `Loop` and `closed_loop` run without them, and `Plant` refuses such parameters with a ValueError that names the missing sections. A section that is present is checked as before, and half a section is refused. divider.codes need only cover the codes that the map gives to bands with tuning points.

## Blocks

| Block | What the model does |
|---|---|
| pfd | tri-state: a reference edge sets up, a feedback edge sets dn; once both are set, both stay on for reset_s and then clear. An edge that arrives during the reset pulse is lost |
| cp | up and dn currents at the present vctrl, interpolated in the fitted table (so mismatch comes from the table) and held over each interval; icp_trim scales both by (4 + code) / 8, the sink's finger count |
| loop_filter | R and C1 in series with C2 across, and the varactor branch beside them; solved exactly between events (below); hold high pins vctrl and C1 to vmid, and the gate node to rest, at once |
| vco_core | f = bank_scale x f_band(u) (bank_scale moves the ILFD's range and free-running frequency too), the monotone cubic through the band's tuning points, end value held outside them; linear in u over each interval between its values at both ends. u is vctrl less the varactor gates' move from rest |
| ilfd_core | follows the VCO while f lies inside [low_hz, high_hz] of its div_band, otherwise runs free at free_hz (in VCO terms), so the feedback slips |
| div16, fb_half | a feedback edge every 32 counted VCO cycles; fb_half toggles on each, and div_rst holds both low |
| release | div_rst low is taken on the next rising reference edge, which starts the dividers and the PFD together; the first feedback edge lands early_s + phase / 15 x (late_s - early_s) after it |
| lock_det | each reference and feedback edge, threshold_s later, samples whether its own pulse still waits for the other edge; phase_ok is low while either sample is |
| vctrl_mon | vctrl_hi above high_v, vctrl_lo below low_v, judged at every event |
| standby | en_vco low stops the VCO; div_rst holds the PFD, so only the leakage moves vctrl and C1 with hold open |

## Varactor branch

The varactor slices' sources and drains sit on vctrl, and each slice's gate is coupled to the tank by a MIM and biased through 31 kOhm. The model lumps the six slices into one branch: vctrl -- Cv -- node g, and g -- Cm to ground and Rb to its bias (the tank's common mode is ground at loop frequencies). The VCO follows the gate-to-channel voltage, so the band's tuning curve is read at u = vctrl - (v_g - its resting value). A vctrl step moves u at once by Cm / (Cv + Cm) of its final move, and the rest follows with Rb (Cv + Cm), about 6 ns at typ.

| Element | Meaning | JSON |
|---|---|---|
| Cv | the slices' gate-to-channel capacitance | varactor.cv_f |
| Cm | the coupling MIMs, gate to tank | varactor.cm_f |
| Rb | the gate bias resistors | varactor.rb_ohm |

Between events the pump current is constant, so the three node voltages (vctrl, the C1 node and g) follow a linear system, which `VaractorModes` solves exactly by its three modes: one with zero rate (the charge the pump adds) and two that decay. The VCO's phase is integrated along the exact u trajectory. cv_f = 0 leaves the branch out and the model runs the two-node filter as before. Loop starts with the gate node at rest.

The linear loop at a lock point (`closed_loop`) takes vctrl where the band's curve gives 32 x reference, Kvco as the curve's slope there and Icp as the mean of up and down there, and computes the open-loop gain Icp Z(s) H(s) Kvco / (N s), with Z the full R, C1, C2 network and the branch's admittance sCv (1 + s Rb Cm) / (1 + s Rb (Cv + Cm)) in parallel, and H(s) = (1 + s Rb Cm) / (1 + s Rb (Cv + Cm)) the VCO's transfer through the branch. The -3 dB bandwidth and the peaking come from the closed loop, normalised to 1 at DC.

## What it leaves out

You should know what the model does not hold before you trust a figure from it.

- Noise and jitter of every kind, and the reference spur (vctrl ripple is there, but no sideband figure is computed).
- Start-up: the VCO, ILFD and dividers run at once when enabled, and the hold switch pins vctrl to vmid at once (the schematic takes about 0.7 us on C1).
- The ILFD's pulling: it follows the VCO exactly inside its range and not at all outside it.
- Leakage is applied whenever hold is open, in lock as in standby, at the one figure of the corner.
- Pump currents beyond the fitted table keep their end values, then fall linearly to zero at the rail they push toward. No bench measures that fall; it only keeps vctrl inside the rails when the loop can't lock.
- A band with one tuning point is known within 5 mV of that point only; reading it elsewhere raises ValueError, as does a band without points.

## What is fitted

benches/fit.py measures each block at the corner in its own small deck and writes the JSON. The model takes every number from it; no figure is fitted inside the model.

| Parameter | From |
|---|---|
| vdd_v, ratio | the corner's supply; N = 32 |
| vmid_v, resistor_ohm, c1_f, c2_f | the filter's impedance sweep, with the hold switch closed for vmid |
| varactor (cv_f, cm_f, rb_ohm) | an AC run of the clock path at the lock point, checked against the settled tuning run's steps |
| pump (vctrl_v, up_a, down_a) | the pump's current sweep about vmid at icp_trim = 4 |
| reset_s | the PFD's reset run |
| lock_det threshold_s | the smaller of the two thresholds, reference ahead and reference behind, from a bisection over the phase error |
| monitor low_v, high_v | the monitor's sweep of vctrl |
| vco bands | on every band the search can keep, a settled run: vmid after the start has settled, then vmid - 0.25 V, vmid + 0.25 V and six fine steps down between them, nine points 62.5 mV apart, each by extrapolation after its step (these points only); on every other band the search visits, its short probe at vmid alone |
| divider codes | free-running runs and chirps into the range of each code that a band with points uses, at the smallest swing of the tuned bands |
| release early_s, late_s | two releases of curlew_analog, as in the standby bench |
| leakage vctrl_a | the standby leakage run |

## API

| Name | Use |
|---|---|
| `Parameters.from_json(text)`, `to_json()`, `from_dict`, `to_dict` | one corner's loop; ValueError for garbled JSON, a missing or unknown key (the varactor section is required), a non-number, vctrl points that do not rise, a negative current or capacitance, a branch with Cv but no Cm or Rb, or a band with points whose divider code has no range; lock_det, monitor and release may be absent |
| `VaractorModes(resistor, c1, c2, cv, cm, rb)` | the filter and branch as modes: `start(vctrl, c1, gate)`, `settle(current, modes, t)`, `move` and `area` of u |
| `loop_gain(..., cv_f, cm_f, rb_ohm)`, `varactor_admittance`, `varactor_transfer` | the linear loop's parts |
| `parameters.missing_sections()` | the absent optional sections, by their JSON names |
| `Loop(parameters, band, reference_hz, vctrl_v, c1_v=None, phase_s=0.0)` | the locked loop; `advance(reference_edge_s)` returns vctrl at that edge just before the PFD acts, `shift_reference(seconds)` moves every later edge (positive is later) |
| `Plant(parameters, reference_hz, seed=1)` | the analog side as curlew_ctrl sees it; ValueError when lock_det, monitor or release is absent; `step(pins)` returns one reference period's events; disturbances bank_scale, vco_held_pct, vctrl_forced, divider_free, fb_stopped, release_phase; seed picks the starting release_phase |
| `closed_loop(parameters, band, reference_hz, trim=4)` | vctrl_v, kvco_hz_per_v, icp_a, bandwidth_hz, peaking_db and trim at the lock point, the pump scaled to icp_trim; ValueError when the band can't reach the target |
| `trim_scale(trim)` | the pump at icp_trim over the fitted table's, (4 + trim) / 8; ValueError outside 0 to 7 |
| `reference_range(reference_hz)` | the range of register 12 that a reference lies in, 64 of 156.25 kHz from 240 MHz |
| `GainTable(trims)` | the logic's gain table, 1024 trims range by range: `trim(band, range)`, `hex()`, `GainTable.from_hex(text)` |
| `kept_bands(parameters, reference_hz)` | every band the search can keep with a count one off either way, as benches/vcodiv.py's search_outcomes; refuses a bank that falls with code |
| `tracked_band(parameters, band, reference_hz)` | the band the logic tracks on after keeping band: while the lock point lies beyond the monitor's window or the band's points, one step toward the window, as the logic steps after 1 us with vctrl_hi or vctrl_lo; parameters without the monitor keep the band |
| `judged_references(parameters)` | each range's lower edge, the reference 1 kHz below its upper edge (250 MHz itself for the top range), and both sides of every reference where the set of bands the search can keep changes (`band_switches`, found on a 25 kHz grid and bisected to 100 Hz) |
| `worst_loop(parameters, reference_list=None, table=None)` | smallest and largest bandwidth and largest peaking over the judged references and every band kept at each, followed to the band tracked, with where each lies; with a table, each point's pump runs at the table's trim for its range and band |
| `plan.plan_parameters()` | the plan's values (not fitted) and an estimate of the varactor branch, for the logic bench |

## Gain table

The loop's gain, Icp times Kvco, moves with the lock point on the varactor's S-shaped curve, with the cube of the frequency, and with the corner. Within one reference range a kept band's lock point moves by 32 times the range's width: over a 1.25 MHz range that is 40 MHz, some 130 mV, across which Kvco changes by up to 1.5 times, so no trim served a band at both ends of such a range. The logic therefore holds a table by 64 reference ranges of 156.25 kHz and kept band (the curlew_ctrl note, Gain table), across each of which a lock point moves by 5 MHz, about 16 mV. The model takes icp_trim from it as the chip does: the model bench reads the logic's GAIN_TABLE out of rtl/curlew_ctrl.sv (`gain_table.rtl_table()`) for the bandwidth and peaking, and the cold-lock cases write the reference range into register 12 as a user would, run the logic, and check that the icp_trim it drives at lock is the table's.

model/gain_table.py chooses the table from the fitted parameters of every corner at once, since a chip does not know its corner:

`.venv/bin/python model/gain_table.py typ=PATH slow=PATH ... --write`

For each corner it takes every reference that the model bench judges (`pll.judged_references`) and a 50 kHz grid between them, and every band that the search can keep there, and runs the linear loop at each trim. A point's margin is its smallest share left to a limit: bandwidth over 3 MHz less 1, 1 less bandwidth over 5 MHz, 1 less peaking over 1.5 dB. Each (range, band) cell takes the trim whose worst margin over the points of every corner in that cell is largest, the trim nearer 4 on a tie. A cell with no point takes the trim of the nearest range with points on the same band, whose lock points lie nearest on that band's curve. It writes model/gain_table.json with the runs that it read and the 3072-bit constant, which is copied into rtl/curlew_ctrl.sv by hand; a test checks that the two agree.

The model judges the chip's tank. The fit's VCO runs step at 4 ps, and trapezoidal integration runs a tank at f as atan(pi f h) / (pi h), 0.34% slow at 8 GHz: the fit's tank deck (`fit.tank_run`), run from a scratch script on commit c33eb86, held band 9 at 0.53 V at fast_hot_high for 20 ns at 4, 2, 1 and 0.5 ps and read 7.94379, 7.96351, 7.96847 and 7.96971 GHz in its last window, and `pll.tank_hz` takes the 4 ps and 0.5 ps readings to within 30 ppm of each other. The fit records its step (vco.step_s in parameters.json), and `Parameters.on_chip()` takes every VCO frequency to the tank's own; the model bench and the table's generator judge those parameters, and the fit's search also reads its probes that way, so that every band the chip keeps is tuned. The divider's ranges stay as measured, since their edges are set by the bench's source frequency. The loop bench compares the model with its own transistor runs, which step at 4 ps too, so it keeps the parameters as read.

The committed table comes from the fit bench's parameters at typ, slow, fast, slow_cold, fast_hot and fast_hot_high on commit 186d607, each taken to the chip's tank, with R1 at 12 kOhm and C1 at 27.5 pF (model/gain_table.json names the runs). Over their points it leaves 4.8% to the nearest limit, at fast's band 9 at 249.22 MHz (4.76 MHz at trim 4). From its generator, the model's linear loop on those fits:

| Corner | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|
| typ | 3.42 to 4.27 | 1.17 |
| slow | 3.46 to 4.44 | 1.00 |
| fast | 3.69 to 4.76 | 1.32 |
| slow_cold | 3.32 to 4.25 | 1.00 |
| fast_hot | 3.25 to 4.10 | 1.42 |
| fast_hot_high | 3.45 to 4.43 | 1.41 |

A table by reference and band rests on where the model places each lock point. With every band of the same fits a further 0.05% slow or fast, fifteen times the spread left after `tank_hz`, the table holds every corner but fast at -0.05%, where it reads 5.03 MHz. It can't serve a chip whose MIM bank and devices move apart, where the band no longer tells the varactor's slope (the passives row of signoff/pending); that needs the loop to measure its own gain. The tuning check's `--steps` option holds its band at finer steps and prints each reading and its tank.

The pump's trim codes other than 4 are scaled by the finger count, (4 + code) / 8; the pump_trim bench measures each code within 1.2% of that (doc/notes/cp.md).

## Plan values

plan_parameters() holds the values of the Curlew architecture's Blocks and Loop budget: 16 bands 75 MHz apart with the 7.68 to 8.0 GHz targets centred between bands 7 and 8 (band 0 at 7.2775 GHz at vmid), each tuning as f_centre + A tanh((vctrl - 0.6) / 0.827 V) with A / 0.827 V = 300 MHz/V, so 2.3 band steps over 0.3 to 0.9 V and 266 MHz/V at either end, given as 13 points; 205 uA up and down; 10 kOhm, 33 pF, 0.5 pF; 0.5 ns reset; a 12% ILFD range on each div_band centred on the mean of its bands; lock_det 1 ns; monitor at 0.31 and 0.69 vdd; release within 0.4 rad at 250 MHz either way; no leakage. The varactor branch is an estimate from the vco_core design, not a plan value: Cv 168 fF (half the six slices' oxide capacitance, 22.4 um2 at about 15 fF/um2), Cm 738 fF (six 123 fF MIMs) and Rb 5.17 kOhm (six 31 kOhm resistors in parallel).

## Results

All from the model on the plan values, `.venv/bin/python -m pytest -q -s model/tests/test_pll.py` on commit 76c6002; speeds are Python CPU time on the shared development machine.

| Figure | Value | Against |
|---|---|---|
| bandwidth, peaking on band 7 at 243.83 MHz (lock at vmid, Kvco 299.6 MHz/V) | 3.824 MHz, 0.933 dB | 3.8 MHz, 1.0 dB in the Loop budget; 3.533 MHz, 0.868 dB in closed form without C2 |
| worst over 240 to 250 MHz and the kept bands 5 to 10 | 3.614 MHz (band 5, 241 MHz) to 3.828 MHz (band 7, 244 MHz), peaking 0.977 dB (band 5, 241 MHz) | 3 to 5 MHz, under 1.3 dB |
| 0.5 rad reference step, later and earlier, to within 20 ps | 0.449 us and 0.437 us | 0.3 to 0.55 us |
| Plant, locked | 28 to 37 us a reference cycle (three runs) | well under 200 us |
| Plant slipping (VCO held 1% off), Plant held at vmid, Loop | 36, 32 and 35 us a reference cycle (5000 cycles each, a scratch script on commit 76c6002) | |

The 63 cases of model/tests/test_pll.py take under a second. They check the type-2 loop (C2 = 0) against its closed form at damping 1.26 and 0.70 within 1%, the plan loop against the budget, the halved filter resistor (2.35 to 2.39 MHz, 2.63 dB) leaving the window, the search against hand-worked tables and against benches/vcodiv.py's search over 240 to 250 MHz in 50 kHz steps, slips at plus and minus 1% and with the ILFD free, the 0.5 rad step both ways, the release at two phases, the lock detector at a lead and a lag either side of its threshold, the pump trim, standby with hold open at two leakages and with hold closed, refusals of garbled and incomplete parameters (tests/cases/parameters_garbled.json, tests/cases/parameters_missing_filter.json), and parameters without lock_det, monitor and release: they read, round-trip, run the Loop and the linear loop as the full set does, keep every check of the sections present, and the Plant refuses them.

### With the varactor branch

The figures above come from the model without the branch. The branch adds the varactors' load at vctrl and the VCO's lag behind it; on the plan's values with the design's estimate of the branch (a scratch call on commit 163455b) band 7 at 243.83 MHz gives 3.986 MHz and 0.968 dB, and the worst over 240 to 250 MHz is 3.757 MHz (band 5, 241 MHz) to 3.991 MHz (band 8, 246 MHz) with 1.012 dB (band 5, 241 MHz). The 74 cases of model/tests/test_pll.py now also check the branch: with Rb of 1e15 Ohm it acts as Cv and Cm in series added to C2, with Rb of 1 mOhm as Cv added to C2; a fast step of vctrl moves u at once by Cm / (Cv + Cm) and the rest follows with Rb (Cv + Cm); the open-loop gain at 3 MHz and the -3 dB bandwidth match a hand calculation; a 1 aF branch leaves the step response within 10 uV; and the branch lowers the first edge's rise after a step.

Every fitted figure from here on comes from the schematics, with the ILFD core's estimated wire loads, in the runs named; the model has not been fitted on the extracted core.

At typ, with the branch that the fit measures (Cv 279.2 fF, Cm 987.5 fF, Rb 4.789 kOhm; the Curlew block fit, Varactor branch):

| Figure | Without the branch | With the branch | Run |
|---|---|---|---|
| bandwidth over 240 to 250 MHz and bands 8 to 12 | 3.400 (band 9, 241 MHz) to 3.869 MHz (band 12, 250 MHz) | 3.597 (band 9, 241 MHz) to 4.127 MHz (band 12, 250 MHz) | `signoff sim signoff/curlew.toml model --corner typ --samples 0 --out build/runs/model2_typ` on commit 33f078c, schematics, 351 CPU seconds; the figure without the branch is `worst_loop` on that run's parameters with the branch removed |
| peaking | 1.027 dB (band 9, 241 MHz) | 1.086 dB (band 9, 241 MHz) | the same |
| cold lock, relock (worst), failed checks | 7.51 us, 0.72 us, 0 (the same command before the branch was added) | 7.51 us, 0.72 us, 0 | the same |
| model agreement after a 0.5 rad step | 26.2% | 15.5% | benches/agree_replay.py below |

The agreement figure comes from the model alone: benches/agree_replay.py runs `Loop` over the reference edges of the agree bench's transistor trace at typ (`signoff sim signoff/curlew.toml agree --corner typ --samples 0`, schematics, commit f8a5624 with the bench's integration; band 12, step on edge 5, C1 at 0.62434 V read from that run's waves, first error -0.0077 ps) and computes the agree bench's figure, with the parameters of `signoff sim benches/model.toml fit_loop --corner typ --samples 0 --out build/runs/fit_loop2_typ` on commit 96f4721. The transistor loop was not run again. Without the branch the replay gives the bench's own 26.2%, so it starts the model as the bench does.

On the first edge after the step the transistor's vctrl rose 31 mV; the model rises 61 mV without the branch and 51 mV with it. The transistor then peaks at 0.741 V on edge 10, the model at 0.720 V on edge 9 without and 0.728 V on edge 10 with the branch. The other simplifications, each tried alone on top of the fitted branch by scratch calls of the replay on commit 33f078c:

| Change | Agreement (%) | First-edge rise (mV) | Peak |
|---|---|---|---|
| none (the fitted branch) | 15.5 | 51 | 0.728 V on edge 10 |
| the plan's estimate of the branch in place of the fit | 18.5 | 55 | 0.726 V on edge 10 |
| C2 + 100 fF | 12.8 | 48 | 0.730 V on edge 10 |
| C2 + 200 fF | 12.0 | 45 | 0.731 V on edge 11 |
| C2 + 500 fF | 14.4 | 38 | 0.732 V on edge 12 |
| pump currents x 0.9 | 19.4 | 46 | 0.719 V on edge 10 |
| pump currents x 1.1 | 20.3 | 57 | 0.737 V on edge 10 |
| PFD reset 200 ps or 600 ps in place of 446 ps | 15.4, 15.5 | 51 | 0.728 V on edge 10 |
| Rb x 2 | 16.1 | 52 | 0.728 V on edge 10 |
| Cv x 1.5 | 12.2 | 48 | 0.728 V on edge 11 |

More capacitance at vctrl helps up to about 200 fF: the filter's C2 comes from loop_filter alone, while vctrl also carries the pump's output, vctrl_mon's inputs and the varactors' junctions, which no deck measures yet. The pump's charge per pulse and the reset pulse do not explain the difference. No change brings the first edge's rise down to the transistor's 31 mV without moving the peak earlier than edge 10, so part of the difference remains unexplained.

The fitted parameters of benches/fit.py (commit bfe58e1) were read into `worst_loop` once, by a scratch call on each parameters.json: 3.40 to 3.87 MHz with 1.03 dB of peaking at typ, 3.14 to 3.75 MHz with 0.92 dB at slow, and 3.36 to 4.61 MHz with 1.25 dB at fast. The model bench has not run them yet.
