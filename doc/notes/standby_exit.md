# Standby exit

On a standby exit the VCO and ILFD start while div16, fb_half and the PFD are held, and one reference edge then releases all three together. The PFD sees its reference through fourteen kit buffers, one of them loaded by three more buffer inputs, whose delay matches the latency from that releasing edge to the divider's first output edge, plus half a div_clk period. The first feedback edge therefore lands near the PFD's copy of the edge that released it: over every VCO phase within -88 to +214 ps at fast, -221 to +195 ps at slow and -127 to +244 ps at typ, 0.336, 0.347 and 0.383 rad against 0.5 (standby bench on the schematics, commit 7d28887; Results). With the VCO's standby devices added, the CI run of 609067f gave 0.366, 0.326 and 0.388 rad at typ, slow and fast, in 656, 503 and 648 CPU seconds here, on the schematics with the ILFD core's estimated wire loads. On the extracted core (commit 4bb9d12) fast gives 0.428 rad (Results, On the extracted core). In standby every node of curlew_analog has one level, set by a device that the block's enable switches, and clk_ctrl's stage keeps its state through a weak keeper (Standby state, below). The pump stays enabled through standby with both currents steered to its dump node, since the PFD held in reset keeps up and dn low, so it has settled when the PFD starts.

## Release path

The release is in spice/curlew_analog.spice.

| Net | From | Meaning |
|---|---|---|
| ref_buf | ref through an inv_1 and an inv_2 | the undelayed reference: clocks the release flop and clk_ctrl |
| div_run | sg13g2_dfrbp_1 on ref_buf, D high, cleared while div_rst is high | goes high on the first rising reference edge after div_rst falls |
| div_hold | inverse of div_run | holds div16, fb_half and the PFD in reset |
| ref_dly7 | ref_buf through 7 sg13g2_buf_1, loaded by three more sg13g2_buf_1 inputs whose outputs drive nothing | the loads add about two thirds of a buffer's delay |
| ref_int | ref_dly7 through 6 sg13g2_buf_1 and one sg13g2_buf_2 | the PFD's and lock_det's reference |

The logic changes div_rst just after a clk_ctrl edge, which follows a rising reference edge, so the flop's recovery time is met with about 3.5 ns to spare.

### Why a delayed reference

The divider's first edge follows the releasing edge by a chain of gate delays: the flop, an inverter, the reset inverter inside each tspc_div2, then a wait for the next div_clk edge and four halving stages. The bench measured that chain (latency below, without the wait) at 534 ps (fast) to 1029 ps (slow). The wait for div_clk adds anywhere from 0 to 250 ps, because the VCO runs free during the exit. A release made early by a fixed time, or a preset state of div16 that removes whole div_clk periods, leaves the 495 ps spread of the latency plus the 250 ps of the wait, 745 ps in all, which can't fit the 636 ps window of plus or minus 0.5 rad. A delay that moves with the corner as the latency does is needed, and it has to sit on the reference side, since any gate added to the release only makes the latency longer. The kit buffers scale as the release gates and the TSPC stages do: the buffers' delay is 1.42 times typical at slow and 0.72 at fast, the latency 1.39 and 0.72.

Neither fifteen nor sixteen buffers keep every corner inside 0.5 rad. At d678f37 the fast corner's late bound sat 3 ps inside 0.5 rad, so a sixteenth buffer was tried (commit 4162cef): it moved typ to -287 to +126 ps (0.451 rad) but slow to -340 to +93 ps (0.535 rad), past the limit. The divider's latency at slow had fallen by 77 ps since d678f37 (1079 against 1156 ps; the captured div_clk edge to the first feedback edge 607 against 676 ps) while typ's stayed at 768 ps, so slow now sits earlier than the d678f37 table shows and has no room for a sixteenth buffer. With fifteen, fast's late bound came to 318.5 ps (commit 1fddb4c), 0.2 ps past 0.5 rad. A delay between the two, about half a buffer (some 20 ps at fast, 27 at typ and 38 at slow), would leave about 298 ps at fast, 260 ps at typ and 302 ps at slow by the same shifts; it has not been built or run. The fall was not traced; the changes between the two are the standby devices of this note and the separate buffers of clk_ctrl's and fb_half's stages. Earlier still, before the detector's feedback buffer, sixteen put every corner a buffer's delay early (runs of a first form of this bench on the working tree before d2d30a7).

The finer step is built of loads: three sg13g2_buf_1 inputs on the seventh buffer's output, their outputs left open, add about two thirds of a buffer (26, 37 and 50 ps at fast, typ and slow) and scale with the corner as the buffers do. With the bench's four releases, fifteen buffers and the loads put slow 82 ps early of its range's centre and fast 24 ps late; fourteen buffers and the loads, a third of a buffer less than fifteen plain ones (13, 17 and 27 ps), put the two within 7 ps of each other, at 214 and 221 ps from the edge. The rest of the spread between the corners is the divider's capture, which the gates' delay does not track: at fast the threshold lies 25 to 58 ps before node a falls, at slow up to 156 ps before it.

The delay is fixed in lock, so it shifts only the phase of clkp against the reference pin. The buffers add their own jitter and supply sensitivity to the reference path; neither has been simulated yet, and the noise bench must include them.

## Standby state

In standby en_vco, en_div and en_out are low and div_rst is high; en, en_cp and the bias stay on and hold stays open, so C1 keeps vctrl. Each block parks the nodes that its enable leaves without a driver:

