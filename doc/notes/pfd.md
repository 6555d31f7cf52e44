# pfd

The detector is the usual tri-state PFD. Two kit `sg13g2_dfrbp_1` flip-flops with D tied high are clocked by ref (x1, up) and fb (x2, down). When both Q outputs are high, an AND (x3), a buffer (x4) and a NOR (x5) pull both RESET_B pins low, so each cycle both outputs are high together for a short reset pulse. That pulse keeps the pump's switches fully on for small phase errors, so there is no dead zone. The NOR's second input is rst, which holds both flip-flops cleared, and so up and dn low, for standby.

The outputs are matched in stage count. up is the flip-flop's Q_N through an inverter (M1, M2) and an always-on pass gate (M3, M4); upb is Q through an inverter (M5, M6). Inside the flip-flop Q is one inverter later than Q_N, and the pass gate stands in for that inverter on the up side. dn and dnb are built the same way (M7 to M12).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| ref | in | reference clock; its rising edge sets up |
| fb | in | feedback clock; its rising edge sets dn |
| rst | in | high holds up and dn low |
| up, upb | out | pump up and its complement; up is high while ref leads |
| dn, dnb | out | pump down and its complement; dn is high while fb leads |

## Design

| Device | Size | Reason |
|---|---|---|
| x1, x2 | sg13g2_dfrbp_1 | kit flip-flops, D tied high |
| x3 | sg13g2_and2_1 | both outputs high |
| x4 | sg13g2_buf_1 | reset delay, sets the pulse width |
| x5 | sg13g2_nor2_1 | delayed AND or rst clears both flip-flops |
| M1, M2, M7, M8 | NMOS 0.6/0.13, PMOS 1.2/0.13 | output inverters into a few fF of pump gate |
| M3, M4, M9, M10 | NMOS 0.6/0.13, PMOS 0.6/0.13 | always-on pass gates, matching the Q stage |
| M5, M6, M11, M12 | as M1, M2 | complement drivers |
| C1, C2, C3 | 2 fF, 2 fF, 1 fF | wire estimates on ref, fb and RESET_B |

The cell has 94 transistors: 34 in each flip-flop, 6 in the AND, 4 in the buffer, 4 in the NOR and 12 of its own.

The reset pulse is the sum of four delays, and the flip-flop's own clear (RESET_B falling to Q falling) is more than half of it. The first version used the kit delay cell `sg13g2_dlygate4sd1_1` for x4. It gave 0.508 ns at typical and 0.369 ns at fast, but 0.721 ns at slow, over the 0.7 ns limit. A plain buffer takes 55 ps out of the path at typical and centres the pulse in its window.

| Part of the reset path (ps) | typ | slow | fast |
|---|---|---|---|
| second Q rising to AND output | 90 | 127 | 66 |
| buffer | 58 | 82 | 42 |
| NOR | 47 | 68 | 34 |
| RESET_B falling to Q falling | 254 | 359 | 183 |

## Results

benches/pfd.sp drives ref and fb at 250 MHz through 1 kOhm each with 40 ps edges, rst high over the first edges, and loads up, upb, dn and dnb with 4 fF each (a stand-in for the pump's switch gates until cp is built) and up and dn also with lock_det. Each offset is its own 16.5 ns run; the widths are those of the fourth cycle, at mid-rail. lock_det has its own supply, so the current is the PFD's alone, averaged over the last two cycles. A positive offset means fb comes later, so ref leads.

| Figure | typ | slow | fast |
|---|---|---|---|
| reset pulse, `reset_ns` (ns) | 0.453 | 0.642 | 0.329 |
| RESET_B low time (ns) | 0.446 | 0.627 | 0.321 |
| up and dn held low in reset | yes | yes | yes |
| upb falling after up rising (ps) | 11.9 | 16.5 | 9.7 |
| dnb falling after dn rising (ps) | 12.5 | 17.2 | 10.2 |
| worst error of (up width - dn width) against the offset (ps) | 0.83 | 1.12 | 0.55 |
| supply current at 250 MHz, zero offset (uA) | 60 | 56 | 65 |

Up and dn widths (ps), with their difference:

| Offset (ps) | typ up / dn / diff | slow up / dn / diff | fast up / dn / diff |
|---|---|---|---|
| 0 | 453 / 453 / 0.0 | 642 / 642 / 0.0 | 329 / 329 / 0.0 |
| +20 | 467 / 447 / 20.1 | 656 / 636 / 20.1 | 345 / 324 / 20.1 |
| -20 | 446 / 466 / -20.1 | 634 / 654 / -20.1 | 324 / 344 / -20.1 |
| +200 | 647 / 447 / 200.5 | 835 / 634 / 200.5 | 525 / 325 / 200.4 |
| -200 | 442 / 643 / -200.5 | 627 / 828 / -200.6 | 322 / 522 / -200.4 |
| +1000 | 1448 / 448 / 1000.8 | 1637 / 636 / 1001.1 | 1326 / 325 / 1000.5 |
| -1000 | 442 / 1443 / -1000.8 | 627 / 1629 / -1001.1 | 322 / 1322 / -1000.6 |

There is no dead zone: at 20 ps of offset both pulses are still full (over 0.3 ns), and the width difference follows the offset to within 1.1 ps at every corner, from 20 ps to 1 ns of either sign. The complement outputs cross about 10 to 17 ps after the true outputs, the same on both sides.

## Runs

| Run | Corner | Length | Transistors | CPU time |
|---|---|---|---|---|
| pfd, 7 offsets | typ | 7 runs of 16.5 ns at 3 ps steps | 184 (pfd and its lock_det load) | 2 min 51 s |
| same | slow | same | 184 | 2 min 47 s |
| same | fast | same | 184 | 2 min 51 s |

Run it with `signoff sim benches/dividers.toml pfd --corner CORNER`.
