# cp

The pump is current-steering. The up source and the down sink flow all the time, and four switches steer each of them either to vctrl or to a dump node. A unity-gain buffer holds the dump node at vctrl, so a source sees the same drain voltage whichever way it is steered. A replica branch, a quarter-size copy of the source, its switch, the down switch and the sink, runs in series with its switches always on. An amplifier compares the replica's middle node with vctrl and drives the gate of both sources (vpup), so the up current equals the down current at whatever voltage vctrl has. The down current is a trimmed mirror of the 50 uA V/R current from bias_cgm, so Icp follows 0.5 vdd / R, and Icp x R against the loop filter's rppd resistor follows the supply.

Charge sharing on the steering nodes (the source's drain, "source", and the sink's drain, "sink") is kept out in two ways. The detector drives each steering pair so that it makes before it breaks (see the pfd note), so neither node floats while the current changes over and each moves only by the difference between vctrl and the dump node. The dump buffer keeps that difference between -13 and +6 mV over vmid +- 0.25 V, and within 5 mV at the vctrl where the loop locks, and returns each pulse's charge well within the reference period. The nodes themselves are not cascoded: at slow with vctrl at vmid + 0.25 V only 0.32 V is left for the source and its switch, and a cascode would need about 0.1 V of it. The source's node carries about 0.16 pF (Design review, finding 18), mostly the drain of the source's 12 fingers and the switches' sources.

In standby the pump can stay enabled (en high) with the detector held in reset: both currents then flow into the dump node, the buffers and the matching loop stay settled, and vctrl sees only leakage, at most 5.1 nA (table below). The first pulses after the detector's release then carry the settled charge (the pump bench's release_error_fc).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high enables; low pulls the mirror gate to vss and vpup to vdd and turns both amplifiers off, which tri-states vctrl |
| up, upb | in | up high steers the source to the dump node, upb low steers it to vctrl |
| dn, dnb | in | dn high steers the sink to vctrl, dnb high steers it to the dump node |
| vctrl | inout | pump output |
| ivr | in | 50 uA V/R current, sourced into the diode M3 |
| nbias, pbias | in | constant-gm biases for the two amplifiers |
| trim2, trim1, trim0 | in | Icp trim code |

## Trim

The sink is built of 1.005u/1u fingers of 6.4 uA each, with M3 as eight 1u/1u fingers. Half of the nominal current is always on, and each trim bit adds fingers by switching their gates between the mirror gate and vss, so the trim costs no headroom. The step is 1/8 of the nominal current a code, and the model (`pll.trim_scale`) scales the current fitted at code 4 by (4 + code) / 8.

The pump_trim bench (benches/pump_trim.py, bench `pump_trim` of benches/pump.toml) holds one pump with up on and one with dn on, each with its own bias_cgm, sweeps vctrl over vmid +- 0.25 V at every code and prints Icp at vmid, its error against that scaling of code 4's Icp, and the worst up/down mismatch over the sweep. Run with `signoff sim benches/pump.toml pump_trim --corner CORNER --samples 0` on the schematic, commit a323eaf:

| Code | Fingers | typ: Icp (uA), error (%) | slow | fast | Mismatch, worst over the sweep (%), typ / slow / fast |
|---|---|---|---|---|---|
| 0 | 16 | 103.64, +1.15 | 86.37, +1.27 | 125.16, +1.02 | 0.42 / 0.49 / 0.60 |
| 1 | 20 | 129.14, +0.83 | 107.57, +0.91 | 156.03, +0.74 | 0.39 / 0.42 / 0.52 |
| 2 | 24 | 154.51, +0.53 | 128.66, +0.58 | 186.75, +0.48 | 0.37 / 0.38 / 0.48 |
| 3 | 28 | 179.77, +0.26 | 149.66, +0.28 | 217.33, +0.24 | 0.36 / 0.35 / 0.46 |
| 4 | 32 | 204.92, 0 | 170.57, 0 | 247.79, 0 | 0.35 / 0.33 / 0.45 |
| 5 | 36 | 229.97, -0.24 | 191.39, -0.26 | 278.14, -0.23 | 0.34 / 0.31 / 0.45 |
| 6 | 40 | 254.93, -0.48 | 212.13, -0.51 | 308.38, -0.44 | 0.34 / 0.30 / 0.44 |
| 7 | 44 | 279.80, -0.70 | 232.80, -0.74 | 338.50, -0.65 | 0.33 / 0.29 / 0.44 |