| Block | Nodes | Standby level | Held by |
|---|---|---|---|
| ilfd_core | enb | vdd | M18, M19, a minimum inverter on en |
| ilfd_core | ct, and outp and outn through the coil | vss | M20, NMOS 1u/0.13u on enb; M4 and the pair are off |
| ilfd_core | vbi, and ginj and gdum through their resistors | vss | M21, NMOS 0.5u/0.13u on enb |
| ilfd_core | nb0, nb1 and the bank switches' ends | vss | M22, M23, NMOS 0.5u/0.13u on enb; a low bit's PMOS to ct no longer conducts with ct at vss |
| ilfd_buf | sp, sn, and gp, gn through their resistors, foot | vdd | M14 to M16, PMOS 0.5u/0.13u on en; div_clk rests low |
| loop_filter | top, vmid, bottom | vss | M6 always on; M5 alone switches the vmid divider |
| div16, fb_half, PFD, release flop | all | reset | div_hold high |
| clk_ctrl's stage | qb, and a and q from it | its state | M17, M18 of tspc_div2_kept, a weak inverter from q: the stage runs through standby, since the logic runs on clk_ctrl, and the keeper holds qb while the reference stands low |
| vco_core | rg, ref | vss | M58, M59, a minimum inverter on enb that drives M52's gate; M60, NMOS 0.5u/0.13u on enb |
| vco_core | pk, pkl, tail | vdd | M61, M62, PMOS 0.5u/0.13u on en |
| vco_core | cs, tg | ivr, some 35 to 48 mV | M55 and R41, with no current once M56 is off |

Each added device but the keeper is off while its block runs and adds under 1 fF to its node. The keeper (0.15u/1u a side) carries a few microamps against the hundreds of M11 and M12 when qb switches, and puts some 3 fF of gate on q; In a scratch run of the stage alone (250 MHz clock through two kit inverters, 5 fF on q, schematic, commit a645281, 8 to 12 s of CPU a corner here) it moved clk_ctrl's edges later by 8 and 11 ps at typ (rising and falling q, 117 and 153 ps from the clock's rising edge without it), 11 and 14 ps at slow and 6 and 8 ps at fast; the stage still halves its clock. The logic's recovery margin on div_rst is some 3.5 ns. A 0.5 um keeper was no faster. The ILFD's and buffer's devices sit on nodes that switch at 4 GHz (sp, sn) or carry the tank's centre tap (ct), so they moved the divider's latency by a little; the standby bench's figures below include them.

### Operating point bench

`python3 benches/standby_exit.py --op`, bench `standby_op` of benches/standby_op.toml (`make standby-op CORNER=...`), solves the standby state of curlew_analog on its transistor schematics (ilfd_core on its extracted layout from commit 4bb9d12 on) with the reference held low through 50 Ohm, the logic pins through 1 kOhm and vctrl held at vmid by a source, which stands for the charge on C1. It runs bands 15, 10, 6 and 0, so every divider code and every VCO band bit both ways, at typ, slow and fast and at both crossings of benches/crossings.toml (slow_cold: ss, 1.14 V, -40 C, passives wcs; fast_hot: ff, 1.14 V, 125 C, passives bcs).

ngspice may take direct iteration and dynamic gmin stepping; source stepping and the transient operating point are switched off, and a solution that needs them fails the bench. Each band is then solved again with 1 GOhm from every node to ground. A node that moves by more than 50 mV is held by leakage alone and counts as undefined; a driven node moves by microvolts. Nets that join the channels of exactly two transistors and nothing else, such as the middle of a stack inside every resting flip-flop, are read from the netlists and left out, since no gate reads them. clk_ctrl's dynamic nodes are counted apart.

| Figure | Meaning |
|---|---|
| direct | 1 when every band converged by direct iteration, 0 when one took gmin stepping |
| undefined_nodes, worst_move_mv | the most undefined nodes over the bands, and the largest move among them |
| dynamic_nodes_moved | clk_ctrl's dynamic nodes that the shunts moved |
| supply_ua | standby supply current, largest over the bands |
| vctrl_leakage_na | current that the circuit drives into vctrl at vmid, largest in size; negative droops |
| vco_tail_gate_mv | the VCO's tail gate tg in standby |
| exempt_nodes, nodes | stack nets left out, and all nodes |

From `signoff sim benches/standby_op.toml standby_op --corner CORNER --samples 0 --out build/runs/standby_op_final.CORNER` on the schematics, commit 1fddb4c, and from a first form of the bench, on band 12 alone, on the working tree of 358d262 where the table says so (cpu_s here):

| Corner | Converged by | Undefined nodes (worst move) | clk_ctrl dynamic nodes moved | Standby supply (uA) | Into vctrl at vmid (nA) | VCO tail gate tg (mV) | cpu_s |
|---|---|---|---|---|---|---|---|
| typ (1fddb4c) | dynamic gmin stepping | 2 (52 mV) | 3 | 823 | +0.219 | 310 | 60 |
| slow_cold (1fddb4c) | failed on band 6: dynamic and true gmin stepping failed; bands 15 and 10 took dynamic gmin stepping | 6 (176 mV), the VCO's, on bands 15 and 10 | 3 | 579 | +0.040 | 228 | not printed |
| slow_cold (358d262, clk_ctrl a kit flip-flop) | dynamic gmin stepping, all four bands | 6 (176 mV), the VCO's | none | 577 | +0.040 | 228 | 77 |
| fast_hot (358d262, clk_ctrl a kit flip-flop) | dynamic gmin stepping, all four bands | 0 | none | 1576 | -6.013 | 317 | 53 |
| fast_hot (1fddb4c) | dynamic gmin stepping | 0 (0 mV) | 1 | 1576 | -6.013 | 317 | 45 |
| slow (358d262, band 12 alone) | dynamic gmin stepping | 0 | not counted | 717 | +1.291 | 263 | 13 |
| fast (358d262 without M22 and M23, band 12 alone) | dynamic gmin stepping | 3 (70 mV): the VCO's pk, pkl, ref | not counted | 1152 | +0.736 | 361 | 13 |
| slow_cold (e052867) | dynamic gmin stepping, all four bands | 6 (176 mV), the VCO's | 3 | 579 | +0.040 | 228 | 48 |
| typ (e052867) | dynamic gmin stepping | 2 (52 mV) | 3 | 823 | +0.219 | 310 | 42 |
| fast_hot (e052867) | dynamic gmin stepping | 0 (0 mV) | 1 | 1568 | -6.013 | 316 | 32 |
| slow_cold (a645281) | dynamic gmin stepping, all four bands | 0 | 0 | 542 | +0.040 | 35 | 42 |
| typ (a645281) | dynamic gmin stepping | 0 | 0 | 702 | +0.219 | 37 | 35 |
| fast_hot (a645281) | dynamic gmin stepping | 0 | 0 | 901 | -6.013 | 48 | 31 |

