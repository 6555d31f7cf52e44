# bias_cgm

The bias has two parts. A constant-gm core (a beta multiplier) sets nbias and pbias so that an NMOS of w=2u l=1u, or a PMOS of w=4u l=1u, carries about 10 uA. Its gm follows only the resistor R1, which is what the amplifiers and comparators need. A V/R reference then forces 0.5 vdd across the rppd resistor R4, so the current I = 0.5 vdd / R4 follows the supply and the resistor alone. PMOS copies of that current feed the VCO, the pump and the output buffer, and an NMOS mirror sinks the same current from the divider. Any block that multiplies such a current by an rppd resistor of its own (the pump's Icp x R, the output swing, the VCO and ILFD amplitudes) then sees only supply and resistor matching.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high turns the bias on; low pulls nbias to vss, pbias and the V/R gate to vdd, and stops the divider |
| nbias | out | constant-gm NMOS gate voltage, 10 uA in w=2u l=1u |
| pbias | out | constant-gm PMOS gate voltage, 10 uA in w=4u l=1u |
| ivr_vco, ivr_cp, ivr_out | out | each sources 50 uA (a PMOS drain) into a diode-connected NMOS in the receiving block |
| ivr_div | out | sinks 50 uA (an NMOS drain) from a diode-connected PMOS in ilfd_core |

## Schematic

The sheet reads from left to right between vdd along the top and vss along the bottom: the enable inverter (M1, M2), the start-up (M9 and M10 on the kick node, M11 beside them, M12 from kick to pbias, M8 above it), then the core as the field draws a beta multiplier: the PMOS mirror M5 (diode) and M6 on top, M4 (four units) and the diode M3 below, R1 under M4's source, pbias on the left column and nbias on the right, with M7 on the nbias line. Then come the amplifier (the load mirror M18, M19 over the pair M16, M17, the tail M15), its output line gate with the pull-up M20, the vref divider as one column (M13, R2, R3, M14), M21 with R4, the copies M22 to M24 to their ports, and the divider sink (M25, M26, M27, M28). Wires join the devices. Labels are left for en and enb at the switch gates, nbias at M10 and M15, vr at M16's gate (the loop through M21 would otherwise cross the amplifier), gate at the copies M22 to M25 (a gate line through a row of PMOS would cross their bulk pins), and the rails at the pair bulks and M13's source. The nbias and pbias ports sit on their lines beside the core. Each resistor shows the kit's typical resistance (its value attribute, which only the LVS netlist reads) in place of the unevaluated expression.

The redrawn sheet (commit f9c2150) netlists to the same circuit as the sheet of commit 46cb327. Both sheets were netlisted with xschem as `make netlists` does, the commented subcircuit line was opened for netgen, and the device lines were sorted and compared as text; netgen ran `lvs "old.spice bias_cgm" "new.spice bias_cgm"` with the kit's setup file (ihp-sg13g2_setup.tcl).

| Check | Sheet of 46cb327 | Redrawn sheet |
|---|---|---|
| Subcircuit line | `bias_cgm vdd vss en nbias pbias ivr_vco ivr_div ivr_cp ivr_out` | the same |
| Device lines, sorted | 32 | 32, the same text (names, nets, models, sizes) |
| Nets | 20 | 20 |
| netgen | 32 devices, 20 nets | "Circuits match uniquely" |

## Design

| Part | Devices | Sizing |
|---|---|---|
| Core | M3 to M6, R1 | M4 is four times M3; R1 (rppd w=1u l=39u) was lengthened until M3 carried 10 uA at typical |
| Start-up | M9 to M12 | M9 (w=0.3u l=10u) charges the kick node with under 1 uA; M12 pulls pbias down from the zero state; M10 clears kick once nbias is up, so the start-up draws nothing in operation |
| Enable | M1, M2, M7, M8, M13, M14, M20, M28 | inverter and clamps; M13 and M14 cut the 12 uA divider |
| Reference | R2, R3 | rppd w=0.5u l=95u each, vref = 0.5 vdd |
| Amplifier | M15 to M19 | NMOS pair (w=8u l=0.5u, low Vgs at vref) with a 20 uA tail from nbias and a PMOS mirror load |
| V/R | M21, R4 | M21 w=16u l=1u; R4 rppd w=2u l=93u (about 12 kOhm), trimmed to 50.0 uA at typical |
| Outputs | M22 to M24; M25 to M27 | copies of M21; M25 is one fifth of M21 and M27 five times M26, so the divider sink costs 10 uA of extra supply current rather than 50 |

The amplifier sees the V/R resistor on its mirror (diode) side and vref on its output side, so the PMOS stage closes the loop negatively. The dominant pole is the gate node of the five PMOS copies, and no compensation capacitor was needed.

## Results

From benches/bias.sp on the schematic, `signoff sim benches/pump.toml bias --corner CORNER` on commit 3f193a8 at each corner. The V/R outputs feed diode-connected devices like those of the receiving blocks, nbias and pbias feed six NMOS and two PMOS loads with their drains at mid-rail, and en rises at 20 ns through 1 kOhm with a 50 ps edge. Start-up is the last time that ivr_cp, ivr_div or the nbias load current is more than 2% away from its final value.

| Figure | typ | slow | fast |
|---|---|---|---|
| ivr_vco, ivr_cp, ivr_out (uA) | 50.0 | 42.4 | 59.0 |
| ivr_div (uA) | 50.3 | 41.3 | 62.2 |
| nbias load, per w=2u l=1u (uA) | 10.2 | 11.6 | 10.3 |
| pbias load, per w=4u l=1u (uA) | 9.6 | 11.2 | 9.3 |
| Start-up from en (ns) | 37.8 | 33.0 | 30.5 |
| Power, delivered V/R currents included (mW) | 0.305 | 0.264 | 0.373 |
| Supply current before en (nA) | 3.9 | 66.5 | 0.9 |

The V/R current moves with the rppd corner (wcs at slow, bcs at fast) and the supply, as intended. The pump's Icp x R against the loop filter's R, 12 kOhm at typical, stays at 2.31 to 2.65 V (pump_iv on commit 7a43488, schematic; see the charge pump note). Settling is well inside the 100 ns of the plan, and power is under its 0.4 mW at every corner.

The same bench was run at the four crossings of the specification's ranges that benches/crossings.toml defines (`signoff sim benches/crossings.toml bias --corner CROSSING`, on commit 3f193a8's schematics):

