# lock_det

The lock detector watches the PFD's pulses. A copy of ref, delayed by about 1.4 ns, clocks a kit flip-flop (x9) whose D is up while dn has not yet risen; a copy of fb delayed the same way clocks a second one (x10) whose D is dn while up has not yet risen. A pulse still alone when its delayed clock arrives means that input led by more than the threshold, and the flip-flop stores a one for the rest of the cycle. phase_ok is the NOR of the two (x11): high when neither pulse outlasted the delay, so both a lead and a lag are seen. The logic synchronises phase_ok in clk_ctrl and counts it over several cycles.

Each delay is a one-shot. The input's rising edge sets a latch (x15, x16) whose output, refhold, drives the RC delay through an inverter (x1) into an rppd resistor (R1) and a MIM capacitor (C1); three inverters (x2 to x4) square the ramp into the delayed clock refd. The delayed edge itself, through x3's output refd2, resets the latch, and only then does the PMOS M1 recharge the RC node. The delay therefore starts on the input's rising edge and does not depend on how long the input stays high. A second latch (x13, x14) arms the set gate (x12) while the input is low and disarms it once refhold is set, so the set pulse lasts exactly as long as the latch needs and an input still high after the reset does not fire it again.

The threshold is the delay less the PFD's clock to Q and a few gates: up is compared with dn, not with its own fall, so the PFD's reset pulse (0.33 to 0.64 ns over the corners) no longer adds to the threshold's spread. dn reaches x26 through two inverters (x24, x25) and up reaches x27 through two more (x22, x23): in the reset's fall dn falls later than up (the PFD's dn driver has a 1 um NMOS), and without that delay dn alone would glitch high for the length of that skew. The delay shifts both thresholds down by the same two inverters.

Mind one hazard: the one-shot must be over, its RC node back above mid-rail, before the next rising edge of its input, or that edge is lost. The bench prints this margin as `rc_margin_ns`, from the RC node's return to the next reference edge. A second, for benches: with ref or fb high at the operating point the one-shot has two states, and at slow_cold ngspice found neither; every deck starts both inputs low.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref, fb | in | the PFD's clocks |
| up, dn | in | the PFD's outputs |
| phase_ok | out | high while the phase error is within the threshold (about 1 ns) |

## Design

| Device | Size | Reason |
|---|---|---|
| x12, x17 | sg13g2_nand2_1 | set pulse: input high and armed |
| x13, x14, x18, x19 | sg13g2_nand2_1 | arm latch: armed while the input is low, disarmed once refhold (fbhold) is set |
| x15, x16, x20, x21 | sg13g2_nand2_1 | hold latch: set by the set pulse, reset by the delayed edge (refd2, fbd2) |
| x1, x5 | sg13g2_inv_1 | drive the RC delays from refhold and fbhold |
| R1, R2 | rppd w=0.5u l=15u | with C1, the RC node crosses mid-rail about 1.0 ns after refhold rises at typ; 15 um centres the threshold between fast and slow_cold (attempts below) |
| C1, C2 | cap_cmim 10u x 10u | delay capacitor; MIM, stable over the corners |
| M1, M2 | PMOS 1/0.13 | recharge the RC node once the delayed edge has ended refhold |
| x2 to x4, x6 to x8 | sg13g2_inv_1 | square the RC ramp into a clean clock edge; x3 and x7 also reset the hold latch |
| x22, x23, x24, x25 | sg13g2_inv_1 | delay up and dn by two inverters, past the skew of the reset's fall |
| x26, x27 | sg13g2_nor2b_1 | up alone (up and not dn, late), dn alone |
| x9, x10 | sg13g2_dfrbp_1 | sample the lone pulses; RESET_B tied high |
| x11 | sg13g2_nor2_1 | phase_ok |

The cell has 150 transistors: 34 in each flip-flop, 4 in each of the ten NANDs, 2 in each of the twelve inverters, 6 in each nor2b, 4 in the NOR and the two PMOS. The one-shots and the lone-pulse gates add 60 to the 90 of the cell of commit 62f9cf0.

## Schematic

The sheet has the reference path on top and the feedback path below it, each running from left to right: the arm latch and the set gate, the hold latch, the RC driver, the RC delay, the three squaring inverters and the flip-flop. The recharge PMOS sits above each RC node, and both delay capacitors go down or up to one vss rail between the paths. up and dn enter beside the flip-flops, each into its nor2b and its two-inverter delay under it. The NOR on the right joins the two late pulses into phase_ok. Wires carry each path forward; labels close the latches' loops (refholdn, refarmn, refd2, refhold and their fb twins), carry the late copies of up and dn across to the other path, and name the internal nets.

## Results

benches/lock_det.sp drives ref and fb at 250 MHz through 1 kOhm each with 40 ps edges into the pfd, whose up and dn feed lock_det, with the pump stand-in of 4 fF on each PFD output and a kit flip-flop as phase_ok's load. The first reference edge is at 2 ns. Each offset is its own 19 ns run; phase_ok is read over the cycle from 14 to 19 ns, as its least value for a high and its greatest for a low. A positive offset means ref leads. All figures are from the schematic, on commit e19ec28: typ, slow and fast by `signoff sim benches/dividers.toml lock_det --corner CORNER --samples 0`, the crossings by `signoff sim benches/crossings.toml lock_det --corner CROSSING --samples 0`.

| Figure | typ | slow | fast | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| ref to delayed ref (ns) | 1.38 | 1.81 | 1.06 | 1.89 | 1.17 | 1.42 | 1.42 |
| fb to delayed fb (ns) | 1.38 | 1.81 | 1.06 | 1.89 | 1.17 | 1.42 | 1.42 |
| RC node back above mid-rail before the next reference edge, `rc_margin_ns` (ns) | 2.40 | 1.86 | 2.79 | 1.77 | 2.64 | 2.26 | 2.43 |
| threshold, from the sweep (ns) | 0.75 to 1 | 1.25 to 1.5 leading, 1 to 1.25 lagging | 0.75 to 1 | 1.25 to 1.5 | 0.75 to 1 | 0.75 to 1 | 1 to 1.25 |

phase_ok at each offset (1 stays high through the cycle, 0 stays low):

| Offset (ns) | typ | slow | fast | slow_cold | fast_hot | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| +0.5 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| -0.5 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| +0.75 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| -0.75 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| +1 | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| -1 | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| +1.25 | 0 | 1 | 0 | 1 | 0 | 0 | 0 |
| -1.25 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| +1.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -1.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

A high read within 0.5 mV of vdd and a low within 0.1 mV of vss.

### Reference duty

The crossings' duty runs (`make crossings` with `--at duty=0.4` or `0.6`; Crossings, Reference duty) on commit e19ec28:

| Run | Duty read at the input (%) | ref to delayed ref (ns) | `rc_margin_ns` (ns) | Threshold (ns) | Outcome | CPU (this machine) |
|---|---|---|---|---|---|---|
| lock_det typ 40% | 40.00 | 1.38 | 2.40 | 0.75 to 1 | met (5 rows met) | 136 s |
| lock_det typ 60% | 60.00 | 1.38 | 2.40 | 0.75 to 1 | met (5 rows met) | 140 s |
| lock_det slow 40% | 40.00 | 1.81 | 1.86 | 1.25 to 1.5 leading, 1 to 1.25 lagging | met (5 rows met) | 141 s |
| lock_det slow 60% | 60.00 | 1.81 | 1.86 | 1.25 to 1.5 leading, 1 to 1.25 lagging | met (5 rows met) | 134 s |
| lock_det slow_cold 40% | 40.00 | 1.89 | 1.76 | 1.25 to 1.5 | met (5 rows met) | 161 s |
| lock_det slow_cold 60% | 60.00 | 1.89 | 1.77 | 1.25 to 1.5 | met (5 rows met) | 161 s |

## Attempts

The cell of commit 62f9cf0 missed two ways (Crossings, Failures met): at slow_cold its RC delay grew to 2.24 ns and its threshold passed 1.5 ns, and with a 40% reference its RC node crossed mid-rail after ref fell at slow and slow_cold, so the delayed clock never rose. Its threshold was the delay less the PFD's clock to Q and its reset pulse, which move against the RC's passives at the crossings: 0.5 to 0.75 ns at fast and slow_passives_fast, above 1.5 ns at slow_cold.

| Attempt | Change | Figures (schematic) | Outcome |
|---|---|---|---|
| 1 | one-shot set by a pulse from ref and ref through three inverters; up sampled only while dn, two inverters late, is low; R1 16 um | typ: the set pulse was low for about 80 ps and refhold reached 0.71 V and fell back, so refd never rose and phase_ok stayed high at 1.5 ns | failed: the pulse is shorter than the latch needs |
| 2 | the set pulse self-timed by the arm latch; R1 16 um | refd 1.11, 1.44 and 1.96 ns after ref at fast, typ and slow_cold; threshold 0.75 to 1.0 ns at fast, 1.0 to 1.5 at typ, 1.25 to 1.5 (lead) and 1.0 to 1.25 (lag) at slow_cold | inside the rows, but slow_cold within 0.25 ns of 1.5 |
| 3 | R1 14 um | phase_ok high at 0.7 ns and low at 1.3 ns at slow_cold, slow_passives_fast, fast_passives_slow and slow; at fast low at 0.7 ns lagging | fast's lag threshold below 0.7 ns |
| 4 (kept) | R1 15 um | fast: high at 0.6 ns, low at 0.8 ns; slow_cold: high at 1.2 ns, low at 1.4 ns | the bench runs below |

Attempts 1 to 4 ran in a scratch script (not committed) that puts the candidate cell into the bench's deck with 15 ns runs, one corner at a time; the figures are from the schematic. The breakdown at R1 16 um shows where the remaining spread comes from:

| Part of the delay (ns) | fast | typ | slow_cold |
|---|---|---|---|
| ref to refn (set gate, latch, x1) | 0.094 | 0.126 | 0.172 |
| refn to the RC node at mid-rail | 0.817 | 1.020 | 1.219 |
| RC node at mid-rail to refd1 (x2) | 0.095 | 0.150 | 0.341 |
| refd1 to refd (x3, x4) | 0.099 | 0.138 | 0.224 |
| fb to dn rising, which the threshold subtracts | 0.201 | 0.276 | 0.381 |

The RC part moves by the passives' 0.81 to 1.21 (rppd and MIM each 10%); the rest is x2, whose input is a slow ramp: at ss, 1.14 V and -40 C it switches 0.34 ns after the node passes mid-rail. That, not the PFD, now sets the spread.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The one-shot of attempt 1 never fired at typ | a set pulse three inverters long (about 80 ps) is shorter than the hold latch takes to set through refhold's load | the arm latch ends the set pulse only once refhold is set (attempt 2) |
| The bench found no operating point at slow_cold for lags of 1.25 and 1.5 ns (run on commit 52b7461) | fb's first edge came before the start, so fb was high at the operating point, where the one-shot has two states; ngspice diverged | the first reference edge moves to 2 ns, so both inputs start low (commit e19ec28) |

The one-shot's latches have two states at the operating point: at slow and fast_hot they start disarmed, and the first reference edge after power-up fires no delayed clock. On the chip that costs one sample of phase_ok, which the logic counts over many cycles. It stopped the block fit, whose trials had one edge pair each, in the CI run of commit 3b839f9; each trial now starts with an arming cycle (the block fit note, Failures met).

The block fit bisected the threshold over 0.45 to 1.25 ns; the one-shot detector's threshold at slow_cold lies near 1.3 ns, so benches/fit.py now bisects over 0.45 to 1.65 ns in five trials (37.5 ps bracket) and reads phase_ok at 9.2 ns, after its arming cycle.

## Runs

| Run | Corner | Commit | CPU time (this machine) |
|---|---|---|---|
| `signoff sim benches/dividers.toml lock_det --corner typ --samples 0`, 10 offsets of 19 ns at 5 ps steps | typ | e19ec28 | 151 s |
| `signoff sim benches/dividers.toml lock_det --corner slow --samples 0`, 10 offsets of 19 ns at 5 ps steps | slow | e19ec28 | 149 s |
| `signoff sim benches/dividers.toml lock_det --corner fast --samples 0`, 10 offsets of 19 ns at 5 ps steps | fast | e19ec28 | 140 s |
| `signoff sim benches/crossings.toml lock_det --corner slow_cold --samples 0`, 10 offsets of 19 ns at 5 ps steps | slow_cold | e19ec28 | 169 s |
| `signoff sim benches/crossings.toml lock_det --corner fast_hot --samples 0`, 10 offsets of 19 ns at 5 ps steps | fast_hot | e19ec28 | 134 s |
| `signoff sim benches/crossings.toml lock_det --corner slow_passives_fast --samples 0`, 10 offsets of 19 ns at 5 ps steps | slow_passives_fast | e19ec28 | 132 s |
| `signoff sim benches/crossings.toml lock_det --corner fast_passives_slow --samples 0`, 10 offsets of 19 ns at 5 ps steps | fast_passives_slow | e19ec28 | 142 s |

Each run simulates 282 transistors (lock_det 150, pfd 98 and a load flip-flop 34), 60 more than before the change. The runs shared this machine with a whole CI run; its one thread runs the whole loop's 24 ns release run at typ in 132 to 179 s, against 53 s on the machine of the project's CPU budget.

The block fit reads the one-shot detector: `signoff sim benches/model.toml fit --corner typ --samples 0 --out build/runs/fit_typ` on commit f99e482 bisected lead 994 ps and lag 956 ps at typ in five trials of 4 s each (schematic), against 0.75 to 1.0 ns from the bench, and read the PFD's reset as 448 ps with the new loads. The run was stopped once the lock detector was read, in the band search; the rest of the fit, the fit at slow, fast and the crossings, the loop bench and the standby bench have not been run with the one-shot cell.

Run it with `signoff sim benches/dividers.toml lock_det --corner CORNER`.
