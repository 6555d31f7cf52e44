# Closed loop

The loop bench (benches/loop.py, bench `loop` of signoff/curlew.toml) closes curlew_analog, every analog block on its transistor schematic with the two coil models, from preset codes and a preset control voltage with a 0.5 rad reference phase error, and runs it for 140 reference cycles. It prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| wander_ps | peak to peak of the fb - ref offset at the PFD over the last 20 reference cycles | lock_typ, lock (at most 10 ps) |
| freq_error_ppm | 32 times the feedback frequency over the last 20 cycles, against 8.0 GHz | lock_8g0 (at most 100 ppm) |
| power_mw | supply power over the last 20 cycles | power (at most 35 mW at typ) |
| swing_vppd | worst VCO cycle's clkp - clkn peak to peak over the last 20 cycles, into 150 fF a side | output_swing (at least 0.6 V ppd) |
| vco_cycles | VCO cycles between the first and last feedback edge of the window; the bench fails unless 640 | none |
| static_offset_ps, settle_first_error_ps, vctrl_final_v, band, vctrl_preset_v, kvco_mhz_per_v, cpu_s | the run's settings and state | none |

## How the bench runs

1. It finds the band as the logic will. The search probes band 8 first and keeps a bit while the count over 128 clk_ctrl cycles stays under 256, then counts the bracketing pair again and keeps the nearer. Each probe is a short run (8.5 ns, 40 cycles after 2 ns) of the whole clock path, curlew_clock, with bias_cgm for the V/R currents, cml_buf into 150 fF per side and div16 driving 5 fF. vctrl is held at vmid.
2. It measures that band at vmid minus 0.3, minus 0.15, plus 0.15 and plus 0.3 V (kept 0.2 V inside the rails), finds vctrl for 8.0 GHz by a quadratic through the three nearest points, checks the root with one more probe and fits again. The slope of these points at the preset is the printed Kvco.
3. A 30 ns release run of the loop deck, with an unshifted reference, reads the edges that follow the release. div_rst falls at 14 ns, and div16, fb_half and the PFD start together on the reference edge at 17 ns, after ilfd_buf's output has started at every corner (at slow it starts toggling only after about 9.5 ns). The PFD sees the reference through the release-latency delay of curlew_analog (fifteen kit buffers, 0.6 to 1.2 ns; see the standby exit note), so the bench reads that delay from the release run and works in the PFD's time.
4. The run proper shifts the reference edges after 18 ns so that the PFD's first compared reference edge comes 0.5 rad (318 ps) before a steady feedback edge. The first falling edge after 18 ns moves by half the shift and every later edge by the whole shift (from minus half a period to one period). No reference pulse may be shorter than a quarter period. A run whose first comparison misses 0.5 rad by more than 0.05 rad (32 ps) fails.
5. The run lasts 140 reference cycles after the first comparison. Every one of the last 21 reference edges must have its feedback edge within half a period, and the VCO must run exactly 640 cycles between the first and last of those feedback edges, or the run fails.

The reference comes through 50 Ohm with 50 ps edges, the logic inputs through 1 kOhm, and clkp and clkn are loaded with 150 fF each. The runs use trap integration with a 4 ps largest step (31 steps a VCO cycle), reltol 2e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-15. The probes use the same settings, so the small frequency shift that the step causes is the same in the probes and in the loop. The decks print time with 12 digits, and the reader merges equal stamps, so steps under 10 fs can't stop a run.

## Results

These figures come from a whole `.ci/run` on a clean clone of commit d678f37, on the schematics, with the three loop corners beside the other benches: the repaired detector and pump, the ILFD rebiased from its centre tap, the VCO with its amplitude control and centre-tap feed, the output buffer at 110:1, the PFD's reference delayed by the release latency, and the detector's inputs, clk_ctrl and fb_half each on their own buffer. `signoff sim signoff/curlew.toml loop --corner CORNER` (`make lock CORNER=...`) gives the same figures one corner at a time.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| band kept, div_band | 12, 1 | 15, 0 | 9, 2 | |
| preset vctrl (V) | 0.586 | 0.427 | 0.651 | |
| Kvco at the preset (MHz/V) | 358 | 327 | 326 | |
| feedback edges after the release at 17 ns (ns) | 17.920, 21.949, 25.954 | 18.352, 22.420, 26.424 | 17.641, 21.664, 25.669 | |
| reference shift, first fall's shift (ps) | -283, -142 | -177, -89 | -326, -163 | |
| first error (ps, 318 wanted) | 318.3 | 318.3 | 318.3 | within 32 |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 | must be 640 |
| wander over the last 20 cycles (ps) | 0.99 | 2.72 | 0.68 | lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | +13.6 | +36.6 | -8.6 | lock_8g0: at most 100 |
| supply power (mW) | 13.11 | 10.57 | 15.92 | power: at most 35 at typ |
| output swing, worst cycle (V ppd) | 0.878 | 0.686 | 0.968 | output_swing: at least 0.6 |
| static offset, fb - ref at the PFD (ps) | +0.6 | +5.6 | +0.1 | aim: within 25 |
| vctrl at the end (V) | 0.621 | 0.465 | 0.679 | |

