# Jitter estimate bench

The noise bench (benches/noise.py, bench `noise` of signoff/curlew.toml) estimates the loop's integrated jitter from 10 kHz to 100 MHz at 8.0 GHz for the rows jitter (at most 1.5 ps at every corner) and jitter_stretch (1.2 ps, printed only). ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise: the VCO's impulse sensitivity function from kicked transients, device noise from `.noise` at operating points, and the fitted linear loop of model/pll.py to shape each source. No figure of this bench is the jitter of a noiseless run.

## What it prints

| Figure | Meaning |
|---|---|
| jitter_ps | rms jitter, 10 kHz to 100 MHz, of the sum of all sources (rows jitter, jitter_stretch) |
| jitter_SOURCE_ps, share_SOURCE_pct | each source's own jitter and its share of the total variance, for the sources below |
| pn_0p1mhz_dbc, pn_1mhz_dbc, pn_10mhz_dbc | total single-sideband phase noise L(f) at 100 kHz, 1 MHz and 10 MHz |
| band, divider_band, vctrl_v, kvco_mhz_per_v | the lock point: the band the search keeps at 250 MHz, vctrl for 8.0 GHz on it, and Kvco there |
| icp_ua, resistor_kohm, c1_pf, c2_pf, bandwidth_mhz, peaking_db, reset_ps | the loop as measured in the same run, and the PFD's reset pulse |
| gamma_rms, gamma_mean | rms and mean of the impulse sensitivity function of vco_p, normalised to q_max |
| qmax_fc, swing_v | q_max = C_node V_peak, with C_node = 2 / (w0^2 L) from the coil's 0.66 nH, and V_peak the settled single-ended swing |
| kick_fc, kick_shift_max_fs, kick_ripple_fs, kick_linearity_pct | the kick's charge, the largest crossing shift of a single kick, the largest spread of the crossing offsets within a settled window, and the doubled kicks' error (see the checks) |
| vco_free_pn_1mhz_dbc, varactor_bias_free_pn_1mhz_dbc | the free-running VCO's L(1 MHz) from its devices, and the bound from its varactor bias |
| stage_jitter_fs | one kit inv_1 stage's edge jitter (the edges under "Equations") |
| cpu_s | CPU time of the script and its simulations |

You run it at one corner with `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/curlew.toml noise --corner typ --samples 0 --out build/runs/noise_typ`, and draw the plot from that run with `.venv/bin/python benches/plot_noise.py build/runs/noise_typ/spec/noise/typ "LABEL" doc/phase_noise.png`, LABEL naming the run's commit, corner and netlists.

It also prints two text lines: `estimate:` says that the figures are an estimate from `.noise` and the impulse sensitivity function, and `largest_source:` names the source with the largest share. benches/plot_noise.py draws each source's L(f) and the total from the run folder's phase_noise.txt into doc/phase_noise.png.

| Source | Input | Transfer to the output |
|---|---|---|
| vco | cyclostationary device noise into the tank with the ISF | high-pass, 1 / (1 + G) |
| varactor_bias | FM from the noise of the varactor gates' bias (a bound) | high-pass, 1 / (1 + G) |
| pump | cp's current noise into vctrl, on for the reset pulse | low-pass, N G / (1 + G) times 2 pi / Icp |
| bias | bias_cgm's share of the same current | as pump |
| filter | loop_filter's open-circuit noise voltage at vctrl (R, the hold switch, the vmid divider) | Kvco / f / (1 + G) |
| reference | the reference source, -150 dBc/Hz flat at 250 MHz, as the architecture takes it | low-pass, N G / (1 + G) |
| reference_path | edge jitter of ref_buf, the release delay and the PFD (estimate) | as reference |
| dividers | edge jitter of ilfd_buf, div16, the feedback buffer and the PFD (estimate) | as reference |

G(s) = Icp Z(s) Kvco / (N s), with Z the filter's R in series with C1, C2 across both, N = 32 (model/pll.py `loop_gain`, the varactor branch left out).

## How the bench runs

