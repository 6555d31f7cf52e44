# tspc_div2 and div16

tspc_div2 is a true single-phase clock (TSPC) flip-flop with its inverted output fed back to its input, so q toggles on every rising clk edge. Three dynamic stages make it: stage 1 (M3 to M6) passes the inverse of qb while clk is low, stage 2 (M8 to M10) precharges b while clk is low and evaluates while it is high, and stage 3 (M11 to M13) drives qb while clk is high. An output inverter (M15, M16) gives q and drives the next stage's clock. div16 (spice/div16.spice) chains four of them; its first stage takes ilfd_buf's CMOS output at 3.84 to 4.0 GHz. One more stage halves ref into clk_ctrl and one halves fb into fb_half.

Reset is static. With rst high, M14 holds qb high (so q low) and M7 holds a high, which keeps b discharged whenever clk is high, so stage 3's pull-down never fights M14; M6 cuts stage 1's pull-down. Whichever level clk stops at, q stays low with no dynamic node in the path. When rst falls, a follows qb low during the next clk low phase, and the first rising clk edge after release sends q high. The first q edge therefore comes on the first clk edge that follows release by more than a stage's setup time. In the bench, release comes half a clock period before a rising edge, and q1 rises on that edge at every corner. The setup time itself was not measured.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| clk | in | CMOS clock; q toggles on its rising edge |
| rst | in | high holds q low |
| q | out | clk / 2, CMOS |

div16 has the same ports, in the same order (vdd vss clk rst q); its q is clk / 16.

## Design

| Device | Size (W/L, um) | Reason |
|---|---|---|
| M3, M4 | PMOS 2/0.13 | stage 1 pull-up, two in series, so twice the NMOS |
| M5, M6 | NMOS 1/0.13 | stage 1 pull-down and its reset block |
| M8 | PMOS 1.5/0.13 | stage 2 precharge within half a clock |
| M9, M10 | NMOS 1.5/0.13 | stage 2 evaluate, fast enough that b falls before M12 pulls qb |
| M11 | PMOS 2/0.13 | stage 3 pull-up |
| M12, M13 | NMOS 1.5/0.13 | stage 3 pull-down |
| M15, M16 | PMOS 2/0.13, NMOS 1/0.13 | output inverter, drives the next stage's clock |
| M7, M14 | PMOS 0.5/0.13 | reset holds of a and qb, with no fight |
| M1, M2 | PMOS 0.5/0.13, NMOS 0.36/0.13 | reset inverter |
| C1, C2, C3 | 2 fF, 2 fF, 0.5 fF | wire estimates on clk, q and qb |

Each cell has 16 transistors; div16 has 64. All four div16 stages are the same cell. The later stages run at a half, a quarter and an eighth of the clock and could be smaller, but at 0.25 mA for the whole divider the saving is small, and one cell keeps one set of figures.

## Schematic

The sheet reads from left to right: the reset inverter (M1, M2), stage 1 (M3 to M7), stage 2 (M8 to M10), stage 3 (M11 to M14) and the output inverter (M15, M16). Each stage is drawn as its stack, with vdd along the top and vss along the bottom. Wires join the devices. Labels are left for clk, rstb and qb where they reach gates across the sheet, for the bulks of stacked devices, and on the internal nets a, b and n1 to n4 so that they keep their names. The wire estimates sit on clk (C1), qb (C3) and q (C2). The reason for each size is beside its device.

The sheet of commit 6340160 netlists to the same circuit as the sheet of commit 46cb327, checked as for the ILFD core (ILFD core and buffer, Schematic): xschem's netlist of each sheet, netgen with the kit's setup file, and the sorted device lines.

| Check | Sheet of 46cb327 | Sheet of 6340160 |
|---|---|---|
| Subcircuit line | `tspc_div2 vdd vss clk rst q` | the same |
| Device lines, sorted | 19 (16 transistors, 3 wire estimates) | 19, the same text, so names, nets, models and sizes match |
| netgen devices | 16 | 16 |
| netgen nets | 13 | 13 |
| netgen result | "Netlists match uniquely", "Final result: Circuits match uniquely." | |

netgen drops the cparasitic wire estimates, since no subcircuit defines them; the sorted device lines compare them. The netlist is the same text as before, device order included.

## Results