Before these changes (commit b79959d), the fit's own leakage deck, the standby operating point with vctrl forced, failed at slow_cold on band 15 with vctrl at 0.45 V: dynamic gmin stepping and source stepping both failed (the transient operating point was not tried, as it costs 5 minutes here). With the changes the same deck converged by dynamic gmin stepping, 0.098 nA into vctrl (scratch runs of `fit.leakage_deck` through `signoff sim` at slow_cold). A first form of the operating point bench, on band 12 alone, found on b79959d 28 undefined nodes at slow_cold and 16 at typ: the ILFD's tank at 0.165 V and its injection bias at 0.248 V, the buffer's first stage at 1.005 V with its foot at 0.838 V, the filter's vmid divider at 0.828 V, clk_ctrl's dynamic nodes and the VCO's six.

Holding vmid at vss changes the leakage into vctrl: at fast_hot it drove +6.77 nA into vctrl with the divider floating and -6.01 nA with it held (first form of the bench, band 12), so the droop changes sign at about the same size. At the other corners the leakage stays under 1.3 nA (table).

The rows of e052867 and a645281 are from `make standby-op CORNER=...` (out folder build/runs/standby_op.CORNER), before and after the standby devices of the VCO's amplitude control and the keeper on clk_ctrl's stage. At 1fddb4c the standby operating point at slow_cold failed on band 6 (div_band 2), with clk_ctrl's qb the one node there without a driver; at e052867 the same band converged by dynamic gmin stepping, so that failure did not come back in the run before the change. With the keeper qb sits at a rail (0 V at slow_cold and typ, 1 mV at fast_hot, q high), where it sat at 655 and 894 mV before and moved to 2 and 30 mV with the shunts. Every band converges at both crossings and at typ, and no node is held by leakage alone. The VCO's nodes before and after are in the vco_core note (Standby).

On the extracted ILFD core, `make standby-op CORNER=...` on commit 25d8db4 (out folders build/runs/standby_op.CORNER) gave at typ, slow, fast, slow_cold and fast_hot: supply_ua 701.98, 635.43, 813.66, 542.04 and 900.99; vctrl_leakage_na +0.219, +1.291, +0.736, +0.040 and -6.013; vco_tail_gate_mv 36.5, 43.8, 35.6, 34.9 and 48.1; no undefined node and no dynamic node moved at any of them, and direct 0 (gmin stepping taken) at each; 21 to 26 s of CPU each here. typ and the crossings match a645281's schematic rows, as the ILFD core is parked in standby.

Direct iteration from the zero start fails at every corner, typ included, before this change and after it, so every corner takes dynamic gmin stepping. In scratch runs at typ on the working tree of 358d262, node sets on the logic (flip-flops, dividers, PFD, lock_det), on the bias, pump, filter and monitor, and on the ILFD buffer together let direct iteration converge; with any one of those three groups left out it did not, so no single block holds it back. Source stepping and the transient operating point are needed nowhere.

### The VCO's amplitude control in standby

In standby its comparator's tail M57 is off with ivr near vss, but with M52's gate on vdd the follower M56 fed cs from ref, and M55, whose gate pkl sat near vdd, passed that current into tg and on through R41 to ivr. tg sat at 228 mV (slow_cold) to 361 mV (fast) rather than at vss, which held the tail mirror M3 (90 units) in weak inversion, and pk, pkl, ref, cs and the tail node were held by leakage alone: at slow_cold the shunts moved them by 72 to 176 mV. M52's gate now comes from an inverter on enb, ref is parked at vss and pk and the tail at vdd (vco_core note, Standby); tg now sits at ivr, 35 to 48 mV, and curlew_analog's standby supply fell by 37 uA at slow_cold, 121 uA at typ and 667 uA at fast_hot. The tail now starts from off when en rises and follows the soft start, so the tank starts some 19 ns after enable at typ, where the standby current into tg gave it a head start before (vco_core note, Results). The exit waits 24 reference cycles, about 96 ns; this bench was not run on the change.

## Exit sequence