1. Lock point and loop. As the pump bench does (benches/pump.py `tuning`): the band that the search keeps at vmid for 250 MHz, from the loop bench's clock-path probes, and vctrl for 8.0 GHz on it with Kvco from points 40 mV either side. The filter's R, C1 and C2 come from the fit's AC run of loop_filter, the pump current at that vctrl from the fit's operating-point sweep of cp at icp_trim 4 (the mean of up and down), and the reset pulse from the fit's PFD run (benches/fit.py `measure_filter`, `measure_pump`, `measure_pfd`). Nothing is read from another bench's results.
2. Impulse sensitivity. The VCO with bias_cgm, its tank coil, cml_buf into 150 fF a side, the ILFD with its coil, ilfd_buf and div16's first stage (the vcodiv bench's clock path) runs at the lock point's band and vctrl from a ringing start, once without kicks and once with 28 kicks into vco_p: triangles 2 ps wide, 24 of 10 fC at phases k 7/24 of a cycle in turn, then 4 of 20 fC at the phases of the first four. The kicks sit 14 cycles apart, from 5 ns on, each on its cycle of the unkicked run (a rising zero crossing of vco_p - vco_n plus its phase of that cycle's period). Both runs take trap integration with a largest step of T/200 (0.625 ps). For each rising crossing the bench takes the kicked time less the unkicked; a kick's shift is the change of the mean of that offset between the settled windows before and after it, each from 0.9 ns after a kick to 50 ps before the next. With an advance counted positive, Gamma(x) = 2 pi (-shift) / T q_max / q.
3. Device noise of the VCO. At 8 bias points of the unkicked run's last cycle (x = k/8 from a rising crossing), a deck of the same circuit holds vco_p, vco_n and the ILFD's tank nodes at their values at that instant and the peak detector's node pk at its mean over the cycle, with vctrl on an ideal source, and runs `.noise` (default solver) three times, on the noise current into vco_p, into vco_n and into both, each read through a current-controlled source on the holding source. At the first bias point it also reads the noise voltage of the six varactor gates.
4. Pump and bias: cp with bias_cgm at icp_trim 4, vctrl held at the lock point, its switches held on (up and dn both) and held off; `.noise` of the current into vctrl, split by device into cp and bias_cgm (an ASCII raw file, since the kit's resistor names its noises with spaces). The on state is weighted by the reset pulse over the reference period, the off state by the rest. Filter: loop_filter with hold open, vctrl given its DC through a noiseless 1 GOhm; `.noise` of v(vctrl).
5. Edges: a kit inv_1 is self-biased for its trip point, held there at input and output into an inv_1 load for its short-circuit current noise at 1 GHz, driven from either rail into its held output for its drive current, and run in a chain for its delay.
6. Each source is shaped by its transfer, summed, and integrated from 10 kHz to 100 MHz on 200 points a decade (trapezoids in log frequency); rms jitter = sqrt(2 integral of L) / (2 pi f0).

## Equations

The time-variant phase noise model (The Study of Using Transformer Feedback Voltage Control Oscillator with Forward Body Bias, section 2.5.3, relations (2.13) and (2.14)) gives, for a white noise current of single-sided density i^2/df into a node, L(df) = Gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2), and for a 1/f current, with c0 = 2 Gamma_mean, L(df) = Gamma_mean^2 (i^2/df)_{1/f} / (2 q_max^2 dw^2). The bench works with g(x) = Gamma(x) / q_max, the phase moved per coulomb, which the kicks give directly; q_max enters only the printed Gamma.

