# cml_buf

The output buffer is one CML stage. Its inputs are AC-coupled inside the cell from the VCO tank and biased at vbg = 0.9 vdd, from an rppd divider. An NMOS pair of 32u steers a 110:1 mirror of the 50 uA V/R current between two rppd loads of about 180 Ohm, so the swing follows only the supply and resistor matching.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high runs the buffer; low pulls the mirror gate to vss (the gate bias divider stays on) |
| inp, inn | in | from the VCO tank nodes outp and outn, AC-coupled inside |
| outp, outn | out | differential clock into 150 fF a side; outp follows inp |
| ivr | inout | 50 uA V/R current, sourced into the diode M4 |

## Schematic

The sheet reads from left to right. On the left are the inputs and their bias: inp through C1 to the gate line gp, inn through C2 to gn, and between them the vbg divider (R5, R6, C7) with R1 and R2 from vbg to each gate. The pair is in the middle, M1 with its gate on the left and M2 mirrored with its gate on the right, the loads R4 and R3 above them on vdd and the tail line down to M3. The mirror (M4, M5, M3) and the enable inverter (M6, M7) run along the bottom on the ivr line, with vss below them. The outputs leave on the right; outn crosses the outp column without a junction. Labels are left for the rails where a wire would have to cross the sheet (the divider ends, the wire loads, the pair's bulks, M6's source) and for gn at M2's gate, which sits on the far side of the pair. Each resistor shows the kit's typical resistance (its value attribute, which only the LVS netlist reads) in place of the unevaluated expression.

The redrawn sheet (commit 0ce7a9a) netlists to the same circuit as the sheet of commit 46cb327. Both sheets were netlisted with xschem as `make netlists` does, the commented subcircuit line was opened for netgen, and the device lines were sorted and compared as text; netgen ran `lvs "old.spice cml_buf" "new.spice cml_buf"` with the kit's setup file (ihp-sg13g2_setup.tcl).

