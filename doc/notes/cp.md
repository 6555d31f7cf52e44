# cp

The pump is current-steering. The up source and the down sink flow all the time, and four switches steer each of them either to vctrl or to a dump node. A unity-gain buffer holds the dump node at vctrl, so a source sees the same drain voltage whichever way it is steered. A replica branch, a quarter-size copy of the source, its switch, the down switch and the sink, runs in series with its switches always on. An amplifier compares the replica's middle node with vctrl and drives the gate of both sources (vpup), so the up current equals the down current at whatever voltage vctrl has. The down current is a trimmed mirror of the 50 uA V/R current from bias_cgm, so Icp follows 0.5 vdd / R, and Icp x R against the loop filter's rppd resistor follows the supply.

Charge sharing on the steering nodes (the source's drain, "source", and the sink's drain, "sink") is kept out in two ways. The detector drives each steering pair so that it makes before it breaks (see the pfd note), so neither node floats while the current changes over and each moves only by the difference between vctrl and the dump node. The dump buffer keeps that difference between -13 and +6 mV over vmid +- 0.25 V, and within 5 mV at the vctrl where the loop locks, and returns each pulse's charge well within the reference period. The nodes themselves are not cascoded: at slow with vctrl at vmid + 0.25 V only 0.32 V is left for the source and its switch, and a cascode would need about 0.1 V of it. The source's node carries about 0.16 pF (Design review, finding 18), mostly the drain of the source's 12 fingers and the switches' sources.

In standby the pump can stay enabled (en high) with the detector held in reset: both currents then flow into the dump node, the buffers and the matching loop stay settled, and vctrl sees only leakage, at most 5.2 nA (table below). The first pulses after the detector's release then carry the settled charge (the pump bench's release_error_fc).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high enables; low pulls the mirror gate to vss and vpup to vdd and turns both amplifiers off, which tri-states vctrl |
| up, upb | in | upb low steers the source to vctrl (M28), up low steers it to the dump node (M29); the detector drives them as complements that make before they break |
| dn, dnb | in | dn high steers the sink to vctrl, dnb high steers it to the dump node |
| vctrl | inout | pump output |
| ivr | in | 50 uA V/R current, sourced into the diode M3 |
| nbias, pbias | in | constant-gm biases for the two amplifiers |
| trim2, trim1, trim0 | in | Icp trim code |

## Trim

The sink is built of 2u/2u fingers of 6.4 uA each, with M3 as eight 2u/2u fingers. Half of the nominal current is always on, and each trim bit adds fingers by switching their gates between the mirror gate and vss, so the trim costs no headroom. The step is 1/8 of the nominal current a code, and the model (`pll.trim_scale`) scales the current fitted at code 4 by (4 + code) / 8. Up to commit cd68d10 the fingers were 1.005u/1u and M3's 1u/1u; "Sources of the zero-charge offset" below says why they grew.

The pump_trim bench (benches/pump_trim.py, bench `pump_trim` of benches/pump.toml) holds one pump with up on and one with dn on, each with its own bias_cgm, sweeps vctrl over vmid +- 0.25 V at every code and prints Icp at vmid, its error against that scaling of code 4's Icp, and the worst up/down mismatch over the sweep. Run with `signoff sim benches/pump.toml pump_trim --corner CORNER --samples 0` on the schematic, commit cd68d10:

| Code | Fingers | typ: Icp (uA), error (%) | slow | fast | Mismatch, worst over the sweep (%), typ / slow / fast |
|---|---|---|---|---|---|
| 0 | 16 | 103.56, +0.98 | 86.62, +1.14 | 124.67, +0.88 | 0.35 / 0.39 / 0.52 |
| 1 | 20 | 129.11, +0.70 | 107.92, +0.80 | 155.48, +0.64 | 0.33 / 0.34 / 0.45 |
| 2 | 24 | 154.54, +0.45 | 129.13, +0.51 | 186.15, +0.42 | 0.31 / 0.31 / 0.42 |
| 3 | 28 | 179.88, +0.22 | 150.25, +0.24 | 216.72, +0.20 | 0.30 / 0.28 / 0.40 |
| 4 | 32 | 205.12, 0 | 171.30, 0 | 247.17, 0 | 0.29 / 0.27 / 0.39 |
| 5 | 36 | 230.29, -0.21 | 192.28, -0.22 | 277.53, -0.19 | 0.29 / 0.26 / 0.39 |
| 6 | 40 | 255.37, -0.41 | 213.19, -0.43 | 307.79, -0.38 | 0.28 / 0.25 / 0.38 |
| 7 | 44 | 280.37, -0.59 | 234.04, -0.63 | 337.95, -0.56 | 0.28 / 0.25 / 0.38 |

