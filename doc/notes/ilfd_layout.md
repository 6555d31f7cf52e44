# ILFD core layout

The direct-injection divider core ilfd_core is the one drawn block of Curlew. layout/ilfd_core.py draws it with KLayout's Python and the kit's PCells (SG13_dev: nmos, pmos, cmim, rppd, ptap1, ntap1, via_stack). It places the devices, wires them by explicit coordinates and labels the pins. `make layout` writes build/gds/ilfd_core.gds, which is built and never committed. `make layout-plot` redraws doc/ilfd_core_layout.png from it. The coil stays a pi model outside the cell. signoff/ilfd.toml checks the layout against the schematic's netlist, build/xschem/ilfd_core.spice, which has no estimated wire loads now that the layout carries its own.

![ILFD core layout](../ilfd_core_layout.png)

## Floorplan

The tank is symmetric about a vertical centre line. The coil connects at the lower edge, where outp, outn and ct are Metal3 pins: outp on the left line, outn on the right line and ct on the 2 um centre trunk between them. Just above that edge, the cross pair M5 and M6 sit mirrored on either side of the centre line. Above them, the injection device M7 sits between the tank lines, and the dummy M8 sits in its own centred row so that neither tank line passes over it. The bank switches M12 and M15 follow on the centre line. Above the switches the tank capacitor C4 sits on the centre line, with bank 0 (C5, C6) and bank 1 (C7, C8) mirrored beside it. Two mirrored Metal5 spines join the tank lines to the capacitor plates: outp goes up through TopVia1 to the top plates, and outn reaches the bottom plates directly.

The coupling capacitors C1 and C2 sit beside the cross pair. inj and injb come in from the side edges on TopMetal1. The gate feeds R1 and R2 and the bank feeds R3 to R6 are straight 0.5 um rppd bars at the outer edges, mirrored pair by pair. Above the bank capacitors are the bias decoupling C3 and two stacks of small devices, one device a row. The NMOS stack is on the left with its tie column and the PMOS stack on the right in its well, with M9 and the mirror M1 at its top. Vertical Metal3 trunks run beside each stack, and Metal4 joins each net's left and right trunks.

The tail M4, 160 fingers of 4 um in four rows of 40, sits under the supply rail at the top. Its gates go to a pg trunk on the right, its sources to a 2 um supply trunk on the left, and its drains to the ct trunk. A ring of substrate ties surrounds the block. en, ivr, div_band0 and div_band1 are Metal3 pins at the upper edge, and vdd and vss are Metal2 pins on their rails.

Wires on the tail path carry about 2 mA at most. You get at least 1 um of width per mA and several vias per 0.5 mA:

| Path | Width |
|---|---|
| Supply rail (Metal2 over the upper tie) | 2.8 um |
| Supply trunk (Metal3) | 2.0 um, 2 x 2 vias a tail row |
| Source bar of each tail row (0.5 mA, Metal1) | 1.05 um |
| ct trunk (Metal3) | 2.0 um, 4 x 3 vias a tail row |
| Tank lines (Metal3, half the tail each) | 1.5 um, 2 x 4 vias at each drain |
| Ground rail (Metal2 over the coil-edge ties and the ring) | 2.8 um |

## Checks

`make extracted` draws the core, has signoff extract it with Magic (through layout/extract.toml, a configuration that only names the cell's layout and schematic) and merges the parallel fingers (layout/merge_parallel.py) into build/pex/ilfd_core.spice. Every configuration that uses ilfd_core simulates that file (`extracted` beside the cell's `layout` and `parasitics = "c"`), so divider_margin, stress, standby_exit, the loop bench, the model's fit and the range bench run on the extracted core. signoff checks that the file matches the schematic and holds Magic's capacitance.

Magic writes each finger as a device of its own: 253 MOS devices for the schematic's 22. Merged, the fingers that share all four nets, w and l become one device with m their count and their junctions averaged, so the totals are Magic's. On vcodiv's divider deck at slow (one lock run, 24 ns) the merged netlist took 13.0 s of one thread here against 46.6 s for Magic's, with the same divided period to 0.001 ps (256.842 ps) and the same tank swing to 0.1 mV.

Run at commit 4bb9d12, on this machine (CPU time is user plus system):

| Step | Command | Result | CPU time |
|---|---|---|---|
| Draw | `make layout` | 58.1 x 114.1 um | 0.5 s |
| Extract and merge | `make extracted` | build/pex/ilfd_core.spice: 22 MOS devices, 8 MIM, 6 rppd, 218 wiring capacitors | 2 s |
| Check | `signoff run signoff/ilfd.toml --only drc,lvs,pex` | drc: no violation; lvs: 36 devices and 11 ports match; pex: 461 fF of wiring | 14 s |

The lvs check gives the block's area: ilfd_core.area_um2 = 6622.3.

## Extracted capacitance

These figures are the wiring capacitance of the extracted layout at commit 255caf5 (the 7.0 um tank capacitor of commit 4bb9d12 moves outp and outn by 0.3 fF), from Magic's Cw capacitors in build/extracted/ilfd_core.spice. To reproduce them, run `python3 benches/node_caps.py build/extracted/ilfd_core.spice outp outn ct inj injb ginj gdum b0p b0n b1p b1n`. The total is the node's capacitance to every other net. The schematic's old estimates were wire loads to vss. Device junctions are in the devices and not in these figures.