Every row holds at every corner; the tightest are the slow corner's frequency error (63 ppm of margin) and swing (0.086 V). The offset falls from 318 ps to its static value in about 200 ns and then creeps by a few picoseconds a hundred nanoseconds, the filter zero's slow tail, which sets both lock figures. In lock vctrl sits 28 to 38 mV above the preset that the probes found at every corner, so each run also settles a small frequency step.

The static offset, 52 to 117 ps before this round (findings 17 and 18), came from three causes, found one after another with this bench at typ and slow on the working tree: the detector's output stages and the pump's steering (the repaired PFD and pump brought it to -13, -21 and -13 ps, branch pump at ce06b4d), then an edge-rate difference at the detector's inputs once the reference came through the release delay's strong last buffer and the feedback straight from div16's last halving stage (-34 and -46 ps at typ and slow; a buffer on the feedback like the reference's gave -10.5 and -13.6 ps), and last a 6 ps alternation of the feedback edge from fb_half's stage, whose clock load changes with its state (its own buffer brought the wander from 8.2 and 9.1 ps back to 2.2 and 1.4 ps). The CI run adds the VCO's centre-tap feed.

## Two-run form

`make loop-two-run CORNER=...` (`--two-run`, bench loop_two_run of benches/loop.toml) is the specification's form for a machine on which the whole run would take over 30 minutes a corner. Ten reference cycles of the whole transistor loop, from the same presets and the same 0.5 rad error, must count 320 VCO cycles, see the lag shrink and vctrl move the way that speeds the VCO up, and give power and swing. The settling run then closes the same curlew_analog with only the clock path behavioural: an XSPICE `d_osc` at a 32nd of the tuning points of step 2, piecewise linear between them, with an AND gate that holds its output low while div16's reset is high. It runs with a 10 ps largest step and leaves out the dividers' latency, some 0.8 ns of constant delay, which moves the loop's phase at crossover by under 2 degrees. The settling deck holds 419 transistors and costs about a quarter of the whole one.

The figures below come from a whole `.ci/run` on a clean clone of commit aa8bffe, in which this form was the loop bench, on the first loop's schematics, before this round's repairs; the form has not been rerun on the repaired cells.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| band kept, div_band | 12, 1 | 14, 0 | 9, 2 | probes |
| feedback edges after the divider's release (ns) | 9.87, 13.90, 17.88 | 11.59, 16.09, 20.06 | 9.73, 13.76, 17.74 | transistor release run |
| reference shift, first fall's shift (ps) | 458, 229 | 2617, 1308 | 338, 169 | transistor release run |
| VCO cycles in ten feedback cycles | 320 | 320 | 320 | transistor run |
| lag removed over ten cycles (ps) | 210 | 195 | 196 | transistor run |
| vctrl moved toward the correction (mV) | 126 | 141 | 136 | transistor run |
| supply power (mW) | 13.90 | 10.92 | 17.61 | transistor run |
| output swing, worst cycle (V ppd) | 0.923 | 0.695 | 1.064 | transistor run |
| largest difference from the transistor run over the first ten cycles (ps) | 29.5 | 22.2 | 16.0 | both |
| wander over the last 20 cycles (ps) | 6.32 | 6.63 | 7.16 | settling run |
| frequency error over the last 20 cycles (ppm) | -64.9 | -58.3 | -83.6 | settling run |
| static offset (ps) | -52.0 | -81.1 | -37.0 | settling run |
| whole bench (s) | 473 | 417 | 516 | |

The two runs agree within 16 to 30 ps over the first ten cycles, most of it the reference-rate ripple on vctrl. Over the long run the behavioural path is the more pessimistic: its lock figures are 1.4 to 3.5 ps and 11 to 29 ppm worse than the whole transistor loop's. The two paths differ in the tail: at typ and slow the transistor VCO in the loop needs 12 to 18 mV more vctrl than the probes found, while the behavioural path starts exactly on the probes' curve, and its 10 ps step and piecewise-linear tuning shape the creep differently. The two-run figures are therefore a conservative stand-in for the whole loop's.

## The bench shown able to miss

`make loop-vmid` runs the loop bench from vctrl at vmid instead of the preset, at slow, with benches loop_vmid and loop_vmid_off of benches/loop.toml. The runs below were made one at a time with `make loop-vmid` on the first loop's cells (the cells of commit ab1f7a0, before this round's repairs), whole transistor loop; they have not been rerun on the repaired cells.

