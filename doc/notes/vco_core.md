# vco_core

The VCO is an NMOS cross-coupled LC oscillator with an amplitude control and a resistive centre-tap feed. The coil stays outside the cell (`xcoil_vco vco_p vco_n vco_ct coil_vco` in curlew_clock, 0.66 nH, Q = 10 at 8 GHz; its file gives the reason for its value); its centre tap is fed from vdd through R42 in this cell, about 39 Ohm at fast, so the tank's common mode sits below vdd by the tail current times that resistance. A 90:1 NMOS mirror of the 50 uA V/R current sets the largest tail current, and a peak detector with an error pair pulls the tail's gate down so that the tank's peak stays within about 0.2 V above vdd. A fixed MIM capacitor across the tank places the bands, a 4-bit binary bank of switched MIM capacitors steps them, and three AC-coupled MOS varactor slices with staggered gate bias tune within a band. Band code 0 has every switch on and is the lowest band; the frequency rises with the code, and with vctrl.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high runs the oscillator; low pulls the mirror gate to vss, cuts the varactor bias ladder and parks the amplitude control (Standby) |
| vctrl | in | tuning voltage, on the varactors' sources and drains; 0.3 to 0.9 V |
| band3, band2, band1, band0 | in | bank code, CMOS levels; a one turns that bit's capacitors off |
| outp, outn | inout | tank nodes, to the coil ends |
| ivr | inout | 50 uA V/R current, sourced into the diode M4 |
| ct | inout | the coil's centre tap; fed from vdd through R42 and decoupled by C62 |

## Why the swing is held