On the 1.005u/1u fingers (same command, commit a323eaf) the errors were +1.15 to -0.70% at typ, +1.27 to -0.74% at slow and +1.02 to -0.65% at fast, code 4 gave 204.92, 170.57 and 247.79 uA, and the worst mismatch 0.42, 0.49 and 0.60%. Each run took 2.7 to 4.8 CPU s here. The deck writes its currents to a file of their own (pump_trim_currents.txt in the run folder): on a scratch netlist ngspice's gmin-stepping notes split an echoed line in the log, and the bench failed on the missing code, as it should.

Every code lies within 1.2% of the finger count, and the table's codes (2 to 7) within 0.7%. The current falls a little short of linear as fingers are added because the mirror gate line and M3's drain carry them all; the error is the same at every corner to 0.2%.

Through the model the difference is small. `model/gain_table.py` with `--scales=CORNER=LOG` takes each code's measured current in place of the finger count. With the three corners' logs of commit a323eaf and the parameters of the gain table's own runs (the model bench's fits of the CI run of commit 40b47b8, on the extracted ILFD core; the crossings keep the finger count), the logic's table has a worst margin of 7.21% against the 7.00% it was chosen with, at the same point (fast, band 5 at 241 MHz, trim 5: 4.639 against 4.650 MHz); with those of commit cd68d10, 7.18%. With the logic's table the measured currents move the loop by at most 0.6%:

| Corner | Bandwidth (MHz), finger count | measured, a323eaf | measured, cd68d10 | Peaking (dB), finger count | a323eaf | cd68d10 |
|---|---|---|---|---|---|---|
| typ | 3.593 to 4.358 | 3.612 to 4.370 | 3.609 to 4.368 | 1.087 | 1.083 | 1.084 |
| slow | 3.607 to 4.361 | 3.597 to 4.361 | 3.598 to 4.361 | 0.932 | 0.934 | 0.934 |
| fast | 3.796 to 4.650 | 3.805 to 4.639 | 3.803 to 4.641 | 1.252 | 1.250 | 1.250 |

With either set of measured currents the generator would choose trim 2 in place of 3 for bands 10 to 12 of range 5, at the same worst margin, so the table stands unchanged. The fits behind these figures measured code 4 on the 1.005u/1u fingers; code 4 moved by +0.10, +0.43 and -0.25% with the new fingers, which the next fit takes in.

## Design

| Part | Devices | Sizing |
|---|---|---|
| Sink | M18, M20, M22, M24 | 16, 16, 8 and 4 fingers of 2u/2u, four times the first cut's 1.005u/1u so that they match their replica; 205.1 uA at code 100 against M3's eight 2u/2u fingers |
| Replica sink | M19, M21, M23, M25 | 4, 4, 2 and 1 fingers of 2u/2u, one quarter |
| Source | M26 | 12 fingers of 10u/1u, wide so that the source and its switch fit in 0.24 V at the slow corner with vctrl at vmid + 0.25 V |
| Replica source | M27 | 3 fingers, one quarter |
| Switches | M28 to M33 | PMOS 6u/0.13u and NMOS 3u/0.13u units, four each in the main switches and one in the replica, so the replica's drops match |
| Matching amplifier | M34 to M45, C1 | rail-to-rail: NMOS and PMOS pairs with their outputs summed, 10 uA tails from nbias and pbias; C1 (about 0.5 pF) is Miller compensation across the replica source |
| Dump buffer | M46 to M57, C2 | the same rail-to-rail amplifier as a follower: 80 uA tails (M46, M52, eight units each), input pairs 4 x 8u/2u (NMOS) and 4 x 16u/2u (PMOS), long for a low offset, loads 4 x 12u/1.5u (PMOS) and 4 x 6u/1.5u (NMOS), wide for a low saturation voltage at the ends of the range; C2 about 1 pF holds the dump node through a pulse |
| Wire loads | C3 to C7 | 5 fF on each logic input, 20 fF on vctrl |

Both amplifiers must work with vctrl from 0.32 V (slow, vmid - 0.25 V) to 0.88 V (fast, vmid + 0.25 V). An NMOS pair alone starves at the low end and a PMOS pair at the high end, so each amplifier has both. The dump buffer's offset is systematic and follows vctrl; the next section gives its cause, what it costs and the resizes tried.

## Dump buffer offset

The dump node sits +5.1 to -7.9 mV off vctrl at typ, +5.9 to -13.3 mV at slow and +5.0 to -6.2 mV at fast over vmid +- 0.25 V (pump_iv, Results), within about 3 mV of it near vmid. The offset falls almost linearly with vctrl, about -26 mV/V at typ, and steeper at the top of the range at slow.

