# Standby exit

On a standby exit the VCO and ILFD start while div16, fb_half and the PFD are held, and one reference edge then releases all three together. The PFD sees its reference through fifteen kit buffers whose delay matches the latency from that releasing edge to the divider's first output edge, plus half a div_clk period. The first feedback edge therefore lands on the PFD's copy of the edge that released it, within 0.40 rad (251 ps) over every VCO phase at every corner. The pump stays enabled through standby with both currents steered to its dump node, since the PFD held in reset keeps up and dn low, so it has settled when the PFD starts.

## Release path

The release is in spice/curlew_analog.spice.

| Net | From | Meaning |
|---|---|---|
| ref_buf | ref through an inv_1 and an inv_2 | the undelayed reference: clocks the release flop and clk_ctrl |
| div_run | sg13g2_dfrbp_1 on ref_buf, D high, cleared while div_rst is high | goes high on the first rising reference edge after div_rst falls |
| div_hold | inverse of div_run | holds div16, fb_half and the PFD in reset |
| ref_int | ref_buf through 14 sg13g2_buf_1 and one sg13g2_buf_2 | the PFD's and lock_det's reference |

The logic changes div_rst just after a clk_ctrl edge, which follows a rising reference edge, so the flop's recovery time is met with about 3.5 ns to spare.

### Why a delayed reference

The divider's first edge follows the releasing edge by a chain of gate delays: the flop, an inverter, the reset inverter inside each tspc_div2, then a wait for the next div_clk edge and four halving stages. The bench measured that chain (latency below, without the wait) at 534 ps (fast) to 1029 ps (slow). The wait for div_clk adds anywhere from 0 to 250 ps, because the VCO runs free during the exit. A release made early by a fixed time, or a preset state of div16 that removes whole div_clk periods, leaves the 495 ps spread of the latency plus the 250 ps of the wait, 745 ps in all, which can't fit the 636 ps window of plus or minus 0.5 rad. A delay that moves with the corner as the latency does is needed, and it has to sit on the reference side, since any gate added to the release only makes the latency longer. The kit buffers scale as the release gates and the TSPC stages do: the buffers' delay is 1.42 times typical at slow and 0.72 at fast, the latency 1.39 and 0.72.

Fifteen buffers centre the range over the corners; sixteen put every corner a buffer's delay early (runs of a first form of this bench on the working tree before d2d30a7).

The delay is fixed in lock, so it shifts only the phase of clkp against the reference pin. The buffers add their own jitter and supply sensitivity to the reference path; neither has been simulated yet, and the noise bench must include them.

## Exit sequence

| Step | Pins | Bench (source time) | Logic |
|---|---|---|---|
| standby | en_vco, en_div, en_out low; div_rst high; en_cp high; hold low (open); en high | operating point, to 1.5 ns | as long as standby lasts |
| start | en_vco, en_div, en_out rise | 1.5 ns, just after a rising reference edge | on a clk_ctrl edge |
| wait | VCO, ILFD and ilfd_buf start | 24 reference cycles; a 60 fC kick into the tank at 14 ns stands in for noise | at least 12 clk_ctrl cycles (96 ns), inside the 0.1 us that the relock budget gives |
| arm | div_rst falls | 95.5 ns, 1.5 ns before the releasing edge | just after a clk_ctrl edge |
| release | div_hold falls; div16, fb_half and the PFD leave reset | the rising reference edge at 97 ns | the next rising reference edge |
| first comparison | the PFD compares its delayed reference edge with the first feedback edge | 0.59 to 1.17 ns after the releasing edge at ref_buf | |

The wait is set by the VCO at slow. Its tail mirror takes about 13 ns after en_vco before the tank has gain (scratch runs of the clock path at slow, outside the project's benches). Until the VCO is up, the ILFD runs by itself at about 4.03 GHz, so ilfd_buf's output toggles from the start; in the bench at slow the VCO took the ILFD at about 25 ns, 11 ns after the kick. The amplitude grows by e every 2.3 ns at slow, so from thermal noise (about 0.1 mV on the tank) the growth alone would take some 20 ns, and the start from en_vco to a locked div_clk would be about 45 ns at slow, an estimate that was not simulated; the logic's wait must be longer than the bench's. The bench refuses a release unless div_clk has run at half the VCO's frequency, within 0.2%, over the 4 ns before it.

The loop bench's first edge at slow came 0.5 ns off the divider's steady grid (edges at 11.59, 16.09 and 20.06 ns after a release at 9 ns, CI run of e3ecfe9). That release came before div_clk was running. The loop bench starts everything from its operating point with the tank kicked to near its final swing, but in a scratch run of the clock path started the same way at slow, ilfd_buf's output stayed high until 9.5 ns and toggled at its steady period only from about 11.5 ns; the first div16 edge came at 11.61 ns. The loop bench now releases at 17 ns (commit 8950607), and its first edges at slow came at 18.325, 22.347 and 26.341 ns, within 28 ps of the grid.

No race between the reset and the first div_clk edges was seen. The first release's first interval is within 20 ps of 16 div_clk periods at every corner, including the typical one, which took a div_clk edge only 3 ps after stage 1's input node crossed mid-rail. That near capture resolves slowly: the first div16 edge came 379 ps after its div_clk edge, against 345 ps in a run whose capture was 177 ps clear, which moves such first edges later, toward the middle of the range.

## Bench

benches/standby_exit.py, bench `standby` of signoff/curlew.toml (and of benches/standby.toml), runs the whole curlew_analog on its transistor schematics with the two coil models, from the band and preset vctrl that benches/loop.py's probes find at that corner (it calls the loop bench's probe). The reference comes through 50 Ohm with 50 ps edges, the logic pins through 1 kOhm, clkp and clkn carry 150 fF each, and vctrl and C1 start at the preset with hold open.