| Run | Band, vmid frequency | Wander (ps) | Frequency error (ppm) | vctrl at the end (V) | CPU |
|---|---|---|---|---|---|
| loop_vmid, kept band | 14, 7.983 GHz | 3.46 | +45.6 | 0.630 | 867 s |
| loop_vmid_off, band below | 13, 7.889 GHz | 278 | -3723 | 1.057 | 882 s |

On the kept band the residual is only 17 MHz (0.21%), so the loop pulls in well within the run and the vmid preset does not miss. From the band below, 111 MHz (1.4%) slow at vmid, the bench misses by far: band 13 reaches only 7.965 GHz at 0.87 V at slow, vctrl runs up to 1.06 V against the 1.14 V supply, the feedback slips cycles against the reference and the run ends 3723 ppm slow. The dividers still count 640 VCO cycles in 20 feedback cycles there, so the miss is the loop's and not the divider's. So the bench can miss, and a search that kept the wrong band would be caught, but a vmid preset with a residual inside the varactor's reach settles here. The two-run form, from the same presets, gave 5.3 ps and +36 ppm on the kept band and 34.7 ps and -474 ppm on the band below.

## Run cost

The whole run holds 595 transistors (curlew_analog at commit d678f37, counted from the netlists: pfd 98, lock_det 90, curlew_clock 134, six tspc_div2 96, cp 57, vctrl_mon 30, bias_cgm 28, loop_filter 6, and the kit cells of the reference and feedback buffers, the release delay and the release flip-flop) and the rppd resistors, with the two coil models.

| Part of a corner | typ | slow | fast |
|---|---|---|---|
| band search, four probes | 31 s | 29 s | 31 s |
| tuning and check probes | 30 s | 30 s | 31 s |
| release run, 30 ns | 59 s | 62 s | 64 s |
| loop run, 140 cycles | 1070 s | 943 s | 1081 s |
| whole bench (cpu_s) | 1190 s (19.8 min) | 1063 s (17.7 min) | 1206 s (20.1 min) |

These are wall times of one ngspice thread in the CI run of d678f37, with the three loop corners running beside the other benches on the 8-core machine. Every corner is within the 25 minutes aimed at. The first loop's CI machine ran the same kind of deck about three times slower per thread; on such a machine the loop bench must move to its two-run form (`--two-run`), whose corners took 7 to 9 minutes in the CI run of aa8bffe, on the first loop's cells.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Bands 0 to 3 read no frequency at typical in the first probe | 7.5 ns held fewer than 56 cycles at 7.15 GHz | probe for 8.5 ns |
| The first loop deck would not start | curlew_analog uses kit cells (sg13g2_inv_2) that no leaf uses, so signoff's netlist lacked them | the deck includes the kit's standard-cell netlist after signoff's |
| A probe at fast stopped at 74 ps with "timestep too small" at vctrl | a 0.2 V tank kick put 63 mA into the coil | kick the tank by 40 mV, as the VCO bench does |
| The probe's operating point failed at fast on band 10 | vctrl was held only through 100 Ohm, with no capacitance | 0.5 pF on vctrl in the probe, standing in for the filter's C2 |
| The first loop missed at slow (17.1 ps, 218 ppm) | the phase step moved the falling reference edge due at 11 ns to 9.12 ns, 70 ps after the rise, and that runt released the dividers and the PFD early, so the first error was 1.07 ns, not 0.32 ns, and vctrl climbed to 0.95 V. The feedback offsets show no 250 ps jump, so the divider did not slip, as the first note said | fold the shift within half a period and move the first edge by half of it; fail a run whose first comparison misses 0.5 rad |
| Two loop runs at slow ended with "time not increasing" after an hour | wrdata printed time with seven digits, so steps under 10 fs printed as equal stamps | print 12 digits; the reader merges equal stamps and still refuses time that runs backwards |
| The loop bench passed with the feedback stopped | wander was taken over whatever offsets matched | every reference edge of a judged window needs its feedback edge |
| A whole transistor corner took 45 to 60 minutes in the first loop's CI | 546 transistors at 31 steps a VCO cycle for 570 ns, on a machine about three times slower per thread than this one | the same run takes 18 to 21 minutes here; the two-run form (about 8 minutes) stays ready as a make target for a slower machine |
| With the release delay in place the static offset grew to -34 ps (typ) and -46 ps (slow) | the detector's reference came from a strong, lightly loaded buffer and its feedback straight from div16's last halving stage, which also clocked fb_half; the slower feedback edge triggered its flip-flop later | the feedback passes a buffer like the reference's, with the same loads |
| The wander rose to 8.2 ps (typ) and 9.1 ps (slow), the offsets alternating by 6 ps from cycle to cycle | fb_half's halving stage loads its clock differently in its two states, and it sat on the detector's feedback; clk_ctrl's did the same to the reference | fb_half and clk_ctrl each have their own buffer |