Each half of the buffer is a five-transistor follower: an input pair whose output device (M49, M55) has its gate and drain on the dump node, and a mirror load. The output device therefore runs with Vds equal to its Vgs, about 0.33 V, only some 0.2 V above its saturation voltage, where its output conductance is 16 to 20 uS at 35 uA against a gm of 0.63 mS (operating point at vmid). Its partner's drain sits at the mirror diode's voltage instead: vdd less the PMOS load's Vsg for the NMOS half, the NMOS load's Vgs for the PMOS half. The pair turns the difference between the two drains into a current error over its gm, about 3% of vctrl's distance from the diode's voltage. Run one half at a time (the other half's tail gate tied off, scratch decks built on pump_iv's idle pump, commit a323eaf), the NMOS half balances at 0.70 V and the PMOS half at 0.35 V at typ, and both fall with vctrl at 30 to 35 mV/V:

| vctrl less vmid (V) | -0.25 | -0.15 | -0.05 | +0.05 | +0.15 | +0.25 |
|---|---|---|---|---|---|---|
| both halves, typ (mV) | +5.1 | +2.0 | -1.2 | -4.2 | -6.4 | -7.9 |
| NMOS half alone, typ (mV) | +10.8 | +8.0 | +5.1 | +1.8 | -2.0 | -6.3 |
| PMOS half alone, typ (mV) | -0.4 | -4.8 | -9.2 | -13.5 | -16.2 | -13.7 |
| both halves, slow (mV) | +5.9 | +2.1 | -1.7 | -5.3 | -8.6 | -13.3 |
| NMOS half alone, slow (mV) | +11.5 | +7.9 | +4.0 | -0.2 | -4.8 | -11.9 |
| PMOS half alone, slow (mV) | +1.2 | -3.9 | -9.0 | -14.2 | -17.8 | -15.0 |

Since both halves fall the same way, their sum crosses zero near vmid and keeps the slope; at the top of the range at slow the PMOS pair's tail (M52) leaves saturation and the NMOS half's own offset remains. The output conductance near the saturation edge, not the load's or a long channel's, sets it, so resizing moves it little. Four resizes, each run over the same sweep with the same scratch decks on the cp netlist of commit a323eaf with only the named devices changed (worst offset over vmid +- 0.25 V):

| Attempt | typ (mV) | slow (mV) | fast (mV) |
|---|---|---|---|
| as drawn | -7.9 | -13.3 | -6.2 |
| 1: loads twice as long and wide (M50, M51 24u/3u; M56, M57 12u/3u) | -8.1 | -16.1 | -6.2 |
| 2: input pairs twice as long and wide (M48, M49 16u/4u; M54, M55 32u/4u) | -6.1 | -16.4 | +4.4 |
| 3: input pairs with twice the fingers (m = 8) | -8.2 | -15.9 | -6.3 |
| 4: input pairs half as long and wide (4u/1u, 8u/1u) | -8.7 | -13.1 | -6.8 |

None cuts the worst corner by more than 0.2 mV, and attempt 4, the only one that does, doubles the pairs' random offset (a quarter of the area). The buffer stays as drawn. A fix would need the output device's drain off its gate (a cascode or a level shift, for which the 0.32 V left at slow at the top of the range has no room) or a second gain stage.