| Step | Pins | Bench (source time) | Logic |
|---|---|---|---|
| standby | en_vco, en_div, en_out low; div_rst high; en_cp high; hold low (open); en high | operating point, to 1.5 ns | as long as standby lasts |
| start | en_vco, en_div, en_out rise | 1.5 ns, just after a rising reference edge | on a clk_ctrl edge |
| wait | VCO, ILFD and ilfd_buf start | 24 reference cycles; a 60 fC kick into the tank at 14 ns stands in for noise | at least 12 clk_ctrl cycles (96 ns), inside the 0.1 us that the relock budget gives |
| arm | div_rst falls | 95.5 ns, 1.5 ns before the releasing edge | just after a clk_ctrl edge |
| release | div_hold falls; div16, fb_half and the PFD leave reset | the rising reference edge at 97 ns | the next rising reference edge |
| first comparison | the PFD compares its delayed reference edge with the first feedback edge | 0.58 to 1.14 ns after the releasing edge at ref_buf (7d28887) | |

The wait is set by the VCO at slow. Its tail mirror takes about 13 ns after en_vco before the tank has gain (scratch runs of the clock path at slow, outside the project's benches). Until the VCO is up, the ILFD runs by itself at about 4.03 GHz, so ilfd_buf's output toggles from the start; in the bench at slow the VCO took the ILFD at about 25 ns, 11 ns after the kick. The amplitude grows by e every 2.3 ns at slow, so from thermal noise (about 0.1 mV on the tank) the growth alone would take some 20 ns, and the start from en_vco to a locked div_clk would be about 45 ns at slow, an estimate that was not simulated; the logic's wait must be longer than the bench's. The bench refuses a release unless div_clk has run at half the VCO's frequency, within 0.2%, over the 4 ns before it.

The loop bench's first edge at slow came 0.5 ns off the divider's steady grid (edges at 11.59, 16.09 and 20.06 ns after a release at 9 ns, CI run of e3ecfe9). That release came before div_clk was running. The loop bench starts everything from its operating point with the tank kicked to near its final swing, but in a scratch run of the clock path started the same way at slow, ilfd_buf's output stayed high until 9.5 ns and toggled at its steady period only from about 11.5 ns; the first div16 edge came at 11.61 ns. The loop bench now releases at 17 ns (commit 8950607), and its first edges at slow came at 18.325, 22.347 and 26.341 ns, within 28 ps of the grid.

At typ, slow and fast no race between the reset and the first div_clk edges was seen in the bench; at the slow-and-cold crossing the first of its four releases met one (Release window, below). The first release's first interval is within 20 ps of 16 div_clk periods at every corner, including the typical one, which took a div_clk edge only 3 ps after stage 1's input node crossed mid-rail. That near capture resolves slowly: the first div16 edge came 379 ps after its div_clk edge, against 345 ps in a run whose capture was 177 ps clear, which moves such first edges later, toward the middle of the range.

## Release window

div16's first stage decides its first edge at the rising div_clk edge after the release, and nothing in it regenerates that decision. When rst falls, rstb rises through the minimum inverter M1, M2, and node a falls through M5 and M6 whatever the clock does. At the next rising edge stage 2 evaluates a into b, and stage 3 drives qb from b. If a is still between the rails at that edge, b discharges part way and qb falls part way; M5, whose gate is qb, then stops pulling a down, and when the clock falls M3 and M4 pull a back up. q1 gives a short pulse and the divider's first edge comes off its grid. At slow_cold the first release of the standby bench fell in this window: a fell only to 0.41 V and recovered, and q1's first pulse peaked at 0.79 V (Crossings, Failures met). The window is a few picoseconds wide, so four releases at a corner seldom meet it, but it exists at every corner.

On commit ebd3cf0, whose standby probes shunt every node with 1 TOhm, the same release met the window again: `signoff sim benches/crossings.toml standby --corner slow_cold --samples 0 --out build/runs/sb_sc` (schematics with the extracted ILFD core, band 14, 403 s of CPU here) gave node a falling to 0.43 V and recovering, and a first q1 pulse of 0.770 V one div_clk period before the full one. This time the first two feedback edges came within the grid's tolerance (52 ps over 16 periods), so the bench read the runt's rise as stage 1's first edge and gave +369, +103, +45 and -9 ps for the four releases and a bound of -172 to +522 ps, 0.819 rad: a miss, from a release that the bound's model does not cover. The bench now checks stage 1's first pulse after each release and refuses one that peaks under 0.9 vdd; on these waves it refuses release 0 (0.770 V) and passes releases 1 to 3 (1.195 V each).

With the check, on commit e07c8cc, `signoff sim signoff/curlew.toml standby --corner CORNER --samples 0 --out build/runs/sb_CORNER` (schematics with the extracted ILFD core) passed every release's first pulse at the signed-off corners, and the bounds agree with the CI run of 8dec35b to within 0.001 rad:

| Figure | typ | slow | fast |
|---|---|---|---|
| band | 12 | 15 | 9 |
| first edge over every VCO phase (ps) | -159.8 to +201.7 | -145.1 to +185.8 | -86.7 to +273.2 |
| worst over the phase (rad, at most 0.5) | 0.3168 | 0.2919 | 0.4291 |
| CI run of 8dec35b (rad) | 0.317 | 0.292 | 0.428 |
| cpu_s here | 412 | 329 | 417 |

### Scratch runs of the window

These runs are outside the project's benches: div16 from its schematic cells, clocked at 4.0 GHz through 150 Ohm with 30 ps edges, q loaded with one tspc_div2, rst from a kit inv_1 whose input rises in 50 ps, released at steps across one clock period; one ngspice thread, 2 ps steps, about 3 s of CPU a release here. The times are from rst's fall through mid-rail, on the design of commit ebd3cf0.

| Corner | Releases | First q1 pulse, lowest peak (V) | First div16 edge after the release (ps) |
|---|---|---|---|
| slow_cold | 25 at 10 ps steps | 1.194 | 221 to 433, a jump of one period at the window |
| slow_cold | 14 at 1 ps steps across the window | 0.759: three releases, at 1205, 1206 and 1207 ps, gave 0.907, 0.770 and 0.759 V against 1.19 V | 1004 to 1050 at those three, against 719 and 798 at the releases 1 ps either side: off the grid, as in the bench |
| typ | 25 at 10 ps steps, then 12 at 1 ps steps across the window | 1.186, no runt at 1 ps steps | moved 37 ps later over the last picosecond before the window (462.8 to 499.4 ps), the slow resolution seen in the bench at typ |

### Attempts

Each attempt keeps the release out of the first stage's capture window by tying it to div_clk. They were built in the scratch deck above, at slow_cold, not in the design; the design is unchanged.

| Attempt | Change | Result at slow_cold |
|---|---|---|
| 1, a clock gate | sg13g2_lgcp_1 on stage 1's clock, enabled by an inv_1 from rst, so that stage 1 leaves reset with its clock stopped | no runt over 25 releases at 10 ps steps, but the gated clock reached only 0.76 to 0.85 V at 4 GHz and the first q1 edge came 1102 to 1319 ps after the release. With a sg13g2_buf_2 after the gate the clock had full swing, 180 ps behind div_clk, and the first q1 edge came 743 to 953 ps after the release, against 221 to 433: the gate's latch lets the first clock through only about two div_clk periods after it is enabled |
| 2, a release latch | sg13g2_dlhr_1, D high, transparent while div_clk is high, cleared by an inv_1 from rst; its Q_N is stage 1's rst | the first q1 edge came 531 to 761 ps after the release, some 310 ps later. A runt remained at 1 ps steps: a release at 1132 ps gave a first q1 pulse of 0.814 V and the first div16 edge 1361 ps after the release, since a release that passes as the latch closes reaches node a, seven gates on, as the next rising edge comes |
| 2b, the latch nearer the stage | sg13g2_dlhrq_1's Q driving stage 1's rstb directly, through a copy of tspc_div2 without M1 and M2 | 322 to 540 ps, 100 ps later than the design. A runt remained at 1098 and 1099 ps: 0.884 and 0.791 V, first div16 edges at 1120 and 1147 ps against 828 and 904 ps a picosecond either side |
| 3, a release flop | sg13g2_dfrbp_1 on div_clk, D high, cleared by an inv_1 from rst; its Q_N is stage 1's rst | the flop does not follow a 4 GHz clock at slow_cold: after its clear ended its Q_N fell only after the fourth rising clock edge, with a glitch to 0.66 V after the third, and the first q1 edge came 1293 to 1511 ps after the release |

No kit cell synchronises the release to div_clk at 4 GHz at slow_cold and still leaves node a a safe part of the period: the latch's own decision, when the release comes as it closes, carries the window on to node a, and the flop and the clock gate take several periods. A mend needs a synchroniser as fast as the TSPC stage, two stages on div_clk so that the second decides a whole period after the first, and a reference delay that adds the whole div_clk periods that the synchroniser adds. The kit buffers cannot match those: they scale with the corner and the period does not (250 ps is 6.5 buffers at fast and 3.3 at slow). Neither has been built.

## Bench

benches/standby_exit.py, bench `standby` of signoff/curlew.toml (and of benches/standby.toml), runs the whole curlew_analog on its transistor schematics, ilfd_core on its extracted layout from commit 4bb9d12 on, with the two coil models, from the band that benches/loop.py's search keeps at that corner. The preset vctrl comes from the band's frequency at vmid and two tuning points 0.15 and 0.3 V from vmid on the target's side; the exit needs no tuning table, so the loop bench's other two points and its check run are left out. The reference comes through 50 Ohm with 50 ps edges, the logic pins through 1 kOhm, clkp and clkn carry 150 fF each, and vctrl and C1 start at the preset with hold open.

It makes four releases in one run. The first is the exit above, followed for two comparisons and checked against the divider's grid. div_rst then goes high for at least a quarter period, which holds div16, fb_half and the PFD again with the VCO running, the reference moves 62.5 ps (a quarter div_clk period) later, and the next release follows on the next rising edge, run to the end of its first comparison; the later releases come two reference periods apart. The VCO runs free and drifts against the reference by some 20 to 40 ps between releases, so the four phases are not a quarter period apart: the bound below uses the waits that the run actually saw, and it is wider when they bunch.

For each release it finds the div_clk edge that made the first feedback edge (the last one before stage 1's first output edge) and the wait from where stage 1's input node a fell through mid-rail to that edge. The first edge comes a fixed latency after the first div_clk edge past a capture threshold, so over every VCO phase the offset runs over one div_clk period from the offset less the wait plus that threshold. The threshold lies at or before the smallest wait and after the largest wait less a period, and the bench takes the worst of that span, so its bounds are a little wider than one period. With two releases that span was about half a period wide; four releases narrow it to 32 ps at fast and 160 ps at slow in the runs below, and each release adds its own latency to the spread.

The exit run takes a 5 ps largest step, 25 steps a VCO cycle against the loop bench's 31, to stay within its CPU budget. At typ the 5 ps run's latency less the reference delay (-95 and -109 ps for the two releases) agrees within 4 ps with a 4 ps run of the same sequence; a 6 ps step moved the release path's delay by 28 ps at fast and was not taken.

| Figure | Meaning |
|---|---|
| first_edge_ps, first_edge_rad | first feedback edge minus the PFD's reference edge, the largest of the four releases; positive when the feedback is late |
| first_edge_early_ps, first_edge_late_ps | the bounds over every VCO phase, from the four releases |
| first_edge_bound_rad | the larger bound in size, against 0.5 rad |
| release0_up_ps, release0_dn_ps | the PFD's first up and dn pulses after the exit |
| vctrl_move_mv, c1_move_mv | vctrl and the C1 node from just before the first comparison to just before the third |
| vctrl_exit_mv | vctrl at the first comparison minus the preset |
| release0_wait_ps to release3_wait_ps, release1_first_edge_ps to release3_first_edge_ps | the wait and first edge of each release |
| latency_ps, release_to_armed_ps, divider_latency_ps, reference_delay_ps | the latency without the wait, its two parts, and the PFD's reference delay, all from the releasing edge at ref_buf |
| first_gap_error_ps | first feedback interval minus 16 div_clk periods |

The bench fails on a missing edge, a div_clk that is not running at half the VCO before a release, a first q1 pulse after a release that peaks under 0.9 vdd (a runt, Release window), a first edge off its grid by more than a quarter div_clk period, a pulse that does not end, a garbled or missing wave file, or a failed simulation. benches/tests/test_standby_exit.py holds its known-answer tests.

## Results

Every figure in this note comes from the schematics, with the ILFD core's estimated wire loads, in the runs named, except the run of On the extracted core below.

From `signoff sim signoff/curlew.toml standby --corner CORNER --samples 0 --out build/runs/standby14_CORNER` on the schematics, commit 7d28887 (fourteen delay buffers with three loads on ref_dly7, four releases), and the same bench on commit b11e954 (fifteen buffers with the loads, out folders build/runs/standby_CORNER). cpu_s is this machine's, which ran the 24 ns release run at typ in 179 s, with other helpers' runs beside it.

| Figure | fast (7d28887) | slow (7d28887) | typ (7d28887) | fast, 15 buffers (b11e954) | slow, 15 buffers (b11e954) |
|---|---|---|---|---|---|
| band, preset vctrl (V) | 9, 0.639 | 15, 0.413 | 12, 0.573 | 9, 0.639 | 15, 0.413 |
| releasing edge to stage 1 out of reset (ps) | 249 | 466 | 333 | 249 | 466 |
| captured div_clk edge to the first feedback edge (ps) | 321 | 608 | 431 | 321 | 608 |
| latency without the wait (ps) | 570 | 1074 | 764 | 569 | 1074 |
| PFD's reference delay from the releasing edge (ps) | 582 | 1138 | 805 | 620 | 1214 |
| first edge, div_clk wait of releases 0 to 3 (ps) | -37, -25; +177, 192; +130, 159; +78, 105 | +30, 94; +8, 70; -28, 26; -56, -14 | +60, 101; +20, 58; -25, 4; +154, 165 | -76, -25; +142, 193; +100, 167; +51, 121 | -46, 94; -63, 75; -94, 41; -119, 4 |
| capture threshold after node a falls (ps) | -58 to -25 | -156 to -14 | -85 to +4 | -57 to -25 | -156 to +4 |
| first edge over every VCO phase (ps) | -88 to +214 | -221 to +195 | -127 to +244 | -128 to +175 | -297 to +132 |
| worst over the phase (rad, at most 0.5) | 0.336 | 0.347 | 0.383 | 0.275 | 0.466 |
| first feedback interval minus 16 div_clk periods (ps) | +12 | +20 | +21 | +12 | +21 |
| first up, dn pulse after the exit (ps) | 263, 351 | 557, 624 | 431, 433 | 262, 388 | 516, 663 |
| vctrl at the first comparison minus the preset (mV) | +0.5 | -1.3 | -1.0 | -2.0 | -0.2 |
| vctrl move over the first two comparisons (mV) | -9.9 | +8.1 | +15.7 | -16.5 | -5.3 |
| C1 move over the first two comparisons (mV) | -0.18 | +0.08 | +0.24 | -0.38 | -0.07 |
| whole bench here, cpu_s (exit run, s) | 651 (534) | 474 (392) | 617 (515) | 738 (631) | 606 (505) |

Every corner is met with 0.117 rad or more to spare; typ is now the tightest, its range 58 ps late of the centre. The loaded fifteen-buffer chain, the first try of a finer step, passed too but put slow 82 ps early of the centre of its range (0.466 rad), while fast sat 24 ps late; one buffer less moved fast by 39 ps and slow by 76 ps, as the scratch chain runs predicted, and left the two within 7 ps of each other in size. The loads' delay was taken from scratch runs of a chain of each kind of stage at each corner, outside the project's benches: a sg13g2_buf_1 driving one more such input takes 38.7, 53.7 and 76.1 ps on a rising edge at fast, typ and slow, and each further buf_1 input on its output adds 8.6, 12.1 and 16.3 ps. The releases' waits bunch at slow (four within 108 ps), so slow's threshold is known only to within 142 ps, and its range is 114 ps wider than fast's.

The same bench's earlier form released twice, half a div_clk period apart, and gave with fifteen plain buffers 0.325, 0.391 and 0.550 rad at typ, slow and fast in the CI run of commit 9abc739 (cpu_s 885, 688 and 853 s here). Its fast late bound, 350 ps, came from a threshold known only to lie between -57 and +91 ps; the four releases place it at -58 to -25 ps, and most of the fast corner's gain comes from that, not from the delay.

### On the extracted core

The standby bench ran at fast on commit 4bb9d12, with ilfd_core as Magic's extraction with its parallel fingers merged (ILFD core layout, Checks). typ and slow were not run on the extracted core.

| Figure | fast, extracted (4bb9d12) | fast, schematic (CI run of 609067f) |
|---|---|---|
| worst over the phase, first_edge_bound_rad (at most 0.5) | 0.428 | 0.388 |
| CPU of the whole bench here | 437 s | 648 s |

On the extracted core the first edge comes 273 ps late at worst over the VCO phase. The row holds at fast with 0.072 rad to spare, against 0.112 on the schematic, so the drawn core widens the worst bound by 0.040 rad, about 25 ps.

In the whole `.ci/run` on a clean clone of commit 8dec35b, on the extracted core, the bench gave first_edge_bound_rad 0.317, 0.292 and 0.428 at typ, slow and fast, in 464, 359 and 476 s of CPU on this 8-core machine, whose one thread runs the 24 ns release run of the whole loop at typ in 132 to 179 s alone (53 s on the budget's machine).

### Two releases

In the `.ci/run` on a clean clone of commit 9abc739 (the merged design: fifteen delay buffers, the VCO's longer centre-tap feed, the ILFD's standby devices), the standby bench gave first-edge bounds of 0.325, 0.391 and 0.550 rad at typ, slow and fast (cpu_s 885, 688 and 853 s on this machine, which ran the 24 ns release run at typ in 179 s). The fast corner misses 0.5 rad by more than the branch run below (0.5002 rad at 1fddb4c); the two differ in the VCO's centre-tap feed, merged after that run, and the cause of the 0.05 rad has not been looked at.

From `signoff sim benches/standby.toml standby --corner CORNER --samples 0 --out build/runs/standby.CORNER` on the schematics with the standby devices above: typ and slow on commit 4162cef with sixteen delay buffers, fast on commit 1fddb4c with fifteen (out folder build/runs/standby15.fast). benches/standby.toml runs the same bench as signoff/curlew.toml, with patience 3 for this machine; the bench's old 10-minute limit alone stopped the first typ run.

| Figure | typ, 16 buffers (4162cef) | slow, 16 buffers (4162cef) | fast, 15 buffers (1fddb4c) |
|---|---|---|---|
| band, preset vctrl (V) | 12, 0.586 | 15, 0.427 | 9, 0.651 |
| releasing edge to stage 1 out of reset (ps) | 339 | 471 | 258 |
| captured div_clk edge to the first feedback edge (ps) | 429 | 607 | 314 |
| latency without the wait (ps) | 768 | 1079 | 572 |
| PFD's reference delay from the releasing edge (ps) | 876 | 1241 | 595 |
| first release: first edge, div_clk wait (ps) | -36, 72 | -89, 73 | +170, 193 |
| second release: first edge, div_clk wait (ps) | -124, -25 | -158, -12 | +52, 91 |
| first edge over every VCO phase (ps) | -287 to +126 | -340 to +93 | -97 to +318 |
| worst over the phase (rad, at most 0.5) | 0.451 | 0.535 | 0.500 |
| first feedback interval minus 16 div_clk periods (ps) | +24 | +21 | +16 |
| first up, dn pulse after the exit (ps) | 365, 469 | 513, 703 | 439, 315 |
| vctrl at the first comparison minus the preset (mV) | -1.0 | -1.7 | -2.0 |
| vctrl move over the first two comparisons (mV) | -2.2 | -9.4 | +47.9 |
| C1 move over the first two comparisons (mV) | -0.09 | -0.16 | +0.92 |
| whole bench here, cpu_s (reference machine, s) | 1149 (338) | 928 (273) | 1005 (296) |

With fifteen buffers, the final code, fast runs from -97 to +318.5 ps, 0.5002 rad: 0.2 ps past the limit, so the row is not met there. typ and slow were not run on it: with one buffer's delay less than their sixteen-buffer runs (54 and 76 ps, the rise of the reference delay over d678f37) they come to about -233 to +180 ps (0.37 rad) at typ and -264 to +169 ps (0.42 rad) at slow. Those two are estimates, not runs.

### At d678f37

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

The first feedback edge lands within 0.5 rad of its reference edge over every VCO phase at every corner, against 1.0 to 1.9 rad in the first cut. The fast corner is the tight one: its late bound, 315 ps, is 3 ps inside the 318 ps of 0.5 rad. The detector's feedback buffer, added after the first form of this bench to match the reference's edge rate (it removed most of the loop's static offset), delays the feedback by a gate and moved every corner about one buffer later. A sixteenth delay buffer, tried since, put slow past the limit (above).

C1 moves by under 1 mV, some 30 fC, against the 1.8 pC the first cut sank. The bench starts from a settled standby, which stands for a standby longer than the pump's settling.

The first runs of this bench (commit e6e39c0, the first VCO and detector, release at 29 ns) gave 0.326, 0.394 and 0.362 rad at typ, slow and fast.

Not run: a 240 MHz reference, phases other than the two, a standby shorter than the pump's settling, the VCO starting from noise alone.

## Effect on the loop bench

At 7d28887 the reference delay is 13 ps shorter at fast and 27 ps shorter at slow than with fifteen plain buffers (582 against 595 ps at fast, and 1138 against about 1165 ps at slow, the latter from the sixteen-buffer run less one buffer). In lock the detector lines fb_int up with ref_int, so the loop's static phase, clkp's edges against the reference pin, moves that much earlier; the loop bench's release run reads the reference delay and sets its 0.5 rad step from it, so its first error stays 318 ps. The three loads add their input capacitance to ref_dly7 alone and slow its edge, which adds to the reference path's jitter and supply sensitivity; neither has been simulated. The loop bench was not run on 7d28887.

The delay chain is fifteen buffers again at 1fddb4c, so the whole loop's static phase (clkp's edges against the reference pin) and the loop bench's release timing are where they were. The sixteenth buffer of 4162cef delayed ref_int by one buffer more, 54 ps at typ and 76 ps at slow (reference delay 876 and 1241 ps against 822 and 1165 ps at d678f37); in lock the detector lines fb_int up with ref_int, so it would have moved the loop's static phase that much later, and the loop bench, whose release run reads the reference delay and sets its 0.5 rad step from it (release_shift in benches/loop.py), would have kept its 318 ps first error with its first comparison one buffer later. The offset between the detector's own two inputs does not depend on the chain. The standby devices of 358d262 add no delay to the reference or feedback path. The loop bench was not run on these commits.

The runs below are from commit 8950607.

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

The exit run holds curlew_analog (604 transistors at commit 1fddb4c; 7d28887 has one kit buffer more, with one fewer in the chain and three as loads) and the two coil models. Each corner runs the band search's probes (four at each corner here), two tuning points and one exit run of 128 ns at a 5 ps largest step; each probe is 8.5 ns of the clock path. The two-release form ran the loop bench's four tuning points and its check, and an exit of 109 ns.

This machine is 3.4 times slower a thread than the reference machine: the agreement bench's 24 ns release run of the whole loop at typ took 179 s here against 53 s there. The reference column divides by 3.4.

| Run | cpu_s here | reference machine (s) | exit run here (s) |
|---|---|---|---|
| fast, 7d28887 | 651 | 191 | 534 |
| slow, 7d28887 | 474 | 139 | 392 |
| typ, 7d28887 | 617 | 181 | 515 |
| fast, b11e954 | 738 | 217 | 631 |
| slow, b11e954 | 606 | 178 | 505 |
| typ, 4162cef | 1149 | 338 | 848 |
| slow, 4162cef | 928 | 273 | 728 |
| fast, 1fddb4c | 1005 | 296 | 759 |

The four-release bench took 7.9 to 12.3 CPU minutes a corner here, against 11.5 to 14.8 for the two-release form in the CI run of 9abc739; the same fast corner took 651 and 738 s on two commits of equal cost, so the load of the other runs on this machine moves the figure by some 15%. The shorter probe saves three clock-path runs, about 60 s here; the exit run is 19 ns longer. At the reference machine the bench is within the 4 CPU minutes a corner (240 s), at 139 to 217 s; here it is over 8 minutes at fast and typ. Its limit, minutes = 17, stays three times its worst time there. The exit could start its VCO sooner, which would cut the 24-cycle wait that is most of the exit run; that was not tried.

The standby operating point bench takes 8 to 11 s of CPU a band here, two solutions a band, so 31 to 42 s a corner for its four bands at a645281 (slow_cold 42 s, typ 35 s, fast_hot 31 s; 9 to 12 s on the reference machine); its limit is 2 minutes. Earlier runs took 53 to 77 s a corner.

### At d678f37

| Corner | whole bench (cpu_s) |
|---|---|
| typ | 267 s |
| slow | 212 s |
| fast | 260 s |

cpu_s is the CPU time of the script and its simulations in the runs of the results above, made while the CI run of d678f37 had its three loop corners running.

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
| The standby operating point did not converge at the slow-and-cold crossing, so the model bench could not run there (finding 36) | the ILFD's tank, injection bias and bank nodes, its buffer's first stage and the filter's vmid divider had no driver in standby and sat where femtoamps of leakage put them | park each at a rail with a switch on its block's enable (Standby state) |
| A first fix made clk_ctrl a kit flip-flop, and every band converged at both crossings | a TSPC stage never reset leaves a node floating when the reference stands still | the TSPC stage that the specification names is kept (930ed51), with a weak keeper on qb (a645281); it cannot be reset in standby, since the logic runs on clk_ctrl |
| In standby the VCO's tail gate sat at 228 to 316 mV and six nodes of its amplitude control were held by leakage alone | M52's gate on vdd lifted ref and pk near vdd with their loads off, and the error pair ran some 40 uA into tg | M52's gate on an inverter on enb, ref parked at vss, pk and the tail at vdd (a645281) |
| A sixteenth delay buffer, to move the fast corner's late bound (3 ps inside 0.5 rad) in, put slow's early bound at -340 ps, 0.535 rad (4162cef) | the divider's latency at slow had fallen by 77 ps since the fifteen were chosen, typ's had not | fifteen buffers kept (1fddb4c), which leave fast at 0.5002 rad: open, a half-buffer step is wanted |
| The standby bench gave no value at typ | its 10-minute limit, with no patience, on a machine 3.4 times slower a thread | minutes set to 14, three times its time on the reference machine; runs here take patience 3 |
| Fifteen buffers gave 0.550 rad at fast in the CI run of 9abc739 | two releases half a div_clk period apart left the capture threshold known only to within half a period (-57 to +91 ps at fast), and the chain moved only by whole buffers | four releases a quarter period apart (the threshold now to within 32 ps at fast), and a finer step of three buffer inputs as loads |
| Fifteen buffers with the three loads put slow at 0.466 rad, 82 ps early of the centre (b11e954) | the loads were chosen against the two-release bounds, in which fast looked late; with four releases fast sat 24 ps late and slow early | one buffer out, the loads kept: 0.336 and 0.347 rad at fast and slow (7d28887) |
| The standby bench refused its run at slow_cold (Crossings): the first of four releases gave a first q1 pulse of 0.79 V and a first feedback edge off the divider's grid | the release reached div16's first stage in its capture window: node a was still falling at the rising div_clk edge, and the stage has no regenerative node to settle the decision (Release window) | not mended: a kit clock gate, a release latch on div_clk, the latch driving the stage directly and a release flop were tried in scratch runs; each adds one to several div_clk periods of latency, and the latch forms keep a window of 1 to 2 ps at slow_cold. Pending |
