# lock_det

The lock detector watches the PFD's pulses. A copy of ref, delayed by about 1.6 ns, clocks a kit flip-flop (x9) whose D is up; a copy of fb delayed the same way clocks a second one (x10) whose D is dn. A pulse still high when its delayed clock arrives means that input led by more than the threshold, and the flip-flop stores a one for the rest of the cycle. phase_ok is the NOR of the two (x11): high when neither pulse outlasted the delay, so both a lead and a lag are seen. The logic synchronises phase_ok in clk_ctrl and counts it over several cycles.

Each delay is an inverter (x1) driving an rppd resistor (R1) into a MIM capacitor (C1), then three inverters (x2 to x4) that square the ramp. The RC sets most of the delay, so it moves less over the corners than a chain of gates would: 1.25 to 2.06 ns from fast to slow, a ratio of 1.65, where the PFD's gate-built reset pulse moves by 1.95. A PMOS (M1) recharges the RC node while ref is low, so each cycle starts from the rail and the duty cycle does not move the delay.

Mind one hazard: the RC node must cross mid-rail while ref is still high. Should ref fall first, M1 recharges the node, the delayed clock never rises, and phase_ok freezes at its last value. The bench prints this margin as `rc_margin_ns`.

The threshold is not the delay itself. up rises about 0.2 ns after ref (the flip-flop's clock to Q) and falls one reset pulse (0.33 to 0.64 ns) after fb, so a delay of 1.6 ns gives a threshold near 0.9 ns at typical, and 0.5 to 1.25 ns over the corners. That is why the delay is 1.6 ns rather than the 1.2 ns that the Curlew architecture (Blocks) budgets.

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
| x1, x5 | sg13g2_inv_1 | drive the RC delays |
| R1, R2 | rppd w=0.5u l=21u | with C1, the RC node crosses mid-rail 1.3 ns after ref, inside its 2 ns high time |
| C1, C2 | cap_cmim 10u x 10u | delay capacitor; MIM, stable over the corners |
| M1, M2 | PMOS 1/0.13 | recharge the RC node while the input is low |
| x2 to x4, x6 to x8 | sg13g2_inv_1 | square the RC ramp into a clean clock edge |
| x9, x10 | sg13g2_dfrbp_1 | sample up and dn; RESET_B tied high |
| x11 | sg13g2_nor2_1 | phase_ok |

The cell has 90 transistors: 34 in each flip-flop, 2 in each of the eight inverters, 4 in the NOR and the two PMOS.

## Schematic

The sheet has the reference path on top and the feedback path below it, each running from left to right: the input inverter, the RC delay, the three squaring inverters and the flip-flop, whose D takes up or dn. The recharge PMOS sits above each RC node, and both delay capacitors go down or up to one vss rail between the paths. The NOR on the right joins the two late pulses into phase_ok. Labels are left for the recharge gates (ref, fb), the tied-high resets and the unused Q_N outputs, and on the internal nets so that they keep their names. Each resistor is turned so that the kit symbol's long resistance text (R=expr_eng(...)) runs to the left over empty space.

The sheet of commit 62f9cf0 netlists to the same circuit as the sheet of commit 46cb327, checked as for the ILFD core (ILFD core and buffer, Schematic).

| Check | Sheet of 46cb327 | Sheet of 62f9cf0 |
|---|---|---|
| Subcircuit line | `lock_det vdd vss ref fb up dn phase_ok` | the same |
| Device lines, sorted | 17 | 17, the same text, so names, nets, models and sizes match |
| netgen devices | 17 | 17 |
| netgen nets | 21 | 21 |
| netgen result | "Netlists match uniquely", "Final result: Circuits match uniquely." | |

The netlist is the same text as before, device order included.

## Results

benches/lock_det.sp drives ref and fb at 250 MHz through 1 kOhm each with 40 ps edges into the pfd, whose up and dn feed lock_det, with the pump stand-in of 4 fF on each PFD output and a kit flip-flop as phase_ok's load. Each offset is its own 19 ns run; phase_ok is read over the fifth cycle (14 to 19 ns), as its least value for a high and its greatest for a low. A positive offset means ref leads. All figures are from the schematic, `signoff sim benches/dividers.toml lock_det --corner CORNER` on commit fd3a8ec, with the repaired PFD; they equal the first cut's.

| Figure | typ | slow | fast |
|---|---|---|---|
| ref to delayed ref (ns) | 1.61 | 2.06 | 1.25 |
| RC node crossing before ref falls, `rc_margin_ns` (ns) | 0.68 | 0.35 | 0.94 |
| threshold, from the sweep (ns) | 0.75 to 1.0 | 1.0 to 1.25 | 0.5 to 0.75 |

phase_ok at each offset (1 stays high through the cycle, 0 stays low):

| Offset (ns) | typ | slow | fast |
|---|---|---|---|
| +0.5 | 1 | 1 | 1 |
| -0.5 | 1 | 1 | 1 |
| +0.75 | 1 | 1 | 0 |
| -0.75 | 1 | 1 | 0 |
| +1.0 | 0 | 1 | 0 |
| -1.0 | 0 | 1 | 0 |
| +1.25 | 0 | 0 | 0 |
| -1.25 | 0 | 0 | 0 |
| +1.5 | 0 | 0 | 0 |
| -1.5 | 0 | 0 | 0 |

Leads and lags switch at the same offset at every corner, so the two paths match. The slow RC ramps into x2 and x6 draw crowbar current, which was not separated from the rest; at about 0.1 mW the total was left as it is. A high read within 0.5 mV of vdd and a low within 0.1 mV of vss.

## Runs

| Run | Corner | Length | Transistors | CPU time |
|---|---|---|---|---|
| lock_det, 10 offsets | typ | 10 runs of 19 ns at 5 ps steps | 218 (lock_det, pfd and a load flip-flop) | 3 min 22 s |
| same | slow | same | 218 | 3 min 23 s |
| same | fast | same | 218 | 3 min 31 s |

The first version had no recharge PMOS. Its RC node did not return to the rail within the 2 ns low time, so the delay changed from cycle to cycle (2.2 ns, then 1.6 ns, in one typical run with a 50 um resistor) and would have followed the duty cycle. With R1 at 31 um and the recharge in place, the node did not cross mid-rail before ref fell and the delayed clock vanished; 21 um restored 0.68 ns of margin at typical.

Run it with `signoff sim benches/dividers.toml lock_det --corner CORNER`.