What the offset costs. With the pump steered to vctrl the source and sink nodes sit at vctrl, steered away at the dump node, so each change-over moves them by the offset and the make-before-break change-overs hand part of that charge to vctrl. The sensitivity run below (benches/pump_sources.py, commit a87fc9e, typ, vctrl 0.62 V, the input gates M48 and M54 both raised by 10 mV) moves the zero-charge offset by -0.465 ps for each mV that the dump node sits above vctrl. Over vmid +- 0.25 V the offset therefore moves the static phase error by -2.7 to +6.2 ps (+5.9 to -13.3 mV at slow, if the slow corner's sensitivity equals typ's), and by under 1.5 ps at the vctrl the loop locks at (the pump bench's dump_standby_mv, -2.6 to +2.4 mV at the three corners). On the spur it acts through the wider pulses at the moved zero: the pump bench's ripple grows by about 0.019 mV a ps away from the zero at typ (1.645 mV at -40 ps against 0.962 mV at the zero, pump bench note), so 6.2 ps adds about 0.12 mV, some 1 dB, to a spur of -63 dBc. Both stay far inside their limits (25 ps aimed at, -40 dBc), so the offset is left as it is.

## Sheet

xschem/cp.sch is drawn by xschem/draw_cp.py (`python3 xschem/draw_cp.py` from the project's root; change a size there and run it again). The sheet shows each block wired: the enable and trim logic with the trim pass switches, the mirror input, the pump's source, switches and sink fingers on one sink wire, the replica beside it, and the matching amplifier and dump buffer, each a PMOS-loaded NMOS pair beside an NMOS-loaded PMOS pair with its tail and switch. Nets between blocks (vctrl, dump, vpup, replica, ivr, the trim gates, the supplies and the bodies) join by labels. A note beside each device or group gives the reason for its size.

The drawn sheet (commit 004867a) netlists to the same circuit as the grid of labelled devices it replaced (commit a6ef621). To check it, netlist both sheets as `make netlists` does, uncomment the subcircuit lines for netgen, and compare:

```
grep '^X' old.spice | sort > old.sorted
grep '^X' new.spice | sort > new.sorted
diff old.sorted new.sorted && echo "device lines equal"
netgen -batch lvs "old.spice cp" "new.spice cp" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lvs.out
```

| Check | Grid sheet (a6ef621) | Drawn sheet |
|---|---|---|
| Device lines, sorted | 64 | 64, the same text, so names, nets, models and sizes match |
| Subcircuit line | `cp vdd vss en up upb dn dnb vctrl ivr nbias pbias trim2 trim1 trim0` | the same |
| netgen devices, nets | 59, 40 | 59, 40 |
| netgen result | "Netlists match uniquely", "Cell pin lists are equivalent", "Final result: Circuits match uniquely." | |

The sheet keeps the estimated wire loads C3 to C7; the pump is not drawn in layout yet.

## Results

From benches/pump_iv.sp on the schematic. Each of two bias_cgm and cp pairs drives a vctrl held by a bench source through 10 Ohm, one with up high and dn low, one with dn high and up low, at code 100; a third pair has up and dn low, both currents dumped, and gives the dump buffer's offset. vctrl is swept over vmid +- 0.25 V in 50 mV steps. Mismatch is 200 |Iup - Idn| / (Iup + Idn), its worst over the sweep. Run with `signoff sim benches/pump.toml pump_iv --corner CORNER --samples 0` at commit cd68d10 (2u/2u sink fingers); in brackets the same at commit a87fc9e (1.005u/1u), which gave the figures of commit 5e4bde9 again:

| Figure | typ | slow | fast |
|---|---|---|---|
| Icp at vmid (uA) | 205.1 (204.9) | 171.3 (170.6) | 247.2 (247.8) |
| Up / down at vmid (uA) | 205.2 / 205.0 | 171.4 / 171.2 | 247.4 / 247.0 |
| Worst up/down mismatch over vmid +- 0.25 V (%) | 0.29 (0.35) | 0.27 (0.33) | 0.39 (0.45) |
| Loop filter R (kOhm) | 12.00 | 13.46 | 10.70 |
| Icp x R (V) | 2.46 | 2.31 | 2.65 |
| Dump node minus vctrl at vmid - 0.25 / vmid / vmid + 0.25 V (mV) | +5.1 / -2.8 / -7.9 | +5.9 / -3.6 / -13.3 | +5.0 / -2.3 / -6.2 |

The loop filter rows are of the present filter, R1 at 12 kOhm, from the same command on commit 7a43488 (schematic), whose pump gives the Icp of commit cd68d10 again (205.1, 171.3 and 247.2 uA). With R1 at 10 kOhm the filter read 9.99, 11.21 and 8.92 kOhm and Icp x R 2.05, 1.92 (1.91) and 2.20 (2.21) V.

From benches/pump_enable.sp, with en rising at 20 ns through 100 Ohm and the bias already running, same command, commit cd68d10 (in brackets a87fc9e):

| Figure | typ | slow | fast |
|---|---|---|---|
| Settling of both currents to 2% from en (ns) | 86.2 (86.3) | 96.1 (93.3) | 73.3 (73.3) |
| vctrl leakage disabled, up and dn low (nA) | 0.088 (0.015) | 0.72 (1.25) | 0.003 (0.016) |
| vctrl leakage disabled, one switch left on (nA) | 43.7 (21.5) | 599 (293) | 6.6 (3.6) |
| vctrl leakage enabled, both currents dumped, `dumped_leak_na` (nA) | 1.5 (0.59) | 5.2 (5.1) | 4.7 (4.0) |

The wider sink fingers double the leakage of a disabled pump whose detector leaves dn high, through their drains; with en low the pump is off the loop, so only the enabled standby's figure bears on a relock. The enabled standby leaks at most 5.2 nA, which droops the filter's 33 pF by 0.16 mV a microsecond. The larger figure at fast than at typical, while the off switches leak less in the cold, probably comes from gate current of the two amplifiers' input pairs on vctrl.

From the pump bench (benches/pump.py, see its note), which runs this cell with the detector and the filter at 250 MHz, `signoff sim signoff/curlew.toml pump --corner CORNER --samples 0` on commit cd68d10 (schematics, ILFD core extracted):

| Figure | typ | slow | fast |
|---|---|---|---|
| zero-charge offset (ps) | -5.62 | -9.56 | -0.57 |
| reference spur (dBc) | -63.7 | -62.1 | -68.0 |
| first cycle after the release from standby, error (fC) | 0.20 | 0.19 | 0.16 |
| dump node against vctrl in standby (mV) | -2.0 | +2.2 | -2.7 |
| dump node's return before each edge, worst change from standby (mV) | 2.2 | 3.2 | 2.4 |
| source and sink node swing at the zero-charge offset (mV) | 89, 93 | 86, 71 | 86, 85 |

Over the ten mismatch samples at typ the zero runs from -27.1 to +7.1 ps and the spur stays at -61.7 dBc or better (pump bench note, Sources of the zero-charge offset).

## Runs

| Run | Corners | Length | Transistors | CPU a corner |
|---|---|---|---|---|
| pump_iv (benches/pump_iv.sp) | typ, slow, fast | DC sweep of 11 points, one operating point, two AC points | 276 | 2 to 3 s (wall time of the signoff run) |
| pump_enable (benches/pump_enable.sp) | typ, slow, fast | 400 ns, 20 ps step, 0.1 ns maximum | 264 | 9 to 10 s (same) |
| pump (benches/pump.py) | typ, slow, fast, 10 samples at typ | see the pump bench's note | 204 in its pump deck | 116 to 146 s |
| pump_trim (benches/pump_trim.py) | typ, slow, fast | eight DC sweeps of 11 points | 170 | 2.7 to 4.8 s (ngspice's CPU) |
| pump_sources (benches/pump_sources.py), by hand | typ | 146 runs of 26 ns, two decks side by side | 204 a deck | 1229 s for every device, 354 s for the pump's alone |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Mismatch near 1% in the first cut, with 180 to 200 mV across the switches | The switches were too small, and the replica switches were narrower devices rather than fewer fingers, so their drops differed by 30 mV | switches built of equal units (four in the main path, one in the replica) and made wider |
| Icp 209 uA at code 100 | M3 runs at a lower drain voltage than the sink fingers | unit finger narrowed from 1.025 um to 1.005 um |
| Dump node 145 mV low and not recovering under a 0.3 ns pulse imbalance | the dump buffer's 10 uA tails could not return the average steering imbalance | buffer tails raised to 40 uA |
| Charge shared from the steering nodes into vctrl each cycle, a static offset of 52 to 117 ps in the loop (Design review, findings 17 and 18) | the detector let both switches of a pair go partly off at each change-over, so the steering nodes floated (293 mV on the source node and 320 mV on the sink node, against 95 and 90 mV now, in the pump bench at typ on the first cut's cells; see the pfd note) and gave their charge to vctrl at the next edge; the dump buffer (2 pF, 40 uA tails) took about 2 ns to settle (Design review, finding 18) | detector drivers that make before they break (pfd note); dump buffer with 80 uA tails, 1 pF and longer input pairs, back within 3.3 mV of its standby offset 0.1 ns before each edge (pump bench's dump_return_mv) |
| Zero-charge offset of the pump bench spread from -31.5 to +10.0 ps over the 10 mismatch samples at typ (CI run of commit d678f37), sample 1 beyond the 25 ps aimed at | the matching loop sets the up current from the replica's sink, so the sink's legs against their quarter-size replica (M18 to M21, 1.005u/1u fingers) set the up/down ratio; with the pulses' overlap that gave 7.4 of the 10.0 ps threshold spread (pump bench note, Sources of the zero-charge offset) | sink, replica sink and M3 fingers drawn 2u/2u: 4.6 ps from the pump, 7.8 ps in all by the same estimate (the pump bench note gives the samples' spread on this change) |
| Dump node -13.3 mV off vctrl at slow at vmid + 0.25 V | each follower half's diode-connected output device runs with Vds = Vgs, near its saturation edge, so its conductance turns the drains' difference into an offset of about 3% of vctrl's distance from the mirror diode's voltage (Dump buffer offset) | none: four resizes moved the worst corner by 0.2 mV at best; the offset costs at most 6.2 ps of static phase error at the top of the range and about 1 dB of spur |