| Crossing | ivr_cp (uA) | ivr_div (uA) | nbias load (uA) | Start-up (ns) |
|---|---|---|---|---|
| slow_cold: ss, 1.14 V, -40 C, passives wcs | 43.4 | 41.6 | 6.5 | 43.4 |
| fast_hot: ff, 1.14 V, 125 C, passives bcs | 52.2 | 53.3 | 16.4 | 25.7 |
| slow_passives_fast: ss, 1.14 V, 125 C, passives bcs | 51.7 | 49.4 | 15.0 | 31.5 |
| fast_passives_slow: ff, 1.26 V, -40 C, passives wcs | 48.4 | 52.2 | 8.1 | 33.3 |

The constant-gm current spans 6.5 to 16.4 uA over these crossings. That is expected of a constant-gm bias, and it is why no swing or bandwidth depends on it.

## Runs

| Run | Corners | Length | Transistors | CPU a corner |
|---|---|---|---|---|
| bias (benches/bias.sp) | typ, slow, fast, four crossings | 400 ns, 20 ps step, 0.1 ns maximum | 34 | 3 s |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| nbias current 21 uA in the first cut | R1 of 24 um too short; the core runs near weak inversion, where the current falls slower than 1/R squared | R1 lengthened to 39 um in two steps |
| nbias read 15% high against its own diode | the bench's load devices had their drains at vdd, so channel-length modulation raised them | load drains moved to mid-rail |
| ivr_div 56 to 60 uA | the one-fifth leg M25 and the sink M27 sit at larger drain voltages than M21 and M26 | M25 narrowed to 2.8 um |