Every code lies within 1.3% of the finger count, and the table's codes (2 to 7) within 0.74%. The current falls a little short of linear as fingers are added because the mirror gate line and M3's drain carry them all; the error is the same at every corner to 0.1%. Each run took 2.7 to 4.0 CPU s here.

Through the model the difference is small. `model/gain_table.py` with `--scales=CORNER=LOG` takes each code's measured current in place of the finger count; with the three corners' logs above and the parameters of the gain table's own runs (the model bench's fits of the CI run of commit 40b47b8, on the extracted ILFD core; the crossings keep the finger count), the logic's table has a worst margin of 7.21% against the 7.00% it was chosen with, at the same point (fast, band 5 at 241 MHz, trim 5: 4.639 against 4.650 MHz). With the logic's table, the measured currents move the loop by at most 0.6%:

| Corner | Bandwidth (MHz), finger count | measured currents | Peaking (dB), finger count | measured |
|---|---|---|---|---|
| typ | 3.593 to 4.358 | 3.612 to 4.370 | 1.087 | 1.083 |
| slow | 3.607 to 4.361 | 3.597 to 4.361 | 0.932 | 0.934 |
| fast | 3.796 to 4.650 | 3.805 to 4.639 | 1.252 | 1.250 |

The generator with the measured currents would choose trim 2 in place of 3 for bands 10 to 12 of range 5, at the same worst margin, so the table stands unchanged.

## Design

| Part | Devices | Sizing |
|---|---|---|
| Sink | M18, M20, M22, M24 | 16, 16, 8 and 4 fingers; unit width set for 205 uA at code 100 |
| Replica sink | M19, M21, M23, M25 | 4, 4, 2 and 1 fingers, one quarter |
| Source | M26 | 12 fingers of 10u/1u, wide so that the source and its switch fit in 0.24 V at the slow corner with vctrl at vmid + 0.25 V |
| Replica source | M27 | 3 fingers, one quarter |
| Switches | M28 to M33 | PMOS 6u/0.13u and NMOS 3u/0.13u units, four each in the main switches and one in the replica, so the replica's drops match |
| Matching amplifier | M34 to M45, C1 | rail-to-rail: NMOS and PMOS pairs with their outputs summed, 10 uA tails from nbias and pbias; C1 (about 0.5 pF) is Miller compensation across the replica source |
| Dump buffer | M46 to M57, C2 | the same rail-to-rail amplifier as a follower: 80 uA tails (M46, M52, eight units each), input pairs 4 x 8u/2u (NMOS) and 4 x 16u/2u (PMOS), long for a low offset, loads 4 x 12u/1.5u (PMOS) and 4 x 6u/1.5u (NMOS), wide for a low saturation voltage at the ends of the range; C2 about 1 pF holds the dump node through a pulse |
| Wire loads | C3 to C7 | 5 fF on each logic input, 20 fF on vctrl |

Both amplifiers must work with vctrl from 0.32 V (slow, vmid - 0.25 V) to 0.88 V (fast, vmid + 0.25 V). An NMOS pair alone starves at the low end and a PMOS pair at the high end, so each amplifier has both. The dump buffer's offset is systematic and follows vctrl (table below): it is small near vmid and grows toward the ends of the range, where one input pair starves. Longer devices cut it only a little, and its cause has not been separated further.

## Results

From benches/pump_iv.sp on the schematic. Each of two bias_cgm and cp pairs drives a vctrl held by a bench source through 10 Ohm, one with up high and dn low, one with dn high and up low, at code 100; a third pair has up and dn low, both currents dumped, and gives the dump buffer's offset. vctrl is swept over vmid +- 0.25 V in 50 mV steps. Mismatch is 200 |Iup - Idn| / (Iup + Idn), its worst over the sweep. Run with `signoff sim benches/pump.toml pump_iv --corner CORNER --samples 0`, commit 5e4bde9:

