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

These figures come from a whole `.ci/run` on a clean clone of commit ab1f7a0, on the schematics, with the three loop corners and the vco bench in parallel. `signoff sim signoff/curlew.toml loop --corner CORNER` gives the same figures one corner at a time (fast was run so here, and typ through the same code under another bench name). doc/lock_transient.png is drawn from that CI run's typ folder by benches/plot_loop.py.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| band kept, div_band | 12, 1 | 14, 0 | 9, 2 | |
| preset vctrl (V) | 0.452 | 0.614 | 0.512 | |
| Kvco at the preset (MHz/V) | 281 | 360 | 253 | |
| feedback edges after the divider's release (ns) | 9.87, 13.90, 17.88 | 11.59, 16.09, 20.06 | 9.73, 13.76, 17.74 | |
| reference shift, first fall's shift (ps) | 458, 229 | 2617, 1308 | 338, 169 | |
| first error (ps, 318 wanted) | 318.3 | 323.9 | 318.4 | |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 | must be 640 |
| wander over the last 20 cycles (ps) | 2.98 | 3.13 | 5.72 | lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | -35.9 | -36.0 | -72.7 | lock_8g0: at most 100 |
| supply power (mW) | 13.86 | 10.89 | 17.56 | power: at most 35 at typ |
| output swing, worst cycle (V ppd) | 0.918 | 0.691 | 1.060 | output_swing: at least 0.6 |
| static offset, fb - ref at the PFD (ps) | -77.1 | -117.1 | -51.8 | |
| vctrl at the end (V) | 0.470 | 0.626 | 0.509 | |

The offset falls from 318 ps to its static value in about 200 ns and then creeps by a few picoseconds a hundred nanoseconds, the filter zero's slow tail. That tail sets both lock figures: the wander of the last 20 cycles is mostly the creep, and the frequency error is its slope. The fast corner, with the lowest Kvco, is the closest to its limits (4.3 ps and 27 ppm of margin), and the swing at slow has 0.09 V. In lock vctrl sits 18 mV (typ) and 12 mV (slow) above the preset that the probes found and 3 mV below it at fast, so each run also settles a small frequency step. The feedback sits 52 to 117 ps ahead of the reference in lock, the static offset of findings 17 and 18 (listed).

At slow the divider's first edge after its release comes 2.4 ns after the releasing reference edge, and the second 4.5 ns after that; from the third on they are 3.98 ns apart. The first edge is 0.5 ns off the divider's steady grid and lands after the PFD's own release on the falling reference edge, so an unshifted PFD reads a 1.6 ns lead from it. The bench therefore compares on a steady edge and holds the PFD's release until at least half a nanosecond after the edge before it. The first loop's bench took the first edge's offset (-1.57 ns) for the natural one, shifted the reference by -1.88 ns in one step, and made the 70 ps reference pulse that released everything early (finding 29). The standby exit itself still has this fault, listed under standby_exit_bench.

## Two-run form

`make loop-two-run CORNER=...` (`--two-run`, bench loop_two_run of benches/loop.toml) is the specification's form for a machine on which the whole run would take over 30 minutes a corner. Ten reference cycles of the whole transistor loop, from the same presets and the same 0.5 rad error, must count 320 VCO cycles, see the lag shrink and vctrl move the way that speeds the VCO up, and give power and swing. The settling run then closes the same curlew_analog with only the clock path behavioural: an XSPICE `d_osc` at a 32nd of the tuning points of step 2, piecewise linear between them, with an AND gate that holds its output low while div16's reset is high. It runs with a 10 ps largest step and leaves out the dividers' latency, some 0.8 ns of constant delay, which moves the loop's phase at crossover by under 2 degrees. The settling deck holds 419 transistors and costs about a quarter of the whole one.

The figures below come from a whole `.ci/run` on a clean clone of commit aa8bffe, in which this form was the loop bench, on the schematics.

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

`make loop-vmid` runs the loop bench from vctrl at vmid instead of the preset, at slow, with benches loop_vmid and loop_vmid_off of benches/loop.toml. The runs below were made one at a time on the working tree of this design, whole transistor loop.

| Run | Band, vmid frequency | Wander (ps) | Frequency error (ppm) | vctrl at the end (V) | CPU |
|---|---|---|---|---|---|
| loop_vmid, kept band | 14, 7.983 GHz | 3.46 | +45.6 | 0.630 | 867 s |
| loop_vmid_off, band below | 13, 7.889 GHz | 278 | -3723 | 1.057 | 882 s |

On the kept band the residual is only 17 MHz (0.21%), so the loop pulls in well within the run and the vmid preset does not miss. From the band below, 111 MHz (1.4%) slow at vmid, the bench misses by far: band 13 reaches only 7.965 GHz at 0.87 V at slow, vctrl runs up to 1.06 V against the 1.14 V supply, the feedback slips cycles against the reference and the run ends 3723 ppm slow. The dividers still count 640 VCO cycles in 20 feedback cycles there, so the miss is the loop's and not the divider's. So the bench can miss, and a search that kept the wrong band would be caught, but a vmid preset with a residual inside the varactor's reach settles here. The two-run form, from the same presets, gave 5.3 ps and +36 ppm on the kept band and 34.7 ps and -474 ppm on the band below.

## Run cost

The whole run holds 546 transistors (pfd 94, lock_det 90, six tspc_div2 96, cp 57, vctrl_mon 30, bias_cgm 28, vco_core 26, ilfd_core 17, ilfd_buf 13, cml_buf 7, loop_filter 6, and 82 in the kit cells of the reference buffer, the feedback buffer and the retiming flip-flops) and about 40 rppd resistors, with the two coil models. Counts are from the netlists.

| Part of a corner | typ | slow | fast |
|---|---|---|---|
| band search, four probes | 36 s | 28 s | 37 s |
| tuning and check probes | 41 s | 35 s | 45 s |
| release run, 22 ns | 48 s | 40 s | 53 s |
| loop run, 140 cycles (574 to 576 ns) | 1149 s | 978 s | 1202 s |
| whole bench (cpu_s) | 1273 s (21.2 min) | 1082 s (18.0 min) | 1336 s (22.3 min) |

These are wall times of one ngspice thread in the CI run of ab1f7a0, with the three loop corners and the vco bench running beside each other on the 8-core machine: about 2.0 s a simulated nanosecond. The whole CI run took 22 minutes 33 seconds and 70.5 CPU minutes. A second whole CI run, on commit e3ecfe9, printed the same figures, with the corners at 1078, 954 and 1144 s and the whole run at 19 minutes 16 seconds and 60.8 CPU minutes. Every corner is within the 25 minutes aimed at, the fast one by 2.7 minutes. The first loop's CI machine ran the same deck about three times slower per thread (45 to 60 minutes a corner); on such a machine the loop bench must move to its two-run form (`--two-run`), whose corners took 7 to 9 minutes in the CI run of aa8bffe (the table above).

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
