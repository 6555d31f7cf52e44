# vco_core

The VCO is an NMOS cross-coupled LC oscillator with an amplitude control. The coil stays outside the cell (`xcoil_vco vco_p vco_n vdd coil_vco` in curlew_clock, centre tap on vdd, 0.66 nH, Q = 10 at 8 GHz; its file gives the reason for its value). A 90:1 NMOS mirror of the 50 uA V/R current sets the largest tail current, and a peak detector with an error pair pulls the tail's gate down so that the swing stays near 0.20 to 0.27 V a side. A fixed MIM capacitor across the tank places the bands, a 4-bit binary bank of switched MIM capacitors steps them, and three AC-coupled MOS varactor slices with staggered gate bias tune within a band. Band code 0 has every switch on and is the lowest band; the frequency rises with the code, and with vctrl.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high runs the oscillator; low pulls the mirror gate to vss and cuts the varactor bias ladder |
| vctrl | in | tuning voltage, on the varactors' sources and drains; 0.3 to 0.9 V |
| band3, band2, band1, band0 | in | bank code, CMOS levels; a one turns that bit's capacitors off |
| outp, outn | inout | tank nodes, to the coil ends |
| ivr | inout | 50 uA V/R current, sourced into the diode M4 |

## Why the swing is held

The coil's centre tap is on vdd in curlew_clock, so the tank nodes sit at vdd with the swing on top. Every device whose gate or drain is on the tank (the cross pair, the detector, the divider's injection gates) sees vdd plus the swing against its bulk at vss. The kit's model cards give the 1.2 V devices 1.6 V between any two terminals (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX in sg13g2_moslv_parm.lib), so at fast (1.26 V) the swing must stay under 0.34 V a side, with margin for the start-up. The first cut, a plain current-limited tail, gave 0.44 to 0.47 V a side at fast with bias_cgm's 59 uA (tank at 1.71 to 1.74 V), and only 0.15 V in band 0 at slow, where the start-up margin is smallest (0.09 V and still growing after 6 ns from a smaller kick); no fixed tail current meets both, since bias_cgm's current moves by 1.44 times between slow and fast and the tank resistance by another 1.2 times. A tank common mode below vdd would need a centre-tap feed other than vdd, which is a change to curlew_clock (listed under open points).

The control therefore sizes the tail for band 0 at slow and takes current away wherever the swing is larger:

