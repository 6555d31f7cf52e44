# vctrl_mon

The monitor is two comparators against an rppd ladder across the supply. The ladder is three resistors of the same width, 80, 96 and 84 um long from the top, so its taps sit at 180/260 = 0.692 vdd (high_ref) and 84/260 = 0.323 vdd (low_ref). hi goes high when vctrl is above high_ref and lo when vctrl is below low_ref. The two thresholds are the lock window's edges; the lock window note gives their sizing against the pump's matched range and the VCO's drift over temperature. Each comparator is a five-transistor amplifier followed by two inverters, so both outputs are CMOS.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high enables; low cuts the ladder and the tails and holds hi and lo low |
| nbias | in | constant-gm NMOS bias |
| vctrl | in | control voltage |
| hi | out | high when vctrl > 0.69 vdd |
| lo | out | high when vctrl < 0.32 vdd |

## Schematic

The sheet has two rows. The top row is the high comparator and reads from left to right: vctrl and nbias come in from the left, the NMOS pair M7, M8 sits under its load mirror M9, M10 with the tail M5 and its switch M6 below, and high_out runs through M11 and the inverters to hi. The bottom row holds the enable inverter (M1, M2), the PMOS tail bias (M17, M16, M14, M15), the ladder as one column (M3, R1, R2, R3, M4, with M30 beside it on top), and the low comparator: M18 on top, the PMOS pair M19, M20, the load mirror M21, M22, then M23 and the inverters to lo. vdd runs along the top of each row and vss along the bottom. Wires join the devices. Labels are left for en and enb at the switch gates, for the rails of the lower row and at the pair bulks, for high_ref at M8's gate and vctrl at M20's gate (each on the far side of its pair), and for nbias at M14. Each resistor shows the kit's typical resistance (its value attribute, which only the LVS netlist reads) in place of the unevaluated expression.

The redrawn sheet (commit bfde89e) netlists to the same circuit as the sheet of commit 46cb327. Both sheets were netlisted with xschem as `make netlists` does, the commented subcircuit line was opened for netgen, and the device lines were sorted and compared as text; netgen ran `lvs "old.spice vctrl_mon" "new.spice vctrl_mon"` with the kit's setup file (ihp-sg13g2_setup.tcl).

| Check | Sheet of 46cb327 | Redrawn sheet |
|---|---|---|
| Subcircuit line | `vctrl_mon vdd vss en nbias vctrl hi lo` | the same |
| Device lines, sorted | 33 | 33, the same text (names, nets, models, sizes) |
| Nets | 23 | 23 |
| netgen | 33 devices, 23 nets | "Circuits match uniquely" |

A later commit changed only R1's note on the sheet, from 22 mV to the 14 mV under the pump's range that this note and the lock window note give; its netlist is the same.

## Design

The high comparator has an NMOS pair, since its inputs sit near 0.69 vdd. The low comparator has a PMOS pair, since an NMOS pair would have no tail headroom near 0.31 vdd. Its PMOS tail bias comes from a 5 uA NMOS leg on nbias into a local PMOS diode, so only nbias is needed.

| Part | Devices | Sizing |
|---|---|---|
| Ladder | R1, R2, R3, M3, M4, M30 | rppd w=0.5u, l = 80u, 96u, 84u (about 137 kOhm); high_ref 14 mV under the pump's range at 1.26 V; low_ref leaves 49 mV of room at 1.14 V for the band's drift as the die cools (lock window note); switches at both ends, and M30 grounds the ladder when disabled |
| High comparator | M5 to M13, M26, M27 | 7.5 uA tail (w=1.5u l=1u on nbias), NMOS pair 4u/0.5u, PMOS mirror 2u/1u |
| Low comparator | M14 to M25, M28, M29 | 5 uA bias leg, 7.5 uA PMOS tail, PMOS pair 8u/0.5u, NMOS mirror 1u/1u |
| Inverters | M12, M13, M24, M25 | the first inverter of each comparator is skewed to switch near the amplifier's balanced output level (about 0.6 V high side, about 0.4 V low side), so the threshold carries no systematic offset |

## Results

With the ladder of 80, 96 and 84 um, from benches/vctrl_mon.sp on the schematic, `signoff sim benches/pump.toml vctrl_mon --corner CORNER --samples 0` on commit b882a9b at each corner (the same ramp as below):

| Figure | typ | slow | fast |
|---|---|---|---|
| hi sets, vctrl rising | 0.690 | 0.696 | 0.688 |
| hi clears, vctrl falling | 0.688 | 0.694 | 0.686 |
| lo clears, vctrl rising | 0.323 | 0.325 | 0.322 |
| lo sets, vctrl falling | 0.320 | 0.322 | 0.320 |
| Supply current, ladder included (uA) | 26.6 | 26.4 | 30.4 |
| Supply current disabled (nA) | 2.5 | 34.5 | 1.2 |
| Highest hi or lo disabled (mV) | 0.0001 | 0.0009 | 0.0001 |

At the four crossings of benches/crossings.toml, the same commit's schematics:

