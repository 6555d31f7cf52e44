# pfd

The detector is the usual tri-state PFD. Two kit `sg13g2_dfrbp_1` flip-flops with D tied high are clocked by ref (x1, up) and fb (x2, down). When both Q outputs are high, an AND (x3) and a NOR (x4) pull both RESET_B pins low, so each cycle both outputs are high together for a short reset pulse. That pulse keeps the pump's switches fully on for small phase errors, so there is no dead zone. The NOR's second input is rst, which holds both flip-flops cleared, and so up and dn low, for standby.

Four driver chains reach the pump's four switch gates. Each is four inversions from the flip-flop's latch node: the flip-flop's Q (two inversions inside the cell) and two inverters, or its Q_N (one inversion), an always-on pass gate that stands in for the missing inversion, and two inverters.

| Output | Pump switch it drives | Chain |
|---|---|---|
| upb | PMOS, source to vctrl | Q_N of x1, pass gate M5/M6, pre-driver M7/M8, driver M9/M10 |
| up | PMOS, source to the dump node | Q of x1, pre-driver M1/M2, driver M3/M4 |
| dn | NMOS, vctrl to the sink | Q of x2, pre-driver M11/M12, driver M13/M14 |
| dnb | NMOS, dump node to the sink | Q_N of x2, pass gate M15/M16, pre-driver M17/M18, driver M19/M20 |

The two switches on vctrl are reached through paths of equal length, and their drivers are scaled to their gates, so that the edge that turns each on is equally fast (the upb driver's 6 um NMOS into about 70 fF, the dn driver's 6 um PMOS into about 35 fF) and the edge that turns each off is equally slow.

Each steering pair must make before it breaks: the switch that takes the current must be on before the other turns off, or the steering node floats for the overlap and charge is shared into vctrl at the next edge. The drivers are skewed for that. For the PMOS pair (up, upb) the driver's NMOS is as wide as its PMOS, so falls are fast and rises slow; for the NMOS pair (dn, dnb) the driver's PMOS is six times its NMOS, so rises are fast and falls slow.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref | in | reference clock; its rising edge starts the up pulse |
| fb | in | feedback clock; its rising edge starts the dn pulse |
| rst | in | high holds up and dn low, upb and dnb high |
| up, upb | out | up pulse and its complement; upb low steers the source to vctrl |
| dn, dnb | out | dn pulse and its complement; dn high steers the sink to vctrl |

## Design

| Device | Size | Reason |
|---|---|---|
| x1, x2 | sg13g2_dfrbp_1 | kit flip-flops, D tied high |
| x3 | sg13g2_and2_1 | both outputs high |
| x4 | sg13g2_nor2_1 | AND or rst clears both flip-flops |
| M1/M2, M7/M8, M11/M12, M17/M18 | NMOS 1u/0.13u, PMOS 2u/0.13u | pre-drivers: light load on Q and Q_N, which also feed the reset AND |
| M5/M6, M15/M16 | NMOS 0.6u/0.13u, PMOS 0.6u/0.13u | always-on pass gates standing in for the inverter that Q_N skips |
| M3/M4, M9/M10 | NMOS 6u/0.13u, PMOS 6u/0.13u | drivers of the PMOS switches (4 x 6u/0.13u, about 70 fF); fast falls for make before break |
| M13/M14, M19/M20 | NMOS 1u/0.13u, PMOS 6u/0.13u | drivers of the NMOS switches (4 x 3u/0.13u, about 35 fF); fast rises for make before break |
| C1, C2, C3 | 2 fF, 2 fF, 1 fF | wire estimates on ref, fb and RESET_B |

The cell has 98 transistors: 34 in each flip-flop, 6 in the AND, 4 in the NOR and 20 of its own.

## Schematic

The flip-flops sit on the left, x1 on top and x2 below it, mirrored so that both RESET_B pins face the reset gates between them. The AND (x3) and the NOR (x4) are drawn from right to left: qu and qd come down and up into the AND, and rstn runs back to both RESET_B pins, so the reset loop reads as a loop. The four chains run from left to right on rows of their own (up, upb, dnb, dn from the top), each between its vdd and vss rails, pre-drivers in one column and drivers in the next. Each pass gate shows its NMOS and PMOS in parallel between the Q_N label and the pre-driver. Labels are left for qun and qdn, which reach their rows across the sheet, for the rails of the inner rows, the gates and bulks of the pass gates and the tied-high D inputs, and on the internal nets so that they keep their names.

The sheet of commit 1349ce8 (drawn in 2a9cc1f, two wire estimates and two labels moved in 1349ce8) netlists to the same circuit as the sheet of commit 46cb327, checked as for the ILFD core (ILFD core and buffer, Schematic).

| Check | Sheet of 46cb327 | Sheet of 1349ce8 |
|---|---|---|
| Subcircuit line | `pfd vdd vss ref fb rst up upb dn dnb` | the same |
| Device lines, sorted | 27 (4 kit cells, 20 transistors, 3 wire estimates) | 27, the same text, so names, nets, models and sizes match |
| netgen devices | 24 (2 flip-flops, 1 AND, 1 NOR, 10 PMOS, 10 NMOS) | 24, the same |
| netgen nets | 21 | 21 |
| netgen result | "Netlists match uniquely", "Final result: Circuits match uniquely." | |

netgen drops the cparasitic wire estimates, since no subcircuit defines them; the sorted device lines compare them. The netlist is the same text as before, device order included.

## Results

