# cp

The pump is current-steering. The up source and the down sink flow all the time, and four switches steer each of them either to vctrl or to a dump node. A unity-gain buffer holds the dump node at vctrl, so a source sees the same drain voltage whichever way it is steered. A replica branch, a quarter-size copy of the source, its switch, the down switch and the sink, runs in series with its switches always on. An amplifier compares the replica's middle node with vctrl and drives the gate of both sources (vpup), so the up current equals the down current at whatever voltage vctrl has. The down current is a trimmed mirror of the 50 uA V/R current from bias_cgm, so Icp follows 0.5 vdd / R, and Icp x R against the loop filter's rppd resistor follows the supply.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high enables; low pulls the mirror gate to vss and vpup to vdd and turns both amplifiers off, which tri-states vctrl |
| up, upb | in | up high steers the source to vctrl; upb is its complement |
| dn, dnb | in | dn high steers the sink to vctrl; dnb is its complement |
| vctrl | inout | pump output |
| ivr | in | 50 uA V/R current, sourced into the diode M3 |
| nbias, pbias | in | constant-gm biases for the two amplifiers |
| trim2, trim1, trim0 | in | Icp trim code |

## Trim

The sink is built of 1.005u/1u fingers of 6.4 uA each, with M3 as eight 1u/1u fingers. Half of the nominal current is always on, and each trim bit adds fingers by switching their gates between the mirror gate and vss, so the trim costs no headroom. The step is 1/8 of the nominal current a code.

| Code (trim2 trim1 trim0) | Fingers | Icp at typical |
|---|---|---|
| 000 | 16 | 103.6 uA (measured) |
| 100 (nominal) | 32 | 204.9 uA (measured) |
| 111 | 44 | 279.8 uA (measured) |

The code-000 and code-111 values come from one typical run of the pump_iv deck with the trim pins changed, made outside the project's benches.

## Design

| Part | Devices | Sizing |
|---|---|---|
| Sink | M18, M20, M22, M24 | 16, 16, 8 and 4 fingers; unit width set for 205 uA at code 100 |
| Replica sink | M19, M21, M23, M25 | 4, 4, 2 and 1 fingers, one quarter |
| Source | M26 | 12 fingers of 10u/1u, wide so that the source and its switch fit in 0.24 V at the slow corner with vctrl at vmid + 0.25 V |
| Replica source | M27 | 3 fingers, one quarter |
| Switches | M28 to M33 | PMOS 6u/0.13u and NMOS 3u/0.13u units, four each in the main switches and one in the replica, so the replica's drops match |
| Matching amplifier | M34 to M45, C1 | rail-to-rail: NMOS and PMOS pairs with their outputs summed, 10 uA tails from nbias and pbias; C1 (about 0.5 pF) is Miller compensation across the replica source |
| Dump buffer | M46 to M57, C2 | the same amplifier as a follower, four times as strong (40 uA tails); C2 (about 2 pF) holds the dump node through a pulse |
| Wire loads | C3 to C7 | 5 fF on each logic input, 20 fF on vctrl |

Both amplifiers must work with vctrl from 0.32 V (slow, vmid - 0.25 V) to 0.88 V (fast, vmid + 0.25 V). An NMOS pair alone starves at the low end and a PMOS pair at the high end, so each amplifier has both.

## Results

From benches/pump_iv.sp on the schematic. Each of two bias_cgm and cp pairs drives a vctrl held by a bench source through 10 Ohm, one with up high and dn low, one with dn high and up low, at code 100. vctrl is swept over vmid +- 0.25 V in 50 mV steps. Mismatch is 200 |Iup - Idn| / (Iup + Idn), its worst over the sweep.

| Figure | typ | slow | fast |
|---|---|---|---|
| Icp at vmid (uA) | 204.9 | 170.6 | 247.8 |
| Up / down at vmid (uA) | 205.0 / 204.8 | 170.6 / 170.5 | 248.0 / 247.6 |
| Worst up/down mismatch over vmid +- 0.25 V (%) | 0.35 | 0.33 | 0.45 |
| Loop filter R (kOhm) | 9.99 | 11.21 | 8.92 |
| Icp x R (V) | 2.05 | 1.91 | 2.21 |

Icp itself moves by about 7% over the sweep at the fast corner (232 uA at vmid - 0.25 V, 252 uA at vmid + 0.25 V), but up and down move together.

From benches/pump_enable.sp, with en rising at 20 ns through 100 Ohm and the bias already running:

| Figure | typ | slow | fast |
|---|---|---|---|
| Settling of both currents to 2% from en (ns) | 78.6 | 87.5 | 66.3 |
| vctrl leakage disabled, up and dn low (nA) | 0.10 | 0.69 | 0.03 |
| vctrl leakage disabled, one switch left on (nA) | 21.4 | 292.5 | 3.6 |

In standby the detector holds up and dn low, so the first leakage row is the one that sets the droop on C1.

Supply power with the pump idle at vmid, from a separate operating-point run outside the benches: 0.407 mW at typical, 0.343 mW at slow, 0.499 mW at fast. The V/R current itself is counted in bias_cgm.

The pump_iv sweep was also run once at four crossings of the specification's ranges, with the configuration kept outside the project. The worst mismatch was 0.99% (ff, 1.14 V, 125 C, passives bcs). The other three were under 0.5%.

## Transient checks

Two short transients were run on the schematic outside the project's benches, with the loop filter on vctrl. With up pulses of 0.8 ns and dn pulses of 0.5 ns at 250 MHz (120 ns, 5 ps steps), vpup rippled by 8 to 10 mV and stayed steady at every corner. With vpup released from 0.55 V and no pulses (300 ns), vpup settled with a damped overshoot at typical, slow and fast (this run was made before the dump buffer was strengthened, which does not enter that loop).

In the pulse run the dump node dips 77 to 104 mV below vctrl for each 0.3 ns of unmatched pulse and comes back before the next cycle. With the first buffer (10 uA tails) it dipped 145 mV and never came back, because the average imbalance of 15 uA was more than that buffer could return, so the tails were raised to 40 uA. In lock the pulses nearly match and the dump node stays at vctrl. During acquisition the dip shares some charge from the source and sink drains, which the detector-and-pump bench and the model comparison will see.

## Runs

| Run | Corners | Length | Transistors | CPU a corner |
|---|---|---|---|---|
| pump_iv (benches/pump_iv.sp) | typ, slow, fast, four crossings | DC sweep of 11 points, one operating point, two AC points | 188 | 3 to 5 s |
| pump_enable (benches/pump_enable.sp) | typ, slow, fast | 400 ns, 20 ps step, 0.1 ns maximum | 264 | 17 to 24 s |
| pulse transient (outside the benches) | typ, slow, fast | 120 ns, 5 ps steps | 94 | 39 s at typical |
| vpup release (outside the benches) | typ, slow, fast | 300 ns, 20 ps maximum step | 94 | 23 s at typical |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Mismatch near 1% in the first cut, with 180 to 200 mV across the switches | The switches were too small, and the replica switches were narrower devices rather than fewer fingers, so their drops differed by 30 mV | switches built of equal units (four in the main path, one in the replica) and made wider |
| Icp 209 uA at code 100 | M3 runs at a lower drain voltage than the sink fingers | unit finger narrowed from 1.025 um to 1.005 um |
| Dump node 145 mV low and not recovering under a 0.3 ns pulse imbalance | the dump buffer's 10 uA tails could not return the average steering imbalance | buffer tails raised to 40 uA |
