# Closed loop

The loop bench (benches/loop.py, bench `loop` of signoff/curlew.toml) closes curlew_analog from preset codes and a preset control voltage with a 0.5 rad reference phase error. A whole transistor run long enough to settle costs more than 30 minutes a corner, so the bench takes the specification's two-run form. A short run of the whole transistor loop, started in lock, shows that it divides by exactly 32 and corrects with the right sign, and gives power and swing. A long run, in which only the clock path (VCO, output buffer, ILFD, ilfd_buf and div16) is behavioural, fitted to the VCO's tuning measured at that corner, settles the 0.5 rad error and gives wander and frequency error.

| Figure | Run | Row |
|---|---|---|
| wander_ps | settling run, behavioural clock path | lock_typ, lock (at most 10 ps) |
| freq_error_ppm | settling run, behavioural clock path | lock_8g0 (at most 100 ppm) |
| power_mw | transistor run | power (at most 35 mW at typ) |
| swing_vppd | transistor run, worst VCO cycle | output_swing (at least 0.6 V ppd) |
| hold_vco_cycles, hold_lag_removed_ps, hold_vctrl_moved_mv | transistor run | none; the bench fails unless 320, positive and positive |
| static_offset_ps, early_difference_ps | settling run; both runs | none |

## How the bench runs

1. It finds the band as the logic will. The search probes band 8 first and keeps a bit while the count over 128 clk_ctrl cycles stays under 256, then counts the bracketing pair again and keeps the nearer. Each probe is a short run (8.5 ns, 40 cycles after 2 ns) of the whole clock path, curlew_clock, with bias_cgm for the V/R currents, cml_buf into 150 fF per side and div16 driving 5 fF. vctrl is held at vmid.
2. It measures that band at vmid minus 0.3, minus 0.15, plus 0.15 and plus 0.3 V (kept 0.2 V inside the rails), finds vctrl for 8.0 GHz by a quadratic through the three nearest points, checks the root with one more probe and fits again. These six points are the behavioural oscillator's tuning table, and their slope at the preset is the printed Kvco.
3. Each run is preceded by a 22 ns release run of the same deck with an unshifted reference. div_rst falls at 6 ns, div16 and fb_half start on the reference edge at 9 ns and the PFD on the first falling edge after it. The release run reads the feedback edges that follow the divider's release.
4. The run proper shifts the reference edges after 10 ns so that its first compared rising edge comes 0.5 rad (318 ps) before a steady feedback edge. The divider's first edge after its release is off its steady grid, so the comparison is made on a later one. The first falling edge after 10 ns, which releases the PFD, moves by half the shift, or later where it must wait half a nanosecond past the feedback edge before the compared one, and every later edge moves by the whole shift (from minus half a period to one period). No reference pulse may be shorter than a quarter period. A run whose first comparison misses 0.5 rad by more than 0.05 rad (32 ps) fails.
5. The transistor run lasts ten reference cycles after the first comparison. It counts the VCO's cycles between the first and the last matched feedback edge (320 for ten), and it must see the lag shrink and vctrl move the way that speeds the VCO up. Power and the worst cycle's swing come from the same ten cycles.
6. The settling run lasts 140 reference cycles after the first comparison. Every one of the last 21 reference edges must have its feedback edge within half a period. Wander is the peak to peak of the last 20 offsets, and the frequency error is that of 32 times the feedback over the last 20 cycles.

In the settling run an XSPICE `d_osc` runs at a 32nd of the measured tuning table, piecewise linear between the six points, and an AND gate holds its output low while div16's reset is high. Everything else in curlew_analog stays on transistors: bias_cgm, the reference buffer, both retiming flip-flops, the PFD, the pump, the loop filter, lock_det, vctrl_mon and the two logic-clock dividers. The behavioural path leaves out the dividers' latency, some 0.8 ns of constant delay, which moves the loop's phase at crossover by under 2 degrees.

The reference comes through 50 Ohm with 50 ps edges, the logic inputs through 1 kOhm, and clkp and clkn are loaded with 150 fF each. The runs use trap integration, reltol 2e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-15, with a 4 ps largest step on transistors (31 steps a VCO cycle) and 10 ps on the behavioural path. The probes use the transistor step, so the small frequency shift that the step causes is the same in the probes and in the transistor run. The decks print time with 12 digits, and the reader merges equal stamps, so steps under 10 fs can't stop a run.

## Results

These figures come from the whole `.ci/run` on a clean clone of commit aa8bffe, on the schematics, with the three corners in parallel. `signoff sim signoff/curlew.toml loop --corner CORNER` gave the same figures one corner at a time. doc/lock_transient.png is drawn from that CI run's typ folder by benches/plot_loop.py.