benches/pfd.sp drives ref and fb at 250 MHz through 1 kOhm each with 40 ps edges, with rst high over the first edges. The outputs drive the real pump, cp with its bias_cgm on a supply of its own and vctrl held at vmid through 10 Ohm, and up and dn also drive lock_det on its own supply, as in the analog top. Each offset is its own 16.5 ns run; the widths are those of the fourth cycle at mid-rail, read on the two vctrl switch gates (upb low, dn high). The current is the PFD's alone, switch gates included, averaged over the last two cycles. A positive offset means fb comes later, so ref leads.

From `signoff sim benches/pump.toml pfd --corner CORNER --samples 0`, commit ce06b4d, on the schematics:

| Figure | typ | slow | fast |
|---|---|---|---|
| reset pulse, `reset_ns` (ns; 0.3 to 0.7 aimed at) | 0.445 | 0.630 | 0.323 |
| RESET_B low time (ns) | 0.396 | 0.558 | 0.285 |
| up and dn held low in reset | yes | yes | yes |
| upb falling after up rising, `skew_up_ps` (ps) | -25.9 | -37.0 | -19.0 |
| dnb falling after dn rising, `skew_dn_ps` (ps) | 39.8 | 58.5 | 30.4 |
| dn rising after upb falling, `vctrl_on_skew_ps` (ps) | -14.0 | -18.7 | -11.1 |
| dn falling after upb rising, `vctrl_off_skew_ps` (ps) | -23.2 | -29.8 | -15.1 |
| worst error of (upb width - dn width) against the offset (ps) | 12.4 | 15.3 | 6.4 |
| supply current at 250 MHz, zero offset, switch gates included (uA) | 125 | 117 | 135 |

Both skews have the sign that makes before it breaks: on the PMOS pair upb falls before up rises and up falls before upb rises; on the NMOS pair dn rises before dnb falls and dnb rises before dn falls.

upb and dn widths (ps), with their difference:

| Offset (ps) | typ upb / dn / diff | slow upb / dn / diff | fast upb / dn / diff |
|---|---|---|---|
| 0 | 450 / 441 / 9.2 | 635 / 624 / 11.1 | 325 / 321 / 4.0 |
| +20 | 465 / 435 / 29.6 | 650 / 618 / 31.4 | 340 / 316 / 24.4 |
| -20 | 443 / 454 / -11.3 | 627 / 637 / -9.4 | 319 / 335 / -16.4 |
| +200 | 644 / 432 / 211.7 | 828 / 614 / 214.1 | 521 / 315 / 205.9 |
| -200 | 438 / 630 / -192.0 | 618 / 809 / -190.3 | 316 / 513 / -196.8 |
| +1000 | 1445 / 433 / 1012.4 | 1630 / 615 / 1015.3 | 1321 / 315 / 1006.4 |
| -1000 | 437 / 1430 / -992.7 | 618 / 1609 / -991.5 | 316 / 1313 / -997.4 |

There is no dead zone: at 20 ps of offset both pulses are still full (0.316 ns or more), and the width difference follows the offset, with a constant part of 4 to 11 ps at zero offset. That constant is an artefact of reading widths at mid-rail: upb's slow rise and dn's slow fall cross mid-rail later than the switches' own thresholds (estimated at about 0.27 V on upb and 0.83 V on dn at typical, a threshold voltage from the steering nodes), and the two gates' edges are shaped differently. The charge the switches pass is what sets the static phase error, and the pump bench measures that directly (in the closed loop the feedback now sits 13 to 21 ps ahead, against 52 to 117 ps before; see the pump bench's note): its zero-charge offset is -0.8 ps at typical, -7.0 ps at slow and +1.4 ps at fast (commit a8350fe; see the pump bench's note).

## Runs

| Run | Corner | Length | Transistors | CPU time |
|---|---|---|---|---|
| pfd, 7 offsets | typ, slow, fast | 7 runs of 16.5 ns at 3 ps steps | 280 (pfd 102, lock_det 90, cp 57, bias_cgm 28, three bias loads 3) | 1 min 44 s, 1 min 31 s, 1 min 20 s (wall time of the whole signoff run, other runs beside it) |

Run it with `signoff sim benches/pump.toml pfd --corner CORNER`. The pfd bench in benches/dividers.toml now needs cp and bias_cgm in its cells as well.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Reset pulse 0.72 ns at slow in the first cut | the kit delay cell `sg13g2_dlygate4sd1_1` in the reset path | a plain buffer (0.642 ns at slow) |
| In lock the feedback sat 52 to 117 ps ahead of the reference (loop bench on the schematics, with the ILFD core's estimated wire loads; Design review, finding 17) | output stages sized for 4 fF drove about 70 fF (PMOS switches) and 35 fF (NMOS switches): edges of about 300 ps, and the complementary pairs crossed near mid-rail, so both switches of a pair were partly off at each commutation. The steering nodes then floated and shared their charge into vctrl. The pump bench of commit a8350fe, run by hand on the schematics at typ on the pfd and cp of commit 3f193a8 with the other cells of this branch, reads +11.5 fC a cycle at equal phase, a zero-charge offset of -57.1 ps, source and sink nodes swinging 293 and 320 mV, and a spur of -55.2 dBc (ripple 3.06 mV) | drivers sized for the real gates, skewed so that each pair makes before it breaks, and the two vctrl switches reached through paths of equal length and edge rate |
| Reset pulse 0.706 ns at slow after the drivers were resized (commit 209c850) | the drivers' slow edges stretch the mid-rail widths by 50 to 70 ps | the reset delay buffer left out; 0.630 ns at slow, 0.323 ns at fast |