It makes two releases in one run. The first is the exit above, followed for two comparisons and checked against the divider's grid. div_rst then goes high for a quarter period, which holds div16, fb_half and the PFD again with the VCO running, the reference moves 125 ps (half a div_clk period) later, and a second release follows on the next rising edge, run to the end of its first comparison. The two releases see the VCO at phases about half a div_clk period apart.

For each release it finds the div_clk edge that made the first feedback edge (the last one before stage 1's first output edge) and the wait from where stage 1's input node a fell through mid-rail to that edge. The first edge comes a fixed latency after the first div_clk edge past a capture threshold, so over every VCO phase the offset runs over one div_clk period from the offset less the wait plus that threshold. The threshold lies at or before the smaller wait and after the larger wait less a period, and the bench takes the worst of that span, so its bounds are a little wider than one period.

The exit run takes a 5 ps largest step, 25 steps a VCO cycle against the loop bench's 31, to stay within its CPU budget. At typ the 5 ps run's latency less the reference delay (-95 and -109 ps for the two releases) agrees within 4 ps with a 4 ps run of the same sequence; a 6 ps step moved the release path's delay by 28 ps at fast and was not taken.

| Figure | Meaning |
|---|---|
| first_edge_ps, first_edge_rad | first feedback edge minus the PFD's reference edge, the larger of the two releases; positive when the feedback is late |
| first_edge_early_ps, first_edge_late_ps | the bounds over every VCO phase, from both releases |
| first_edge_bound_rad | the larger bound in size, against 0.5 rad |
| release0_up_ps, release0_dn_ps | the PFD's first up and dn pulses after the exit |
| vctrl_move_mv, c1_move_mv | vctrl and the C1 node from just before the first comparison to just before the third |
| vctrl_exit_mv | vctrl at the first comparison minus the preset |
| release0_wait_ps, release1_wait_ps | the wait of each release |
| latency_ps, release_to_armed_ps, divider_latency_ps, reference_delay_ps | the latency without the wait, its two parts, and the PFD's reference delay, all from the releasing edge at ref_buf |
| first_gap_error_ps | first feedback interval minus 16 div_clk periods |

The bench fails on a missing edge, a div_clk that is not running at half the VCO before a release, a first edge off its grid by more than a quarter div_clk period, a pulse that does not end, a garbled or missing wave file, or a failed simulation. benches/tests/test_standby_exit.py holds its known-answer tests.

## Results

From `signoff sim signoff/curlew.toml standby --corner CORNER --samples 0` (`make standby CORNER=...`), on the schematics, commit d678f37: the VCO with its amplitude control and centre-tap feed, the repaired detector and pump, and the detector's feedback buffer. The bench waits 24 reference cycles before the release: at slow the VCO's amplitude control still raised the swing 40 ns after enable, and with a release at 29 ns (7 cycles, the first form of the bench) the ILFD had not yet settled on half the VCO, which the bench refused.

| Figure | typ | slow | fast |
|---|---|---|---|
| band, preset vctrl (V) | 12, 0.586 | 15, 0.427 | 9, 0.651 |
| releasing edge to stage 1 out of reset (ps) | 338 | 480 | 256 |
| captured div_clk edge to the first feedback edge (ps) | 430 | 676 | 314 |
| latency without the wait (ps) | 767 | 1156 | 570 |
| PFD's reference delay from the releasing edge (ps) | 822 | 1165 | 595 |
| first release: first edge, div_clk wait (ps) | +23, 78 | -58, -49 | +168, 192 |
| second release: first edge, div_clk wait (ps) | -70, -24 | +45, 136 | +49, 89 |
| first edge over every VCO phase (ps) | -228 to +180 | -206 to +193 | -97 to +315 |
| worst over the phase (rad, 0.5 wanted) | 0.358 | 0.324 | 0.494 |
| first feedback interval minus 16 div_clk periods (ps) | +23 | -46 | +17 |
| first up, dn pulse after the exit (ps) | 395, 436 | 514, 674 | 437, 315 |
| vctrl at the first comparison minus the preset (mV) | -1.2 | -0.7 | -1.9 |
| vctrl move over the first two comparisons (mV) | +10.6 | -10.9 | +47.2 |
| C1 move over the first two comparisons (mV) | +0.11 | -0.14 | +0.91 |

The first feedback edge lands within 0.5 rad of its reference edge over every VCO phase at every corner, against 1.0 to 1.9 rad in the first cut. The fast corner is the tight one: its late bound, 315 ps, is 3 ps inside the 318 ps of 0.5 rad. The detector's feedback buffer, added after the first form of this bench to match the reference's edge rate (it removed most of the loop's static offset), delays the feedback by a gate and moved every corner about one buffer later. A sixteenth delay buffer would move the corners back by about one buffer delay and centre them better; that has not been run.

C1 moves by under 1 mV, some 30 fC, against the 1.8 pC the first cut sank. The bench starts from a settled standby, which stands for a standby longer than the pump's settling.

The first runs of this bench (commit e6e39c0, the first VCO and detector, release at 29 ns) gave 0.326, 0.394 and 0.362 rad at typ, slow and fast.

Not run: a 240 MHz reference, phases other than the two, a standby shorter than the pump's settling, the VCO starting from noise alone.

## Effect on the loop bench

The loop bench ran once at each corner with this release path and its release at 17 ns, `signoff sim signoff/curlew.toml loop --corner CORNER`, on the schematics, commit 8950607 (its figures before the change, from the CI run of e3ecfe9, in brackets).

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| first edges after the release (ns) | 17.873, 21.900, 25.899 | 18.325, 22.347, 26.341 | 17.735, 21.754, 25.748 | |
| first error (ps, 318 wanted) | 318.3 | 318.3 | 318.3 | within 32 |
| wander (ps) | 5.49 (2.98) | 6.18 (3.13) | 7.09 (5.72) | at most 10 |
| frequency error (ppm) | 39.3 (35.9) | 39.4 (36.0) | 74.3 (72.7) | at most 100 |
| static offset (ps) | -95.8 (-77.1) | -142.7 (-117.1) | -64.6 (-51.8) | |
| power (mW) | 13.91 (13.86) | 10.94 (10.89) | 17.62 (17.56) | at most 35 at typ |
| swing (V ppd) | 0.918 (0.918) | 0.691 (0.691) | 1.060 (1.060) | at least 0.6 |
| whole bench (s) | 1390 | 1214 | 1464 | |

Every row was still met, but the wander rose by 1.4 to 3.1 ps. At fast the PFD's reference periods over the last 20 cycles alternated by plus and minus 3.9 ps: clk_ctrl's halving stage, whose clock load changes with its state, sat on ref_buf ahead of the delay. clk_ctrl now has its own inverter off ref_b, and fb_half's stage its own buffer off the divider's output, which had made the feedback alternate by 6 ps; the loop bench's figures with both are in the README's results table.

## Run cost

The exit run holds 595 transistors (curlew_analog at commit d678f37, counted from the netlists) and the two coil models. Each corner runs the loop bench's probes (four band probes, four tuning points and a check, each 8.5 ns of the clock path) and one exit run of 109 ns at a 5 ps largest step.

| Corner | whole bench (cpu_s) |
|---|---|
| typ | 267 s |
| slow | 212 s |
| fast | 260 s |

cpu_s is the CPU time of the script and its simulations in the runs of the results above, made while the CI run of d678f37 had its three loop corners running. The bench runs outside CI (see the pending list, standby_exit_row), so it does not count against CI's budget.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The first feedback edge landed 1.0 to 1.9 rad late (finding 22) | div16 was released on the reference edge that the PFD then compared, so the whole latency showed | delay the PFD's reference by a copy of the latency and release the PFD with div16 |
| A release made early by a fixed time, or a whole-period preset, could not hold 0.5 rad | the latency spreads by 514 ps over the corners, and the free-running VCO adds up to 250 ps | a delay that scales with the corner, on the reference side |
| Sixteen buffers left the range about one buffer early (-226 ps at slow) | the count was set from scratch runs of an unloaded chain; loaded by the PFD and lock_det it came out 32 ps longer at typ | fifteen buffers |
| The first feedback edge came 0.5 ns off its grid at slow in the loop bench | the release, 9 ns after the start, came before ilfd_buf's output was running | the exit waits for the VCO and ILFD, this bench refuses a release without a locked div_clk, and the loop bench releases at 17 ns |
| A first bench kicked the tank at 10 ns and the VCO did not start at slow | the tail mirror had not yet settled, so the kick died away | kick at 14 ns |
| The bench's first lock check passed a free-running ILFD | it took a div_clk period within 2% for lock, and the ILFD runs by itself within 1% | judge div_clk against half the VCO's period, within 0.2% |
| The bench once bounded the typical first edge at -344 ps | it took the first div_clk edge after node a's mid-rail crossing as the captured one, but an edge 13 ps before it was taken | find the captured edge from stage 1's first output edge, and bound the threshold from both releases |
| The bench exceeded 3 CPU minutes at fast under load | 4 ps steps over 54.5 ns, beside the loop bench | 5 ps steps and the second release run only to its first comparison |
| At slow the bench refused the exit: the ILFD was not on half the VCO at the release | the VCO's amplitude control still raised the swing 40 ns after enable, and the release came at 29 ns | wait 24 reference cycles, the logic's 0.1 us start budget; each corner now costs 3.5 to 4.5 CPU minutes |