- Cyclostationary white part. With g_p(x) the sensitivity of vco_p and g_n(x) = g_p(x + 1/2) that of vco_n by the tank's symmetry, and S_pp, S_nn, S_sum the held currents' densities at the carrier (the coil's noise current into a held node depends on frequency; at 8 GHz it is the tank's loss), the cross density is Re S_pn = (S_sum - S_pp - S_nn) / 2 and L_white(f) = mean over the 8 points of [g_p^2 S_pp + g_n^2 S_nn + 2 g_p g_n Re S_pn] / (2 (2 pi f)^2). The sensitivity at a bias point is interpolated around the cycle from the 24 kicks.
- Flicker part. Both nodes share the mean sensitivity g_mean, so only the current into both counts: S_sum(f) = W + K / f, W its density at 10 MHz and K the median of (S_sum - W) f below 1 MHz; L_flicker(f) = g_mean^2 mean(K) / f / (2 (2 pi f)^2).
- Varactor bias. The gates' DC moves the varactors as vctrl does, the other way; every slice's capacitance rises with its gate-to-channel voltage, so the gates' slopes add up to Kvco and L(f) <= Kvco^2 max_k S_gk(f) / (2 f^2), S_gk each gate's noise voltage density. This bound is an estimate: it takes the noisiest gate as if it carried all of Kvco.
- Pump: S_i = d S_on + (1 - d) S_off, d = t_reset / T_ref; L(f) = |N G / (1 + G)|^2 (2 pi / Icp)^2 S_i / 2.
- Filter: L(f) = |Kvco / f / (1 + G)|^2 S_v / 2.
- Reference: L(f) = |N G / (1 + G)|^2 10^(-15).
- Edges: a stage's noise current integrates over its delay t_d into a charge whose rms over the drive current I is the stage's jitter, sigma^2 = S_i t_d / (2 I^2); independent edges at f_ref give L_in = (2 pi f_ref sigma)^2 / f_ref at the detector, shaped as the reference. The reference path counts 33 inv_1 stages (ref_buf 2, the release delay's 14 buffers 28, the PFD's clock to output 3) and the feedback path 17 (ilfd_buf 4, div16's four TSPC stages 8, the feedback buffer 2, the PFD 3). The larger kit cells are counted as inv_1, and the ILFD itself, injection-locked over at least 10% of its input, is taken to follow the VCO: its own noise is not counted. Both are estimates, stated as such.

## Checks

| Check | Fails when |
|---|---|
| kicks are small | a 20 fC kick's sensitivity differs from the 10 fC kicks' at its phase by more than 10% of the largest single sensitivity |
| kicks settle | the crossing offsets within any settled window spread by more than 10% of the largest single shift |
| every shift is read | a kicked run loses or slips a crossing (offset over a quarter period), or a window holds fewer than 3 crossings |
| `.noise` outputs | a noise table is missing, garbled, short, not finite, or on other frequencies than its deck's others; a device noise falls in no group; the devices' squares miss the total by more than 2% |
| weighted VCO noise | a bias point's weighted density comes out negative beyond 1%: the three held densities do not belong to one pair of currents |
| echoed values | an operating point, drive or delay is missing or not a number |

Any ngspice error ends the bench with exit status 1. benches/tests/test_noise.py holds the known answers: white noise through first-order low- and high-pass filters against their arctan integrals (a lost factor of 2 or root is caught), the loop's limits in band and far out, the pump's in-band referral, the ISF reader on synthetic tank waves with known shifts of both signs, a lost crossing, a slipped cycle, short windows and an unsettled tail, the kick schedule on an oscillator 0.5% slow, the doubled kicks' check in both orders, the weighted density of two currents independent, opposite and alike (and one no pair can make), the total and the largest source with unequal values in both orders, and missing, garbled, short and unbalanced noise tables (tests/cases/noise_table*.txt, and tests/cases/noise_raw*.txt written by tests/cases/noise_raw.py).

## Results

All three corners run on the schematics with the extracted ILFD core (signoff/curlew.toml), commit 8828042, one at a time: `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/curlew.toml noise --corner CORNER --samples 0 --out build/runs/noise_CORNER` for CORNER typ, slow and fast. Every figure is an estimate from `.noise` and the impulse sensitivity function. The row jitter is met at every corner, and so is the stretch row: 0.585 ps at slow is the worst, against 1.5 and 1.2 ps.

| Source, jitter (ps) | typ | slow | fast |
|---|---|---|---|
| pump (cp) | 0.412 | 0.535 | 0.308 |
| varactor bias (bound) | 0.118 | 0.148 | 0.092 |
| reference source | 0.072 | 0.067 | 0.073 |
| VCO devices | 0.064 | 0.081 | 0.050 |
| bias_cgm | 0.063 | 0.085 | 0.045 |
| loop filter | 0.059 | 0.075 | 0.046 |
| reference path edges (estimate) | 0.049 | 0.080 | 0.032 |
| divider edges (estimate) | 0.035 | 0.057 | 0.023 |
| total | 0.451 | 0.585 | 0.342 |

Every figure the bench printed:

| Figure | typ | slow | fast |
|---|---|---|---|
| jitter_ps | 0.451 | 0.585 | 0.342 |
| jitter_pump_ps | 0.412 | 0.535 | 0.308 |
| jitter_bias_ps | 0.0627 | 0.0849 | 0.0446 |
| jitter_reference_ps | 0.0717 | 0.0669 | 0.0732 |
| jitter_reference_path_ps | 0.0492 | 0.0795 | 0.0318 |
| jitter_dividers_ps | 0.0353 | 0.0571 | 0.0228 |
| jitter_filter_ps | 0.0594 | 0.0748 | 0.0461 |
| jitter_vco_ps | 0.0639 | 0.0808 | 0.0498 |
| jitter_varactor_bias_ps | 0.118 | 0.148 | 0.0916 |
| share_pump_pct | 83.2 | 83.8 | 81.3 |
| share_varactor_bias_pct | 6.83 | 6.43 | 7.19 |
| share_reference_pct | 2.52 | 1.31 | 4.59 |
| share_vco_pct | 2 | 1.91 | 2.12 |
| pn_0p1mhz_dbc | -98.4 | -96.3 | -100.5 |
| pn_1mhz_dbc | -103.6 | -101.0 | -105.9 |
| pn_10mhz_dbc | -114.4 | -112.4 | -117.1 |
| band | 12 | 15 | 9 |
| vctrl_v | 0.575 | 0.417 | 0.644 |
| kvco_mhz_per_v | 351 | 338 | 328 |
| icp_ua | 204 | 166 | 248 |
| resistor_kohm | 9.99 | 11.2 | 8.92 |
| c1_pf | 33 | 36.3 | 29.7 |
| c2_pf | 0.503 | 0.552 | 0.454 |
| bandwidth_mhz | 4.44 | 3.9 | 4.53 |
| peaking_db | 0.828 | 0.777 | 0.971 |
| reset_ps | 446 | 630 | 324 |
| gamma_rms | 0.384 | 0.378 | 0.38 |
| gamma_mean | -0.0108 | -0.0102 | -0.00602 |
| qmax_fc | 346 | 307 | 362 |
| swing_v | 0.289 | 0.257 | 0.302 |
| kick_shift_max_fs | 313 | 342 | 295 |
| kick_ripple_fs | 8.8 | 19.3 | 6.97 |
| kick_linearity_pct | 2.86 | 2.16 | 1.69 |
| vco_free_pn_1mhz_dbc | -108.7 | -107.8 | -111.2 |
| varactor_bias_free_pn_1mhz_dbc | -104.0 | -102.6 | -106.2 |
| stage_jitter_fs | 38 | 65.9 | 24.1 |
| cpu_s | 421 | 410 | 439 |

The pump takes 81 to 84% of the variance at every corner, nearly all of it its flicker noise in band: L(f) is -89.0 dBc/Hz at 10 kHz at typ (-87.1 at slow, -91.1 at fast) and still -98.4 at 100 kHz (doc/phase_noise.png, from the typ run). In the on state the pump's current noise into vctrl is 480 pA/rtHz at 1 kHz and 24 pA/rtHz at 1 MHz, most of it from cp's M27, M19 and M21; off, under 0.1 pA/rtHz below 1 MHz. The reset pulse (446 ps of 4 ns at typ) weights the on state. Against the architecture's jitter budget (pump, bias and reference path 0.6 ps, VCO 0.3, filter R 0.3, dividers and ILFD 0.2, 0.76 in all), the pump, bias and reference path come to 0.55 ps at slow, the VCO with its varactor bias to 0.17, the filter to 0.075 and the dividers to 0.057.

The impulse sensitivity of vco_p (crossing shift of each 10 fC kick in fs, positive later; phase 0 at a rising crossing of vco_p - vco_n):

| Phase | typ | slow | Phase | typ | slow |
|---|---|---|---|---|---|
| 0 | -306 | -341 | 0.5 | 313 | 342 |
| 0.083 | -292 | -325 | 0.583 | 297 | 334 |
| 0.167 | -189 | -220 | 0.667 | 202 | 235 |
| 0.25 | -41 | -65 | 0.75 | 66 | 84 |
| 0.333 | 119 | 118 | 0.833 | -108 | -103 |
| 0.417 | 256 | 270 | 0.917 | -244 | -257 |

A kick into vco_p advances the phase most at the rising crossing and delays it most at the falling one, as an LC tank's sensitivity should; its mean is under 3% of its rms at every corner, so the flicker of the currents into the tank adds little (the VCO's own share is 2%). The 20 fC kicks shifted the crossings 1.88 to 2.03 times as far as the 10 fC kicks at the same phase at typ (-598 against -306 fs, 97 against 51, 576 against 297, -362 against -179), 1.73 to 2.04 times at slow and 1.96 to 2.04 at fast; the widest ratios are where the shift is smallest (39 and 68 fs at slow), and the check's figure, the largest difference over the largest single sensitivity, is 1.7 to 2.9%.