The tank nodes sit at their common mode with the swing on top. Every device whose gate or drain is on the tank (the cross pair, the detector, the divider's injection gates) sees the common mode plus the swing against its bulk at vss. The kit's model cards give the 1.2 V devices 1.6 V between any two terminals (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX in sg13g2_moslv_parm.lib), so at fast (1.26 V), with the centre tap on vdd, the swing must stay under 0.34 V a side, with margin for the start-up. The first cut, a plain current-limited tail, gave 0.44 to 0.47 V a side at fast with bias_cgm's 59 uA (tank at 1.71 to 1.74 V), and only 0.15 V in band 0 at slow, where the start-up margin is smallest (0.09 V and still growing after 6 ns from a smaller kick); no fixed tail current meets both, since bias_cgm's current moves by 1.44 times between slow and fast and the tank resistance by another 1.2 times. 
The control therefore sizes the tail for band 0 at slow and takes current away wherever the swing is larger:

- M50 and M51, source followers with their gates on the two tank nodes, charge pk to the upper tank node less one gate-source voltage. M52, the same device with its gate on rg, which is vdd while enabled, gives ref: the detector's output for a tank peak at vdd. Both carry one diode unit of the V/R current (M53, M54).
- R40 drops pk by 2.2 kOhm times the V/R current, about 0.11 V at typ: pkl equals ref when the tank's peak is about 0.11 V plus the detector's own offset above vdd. M52's gate is on vdd, not on the tank's common mode, so the control holds the tank's peak, which is what the device limit bears on; the feed's drop (below) adds to the held swing. Since the set point is a V/R current times an rppd resistor, it follows only the supply and the resistor matching.
- The error pair M55, M56 compares pkl with ref and steals up to one diode unit from the tail's gate through R41 (4.1 kOhm). Short tail units (1u/0.25u) keep the gate quick: the control settles in about 3 ns from the operating point.
- C61 (0.94 pF on the diode's gate) ramps the tail over some 10 ns after en, so a start from rest grows the swing slowly enough for the control to catch it.

## Why the centre tap is fed through a resistor

A start with the tail already at its full, unregulated current (from an operating point, as the span runs of the vcodiv bench and the loop bench start, or after any disturbance that stops the oscillation while the tail is on) grows the swing in under a nanosecond, before the control acts. With the centre tap on vdd the vcodiv bench read 1.689 V gate to bulk on M1 at fast (span run high_b9), against 1.6 V; no amplitude loop on this die is fast enough to catch a growth that quick.

R42 (rppd, 10 um by 1.3 um: about 43 Ohm at typ, 39 Ohm at fast and 45 Ohm at slow, scaled from the 10 by 1 um resistor's 33, 30 and 35 Ohm in the kit's model card) carries the whole tail current, so the common mode falls exactly as the tail current rises: at the fast corner's full 5.3 mA it is some 0.2 V below vdd, at the held current about 0.12 to 0.13 V at typ and slow (the tank's mid-swing in the vcodiv bench's settled runs of commit 5452054). The full-current swing, which at fast is limited by the pair's headroom rather than by the tail, does not grow to match, so the start-up peak falls with the common mode. C62 (0.94 pF) takes the tail's second-harmonic current off the feed.

Since M52 still refers to vdd, the feed's drop at the held current adds to the held swing. R40 was cut from 3.1 to 2.2 kOhm to take most of that back at fast; at slow, where the V/R current and so the cut of the set point is smaller, the held swing ends slightly above the previous design's, which keeps the output buffer's figure in the output range. The tried variants are in the table of failures.

The row `stress` reads every band that the search, a calibration failure or a band step can run, from a full-tail start, and the search runs bands it never keeps. With R42 at 10u x 1u the vcodiv bench's full-tail start at vmid plus 0.25 V peaked at 1.622 V on band 15 at fast (the cross pair's gate to bulk, 1.85 ns after the kick, scratch run of the bench's start), the review's finding 33. R42 is now 10u x 1.3u: the full tail drops some 50 mV more across it, and the same start peaks at 1.594 V. The longer feed gains little more, since the swing at the full tail then grows and the varactor slice biased at vdd sets the figure (M30, gate to bulk): 1.594 V at 1.4u and 1.595 V at 1.5u. A faster control cuts the peak further but lowers the held swing, which the divider's margin and the output swing need; the attempts are in the table of failures.

## Design

| Part | Devices | Sizing |
|---|---|---|
| Cross pair | M1, M2 | 64u/0.13u each (64 fingers). 12u and 32u would not start band 0 at the slow corner; 48u started it with 0.16 V a side, 64u gives 0.19 V |
| Tail | M3, M4 | 90 units of 1u/0.25u against one, nominally 3.7 to 5.3 mA (slow to fast) before the control. In band 0 at slow they give about the first loop's swing (0.15 V a side from 62 units of 4u/1u), the short units losing current at the tail's low drain voltage; 70 units of 0.5u/0.13u let band 0 die at slow. 4u/1u units would put some 3.5 pF on the tail's gate, a 14 ns pole with R41 (estimate) |
| Amplitude control | M50 to M57, R40, R41, C60 | detectors 2u/0.13u, error pair 4u/0.13u, bleeds and pair tail one diode unit; C60 54 fF holds the peak; R40 rppd 0.5u x 4u (2.2 kOhm) |
| Centre-tap feed | R42, C62 | rppd 10u x 1.3u from vdd to ct, about 39 Ohm at fast, 10 um wide for the 5.3 mA it carries at fast; 1.3 um long so that a full-tail start stays under 1.6 V on every band at fast; C62 25 um square MIM, 0.94 pF from ct to vss |
| Soft start | C61 | 25 um square MIM, 0.94 pF on ivr |
| Enable | M5 to M7 | inverter and a pull-down on the mirror gate |
| Standby | M58 to M62 | M58, M59: a minimum inverter on enb that drives M52's gate (rg); M60 (NMOS 0.5u/0.13u on enb) parks ref at vss; M61, M62 (PMOS 0.5u/0.13u on en) park pk and the tail at vdd. Each is off while enabled and adds its junction, under 1 fF, to its node |
| Fixed tank capacitance | C1 | MIM 13.26 um square across the tank, 266 fF differential (532 fF a side) |
| Bank | C10 to C17, M10 to M13 | bit k has 2^k units a side of a 5.08 um square MIM (39.5 fF) and 2^k switches of 40u/0.13u between the two sides |
| Bank bias | R10 to R17, M20 to M27 | rppd 0.5u x 60u (31 kOhm) from each switch node to its band pin: an off switch sits at vdd, an on switch at vss; an inverter drives each switch gate |
| Varactor | M30 to M35, C40 to C45 | three slices a side of `sg13_lv_nmos` with `rfmode=1`, l=0.2u, w = 24u, 18u and 14u, each gate coupled to the tank by a 9 um square MIM (123 fF); sources and drains on vctrl |
| Varactor bias | R20 to R25, R30 to R32, M40 | gates fed through 31 kOhm from vdd, 0.87 vdd and 0.68 vdd, from an rppd ladder of 30 uA cut by en |
| Wire loads | C30 to C37, C50, C51 | cap_cpara, 15 fF on each tank node and 3 fF a unit on each bank node |

The coupled gates (varactor slices, off bank switches, the buffer's inputs) carry the held swing on their bias; at fast the varactor gate biased at vdd peaks at 1.26 V plus the coupled swing, under the tank node itself, so their bias stays where the tuning curve needs it. With the swing held, the highest voltage in the cell at fast is the tank's peak, on the detectors' and the cross pair's gate-to-bulk and the pair's drain-to-bulk; at typ and slow, with the tank's common mode below vdd, it is the varactor slice biased at vdd.

The symbol's `rfmode` is not in the kit symbol's format, so each varactor instance carries its own `format` string with `rfmode=@rfmode`; the netlist shows `rfmode=1` on M30 to M35. With `rfmode=1` the kit's model is the NQS PSP card, whose Q is low: about 11 at 8 GHz for l=0.2u, and 5 to 7 for l=0.3u (AC runs of one device at typical), which is why the slices are short. The slices' sources and drains sit on vctrl, so a rising vctrl lowers their gate-to-channel voltage and their capacitance, and Kvco is positive as the pump expects.

## Standby

With en low the tank idles at vdd (the coil's centre tap stays fed through R42) and ivr sits some 35 to 48 mV above vss, where M5 sinks bias_cgm's current. Every node of the amplitude control must then sit where no device conducts:

| Node | Standby level | Held by | Why that rail |
|---|---|---|---|
| rg | vss | M59 | cuts M52, so ref can go low |
| ref | vss | M60 | cuts M56, the error pair's reference side |
| pk, pkl | vdd | M61, and R40 for pkl | the detectors' gates are on the idle tank at vdd, so only vdd leaves them off |
| tail | vdd | M62 | the pair's gates are at vdd, so only vdd leaves the pair off |
| cs, tg | ivr | M55 (gate pkl at vdd) and R41 | no current flows once M56 is off, so both follow ivr; M3 stays off |

M52's gate was on vdd. With M53, M54 and M57 off in standby, ref and pk then rose to within a threshold of vdd, and the error pair ran some 40 uA (slow_cold) from vdd through M56 and M55 into tg and on through R41 to ivr. tg sat at 228 to 316 mV, partly on the 90-unit tail, and six nodes were held by leakage alone. No choice of rails without a change to M52 stops that path: M56's and M55's gates come from followers whose gates sit at vdd, so one of them conducts whatever cs and tg are parked at. M52's gate therefore comes from a minimum inverter on enb: vdd while enabled, as before, since the gate draws no current, and vss in standby.

The standby operating point bench (`make standby-op CORNER=...`, the standby exit note) on band 15; each node read the same on bands 10, 6 and 0. Before is commit e052867, after is commit a645281 (both schematic netlists):

| Node (mV) | slow_cold before | slow_cold after | typ before | typ after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| tg | 228 (124 with the shunts) | 35 | 310 (283) | 37 | 316 | 48 |
| tail | 755 (827) | 1140 | 731 (755) | 1200 | 666 | 1115 |
| pk | 914 (738) | 1140 | 968 (916) | 1200 | 869 | 1140 |
| pkl | 914 (738) | 1140 | 968 (916) | 1200 | 868 | 1140 |
| ref | 905 (747) | 0 | 950 (922) | 0 | 862 | 0 |
| cs | 285 (187) | 35 | 378 (361) | 37 | 398 | 48 |
| ivr | 66 | 35 | 80 | 37 | 104 | 48 |
| curlew_analog's standby supply (uA) | 579 | 542 | 823 | 702 | 1568 | 901 |

The figure in brackets is the same node with 1 GOhm from every node to ground, where it moved by more than 50 mV; after the change no node moves. At fast_hot the tail sits 25 mV under vdd: M62 feeds the 90 tail units' off current, some microamps there, with the pair still off. The supply falls most at fast_hot, by 667 uA, where tg's 316 mV had the low-threshold tail conducting through the pair.

The tail and pk now start from vdd, ref from vss and tg from ivr when en rises, where they started from about 0.7 to 0.97 V and tg from 0.31 V before, so the tail comes up only with the soft start and the tank starts some 19 ns after enable at typ (Results). The standby exit bench, which starts the VCO from standby, was not run on this change.

## Schematic

outp and outn run as two rails across the sheet, outp on top. Between them each part of the tank is a column: the fixed capacitor C1, the four bank bits and the three varactor slices. A bank bit reads from top to bottom as its outp capacitor, the switch and its outn capacitor, with the wire estimates, the bias resistors to the band pin and the bit inverter to its right; the inverter's output reaches the switch gate by the label bandb0 to bandb3. A slice has its p side on top and its n side below, the gate bias resistors on its left and the varactors' sources and drains joined into one vctrl loop on its right. The cross pair hangs from the rails' left ends, with the tail below it and the bias, enable and soft start to its left; the centre-tap feed sits above. The peak detectors hang from the rails' right ends, and the amplitude control runs from them leftwards to tg, which the label carries back to the tail gate. The ladder for the slice bias stands below the slices. Labels are left for the ports' nets where they reach gates far away (en, enb, ivr, tg, vctrl, vb1, vb2), for bulks that are not sources, and on the internal nets so that they keep their names. The kit's rppd symbol prints its resistance as an unevaluated expression, a line as wide as a third of the sheet, so each resistor hides that one text (`text_size_3=0`, a display setting that the netlist does not carry), and the reason beside it gives the resistance.

The sheet of commit 1aea93f netlists to the same circuit as the sheet of commit 46cb327, checked as for the ILFD core (ILFD core and buffer, Schematic).

| Check | Sheet of 46cb327 | Sheet of 1aea93f |
|---|---|---|
| Subcircuit line | `vco_core vdd vss en vctrl band3 band2 band1 band0 outp outn ivr ct` | the same |
| Device lines, sorted | 87 (31 NMOS, 8 PMOS, 18 MIM capacitors, 20 rppd, 10 wire estimates) | 87, the same text, so names, nets, models, sizes, multipliers and rfmode match |
| netgen devices | 77 | 77 |
| netgen nets | 41 | 41 |
| netgen result | "Netlists match uniquely", "Final result: Circuits match uniquely." | |

netgen expands the multipliers and merges parallel devices (NMOS 131 to 31, MIM 40 to 18) and drops the cparasitic wire estimates, since no subcircuit defines them; the sorted device lines compare them. The netlist is the same text as before, device order included.

## Results

Every figure in this note, those of the standby state above included, comes from the schematics, with the ILFD core's estimated wire loads on the clock path behind the VCO, in the runs named. None has been rerun on the extracted core. The divider's margin and stress on the extracted core, at slow, are in VCO-and-divider bench (On the extracted core).

From the vco bench (benches/vco.sp with its post script benches/vco_post.py) run as `signoff sim benches/vco.toml vco --corner CORNER --out build/runs/vco.CORNER.c2` on the working tree of branch stress, schematic netlists. The bench runs the whole clock path as curlew_clock has it: bias_cgm for the V/R currents, vco_core, the coil, cml_buf into 150 fF a side, ilfd_core with its coil and the logic's reset divider code for each band, ilfd_buf and div16 driving 5 fF. Each point starts from its own operating point, rings the tank with the loop bench's 40 mV kick, presets the tail gate near its regulated value, and measures 40 cycles after 2.5 ns. Kvco is the slope between vmid - 0.1 V and vmid + 0.1 V in band 8. The figure in brackets is the previous design's, with the centre tap on vdd and R40 at 3.1 kOhm (the same bench at commit 51abf21).

| Figure | typ | slow | fast | Target |
|---|---|---|---|---|
| f_low_ghz (band 0 at 0.3 V) | 7.086 (7.090) | 6.843 (6.849) | 7.344 (7.347) | at most 7.68 |
| f_high_ghz (band 15 at 0.9 V) | 8.363 (8.380) | 8.138 (8.157) | 8.588 (8.602) | at least 8.0 |
| overlap_min_pct (bands 7 and 8) | 77.3 (83.4) | 51.7 (59.3) | 100.8 (103.0) | at least 30 |
| band step, mean (MHz) | 75.1 (75.5) | 77.5 (77.9) | 72.0 (72.5) | |
| varactor span, mean over bands (MHz) | 147 (153) | 129 (136) | 160 (164) | |
| kvco_mid_mhz_per_v | 313.6 (325.0) | 293.7 (306.1) | 320.0 (322.8) | 250 to 370 |
| swing a side, largest (V) | 0.277 (0.256) | 0.260 (0.253) | 0.290 (0.265) | at most 0.45 |
| swing a side, smallest (V) | 0.231 (0.201) | 0.157 (0.145) | 0.265 (0.228) | |
| cml_buf worst cycle, all points (V ppd) | 0.758 (0.743) | 0.434 (0.479) | 0.917 (0.859) | |
| cml_buf worst cycle, points within 7.68 to 8.0 GHz (V ppd) | 0.828 (0.793) | 0.626 (0.619) | 0.941 (0.876) | output_swing (loop bench): at least 0.6 |
| highest device voltage, sweep (V) | 1.395 (1.456) | 1.323 (1.393) | 1.467 (1.526) | 1.6 |
| highest device voltage, start from rest (V) | 1.455 (1.447) | 1.318 (1.373) | 1.551 (1.550) | 1.6 |

The held swing is larger than before, by 0.02 to 0.03 V at typ and fast and some 0.01 V at slow, since the feed's drop at the held current adds to it; the larger swing flattens the varactors' tuning a little, which costs 4 to 7 MHz of mean span, 3 to 12 MHz/V of Kvco and some 6 points of overlap. The smallest swing at slow, band 0 at 0.3 V, rose from 0.145 to 0.157 V a side, but the buffer's worst cycle there fell from 0.479 to 0.434 V ppd: with the common mode 0.09 V lower the unregulated band 0 tank runs the pair deeper into triode, and its waveform carries less fundamental for the same peak to peak. That point lies at 6.84 GHz, outside the output range; within 7.68 to 8.0 GHz the buffer's worst cycle at slow is 0.626 V ppd (band 12 at 0.3 V), against 0.619 before.

### With the longer feed

R42 went from 10u x 1u to 10u x 1.3u after the tables of this section were made; they are the 10u x 1u design's. The vco bench on the longer feed (`signoff sim signoff/curlew.toml vco --corner CORNER --samples 0 --out build/runs/vco.CORNER.clamp`, commit fd23404, schematic netlists) read:

| Figure | typ | slow | fast | Target |
|---|---|---|---|---|
| f_low_ghz (band 0 at 0.3 V) | 7.090 (7.086) | 6.846 (6.843) | not run | at most 7.68 |
| f_high_ghz (band 15 at 0.9 V) | 8.364 (8.363) | 8.139 (8.138) | not run | at least 8.0 |
| overlap_min_pct (bands 7 and 8) | 75.1 (77.3) | 49.5 (51.7) | not run | at least 30 |
| kvco_mid_mhz_per_v | 308.9 (313.6) | 289.3 (293.7) | not run | 250 to 370 |
| varactor span, mean over bands (MHz) | 144 (147) | 127 (129) | not run | |
| swing a side, largest and smallest (V) | 0.294, 0.244 (0.277, 0.231) | 0.266, 0.160 (0.260, 0.157) | not run | |
| cml_buf worst cycle, points within 7.68 to 8.0 GHz (V ppd) | 0.842 (0.828) | 0.621 (0.626) | not run | output_swing (loop bench): at least 0.6 |
| highest device voltage, sweep (V) | 1.403 (1.395) | 1.326 (1.323) | not run | 1.6 |
| highest device voltage, start from rest (V) | 1.449 (1.455) | 1.317 (1.318) | not run | 1.6 |
| ngspice CPU | 913 s | about 900 s | | |

The figure in brackets is the 10u x 1u design's, from the table above. Every band moved up, by 0.015 to 0.062% at typ and 0.007 to 0.051% at slow: the held swing grows with the feed's drop, since M52 refers to vdd. The tuning rows hold at both corners; the fast corner of the vco bench was not run on the longer feed. The two runs ran side by side on this machine (179 s for the agreement bench's 24 ns release run at typ).

### With the standby devices

`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/curlew.toml vco --corner typ --samples 0 --out build/runs/vco_typ` on commit a645281 with rg added to the bench's node lists (the next commit), schematic netlists. The figure in brackets is the longer feed's run at fd23404, from the table above.

| Figure | typ | Target |
|---|---|---|
| f_low_ghz (band 0 at 0.3 V) | 7.090 (7.090) | at most 7.68 |
| f_high_ghz (band 15 at 0.9 V) | 8.364 (8.364) | at least 8.0 |
| overlap_min_pct (bands 7 and 8) | 75.1 (75.1) | at least 30 |
| kvco_mid_mhz_per_v | 308.8 (308.9) | 250 to 370 |
| varactor span, mean over bands (MHz) | 144 (144) | |
| band step, mean (MHz) | 75.1 | |
| swing a side, largest and smallest (V) | 0.294, 0.244 (0.294, 0.244) | |
| cml_buf worst cycle, all points and within 7.68 to 8.0 GHz (V ppd) | 0.764, 0.842 (0.842 within the range) | output_swing (loop bench): at least 0.6 |
| highest device voltage, sweep (V) | 1.403, M31 gate to bulk (1.403) | 1.6 |
| highest device voltage, start from rest (V) | 1.385, M51 gate to bulk, with no start by 22 ns; 1.459, M30 gate to bulk, with the 45 ns start-up of fa67c5e (1.449) | 1.6 |
| tank in the start-up run (V) | 0.004 a side at 21 ns, not started; with 45 ns (fa67c5e) a peak of 1.444 | |
| ngspice time, this machine | 465 s elapsed, one thread; 570 s with the 45 ns start-up (fa67c5e) | |

The sweep is unchanged to the digits printed: each point starts from an enabled operating point, where every standby device is off. The start-up run, which enables the cell at 3 ns from its standby state, did not start the tank by its end at 22 ns (4 mV a side at 21 ns), so the bench's 1.385 V from rest was no start-up reading; the run does not feed the bench's rows, which passed.

The tail now starts from off and comes up with the soft start: tg follows ivr on C61 (0.23 V at 4 ns, 0.44 V at 12 ns, 0.61 V at 21 ns, against some 0.59 V held). Before, the error pair's standby current held tg at 310 mV at typ, a head start on the ramp. pk starting at vdd is not the cause: a scratch variant with M61 as a 1 uA bleed from pk to vss (pk at 0.60 V in standby at slow_cold) gave the same tg to within 5 mV and no start by 22 ns either (the vco bench at typ on that scratch schematic, the same sweep figures, 415 s elapsed); it was not kept.

The bench's own deck with its sweep skipped and the start-up run 45 ns long (scratch copy of the deck at commit 6a23e72, typ, 80 s of CPU here) started the tank 19 ns after enable: 0.087 V a side at 22 ns, a first peak of the tank at 1.444 V at 23.5 ns, 0.297 V a side from 30 ns on. The start from standby thus takes some 19 ns at typ, against the 12 ns the previous design's start-up took at fast; slow, where ivr's ramp is slower, was not run. The bench's start-up run is now 45 ns long. The whole bench at typ on commit fa67c5e (same command, schematic netlists) gave the sweep figures of the table above to the digits printed, and from rest 1.459 V (M30 gate to bulk) with a tank peak of 1.444 V. ngspice took 570 s elapsed here against 465 s with the 22 ns start-up, one thread, with other simulations on the machine; this machine runs the agreement bench's 24 ns release run at typ in 179 s, the reference machine in 53 s, so about 170 s there.

### Band frequencies (GHz)

| Band | typ 0.3 V | typ 0.9 V | slow 0.3 V | slow 0.9 V | fast 0.3 V | fast 0.9 V |
|---|---|---|---|---|---|---|
| 0 | 7.086 | 7.205 | 6.843 | 6.946 | 7.344 | 7.476 |
| 1 | 7.145 | 7.267 | 6.903 | 7.009 | 7.400 | 7.535 |
| 2 | 7.207 | 7.332 | 6.967 | 7.076 | 7.461 | 7.599 |
| 3 | 7.268 | 7.396 | 7.029 | 7.142 | 7.520 | 7.661 |
| 4 | 7.337 | 7.468 | 7.100 | 7.215 | 7.586 | 7.731 |
| 5 | 7.401 | 7.536 | 7.167 | 7.284 | 7.648 | 7.796 |
| 6 | 7.470 | 7.609 | 7.237 | 7.359 | 7.714 | 7.867 |
| 7 | 7.538 | 7.680 | 7.308 | 7.432 | 7.780 | 7.935 |
| 8 | 7.617 | 7.764 | 7.389 | 7.518 | 7.856 | 8.016 |
| 9 | 7.689 | 7.840 | 7.464 | 7.596 | 7.925 | 8.089 |
| 10 | 7.766 | 7.921 | 7.543 | 7.680 | 7.998 | 8.167 |
| 11 | 7.842 | 8.002 | 7.622 | 7.764 | 8.071 | 8.244 |
| 12 | 7.928 | 8.093 | 7.711 | 7.857 | 8.153 | 8.331 |
| 13 | 8.009 | 8.179 | 7.795 | 7.946 | 8.229 | 8.413 |
| 14 | 8.096 | 8.271 | 7.886 | 8.042 | 8.312 | 8.501 |
| 15 | 8.182 | 8.363 | 7.977 | 8.138 | 8.393 | 8.588 |

doc/vco_tuning.png is drawn from `make vco-plot` on commit c39a2c6, the schematics with the ILFD core's extracted layout: f_low_ghz 7.089, 6.844 and 7.346, f_high_ghz 8.363, 8.138 and 8.586, overlap_min_pct 75.1, 49.7 and 98.8 at typ, slow and fast, the figures of the CI run of 8dec35b, in 345, 352 and 334 s of ngspice's elapsed time here (17 min 19 s of wall time for the three).

### Swing and buffer output by band

| Band | typ swing a side (V) | typ buffer (V ppd) | slow swing a side (V) | slow buffer (V ppd) | fast swing a side (V) | fast buffer (V ppd) |
|---|---|---|---|---|---|---|
| 0 | 0.231 to 0.239 | 0.758 to 0.788 | 0.157 to 0.170 | 0.434 to 0.479 | 0.265 to 0.270 | 0.917 to 0.944 |
| 1 | 0.234 to 0.241 | 0.766 to 0.795 | 0.164 to 0.176 | 0.451 to 0.498 | 0.267 to 0.271 | 0.920 to 0.950 |
| 2 | 0.236 to 0.244 | 0.774 to 0.803 | 0.168 to 0.183 | 0.469 to 0.516 | 0.268 to 0.272 | 0.932 to 0.949 |
| 3 | 0.239 to 0.247 | 0.780 to 0.810 | 0.174 to 0.188 | 0.488 to 0.531 | 0.269 to 0.273 | 0.937 to 0.952 |
| 4 | 0.242 to 0.250 | 0.790 to 0.823 | 0.181 to 0.195 | 0.508 to 0.549 | 0.271 to 0.275 | 0.938 to 0.957 |
| 5 | 0.244 to 0.252 | 0.796 to 0.829 | 0.186 to 0.200 | 0.523 to 0.564 | 0.272 to 0.276 | 0.941 to 0.960 |
| 6 | 0.247 to 0.254 | 0.807 to 0.835 | 0.191 to 0.205 | 0.539 to 0.579 | 0.273 to 0.277 | 0.941 to 0.963 |
| 7 | 0.249 to 0.256 | 0.813 to 0.841 | 0.196 to 0.211 | 0.553 to 0.595 | 0.274 to 0.278 | 0.945 to 0.965 |
| 8 | 0.252 to 0.260 | 0.823 to 0.851 | 0.203 to 0.217 | 0.572 to 0.611 | 0.276 to 0.280 | 0.953 to 0.969 |
| 9 | 0.254 to 0.262 | 0.828 to 0.858 | 0.208 to 0.222 | 0.587 to 0.623 | 0.277 to 0.281 | 0.955 to 0.970 |
| 10 | 0.256 to 0.264 | 0.833 to 0.861 | 0.213 to 0.227 | 0.600 to 0.636 | 0.278 to 0.283 | 0.956 to 0.970 |
| 11 | 0.259 to 0.267 | 0.840 to 0.866 | 0.218 to 0.232 | 0.612 to 0.647 | 0.279 to 0.284 | 0.955 to 0.972 |
| 12 | 0.262 to 0.270 | 0.848 to 0.873 | 0.224 to 0.239 | 0.626 to 0.663 | 0.281 to 0.285 | 0.959 to 0.973 |
| 13 | 0.264 to 0.272 | 0.850 to 0.874 | 0.229 to 0.245 | 0.637 to 0.673 | 0.282 to 0.287 | 0.960 to 0.973 |
| 14 | 0.266 to 0.274 | 0.855 to 0.879 | 0.234 to 0.252 | 0.650 to 0.685 | 0.283 to 0.288 | 0.961 to 0.973 |
| 15 | 0.268 to 0.277 | 0.859 to 0.880 | 0.240 to 0.260 | 0.661 to 0.695 | 0.284 to 0.290 | 0.961 to 0.971 |

Band 0 at slow, with every bank switch on and the tank's resistance at its lowest, is the one band the control does not reach: its swing (0.16 V a side) is the tail's own. The control holds every other point within 0.20 to 0.29 V a side.

### Band moves

Against the previous design's table (commit 51abf21 runs), the bands move by -0.20 to -0.04% at typ, -0.23 to -0.06% at slow and -0.17 to -0.04% at fast: the larger held swing and the lower common mode, which raises the cross pair's junction capacitance.

The previous design sat 0.36 to 1.02% (typ), 0.36 to 0.73% (slow) and 0.72 to 1.13% (fast) below the first loop's table, which came from the earlier bench with ideal 50 uA sources and 11 fF for the divider clock. Run through the same bench (a scratch configuration at 55ff011), the first loop's vco_core and cml_buf (commit 3f193a8) placed the bands within 1% of the amplitude-controlled design, and read their devices at 1.598 V (typ) and 1.743 V (fast, the cross pair's gate to bulk in band 15 at 0.9 V, swing 0.47 V a side), and the buffer's gates at 1.633 V at fast, the voltages of the review's finding 21.

## Device voltages

The vco bench's post script reads every MOS device of vco_core and cml_buf from the run's cell netlist, names each terminal as the waveform file names it (through curlew_clock's instances and the bench's own), and takes the largest gate-source, gate-drain, gate-bulk and drain-source voltage over each point's 40 measured cycles, and over the whole start-up run. Drain-bulk and source-bulk are read too. The vcodiv bench reads the same pairs for vco_core, cml_buf, ilfd_core and ilfd_buf over its span runs (started from an operating point, with the tail at full current), its start from rest and its divider trials; its stress_v is the row `stress`.

| Figure | typ | slow | fast |
|---|---|---|---|
| vco bench, sweep, vco_core | 1.395 (M31 gb, band 15, 0.9 V) | 1.323 (M31 gb, band 15, 0.9 V) | 1.467 (M50 gb, band 15, 0.9 V) |
| vco bench, sweep, cml_buf | 1.267 (M2 gb, band 15, 0.9 V) | 1.197 (M2 gb, band 15, 0.9 V) | 1.327 (M2 gb, band 15, 0.9 V) |
| vco bench, sweep, cross pair drain to bulk | 1.389 (M1 db, band 15, 0.9 V) | 1.305 (M1 db, band 15, 0.9 V) | 1.467 (M1 db, band 15, 0.9 V) |
| vco bench, start from rest | 1.455 (M51 gb) | 1.318 (M51 gb) | 1.551 (M50 gb) |
| vcodiv stress_v | 1.482 (M30 gb, span run high_b12) | 1.384 (M30 gb, span run high_b15) | 1.577 (M2 gb, span run high_b9) |
| vcodiv stress_v, previous design | not run here | 1.447 (M1 gb, span run high_b15) | 1.689 (M1 gb, span run high_b9) |
| vcodiv margin_pct | 8 (the top of the search) | 4.61 (band 13, low side) | 8 (the top of the search) |
| vcodiv margin_pct, previous design | not run here | 3.81 | 8 (the top of the search) |

The vcodiv figures are from `signoff sim benches/vcodiv.toml vcodiv --corner CORNER --out build/runs/vcodiv.CORNER.c2` on the working tree of branch stress, schematic netlists; the previous design's are the same bench on vco_core as at commit 051c570. In the new design the other cells read at most: cml_buf 1.393, 1.287 and 1.485 V (typ, slow, fast), ilfd_core 1.329, 1.238 and 1.366 V, ilfd_buf 1.314, 1.246 and 1.372 V.

At the held swing the tank node no longer sets the highest voltage at typ and slow: the varactor slice biased at vdd (M31, gate at vdd plus the coupled swing) does, at 1.40 and 1.32 V. At fast the detectors' gates and the cross pair's drains, on the tank's peak, are highest at 1.47 V, 59 mV lower than before, since the control now holds the peak itself. The worst reading at every corner is a start: from rest, the vco bench's start-up run peaks at 1.551 V at fast (the tank at 12 ns after en, as before); from an operating point with the full tail current, the vcodiv span run high_b9 peaks at 1.577 V at fast, 23 mV under the bound, where the previous design read 1.689 V. At slow the start-up run ends at 22 ns with the swing still growing (1.32 V), so the slow start-up is read only up to there; the slow sweep's 1.32 V leaves ample margin.

## The bench

benches/vco.sp writes one row a point into vco_table.txt in the run folder, and the terminal voltages of every vco_core and cml_buf device into one file a point; benches/vco_post.py, the bench's `post`, computes the rows (f_low_ghz, f_high_ghz, overlap_min_pct) and the other figures from them, and fails on a missing or garbled table, a table without its end mark, a band without both points, a band swinging under 0.1 V a side, a band that falls as vctrl rises, or a band not above the one below. Its known answers are in benches/tests/test_vco_post.py with the tables in tests/cases/vco_post/.

A band whose 0.3 V frequency lies above its 0.9 V one fails rather than being read with its columns swapped: the pump needs a positive gain, and a swapped table more likely means a wrong stimulus than a VCO tuned backwards.

| Run | Corner | Length | Transistors | CPU |
|---|---|---|---|---|
| vco bench, `signoff sim benches/vco.toml vco --corner typ` | typ | 34 transients of 7.9 to 9.3 ns, one of 22 ns | 164 | 232 s |
| same | slow | same | 164 | 244 s |
| same | fast | same | 164 | 274 s |

The 164 MOS devices are 34 in vco_core, 8 in cml_buf, 17 in ilfd_core, 13 in ilfd_buf, 64 in div16 and 28 in bias_cgm (as the cell netlists count them). The CPU times are those of the ngspice process, read from /proc while the machine ran some eight other simulations, so they are higher than an idle machine's: a lone 6.5 ns run of the same clock path took 0.58 s a nanosecond earlier in the day, against about 0.75 s here. They are over the bench's 3 minutes; see the open points. The runs at 55ff011 took 225, 237 and 256 s.

The operating point needs source stepping (the varactor gates' nodes defeat gmin stepping), so the deck turns gmin stepping off and resets the circuit between points: started from the state the previous point left, source stepping failed at band 6 (typ) and band 10 (slow).

## Runs

Besides the bench runs above, scratch copies of the clock path (short runs of one or two points, 6.5 ns, 10 to 20 s of CPU each, some 40 in all) sized the amplitude control, the tail and the buffer. The centre-tap feed and the new R40 were sized with whole bench runs only (the variants in the table of failures). The loop bench runs are in the table below; the typ corner of the loop was not run with either design.

| Run | Corner | Result | CPU |
|---|---|---|---|
| `signoff sim signoff/curlew.toml loop --corner slow`, working tree at 55ff011 | slow | band 15, preset 0.403 V, Kvco 302 MHz/V; wander 0.95 ps, frequency error 7.3 ppm, swing 0.626 V ppd, power 9.80 mW: lock, lock_8g0 and output_swing met | 1133 s (the main run, as the bench prints it) |
| `signoff sim signoff/curlew.toml loop --corner fast`, working tree at 55ff011 | fast | stopped: no operating point for the release run (cml_buf notes) | |
| `signoff sim signoff/curlew.toml loop --corner fast`, working tree at 51abf21 | fast | band 9, preset 0.637 V, Kvco 328 MHz/V; wander 2.82 ps, frequency error 34.7 ppm, swing 0.892 V ppd, power 14.93 mW: lock, lock_8g0 and output_swing met | 1192 s (main run) |
| `signoff sim signoff/curlew.toml loop --corner slow`, working tree at 51abf21 | slow | band 15, preset 0.403 V, Kvco 302 MHz/V; wander 0.95 ps, frequency error 7.3 ppm, swing 0.626 V ppd, power 9.80 mW: lock, lock_8g0 and output_swing met | 1063 s (main run) |
| `signoff sim signoff/curlew.toml loop --corner fast --out build/runs/loop.fast`, working tree of branch stress (centre-tap feed) | fast | band 9, preset 0.651 V, Kvco 326 MHz/V; wander 2.63 ps, frequency error 9.8 ppm, swing 0.968 V ppd, power 15.91 mW: lock, lock_8g0, power and output_swing met | 1318 s |
| `signoff sim signoff/curlew.toml loop --corner slow --out build/runs/loop.slow`, working tree of branch stress (centre-tap feed) | slow | band 15, preset 0.427 V, Kvco 327 MHz/V; wander 5.37 ps, frequency error 33.0 ppm, swing 0.685 V ppd, power 10.56 mW: lock, lock_8g0, power and output_swing met | 1072 s |

At slow the loop's wander rose from 0.95 to 5.37 ps and its frequency error from 7.3 to 33.0 ppm against the previous design's run, within the 10 ps and 100 ppm bounds; the cause was not looked into (the held swing, the buffer's larger output and the preset moved together).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| No oscillation at the slow corner, any band | 12u pair at 1.7 mA needed 0.9 V of gate-source at 125 C, leaving the tail in triode | pair widened to 32u, then 64u |
| No oscillation in band 0 at the slow corner | the full bank's switch resistance lowered the tank to 230 Ohm differential (an AC run at typical), for an estimated loop gain of about 1.4 | 64u pair, 40u switches a unit, bias resistors from 10 to 31 kOhm |
| Swing 0.49 V a side at fast, band 15 | Rp = Q w L grows with frequency; 0.85 nH was too much | coil 0.75 nH, then 0.66 nH, with the tail from 3.7 to 3.4 mA at fast |
| Varactor span of 50 to 90 MHz | first ladder biased two slices below threshold over the whole vctrl range | slices biased at vdd, 0.87 vdd and 0.68 vdd, and 20u per slice |
| Kvco 356 to 377 MHz/V | slices of 20u each with the restaggered bias | 24u, 18u and 14u slices |
| A stopped oscillator printed zeros | a failed measure left no vector, and the test on it silently failed | crossings preset to -1 and tested before use; no figure is printed unless every run oscillated |
| Tank at 1.71 to 1.74 V at fast, varactor gate at 1.62 V even at typ (design review, finding 21) | tank on vdd with a current-limited swing of 0.44 to 0.47 V a side at fast, where bias_cgm gives 59 uA | amplitude control; the tank now peaks at 1.53 V at fast |
| Band 0 dead at slow with bias_cgm | 62 units gave 0.09 V a side, still growing after 6 ns, with 41 uA from bias_cgm | 90 units, the control taking the excess elsewhere |
| A PMOS clamp from each tank node did not hold the swing | a 24u clamp biased at 0.72 vdd left 0.43 V a side at fast; its threshold moves with the PMOS threshold, which is highest at fast (cold) | dropped for the detector and error pair |
| The control's first form never let band 14 reach 0.2 V at slow | its error pair stole through the 31 kOhm soft-start resistor, a gain of 35 kOhm on 50 uA | soft start moved to a capacitor on ivr, the steal onto the tail's own gate resistor |
| The bench read 0.385 V a side at fast | with 1 ns of settling the window held the control's settling from full tail current | tail gate preset near its regulated value and 2.5 ns of settling |
| A 0.9 V point stepped within the run read up to 0.3% off | stepping vctrl moves the varactor gates' bias, which settles through 31 kOhm in about 5 ns | every point from its own operating point |
| The vcodiv bench read 1.689 V gate to bulk on M1 at fast (span run high_b9), 1.667 V in low_b9 and 1.611 V from rest; the row `stress` failed at fast | the span runs start from an operating point with the tail at its full 5.3 mA; the swing grows in under a nanosecond, before the control acts, on a tank whose common mode is vdd | centre tap fed through R42 (about 30 Ohm at fast), so the full tail lowers the common mode by some 0.16 V; R40 from 3.1 to 2.2 kOhm to keep the held swing; 1.577 V (below) |
| A detector reference on the centre tap stopped the vco bench | with M52's gate on ct, the bench's post needed v(xclock.vco_ct), which the bench does not record | M52 kept on vdd; the control holds the tank's peak, and R40 sets how much of the feed's drop comes back as swing |
| R40 at 1.6 kOhm left the buffer at 0.602 V ppd at slow | with M52 on vdd the feed's drop adds to the held swing, and the set point fell more than the drop at slow, where the V/R current is smaller | R40 at 2.2 kOhm |
| A full-tail start at vmid plus 0.25 V peaked at 1.622 V on band 15 and 1.600 V on band 12 at fast (the review's finding 33); the search and the band steps run those bands though the search never keeps them | the feed's 30 Ohm lowered the common mode by only 0.16 V at the full 5.3 mA tail, and the row had been read on kept bands only | R42 from 10u x 1u to 10u x 1.3u (commit fd23404); the vcodiv bench now starts all 16 bands; the attempts are below |
| In standby tg sat at 228 to 316 mV and tail, pk, pkl, ref, cs and tg were held by leakage alone (standby operating point bench) | M52's gate on vdd lifted ref and pk to near vdd with their loads off, so the error pair ran some 40 uA into tg | M52's gate on a minimum inverter on enb, ref parked at vss, pk and the tail at vdd (Standby) |
| The vco bench's post stopped on the first run with the standby devices: no waveform for rg | benches/vco.sp writes a fixed list of vco_core's nodes, and the post reads every device's terminals | rg added to both of the bench's node lists |
| The vco bench's start-up run ended at 22 ns with the tank not yet started, at typ, after the standby devices | the tail now starts from off and follows the soft start; before, the standby current into tg gave it a head start | start-up run lengthened to 45 ns; a 1 uA bleed on pk instead of parking it at vdd changed nothing and was not kept |

The centre-tap variants, each run with the bench named (all on schematic netlists, working tree of branch stress unless said; c2 is the design of this note):

| Variant | R42 | M52 gate | R40 | vcodiv fast stress_v | vco slow: smallest swing a side, buffer in range | Outcome |
|---|---|---|---|---|---|---|
| a | 12u x 1u, about 25 Ohm at fast | ct | 3.1 kOhm | 1.584 V (M2 gb, high_b9), run vcodiv.fast.a | 0.151 V and 0.627 V ppd read from the table; run vco.slow.a | vco bench post stopped at slow and fast, runs vco.slow.a and vco.fast.a (no waveform for ct) |
| b | 10u x 1u | vdd | 1.6 kOhm | 1.567 V, run vcodiv.fast.b | 0.144 V, 0.602 V ppd, run vco.slow.b | slow swing and buffer below the previous design; vco fast (run vco.fast.b): sweep 1.447 V, from rest 1.536 V, Kvco 322.7 MHz/V |
| c1 | 10u x 1u | vdd | 1.9 kOhm | not run | 0.151 V, 0.615 V ppd, run vco.slow.c1 | buffer in range below the previous design's 0.619 V ppd |
| c2 | 10u x 1u | vdd | 2.2 kOhm | 1.577 V, run vcodiv.fast.c2 (a scratch copy of the working tree with the same netlist read the same) | 0.157 V, 0.626 V ppd, run vco.slow.c2 | kept |

The full-tail start on band 15 at fast, vmid plus 0.25 V, against the feed and the control (scratch runs of the vcodiv bench's start, 5 to 8.5 ns, one run each, schematic netlists, working tree of branch divider before fd23404):

| Attempt | Peak (V), device | Swing at 5.5 to 8.5 ns, band 15 at fast (V a side) | Outcome |
|---|---|---|---|
| R42 10u x 1u (the design before) | 1.622, M2 gb | not read (5 ns run); 0.284 to 0.290 held in the vco bench | fails the row |
| R42 10u x 1.3u | 1.594, M2 gb (the varactor M30 1.593) | not read (5 ns run) | kept |
| R42 10u x 1.4u | 1.594, M30 gb | not read | the varactor now sets the peak |
| R42 10u x 1.5u | 1.595, M30 gb | not read | no gain |
| R42 1.4u, error-pair tail M57 3 units, R41 halved to 2 kOhm | 1.579, M30 gb | 0.233 | held swing cut by a fifth: the divider's drive and the buffer's output at slow would fall |
| R42 1.4u, M57 2 units | 1.585, M30 gb | 0.245 | the same, less |
| R42 1.4u, M57 3 units | 1.579, M30 gb | 0.190 | the same, more |

A faster control does cut the peak, since the error pair's tail, not R41, limits how fast the tail's gate falls; but the held swing falls with it at every corner, and the slow corner's output swing (0.621 V ppd against 0.6 within 7.68 to 8.0 GHz) and divider drive have no room for that. A clamp that acts only above the held swing (a second error pair on a lower tap of R40) was not tried.

## Open points

- The bench costs 232 to 274 s of CPU a corner on the shared machine, against 3 minutes. The 2.5 ns settling (the control from its preset) and the 40 cycles set the length; an idle machine would bring it near 180 s. Attempts: one run a band with vctrl stepped (fails the accuracy, above), 1 ns of settling (fails at fast, above).
- The slow start-up run ends before the swing settles (22 ns); it reads 1.318 V against the sweep's 1.323 V.
- R42 carries the whole tail current, up to 5.3 mA at fast through a 10 um wide rppd; its current density and the ct wiring are to be checked against the kit's layout rules at layout.
- A full-tail start peaks at 1.594 V on band 15 at fast (vcodiv bench at fast, commit 5452054: stress_v 1.594, set by M30 gate to bulk), 6 mV under the bound; the figures at every corner are in that bench's note. A longer feed gains nothing more, since the varactor slice biased at vdd then sets the peak.
- The loop bench starts from an operating point with the full tail current, as the vcodiv bench's starts do.
