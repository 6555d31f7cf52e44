# loop_filter

The filter is the usual second-order network from vctrl to vss: R1, a 12 kOhm rppd resistor, in series with C1 = 27.5 pF, and C2 = 0.5 pF in parallel with both. R1 is 12 kOhm rather than 10 kOhm so that the pump's trim codes reach the loop gain that fast devices at 1.26 V and 125 C need, and C1 is 27.5 pF rather than 33 pF so that the zero, R1 C1 = 330 ns, stays where the relock time needs it. C1 is eight cap_cmim devices of 47.8 um by 47.8 um (2285 um2 each), since one device may not exceed 5625 um2. A hold switch, an NMOS and a PMOS in parallel, ties vctrl to vmid = 0.5 vdd when hold is high. vmid comes from an rppd divider whose top is switched on only while hold is high, so it costs nothing in operation. Its bottom switch M6 is always on, so with hold open the divider sits at vss instead of floating, and the standby state has one operating point.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| vctrl | inout | control voltage, from the pump to the VCO |
| hold | in | high closes the hold switch and turns the vmid divider's top on |

## Schematic

The sheet reads from left to right: the hold inverter (M1, M2), the vmid divider as one column from vdd to vss (M5, R2, R3, M6), the hold switch (M3 and M4 side by side, drains on vctrl, sources on vmid), then the filter on the vctrl line: C9 to vss, R1 down to the zero node, and C1 to C8 in one row from zero to vss. vdd runs along the top and vss along the bottom. Wires join the devices; labels are left for the rails at the switch bulks and M6's gate, and for hold and holdb at the switch gates, since a wire from the inverter would have to cross the divider column. Each resistor shows the kit's typical resistance (its value attribute, which only the LVS netlist reads) in place of the unevaluated expression.

The redrawn sheet (commit 916b0cb) netlists to the same circuit as the sheet of commit 46cb327. Both sheets were netlisted with xschem as `make netlists` does, the commented subcircuit line was opened for netgen, and the device lines were sorted and compared as text; netgen ran `lvs "old.spice loop_filter" "new.spice loop_filter"` with the kit's setup file (ihp-sg13g2_setup.tcl).

| Check | Sheet of 46cb327 | Redrawn sheet |
|---|---|---|
| Subcircuit line | `loop_filter vdd vss vctrl hold` | the same |
| Device lines, sorted | 18 | 18, the same text (names, nets, models, sizes) |
| Nets | 9 | 9 |
| netgen | 11 devices after it merges C1 to C8, 9 nets | "Circuits match uniquely" |

The fault patch filter_resistor (tests/faults) was remade for the redrawn sheet, and again for R1 at 12 kOhm (commit 7a43488); it gives R1 m=2, 6 kOhm, and changes nothing else in the netlist.

## Design

| Device | Size | Reason |
|---|---|---|
| R1 | rppd w=2u l=92.6u | 12 kOhm at typical, the loop zero; the pump's trim codes then reach the loop gain of the hot, fast corner |
| C1 to C8 | cap_cmim 47.8u x 47.8u | C1 = 27.5 pF in eight devices, R1 C1 = 330 ns |
| C9 | cap_cmim 18u x 18u | C2 = 0.5 pF |
| M3, M4 | NMOS 2u/0.13u, PMOS 4u/0.13u | hold switch |
| R2, R3 | rppd w=1u l=75u each | vmid divider, about 20 kOhm a side, 30 uA while held |
| M5, M6 | PMOS 4u/0.13u, NMOS 2u/0.13u | divider switch (M5) and the always-on bottom device (M6), which parks the divider at vss while hold is open |

With hold high, vctrl reaches vmid through about 10 kOhm of divider, the switch and R1's 12 kOhm, a time constant of about 0.6 us on C1. The band search holds for 6.8 us, so vctrl settles well before hold opens.

## Results

Measured in benches/pump_iv.sp on the schematic, `signoff sim benches/pump.toml pump_iv --corner CORNER --samples 0` on commit 186d607 at each corner. In brackets, the same bench on commit 27ba33a, R1 at 10 kOhm and C1 at 33 pF. R is the real part of the admittance at 100 MHz, C1 + C2 the imaginary part at 10 kHz, C2 the imaginary part at 100 MHz, and C1 their difference. Icp x R is the pump's current at vmid, at code 100, times R. The hold error is the held vctrl against 0.5 vdd with 10 fF on vctrl.

| Figure | typ | slow | fast |
|---|---|---|---|
| R (kOhm) | 12.00 (9.99) | 13.46 (11.21) | 10.70 (8.92) |
| C1 (pF) | 27.5 (33.0) | 30.2 (36.3) | 24.7 (29.7) |
| C2 (pF) | 0.505 (0.503) | 0.554 (0.552) | 0.456 (0.455) |
| R C1 (ns) | 330 (330) | 407 (407) | 265 (265) |
| Icp x R (V) | 2.46 (2.05) | 2.31 (1.92) | 2.65 (2.20) |
| Hold error (mV) | -2.6 (-2.6) | -2.9 (-2.9) | -1.3 (-1.3) |

The pump bench (benches/pump.py, see its note), which runs the detector, the pump and this filter at 250 MHz, gave at typ on commit 7a43488 (R1 at 12 kOhm, C1 at 33 pF), on the schematics with the ILFD core extracted (`signoff sim signoff/curlew.toml pump --corner typ --samples 0`); in brackets the same on commit 27ba33a, R1 at 10 kOhm. The CI run in the README gives it with C1 at 27.5 pF:

| Figure | typ | Limit |
|---|---|---|
| ref_spur (dBc) | -63.69 (-63.68) | at most -40 |
| static_phase_error (ps) | 5.60 (5.62) | at most 25 |
| vctrl ripple at 250 MHz (mV) | 0.934 (0.936) | |

At 250 MHz C2's impedance, 1.3 kOhm, is about a tenth of R's, so R barely moves the spur.

The filter's supply current, its vmid divider's while held, is part of the loop bench's power figure; no bench reads it alone.

## Runs

| Run | Corners | Length | Transistors | CPU a corner |
|---|---|---|---|---|
| pump_iv (the filter part) | typ, slow, fast | one operating point, two AC points | 6 in each of two filters | within the pump_iv run: 3.8 to 5.1 s for the whole run, three corners side by side |
| pump (benches/pump.py) | typ | see the pump bench's note | 204 in its pump deck | 93 s (the bench's own figure) |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The first cut (R1 l=75.8u, C1 devices 52u square) gave 9.83 kOhm and 32.5 pF at typical | both devices a little short | R1 lengthened and C1 enlarged once, to 10.0 kOhm and 33.0 pF |
| With R1 at 10 kOhm the pump's trim codes could not reach the loop gain that fast devices at 1.26 V and 125 C (the crossing fast_hot_high) need: on the model bench's fit of commit fe89963 one lock point, band 6 at 241.01 MHz where Kvco is 140 MHz/V, read 2.85 MHz and 1.57 dB even at the top code | the varactor is flat where the band search leaves that lock point | R1 lengthened to l=92.6u, 12 kOhm at typical: Icp x R 2.46 V at typ against 2.05 V |
| With R1 at 12 kOhm and C1 at 33 pF the model's relock at slow_cold read 1.54 us against 1.5 us (model bench on commit 6b2330a) | the zero, R1 C1, moved 20% lower, and the loop's slow tail with it | C1 made 27.5 pF (eight devices of 47.8 um), R1 C1 back at 330 ns |