CPU on this machine (the one that runs the whole loop's 24 ns release run at typ in 132 to 179 s, 2.5 to 3.4 times the budget's machine), with seven other workers beside it (load 7 to 8 on 8 cores):

| Part | typ (s) | slow (s) | fast (s) |
|---|---|---|---|
| lock point: band probes, tuning and gain | 33.3 | 29.2 | 38.1 |
| filter, pump and PFD reset | 10.4 | 8.5 | 11.4 |
| impulse sensitivity: two runs of 56.8 and 54.1 ns at 0.625 ps | 360.8 | 358.8 | 374.3 |
| held `.noise` at 8 bias points | 13.9 | 11.4 | 12.6 |
| pump, filter and inverter `.noise` | 1.8 | 2.0 | 2.5 |
| whole bench, `cpu_s` | 421 | 410 | 439 |

The same typ run on commit f4dcf0c, which refuses a negative weighted density in place of clipping it (`--out build/runs/noise_typ_final`), printed every figure the same in 407 CPU seconds. The bench takes 2.1 to 2.9 CPU minutes on the budget's machine, and its `minutes` is 9, three times the upper figure. The two ISF runs are 86% of it.

The loop here holds icp_trim at 4, as the loop bench's transistor runs do; the chip takes the gain table's code (2 to 7). The pump's in-band phase noise goes as S_i / Icp^2 with S_i roughly proportional to Icp, so a higher code lowers the pump's share and a lower one raises it; no other code was run. The varactor branch is left out of the loop, which is the Kvco, Icp, R, C1, C2 form of the fitted model.