| Figure | typ | slow | fast |
|---|---|---|---|
| Icp at vmid (uA) | 204.9 | 170.6 | 247.8 |
| Up / down at vmid (uA) | 205.0 / 204.8 | 170.6 / 170.5 | 248.0 / 247.6 |
| Worst up/down mismatch over vmid +- 0.25 V (%) | 0.35 | 0.33 | 0.45 |
| Loop filter R (kOhm) | 9.99 | 11.21 | 8.92 |
| Icp x R (V) | 2.05 | 1.91 | 2.21 |
| Dump node minus vctrl at vmid - 0.25 / vmid / vmid + 0.25 V (mV) | +5.1 / -2.8 / -7.9 | +5.9 / -3.5 / -13.3 | +5.1 / -2.3 / -6.2 |

From benches/pump_enable.sp, with en rising at 20 ns through 100 Ohm and the bias already running, same command and commit:

| Figure | typ | slow | fast |
|---|---|---|---|
| Settling of both currents to 2% from en (ns) | 86.3 | 93.3 | 73.3 |
| vctrl leakage disabled, up and dn low (nA) | 0.015 | 1.25 | 0.016 |
| vctrl leakage disabled, one switch left on (nA) | 21.5 | 293.2 | 3.6 |
| vctrl leakage enabled, both currents dumped, `dumped_leak_na` (nA) | 0.59 | 5.1 | 4.0 |

The enabled standby leaks at most 5.1 nA, which droops the filter's 33 pF by 0.16 mV a microsecond. The larger figure at fast than at typical, while the off switches leak less in the cold, probably comes from gate current of the two amplifiers' input pairs on vctrl.

From the pump bench (benches/pump.py, see its note), which runs this cell with the detector and the filter at 250 MHz, commit a8350fe:

| Figure | typ | slow | fast |
|---|---|---|---|
| net charge per cycle at equal phase (fC) | +0.16 | +1.08 | -0.35 |
| zero-charge offset (ps) | -0.82 | -7.04 | +1.42 |
| reference spur (dBc) | -66.8 | -59.4 | -71.1 |
| first cycle after the release from standby, error (fC) | 0.30 | 0.85 | 0.04 |
| dump node against vctrl in standby (mV) | +1.9 | -5.2 | +1.2 |
| dump node's return before each edge, worst change from standby (mV) | 2.0 | 3.3 | 2.8 |
| source and sink node swing at the zero-charge offset (mV) | 95, 90 | 74, 148 | 100, 78 |

## Runs

| Run | Corners | Length | Transistors | CPU a corner |
|---|---|---|---|---|
| pump_iv (benches/pump_iv.sp) | typ, slow, fast | DC sweep of 11 points, one operating point, two AC points | 276 | 2 to 3 s (wall time of the signoff run) |
| pump_enable (benches/pump_enable.sp) | typ, slow, fast | 400 ns, 20 ps step, 0.1 ns maximum | 264 | 9 to 10 s (same) |
| pump (benches/pump.py) | typ, slow, fast, 10 samples at typ | see the pump bench's note | 204 in its pump deck | 116 to 146 s |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Mismatch near 1% in the first cut, with 180 to 200 mV across the switches | The switches were too small, and the replica switches were narrower devices rather than fewer fingers, so their drops differed by 30 mV | switches built of equal units (four in the main path, one in the replica) and made wider |
| Icp 209 uA at code 100 | M3 runs at a lower drain voltage than the sink fingers | unit finger narrowed from 1.025 um to 1.005 um |
| Dump node 145 mV low and not recovering under a 0.3 ns pulse imbalance | the dump buffer's 10 uA tails could not return the average steering imbalance | buffer tails raised to 40 uA |
| Charge shared from the steering nodes into vctrl each cycle, a static offset of 52 to 117 ps in the loop (Design review, findings 17 and 18) | the detector let both switches of a pair go partly off at each change-over, so the steering nodes floated (293 mV on the source node and 320 mV on the sink node, against 95 and 90 mV now, in the pump bench at typ on the first cut's cells; see the pfd note) and gave their charge to vctrl at the next edge; the dump buffer (2 pF, 40 uA tails) took about 2 ns to settle (Design review, finding 18) | detector drivers that make before they break (pfd note); dump buffer with 80 uA tails, 1 pF and longer input pairs, back within 3.3 mV of its standby offset 0.1 ns before each edge (pump bench's dump_return_mv) |