| Crossing | hi sets, hi clears | lo clears, lo sets | Supply current (uA) | Disabled (nA) |
|---|---|---|---|---|
| slow_cold: ss, 1.14 V, -40 C, passives wcs | 0.690, 0.688 | 0.323, 0.319 | 17.0 | 0.4 |
| fast_hot: ff, 1.14 V, 125 C, passives bcs | 0.699, 0.698 | 0.325, 0.323 | 40.8 | 410 |
| slow_passives_fast: ss, 1.14 V, 125 C, passives bcs | 0.701, 0.700 | 0.326, 0.323 | 32.7 | 34.5 |
| fast_passives_slow: ff, 1.26 V, -40 C, passives wcs | 0.687, 0.685 | 0.322, 0.319 | 25.0 | 1.2 |

Against the pump's matched range of vmid plus or minus 0.25 V, the highest hi threshold is vmid + 236 mV (fast_passives_slow, 1.26 V) and the lowest lo threshold vmid - 228 mV (the same crossing); at 1.14 V the window runs from vmid - 206 mV to vmid + 229 mV.

The first ladder, 80, 100 and 80 um with its taps at 4/13 = 0.308 vdd and 9/13 = 0.692 vdd, gave the figures below. From benches/vctrl_mon.sp on the schematic, `signoff sim benches/pump.toml vctrl_mon --corner CORNER` on commit 3f193a8 at each corner: vctrl ramps from 0.1 vdd to 0.95 vdd and back at 0.1 V/us through 1 kOhm, bias_cgm supplies nbias, and each output drives 5 fF. A threshold is vctrl when the output crosses vdd/2, as a share of vdd.

| Figure | typ | slow | fast |
|---|---|---|---|
| hi sets, vctrl rising | 0.690 | 0.696 | 0.688 |
| hi clears, vctrl falling | 0.688 | 0.694 | 0.686 |
| lo clears, vctrl rising | 0.308 | 0.310 | 0.307 |
| lo sets, vctrl falling | 0.305 | 0.307 | 0.305 |
| Supply current, ladder included (uA) | 26.6 | 26.5 | 30.4 |
| Supply current disabled (nA) | 2.5 | 34.5 | 1.2 |
| Highest hi or lo disabled (mV) | 0.0001 | 0.0009 | 0.0001 |

The comparators draw about 18 uA and the ladder about 9 uA at typical. The 2 to 4 mV between the two directions is the ramp times the comparator delay, not hysteresis. The bench was also run at the four crossings of benches/crossings.toml (`signoff sim benches/crossings.toml vctrl_mon --corner CROSSING`, commit 3f193a8's schematics):

| Crossing | hi sets, hi clears | lo clears, lo sets | Supply current (uA) | Disabled (nA) |
|---|---|---|---|---|
| slow_cold: ss, 1.14 V, -40 C, passives wcs | 0.690, 0.688 | 0.308, 0.304 | 17.0 | 0.4 |
| fast_hot: ff, 1.14 V, 125 C, passives bcs | 0.699, 0.698 | 0.310, 0.308 | 40.9 | 410 |
| slow_passives_fast: ss, 1.14 V, 125 C, passives bcs | 0.701, 0.700 | 0.310, 0.308 | 32.8 | 34.5 |
| fast_passives_slow: ff, 1.26 V, -40 C, passives wcs | 0.687, 0.685 | 0.307, 0.304 | 25.1 | 1.2 |

The thresholds stay within 0.685 to 0.701 and 0.304 to 0.310 of vdd. Hot fast devices leak 0.41 uA with the monitor disabled.

## Runs

| Run | Corners | Length | Transistors | CPU a corner |
|---|---|---|---|---|
| vctrl_mon (benches/vctrl_mon.sp) | typ, slow, fast, four crossings | 22.5 us, 2 ns maximum step | 92 | 17 s |
| vctrl_mon, second ladder, commit b882a9b | typ, slow, fast, four crossings | the same | 92 | 27 to 28 s of user time for the whole signoff run here, with 179 s for the agreement bench's 24 ns release run at typ |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| hi switched at 0.647 vdd in the first cut | the first inverter after the NMOS-pair stage had a strong NMOS, so it switched near 0.4 V, below the level the stage can reach when low (its tail, about 0.45 V); the stage then needed 45 mV of input to get there | inverter skewed the other way (strong PMOS), and the input pair swapped so that two inverters give the right sense |
| The low threshold left 31 mV of room to the pump's range at 1.14 V, where the band's drift as the die cools 50 C moves vctrl down by up to 40 mV (drift bench at slow) | the 4:5:4 ladder put low_ref at 0.308 vdd, symmetric with high_ref | ladder of 80, 96 and 84 um: low_ref at 0.323 vdd, 49 mV of room at 1.14 V |
| 36 uA drawn while disabled, with vctrl at 1.0 V | with its tail off, the high comparator's tail node let current pass from the load mirror through both input devices into the clamp on its output, because the floating references left the second input device on | M30 grounds the ladder when disabled, which turns that input device off; disabled current is now 1 to 35 nA at the three corners |