| Node | Schematic estimate (fF) | Extracted total (fF) | Extracted to vss (fF) |
|---|---|---|---|
| outp | 15 | 23.04 | 10.91 |
| outn | 15 | 23.79 | 11.72 |
| ct | 5 | 111.97 | 11.48 |
| inj | 5 | 2.82 | 1.90 |
| injb | 5 | 2.79 | 1.86 |
| ginj | 2 | 7.89 | 5.13 |
| gdum | 2 | 7.17 | 4.49 |
| b0p | 3 | 8.81 | 2.65 |
| b0n | 3 | 8.94 | 2.28 |
| b1p | 3 | 11.63 | 3.89 |
| b1n | 3 | 12.40 | 3.32 |

The tank nodes match within 0.75 fF, 3.2% of their wiring. Of each node's total, 7.40 fF couples outp to outn directly. Their capacitance to vss differs by 0.8 fF. That difference comes from the schematic's orientation of the capacitors: outn is the bottom plate of C4, C6 and C8, and a bottom plate lies nearer the substrate. ct's total is large because it carries the tail array's drain bars, which lie beside the supply bars (52 fF to vdd) and the gate straps (26 fF to pg). ginj and gdum are four times the estimate. Most of that is C1's and C2's own Metal5 bottom plates and the Metal2 feeds out to R1 and R2.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| DRC off-grid Metal1, Metal2, Via1, Via2, Metal3 (96 and more) | The bank switches' 1.375 um fingers put their drain vias' centres on a 2.5 nm step. | Snap every drawn box and via centre to the 5 nm grid. |
| DRC M2.d, M3.d, M4.d (minimum area 0.144 um2) | A via stack's middle pads are one via wide. | Widen each middle pad to 0.4 x 0.4 um. |
| DRC M1.e, then M1.b | The tail array's lower tie sat 0.18 um from the first row's source bar, and then 0.08 um once the bars were widened to 1 um. | Lower the tie to 3.2 um below the first row. |
| DRC TM1.b (TopMetal1 notch) | The TopMetal1 stubs from C4 and C5 to the outp spine left a gap under 1.64 um. | Fill the notch with one TopMetal1 box. |
| DRC pSD.b at the ring's corners | The corner gaps between tie strips leave the implant 0.24 um apart. | Close the implant across each corner. |
| LVS: ginj and gdum open | Moving C1 and C2 inward cut the Metal2 feed short of R1 and R2. | Run the feed on to the resistors. |
| Tank imbalance of 3 fF (extracted, commit 2099c61) | The outn line ran over the dummy M8, whose nets are all ct, and M7's outn wire crossed M8's source. | Centre M7 between the lines and give M8 its own row (1.1 fF), then put both spines on Metal5 (0.74 fF). Splitting the ct trunk around C4 added 0.67 fF to both nodes and was undone. |
| DRC TV1.b (TopVia1 space) after C4 shrank to 7.0 um (commit 4bb9d12) | C4's plate stub via, at the plate's mid-height, came within 0.28 um of C5's. | Keep C4's mid-height where it was: the smaller plate sits 0.2 um higher. |
| `signoff extract` refused to write Magic's netlist once the configuration named build/pex/ilfd_core.spice | With `extracted` set, extract checks that file in place of writing one. | Extract through layout/extract.toml, which names only the layout and schematic. |
| A divider run 3.6 times slower on Magic's netlist than merged (46.6 against 13.0 s, vcodiv's deck at slow, commit 255caf5) | 253 finger devices in place of 22. | Merge parallel fingers (layout/merge_parallel.py). |

## Extraction artefact on ct

Magic extracts the first finger of the shorted dummy M8 (source and drain both ct) with as=73.4595p and ps=0.77658m. Those are the ct node's whole Metal1 area and perimeter, not its diffusion; the other nine fingers get as=0. In a one-off ngspice AC run of one finger (tt, 0.55 V, 1 GHz, deck not kept) that junction is 80.5 fF against 3.2 fF with the finger's own area, so Magic's netlist carries about 77 fF that no diffusion holds. It happens where a transistor's source and drain are one net, and M8 is the only such device here. The merge gives such a device its drain-side junction, which Magic reads right, on both sides (layout/tests/test_merge_parallel.py has the case). signoff/pending keeps it as a tool item.

## Re-centring the divider

The drawn wiring moved the divider's lock ranges down. On vcodiv at slow, the schematic with its estimated wire loads gave a worst margin of 3.50% on band 13's low side (CI run of commit 609067f). The first extracted layout (commit 255caf5, Magic's netlist, 7.4 um tank capacitor) gave 7.00% on band 13's low side and 1.75% on band 12's high side, where the run was stopped: a move of about 3.5% down, from the tank nodes' 8 fF more wiring each and the bank nodes' 6 to 9 fF more. The tank capacitor C4 went from 7.4 to 7.0 um, about 8.6 fF less across the tank, to raise the ranges by about 2.5%. With it, vcodiv at slow on the extracted core (commit 4bb9d12, merged netlist) gives a worst margin of 4.25% on band 13's low side, with every high side above it, and stress 1.386 V, in 341 s of CPU here. The map is unchanged.