| Check | Sheet of 46cb327 | Redrawn sheet |
|---|---|---|
| Subcircuit line | `cml_buf vdd vss en inp inn outp outn ivr` | the same |
| Device lines, sorted | 20, four of them estimated wire loads (C3 to C6) | 20, the same text (names, nets, models, sizes) |
| Nets | 13 | 13 |
| netgen | 16 devices (the kit's setup file ignores cparasitic, so the sorted device lines alone cover the four wire loads), 13 nets | "Circuits match uniquely" |

## Design

| Part | Devices | Sizing |
|---|---|---|
| Input coupling | C1, C2 | MIM 12 um square (216 fF), about five times the pair's gate, so the gates see about 80% of the tank swing |
| Gate bias | R1, R2, R5, R6, C7 | 21 kOhm from vbg to each gate; vbg = 0.9 vdd from a 20 uA rppd divider, held by 96 fF. At fast the gates peak at 1.34 V (read in the bench), about 0.13 V under what vdd bias would give, and the tail keeps about 0.23 V at slow (short run) |
| Pair | M1, M2 | 32u/0.13u each (32 fingers). 48u gave 3% more swing at slow and moved the VCO down by 0.6%; 24u gave about 0.03 V ppd less |
| Loads | R3, R4 | rppd 10u x 6.5u, about 180 Ohm |
| Tail | M3, M4 | 110 units of 4u/1u against one, 5.5 mA at typical |
| Enable | M5 to M7 | inverter and a pull-down on the mirror gate |
| Wire loads | C3 to C6 | cap_cpara, 5 fF on each gate and 10 fF on each output |

## Bandwidth and current

Each output is a current step into R in parallel with about 200 fF: the 150 fF load, 10 fF of wiring and the pair's drains. At 8 GHz that capacitance is about 100 Ohm, so the swing at the clock frequency is set mostly by the current and the capacitance, and a larger R still helps while it stays below about twice 1/(wC). A smaller R raises the pole but lowers the swing for the same current. The held VCO swing (0.15 to 0.27 V a side) leaves the pair only partly switched at slow, which is where the swing is smallest. The sizing steps at the slow corner, band 14 at 0.6 V, peak to peak of clkp - clkn over 4.5 ns of a short run of the whole clock path:

| Tail | Loads | Pair | Swing (V ppd) |
|---|---|---|---|
| 90:1 | 150 Ohm | 32u | 0.591 |
| 90:1 | 150 Ohm | 48u | 0.611 |
| 90:1 | 180 Ohm | 32u | 0.614 |
| 110:1 | 150 Ohm | 32u | 0.644 |
| 100:1 | 180 Ohm | 32u | 0.640 |
| 110:1 | 180 Ohm | 32u | 0.663 |

The 4 mA of the architecture's budget (80:1) gave 0.62 to 0.66 V ppd at typical with 130 Ohm loads, in an earlier form of the vco bench (2.2 ns of settling, no tail preset), and 90:1 with 150 Ohm loads gave 0.563 V at slow in the loop, against the 0.6 V row. 110:1 is 5.5 mA at typical, 1.5 mA over the budget and 0.7 mA under the first loop's 124:1.

## Results

Every figure here comes from the schematics, with the ILFD core's estimated wire loads on the clock path behind the buffer, in the runs named. None has been rerun on the extracted core.

From the vco bench (`signoff sim benches/vco.toml vco --corner CORNER`, working tree of branch vco at 51abf21, schematic netlists), with cml_buf driven by the amplitude-held VCO and loaded by 150 fF a side; each figure is the smallest peak to peak of clkp - clkn over any one VCO cycle of the 40 measured at a point. The current is 110 times bias_cgm's V/R current: about 4.5, 5.5 and 6.5 mA at slow, typ and fast.

| Figure | typ | slow | fast | Target |
|---|---|---|---|---|
| worst cycle, points within 7.68 to 8.0 GHz (V ppd) | 0.793 | 0.619 | 0.876 | |
| worst cycle, all 34 points (V ppd) | 0.743 (band 0) | 0.479 (band 0) | 0.859 (band 0) | |
| highest device voltage (V) | 1.288 | 1.240 | 1.337 | 1.6 |

The vco_core notes give the swing by band. The output_swing row itself is read in the loop bench at lock, over the last 20 reference cycles:

| Run, on the schematics | Band kept | Swing, worst cycle (V ppd) | Power, whole loop (mW) |
|---|---|---|---|
| `signoff sim signoff/curlew.toml loop --corner slow`, working tree at 55ff011 (with M8) | 15 | 0.626 | 9.80 |
| `signoff sim signoff/curlew.toml loop --corner fast`, working tree at 51abf21 | 9 | 0.892 | 14.93 |
| `signoff sim signoff/curlew.toml loop --corner slow`, working tree at 51abf21 | 15 | 0.626 | 9.80 |

The power row is judged at typ, where the loop was not run here. At slow the whole loop now takes 9.80 mW against 10.89 mW in the first loop's CI run (124:1 buffer, 62-unit VCO tail), and at typ the first loop took 13.86 mW of the row's 35.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| 0.556 V ppd at slow in the first loop with 80:1 | 50 uA ideal bench sources; bias_cgm gives 42 uA at slow | 124:1 (the first loop) |
| 124:1 was 6.2 mA against the 4 mA budget (design review, finding 28) | the current covered the bias shortfall and a 7 GHz output pole | 80:1 with 130 Ohm loads first, then 110:1 with 180 Ohm |
| 0.62 to 0.66 V ppd at typ with 80:1 and 130 Ohm, and 0.563 V at slow in the loop with 90:1 and 150 Ohm | the held VCO swing (about 0.24 V a side in band 14 at slow, against 0.31 V before) switches the pair less, and the output pole caps the swing near I/(wC) | 110:1 and 180 Ohm: 0.626 V at slow in the loop |
| The loop bench's release run at fast found no operating point (source stepping failed) | the divider's en switch M8 added a node that only a switch held; with the new VCO the operating point, which already needs source stepping, failed at fast (with either cell from the first loop it converged) | M8 removed, R6 to vss: the release run's operating point converges at fast and slow |
| Gates at vdd plus 0.8 of the tank swing: 1.67 V at fast in the first loop (finding 21) | gate bias from vdd | vbg = 0.9 vdd; with the held swing the gates peak at 1.34 V at fast |

## Open points

- The buffer draws 5.5 mA at typical, 1.5 mA over the architecture's 4 mA; the slow corner's loop swing keeps only 26 mV over the row. With the VCO's swing held at about 0.24 V a side, more swing at slow needs more current or more load resistance; a second, smaller stage before this one would relieve it.
- The gate divider draws 20 uA even with en low (24 uW in standby).
- The gates' divider and the pair were sized on short runs at slow; the typ corner was not run in the loop.