benches/div16.sp drives div16 through 150 Ohm with 30 ps edges at 4.2 GHz and loads q with the fb_half stage, one PFD flip-flop clock and 3 fF of wire. The clock runs through reset, which is released on a falling clock edge. The deck then sweeps the clock (4.0, 4.2, 4.6, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 9.0, 10 GHz, edges the smaller of 30 ps and a quarter period) and stops at the first frequency where the ratio is not 16. The supply current is div16's own, averaged over two output periods at 4.0 GHz; the loads have their own supply. All figures are from the schematic.

| Figure | typ | slow | fast |
|---|---|---|---|
| ratio at 4.2 GHz | 16 | 16 | 16 |
| highest clock passed (GHz) | 7.0 | 5.0 | 9.0 |
| first clock that failed (GHz) | 7.5 | 5.5 | 10 |
| q during reset, clock running (uV) | 2.5 | 2.8 | 2.4 |
| clk edges from release to the first q1 edge | 1 | 1 | 1 |
| stage 1 delay, clk to q1 (ps) | 79 | 101 | 63 |
| stage 2 delay, q1 to q2 (ps) | 97 | 136 | 71 |
| stage 3 delay, q2 to q3 (ps) | 97 | 138 | 71 |
| stage 4 delay, q3 to q (ps) | 107 | 152 | 79 |
| div16 clk to q, the loop's feedback delay (ps) | 381 | 526 | 284 |
| supply current at 4.0 GHz (mA) | 0.246 | 0.228 | 0.264 |
| clk input charge per rising edge, as capacitance (fF) | 11.4 | 11.1 | 11.8 |

The first stage toggles at 5.0 GHz at the slow corner, 19% above the 4.2 GHz it must reach. Stages 2 to 4 are slower than stage 1 because each drives a whole stage's clock input, where stage 1's clock comes from a stiff source; stage 4 also drives the loads. Delays are measured at mid-rail between matching rising edges in steady state, 32 clock cycles after release. The input capacitance is the charge that the clock source delivers over one rising half period, divided by vdd: it is the load that ilfd_buf sees, the 2 fF wire estimate included.

## First edge after release

In curlew_analog div16 leaves reset on a reference edge while div_clk runs free, so the first q1 edge comes on whichever div_clk edge first follows the release. When rst falls, M6 turns on and node a of stage 1 falls through M5 whatever clk is doing; the first rising clk edge after a has fallen then sends q1 high. The standby exit bench (benches/standby_exit.py, see the note on the standby exit) reads where a falls through mid-rail. Its releases caught div_clk edges from 3 ps to 187 ps after that crossing, and every first div16 edge it checked lay within a quarter div_clk period of the divider's grid, so no race between the reset and the first clock edges was seen there. The race exists, though: a release that leaves node a between the rails at a rising clock edge gives a short first q1 pulse, since the stage has no regenerative node to settle the decision. At the slow-and-cold crossing the standby bench's first release met it, and scratch runs at 4 GHz find the window 3 ps wide there (the note on the standby exit, Release window).

These come from the schematics, with the ILFD core's estimated wire loads, in the standby exit bench's first runs (commit e6e39c0); they have not been rerun on the extracted core.

| Figure, from the standby exit bench on e6e39c0, schematics | typ | slow | fast |
|---|---|---|---|
| releasing reference edge to node a of stage 1 falling (ps) | 362 | 494 | 258 |
| captured div_clk edge to the first div16 edge (ps) | 379 | 535 | 276 |
| first div16 interval minus 16 div_clk periods (ps) | +20 | +12 | +19 |

At typ that release took a div_clk edge only 3 ps after a crossed mid-rail, and the first div16 edge came 379 ps after it; in an earlier run whose capture was 177 ps clear it came after 345 ps. A near capture resolves more slowly, as in any flip-flop, which moves the first edge later. The steady clk-to-q in the table above is 381 ps at typ.

The first edge of the loop bench's release run at slow came 0.5 ns off the divider's grid. That run released div16 9 ns after everything started, and at slow ilfd_buf's output only starts toggling after about 9.5 ns, so div_clk was not yet running; it is not a fault of this cell. The loop bench now releases at 17 ns.

## Runs

| Run | Corner | Length | Transistors | CPU time |
|---|---|---|---|---|
| div16, 4.2 GHz run and sweep | typ | 14.5 ns at 4.8 ps steps, then 9 sweep runs of 60 clock periods at 50 steps a period | 114 | 1 min 55 s |
| same | slow | same, 5 sweep runs | 114 | 1 min 3 s |
| same | fast | same, 12 sweep runs | 114 | 2 min 38 s |

Run it with `signoff sim benches/dividers.toml div16 --corner CORNER`.