### In CI

In the whole CI run of commit a44c865, after the pump's sinks were widened to 2u/2u, the bench gave 0.418, 0.547 and 0.316 ps at typ, slow and fast (estimates; the pump 81.6, 82.8 and 78.9% of the variance), in 400, 394 and 396 CPU seconds here. doc/phase_noise.png stays the typ run of commit 8828042 (0.451 ps), before the sinks changed.

## What the estimate leaves out

- The held `.noise` fixes the peak detector's node, so the amplitude control's loop is open there: its low-frequency tail noise reaches the tank unsuppressed, which overstates the VCO's flicker part. The ILFD's tank is held too, so the ILFD's own noise does not reach the VCO's tank in it.
- The white part weights all of the sensitivity's harmonics by the held currents' density at the carrier; the tank's second harmonic would take the tail's noise at 16 GHz.
- The varactor bias is a bound, not an estimate: the noisiest gate is taken to carry all of Kvco.
- The reference path and dividers are stage counts of one kit inverter's jitter, not `.noise` of the PFD, the kit buffers or the TSPC stages themselves, and the ILFD's own noise is not counted.
- The reference source is the architecture's -150 dBc/Hz, flat.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| The first typ run's ISF: the last kick's window held one crossing, and the bench stopped | the run ended 0.6 ns after the last kick, 0.1 ns past the 0.5 ns settling | the run goes on a whole window (1.75 ns) after the last kick |
| The same run's kicks fell in four clusters of phase (0.06 to 0.13, 0.31 to 0.38, 0.55 to 0.63, 0.80 to 0.88) | they were spaced by 10 + 7/30 nominal periods, but the VCO settled at 8.0095 GHz, 0.12% above the probe's 8.0 GHz, so each kick's phase moved by 0.012 cycle more and the stride of 0.233 became 0.246, near a quarter | each kick is placed on the unkicked run's own cycles, at its phase of that cycle |
| The same run's shifts kept moving through their windows: 31 fs spread against 290 fs shifts | after a kick the crossing offset settles with a time constant of about 4 cycles (0.5 ns), and the window began 0.5 ns after the kick | kicks 14 cycles apart, windows from 0.9 ns after the kick; 24 single and 4 doubled kicks in place of 30 and 6 keep the run as long |
| The first held deck's `.noise` ran nothing | the holding source named as the input source had no AC value | vctrl's source, with AC 1, is the input source of every held `.noise` |
| The pump's noise table would not parse | wrdata's header holds the kit resistor's noise names, which contain spaces | the pump deck writes an ASCII raw file, whose names are tab-separated |