| Figure | typ | slow | fast | Run | Row |
|---|---|---|---|---|---|
| band kept, div_band | 12, 1 | 14, 0 | 9, 2 | probes | |
| preset vctrl (V) | 0.452 | 0.614 | 0.512 | probes | |
| Kvco at the preset (MHz/V) | 281 | 360 | 253 | probes | |
| feedback edges after the divider's release (ns) | 9.87, 13.90, 17.88 | 11.59, 16.09, 20.06 | 9.73, 13.76, 17.74 | transistor release run | |
| reference shift, first fall's shift (ps) | 458, 229 | 2617, 1308 | 338, 169 | transistor release run | |
| first error (ps, 318 wanted) | 318.3 | 323.9 | 318.4 | transistor run | |
| VCO cycles in ten feedback cycles | 320 | 320 | 320 | transistor run | must be 320 |
| lag removed over ten cycles (ps) | 210 | 195 | 196 | transistor run | must be positive |
| vctrl moved toward the correction (mV) | 126 | 141 | 136 | transistor run | must be positive |
| supply power (mW) | 13.90 | 10.92 | 17.61 | transistor run | power: at most 35 at typ |
| output swing, worst cycle (V ppd) | 0.923 | 0.695 | 1.064 | transistor run | output_swing: at least 0.6 |
| first error (ps) | 317.6 | 318.2 | 321.4 | settling run | |
| largest difference from the transistor run over the first ten cycles (ps) | 29.5 | 22.2 | 16.0 | both | |
| wander over the last 20 cycles (ps) | 6.32 | 6.63 | 7.16 | settling run | lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | -64.9 | -58.3 | -83.6 | settling run | lock_8g0: at most 100 |
| static offset, fb - ref at the PFD (ps) | -52.0 | -81.1 | -37.0 | settling run | |

The two runs agree within 16 to 30 ps over the first ten cycles, most of it the reference-rate ripple on vctrl, which the transistor path turns into a little more edge movement (doc/lock_transient.png). The offset falls from 318 ps to its static value in about 200 ns and then creeps by some 20 ps over the next 350 ns. That tail is the filter zero's, and it sets both lock figures: the wander of the last 20 cycles is mostly the creep, and the frequency error is the creep's slope (0.3 ps a cycle is 65 ppm). The margins are 2.8 to 3.7 ps on wander and 16 to 42 ppm on frequency; the fast corner, with the lowest Kvco, is the closest. The feedback sits 37 to 81 ps ahead of the reference in lock, the static offset of findings 17 and 18 (listed).

At slow the divider's first edge after its release comes 2.4 ns after the releasing reference edge, and the second 4.5 ns after that; from the third on they are 3.98 ns apart. The first edge is 0.5 ns off the divider's steady grid and lands after the PFD's own release on the falling reference edge, so an unshifted PFD reads a 1.6 ns lead from it. The bench therefore compares on a steady edge and holds the PFD's release until at least half a nanosecond after the edge before it. The first loop's bench took the first edge's offset (-1.57 ns) for the natural one, shifted the reference by -1.88 ns in one step, and made the 70 ps reference pulse that released everything early (finding 29). The standby exit itself still has this fault, listed under standby_exit_bench.

## The bench shown able to miss

`make loop-vmid` runs the settling run alone (`--settle-only`) from vctrl at vmid instead of the preset, at slow, with benches loop_vmid and loop_vmid_off of benches/loop.toml. The runs below were made one at a time on the working tree that became commit aa8bffe, which differed from it only in names inside benches/loop.py.

| Run | Band, vmid frequency | Wander (ps) | Frequency error (ppm) | vctrl at the end (V) | CPU |
|---|---|---|---|---|---|
| loop_vmid, kept band | 14, 7.983 GHz | 5.32 | +36.2 | 0.620 | 308 s |
| loop_vmid_off, band below | 13, 7.889 GHz | 34.7 | -474 | 1.099 | 315 s |

On the kept band the residual is only 17 MHz (0.21%), so the loop pulls in well within the run and the vmid preset does not miss. From the band below, 111 MHz (1.4%) slow at vmid, the bench misses by far: band 13 reaches only 7.965 GHz at 0.87 V at slow, vctrl runs up to 1.10 V, against the 1.14 V supply, and the loop still ends 474 ppm slow. So the bench can miss, and a search that kept the wrong band would be caught, but a vmid preset with a residual inside the varactor's reach settles here.

## Run cost

The transistor run holds 546 transistors (pfd 94, lock_det 90, six tspc_div2 96, cp 57, vctrl_mon 30, bias_cgm 28, vco_core 26, ilfd_core 17, ilfd_buf 13, cml_buf 7, loop_filter 6, and 82 in the kit cells of the reference buffer, the feedback buffer and the retiming flip-flops) and about 40 rppd resistors, with the two coil models. The settling run holds 419 of them; the 127 of the clock path give way to the behavioural oscillator. Counts are from the netlists.

| Part of a corner | typ | slow | fast |
|---|---|---|---|
| band search, four probes | 33 s | 28 s | 32 s |
| tuning and check probes | 36 s | 31 s | 41 s |
| transistor release run, 22 ns | 39 s | 33 s | 47 s |
| transistor run, ten cycles (55 to 58 ns) | 97 s | 88 s | 107 s |
| behavioural release run, 22 ns | 11 s | 11 s | 12 s |
| settling run, 140 cycles (574 ns) | 257 s | 226 s | 276 s |
| whole bench (cpu_s) | 473 s | 417 s | 516 s |

These are wall times of one ngspice thread in the CI run of aa8bffe, with the three loop corners and the vco bench running beside each other on the 8-core machine. The transistor deck costs about 1.6 s a simulated nanosecond there and the settling deck about 0.45 s. A whole transistor run of 570 ns would cost some 15 minutes on this machine and took 45 to 60 minutes a corner in the first loop's CI run, so the two-run form is what keeps a corner within 25 minutes on a slower or busier machine. The whole CI run took 8 minutes 52 seconds and 31.5 CPU minutes.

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
| A whole transistor corner took 45 to 60 minutes | 546 transistors at 31 steps a VCO cycle for 570 ns | the two-run form above |