- M50 and M51, source followers with their gates on the two tank nodes, charge pk to the upper tank node less one gate-source voltage. M52, the same device with its gate on vdd (the tank's common mode), gives ref at zero swing. Both carry one diode unit of the V/R current (M53, M54).
- R40 drops pk by 3.1 kOhm times the V/R current, about 0.16 V at typ: pkl equals ref when the tank's peak is about 0.16 V plus the detector's own offset above its common mode. Since the set point is a V/R current times an rppd resistor, it follows only the supply and the resistor matching.
- The error pair M55, M56 compares pkl with ref and steals up to one diode unit from the tail's gate through R41 (4.1 kOhm). Short tail units (1u/0.25u) keep the gate quick: the control settles in about 3 ns from the operating point.
- C61 (0.94 pF on the diode's gate) ramps the tail over some 10 ns after en, so a start from rest grows the swing slowly enough for the control to catch it; started instead from an operating point with the full tail current, the tank passes 1.6 V at fast for about 1.5 ns and peaks at 1.73 V.

## Design

| Part | Devices | Sizing |
|---|---|---|
| Cross pair | M1, M2 | 64u/0.13u each (64 fingers). 12u and 32u would not start band 0 at the slow corner; 48u started it with 0.16 V a side, 64u gives 0.19 V |
| Tail | M3, M4 | 90 units of 1u/0.25u against one, nominally 3.7 to 5.3 mA (slow to fast) before the control. In band 0 at slow they give about the first loop's swing (0.15 V a side from 62 units of 4u/1u), the short units losing current at the tail's low drain voltage; 70 units of 0.5u/0.13u let band 0 die at slow. 4u/1u units would put some 3.5 pF on the tail's gate, a 14 ns pole with R41 (estimate) |
| Amplitude control | M50 to M57, R40, R41, C60 | detectors 2u/0.13u, error pair 4u/0.13u, bleeds and pair tail one diode unit; C60 54 fF holds the peak |
| Soft start | C61 | 25 um square MIM, 0.94 pF on ivr |
| Enable | M5 to M7 | inverter and a pull-down on the mirror gate |
| Fixed tank capacitance | C1 | MIM 13.26 um square across the tank, 266 fF differential (532 fF a side) |
| Bank | C10 to C17, M10 to M13 | bit k has 2^k units a side of a 5.08 um square MIM (39.5 fF) and 2^k switches of 40u/0.13u between the two sides |
| Bank bias | R10 to R17, M20 to M27 | rppd 0.5u x 60u (31 kOhm) from each switch node to its band pin: an off switch sits at vdd, an on switch at vss; an inverter drives each switch gate |
| Varactor | M30 to M35, C40 to C45 | three slices a side of `sg13_lv_nmos` with `rfmode=1`, l=0.2u, w = 24u, 18u and 14u, each gate coupled to the tank by a 9 um square MIM (123 fF); sources and drains on vctrl |
| Varactor bias | R20 to R25, R30 to R32, M40 | gates fed through 31 kOhm from vdd, 0.87 vdd and 0.68 vdd, from an rppd ladder of 30 uA cut by en |
| Wire loads | C30 to C37, C50, C51 | cap_cpara, 15 fF on each tank node and 3 fF a unit on each bank node |

The coupled gates (varactor slices, off bank switches, the buffer's inputs) carry the held swing on their bias; at fast the varactor gate biased at vdd peaks at 1.26 V plus the coupled swing, under the tank node itself, so their bias stays where the tuning curve needs it. With the swing held, the tank node is the highest voltage in the cell: the detectors' and the cross pair's gate-to-bulk and drain-to-bulk voltage.

The symbol's `rfmode` is not in the kit symbol's format, so each varactor instance carries its own `format` string with `rfmode=@rfmode`; the netlist shows `rfmode=1` on M30 to M35. With `rfmode=1` the kit's model is the NQS PSP card, whose Q is low: about 11 at 8 GHz for l=0.2u, and 5 to 7 for l=0.3u (AC runs of one device at typical), which is why the slices are short. The slices' sources and drains sit on vctrl, so a rising vctrl lowers their gate-to-channel voltage and their capacitance, and Kvco is positive as the pump expects.

## Results

From the vco bench (benches/vco.sp with its post script benches/vco_post.py) run as `signoff sim benches/vco.toml vco --corner CORNER` on the working tree of branch vco at commit 51abf21, schematic netlists. The bench runs the whole clock path as curlew_clock has it: bias_cgm for the V/R currents, vco_core, the coil, cml_buf into 150 fF a side, ilfd_core with its coil and the logic's reset divider code for each band, ilfd_buf and div16 driving 5 fF. Earlier runs at 55ff011, with the buffer divider's switch M8 (cml_buf notes), gave the same figures within 2 mV and 0.03% of overlap. Each point starts from its own operating point, rings the tank with the loop bench's 40 mV kick, presets the tail gate near its regulated value, and measures 40 cycles after 2.5 ns. Kvco is the slope between vmid - 0.1 V and vmid + 0.1 V in band 8.

| Figure | typ | slow | fast | Target |
|---|---|---|---|---|
| f_low_ghz (band 0 at 0.3 V) | 7.090 | 6.849 | 7.347 | at most 7.68 |
| f_high_ghz (band 15 at 0.9 V) | 8.380 | 8.157 | 8.602 | at least 8.0 |
| overlap_min_pct (bands 7 and 8) | 83.4 | 59.3 | 103.0 | at least 30 |
| band step, mean (MHz) | 75.5 | 77.9 | 72.5 | |
| varactor span, mean over bands (MHz) | 153 | 136 | 164 | |
| kvco_mid_mhz_per_v | 325.0 | 306.1 | 322.8 | 250 to 370 |
| swing a side, largest (V) | 0.256 | 0.253 | 0.265 | at most 0.45 |
| swing a side, smallest (V) | 0.201 | 0.145 | 0.228 | |
| cml_buf worst cycle, all points (V ppd) | 0.743 | 0.479 | 0.859 | |
| cml_buf worst cycle, points within 7.68 to 8.0 GHz (V ppd) | 0.793 | 0.619 | 0.876 | output_swing (loop bench): at least 0.6 |
| highest device voltage, sweep (V) | 1.456 | 1.393 | 1.526 | 1.6 |
| highest device voltage, start from rest (V) | 1.447 | 1.373 | 1.550 | 1.6 |

### Band frequencies (GHz)

| Band | typ 0.3 V | typ 0.9 V | slow 0.3 V | slow 0.9 V | fast 0.3 V | fast 0.9 V |
|---|---|---|---|---|---|---|
| 0 | 7.090 | 7.215 | 6.849 | 6.958 | 7.347 | 7.482 |
| 1 | 7.148 | 7.276 | 6.908 | 7.020 | 7.404 | 7.542 |
| 2 | 7.211 | 7.341 | 6.972 | 7.087 | 7.464 | 7.606 |
| 3 | 7.272 | 7.406 | 7.035 | 7.153 | 7.523 | 7.668 |
| 4 | 7.341 | 7.478 | 7.105 | 7.227 | 7.590 | 7.739 |
| 5 | 7.405 | 7.547 | 7.171 | 7.296 | 7.652 | 7.805 |
| 6 | 7.474 | 7.620 | 7.243 | 7.371 | 7.719 | 7.875 |
| 7 | 7.543 | 7.692 | 7.313 | 7.445 | 7.785 | 7.945 |
| 8 | 7.623 | 7.776 | 7.395 | 7.532 | 7.862 | 8.027 |
| 9 | 7.695 | 7.853 | 7.470 | 7.610 | 7.931 | 8.100 |
| 10 | 7.772 | 7.935 | 7.550 | 7.695 | 8.005 | 8.179 |
| 11 | 7.849 | 8.016 | 7.630 | 7.779 | 8.078 | 8.256 |
| 12 | 7.935 | 8.108 | 7.719 | 7.874 | 8.161 | 8.344 |
| 13 | 8.016 | 8.194 | 7.804 | 7.963 | 8.238 | 8.426 |
| 14 | 8.104 | 8.288 | 7.895 | 8.061 | 8.321 | 8.515 |
| 15 | 8.191 | 8.380 | 7.986 | 8.157 | 8.403 | 8.602 |

doc/vco_tuning.png draws these bands; benches/plot_vco.py made it from the three runs' vco_table.txt files, whose times its footnote gives.

### Swing and buffer output by band

| Band | typ swing a side (V) | typ buffer (V ppd) | slow swing a side (V) | slow buffer (V ppd) | fast swing a side (V) | fast buffer (V ppd) |
|---|---|---|---|---|---|---|
| 0 | 0.201 to 0.209 | 0.743 to 0.768 | 0.145 to 0.159 | 0.478 to 0.522 | 0.228 to 0.234 | 0.859 to 0.875 |
| 1 | 0.203 to 0.211 | 0.748 to 0.774 | 0.150 to 0.165 | 0.494 to 0.536 | 0.230 to 0.236 | 0.861 to 0.878 |
| 2 | 0.206 to 0.213 | 0.756 to 0.780 | 0.156 to 0.171 | 0.511 to 0.549 | 0.231 to 0.238 | 0.865 to 0.881 |
| 3 | 0.208 to 0.216 | 0.761 to 0.784 | 0.161 to 0.177 | 0.525 to 0.559 | 0.233 to 0.239 | 0.868 to 0.884 |
| 4 | 0.211 to 0.219 | 0.769 to 0.791 | 0.168 to 0.184 | 0.541 to 0.572 | 0.235 to 0.242 | 0.872 to 0.887 |
| 5 | 0.213 to 0.221 | 0.774 to 0.795 | 0.174 to 0.190 | 0.552 to 0.581 | 0.237 to 0.243 | 0.873 to 0.889 |
| 6 | 0.215 to 0.225 | 0.779 to 0.799 | 0.180 to 0.196 | 0.563 to 0.591 | 0.238 to 0.245 | 0.876 to 0.891 |
| 7 | 0.218 to 0.228 | 0.783 to 0.801 | 0.186 to 0.201 | 0.572 to 0.599 | 0.240 to 0.247 | 0.878 to 0.892 |
| 8 | 0.221 to 0.233 | 0.789 to 0.807 | 0.194 to 0.209 | 0.584 to 0.611 | 0.243 to 0.250 | 0.882 to 0.895 |
| 9 | 0.224 to 0.235 | 0.793 to 0.809 | 0.199 to 0.215 | 0.593 to 0.619 | 0.244 to 0.252 | 0.884 to 0.896 |
| 10 | 0.228 to 0.239 | 0.795 to 0.810 | 0.205 to 0.221 | 0.602 to 0.627 | 0.246 to 0.254 | 0.885 to 0.898 |
| 11 | 0.230 to 0.242 | 0.798 to 0.812 | 0.211 to 0.227 | 0.609 to 0.634 | 0.248 to 0.256 | 0.886 to 0.899 |
| 12 | 0.234 to 0.246 | 0.801 to 0.816 | 0.218 to 0.233 | 0.619 to 0.643 | 0.250 to 0.258 | 0.889 to 0.900 |
| 13 | 0.237 to 0.250 | 0.802 to 0.818 | 0.222 to 0.239 | 0.626 to 0.650 | 0.252 to 0.260 | 0.889 to 0.901 |
| 14 | 0.241 to 0.252 | 0.805 to 0.820 | 0.229 to 0.246 | 0.633 to 0.657 | 0.254 to 0.263 | 0.891 to 0.902 |
| 15 | 0.244 to 0.256 | 0.807 to 0.821 | 0.235 to 0.253 | 0.640 to 0.664 | 0.256 to 0.265 | 0.891 to 0.903 |


Band 0 at slow, with every bank switch on and the tank's resistance at its lowest, is the one band the control does not reach: its swing (0.15 V a side) is the tail's own. The control holds every other point within 0.20 to 0.27 V a side.

### Band moves

The bands sit 0.36 to 1.02% (typ), 0.36 to 0.73% (slow) and 0.72 to 1.13% (fast) below the first loop's table, which came from the earlier bench with ideal 50 uA sources and 11 fF for the divider clock. To separate the bench from the design, the first loop's vco_core and cml_buf (commit 3f193a8) ran through the same bench deck from a scratch configuration that named their netlists (neither is committed; the deck copy left out the node voltages those cells lack, and the runs are the working tree of branch vco at 55ff011 otherwise). Against them the new design moves the bands by -0.57 to -0.32% at typ and -0.69 to +0.11% at fast; no band moves by 1%. At slow the moves are -0.26 to -0.10%. The same runs read the first loop's devices at 1.598 V (typ) and 1.743 V (fast, the cross pair's gate to bulk in band 15 at 0.9 V, swing 0.47 V a side), and its buffer's gates at 1.633 V at fast, the voltages of the review's finding 21.

## Device voltages

The post script reads every MOS device of vco_core and cml_buf from the run's cell netlist, names each terminal as the waveform file names it (through curlew_clock's instances and the bench's own), and takes the largest gate-source, gate-drain, gate-bulk and drain-source voltage over each point's 40 measured cycles, and over the whole start-up run. Drain-bulk and source-bulk are read too. The highest pair by device group, over all 34 points:

| Group | typ | slow | fast |
|---|---|---|---|
| cross pair M1 M2 | 1.456 (M2 gb, band 15, 0.9 V) | 1.393 (M2 gb, band 15, 0.9 V) | 1.526 (M1 gb, band 15, 0.9 V) |
| tail M3 | 0.658 (M3 ds, band 15, 0.9 V) | 0.640 (M3 gs, band 0, 0.3 V) | 0.747 (M3 ds, band 15, 0.9 V) |
| detector M50 to M52 | 1.456 (M50 gb, band 15, 0.9 V) | 1.393 (M50 gb, band 15, 0.9 V) | 1.526 (M51 gb, band 15, 0.9 V) |
| error pair M55 M56 | 1.097 (M56 ds, band 0, 0.3 V) | 1.059 (M56 ds, band 0, 0.3 V) | 1.103 (M56 ds, band 0, 0.3 V) |
| bank switches M10 to M13 | 1.370 (M13 gs, band 15, 0.9 V) | 1.312 (M13 gs, band 15, 0.9 V) | 1.430 (M13 gs, band 15, 0.9 V) |
| varactors M30 to M35 | 1.402 (M31 gb, band 15, 0.9 V) | 1.349 (M31 gb, band 15, 0.9 V) | 1.449 (M31 gb, band 15, 0.9 V) |
| buffer pair M1 M2 | 1.288 (M2 gb, band 15, 0.9 V) | 1.240 (M2 gb, band 15, 0.9 V) | 1.337 (M2 gb, band 15, 0.9 V) |
| buffer tail M3 | 0.516 (M3 gs, band 15, 0.9 V) | 0.546 (M3 gs, band 15, 0.9 V) | 0.485 (M3 gs, band 15, 0.9 V) |

The tank node is the highest voltage at every corner: the detectors' and the cross pair's gates and the cross pair's drains reach vdd plus the held swing, 1.526 V at fast (band 15, 0.9 V), 74 mV under the kit's 1.6 V. The same node gives the cross pair's drain-bulk voltage. Off bank switches (gate at vss, drain and source at the band pin's vdd plus the coupled swing) reach 1.43 V, the varactor slice biased at vdd 1.45 V, and the buffer's gates, now biased at 0.9 vdd, 1.34 V.

The start-up run enables the clock path at 3 ns, with bias_cgm already running, at the point of the largest swing (band 15 at 0.9 V at every corner). At fast the swing grows from 9 to 11 ns, peaks at 1.550 V on the tank at 12 ns, 24 mV over its settled 1.526 V, and settles by 14 ns. At typ it peaks at 1.446 V. At slow the tail ramps more slowly and the swing is still growing when the 22 ns run ends (1.37 V), so the slow start-up is read only up to there; with the slow corner's settled 1.39 V and the fast corner's 24 mV of overshoot, it keeps some 0.18 V of margin.

Started instead from an operating point with the full tail current and a 20 mV kick (a scratch run of band 15 at 0.9 V at fast, without the preset), the swing grows in under a nanosecond, before the control acts, and the tank passes 1.6 V for about 1.5 ns, peaking at 1.73 V. The loop bench starts the same way (operating point, 40 mV kick), so its first nanoseconds at fast are not a picture of the chip; a bench that reads device voltages should leave them out or start the clock path from en.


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

Besides the bench runs above, scratch copies of the clock path (short runs of one or two points, 6.5 ns, 10 to 20 s of CPU each, some 40 in all) sized the amplitude control, the tail and the buffer. The loop bench runs with these cells are in the table below; the typ corner of the loop was not run.

| Run | Corner | Result | CPU |
|---|---|---|---|
| `signoff sim signoff/curlew.toml loop --corner slow`, working tree at 55ff011 | slow | band 15, preset 0.403 V, Kvco 302 MHz/V; wander 0.95 ps, frequency error 7.3 ppm, swing 0.626 V ppd, power 9.80 mW: lock, lock_8g0 and output_swing met | 1133 s (the main run, as the bench prints it) |
| `signoff sim signoff/curlew.toml loop --corner fast`, working tree at 55ff011 | fast | stopped: no operating point for the release run (cml_buf notes) | |
| `signoff sim signoff/curlew.toml loop --corner fast`, working tree at 51abf21 | fast | band 9, preset 0.637 V, Kvco 328 MHz/V; wander 2.82 ps, frequency error 34.7 ppm, swing 0.892 V ppd, power 14.93 mW: lock, lock_8g0 and output_swing met | 1192 s (main run) |
| `signoff sim signoff/curlew.toml loop --corner slow`, working tree at 51abf21 | slow | band 15, preset 0.403 V, Kvco 302 MHz/V; wander 0.95 ps, frequency error 7.3 ppm, swing 0.626 V ppd, power 9.80 mW: lock, lock_8g0 and output_swing met | 1063 s (main run) |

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

## Open points

- The bench costs 232 to 274 s of CPU a corner on the shared machine, against 3 minutes. The 2.5 ns settling (the control from its preset) and the 40 cycles set the length; an idle machine would bring it near 180 s. Attempts: one run a band with vctrl stepped (fails the accuracy, above), 1 ns of settling (fails at fast, above).
- The slow start-up run ends before the swing settles (22 ns); it reads 1.37 V against the sweep's 1.39 V.
- A tank common mode below vdd would give the most margin, but the coil's centre tap is on vdd in curlew_clock; feeding it from a regulated node is a change to that file.
- The loop bench and any bench that reads device voltages start from an operating point with the full tail current, which overshoots at fast for about 1.5 ns (above).
- The vcodiv bench will read the ILFD's own devices, whose injection gates also sit on the tank.
