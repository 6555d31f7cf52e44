# vco_core

The VCO is an NMOS cross-coupled LC oscillator. The coil stays outside the cell (`xl outp outn vdd coil_vco`, centre tap on vdd, 0.66 nH, Q = 10 at 8 GHz; its file gives the reason for its value). A 62:1 NMOS mirror of the 50 uA V/R current sets the tail, so the swing follows only the supply and resistor matching. A fixed MIM capacitor across the tank places the bands, a 4-bit binary bank of switched MIM capacitors steps them, and three AC-coupled MOS varactor slices with staggered gate bias tune within a band. Band code 0 has every switch on and is the lowest band; the frequency rises with the code, and with vctrl.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high runs the oscillator; low pulls the mirror gate to vss and cuts the varactor bias ladder |
| vctrl | in | tuning voltage, on the varactors' sources and drains; 0.3 to 0.9 V |
| band3, band2, band1, band0 | in | bank code, CMOS levels; a one turns that bit's capacitors off |
| outp, outn | inout | tank nodes, to the coil ends |
| ivr | inout | 50 uA V/R current, sourced into the diode M4 |

## Design

| Part | Devices | Sizing |
|---|---|---|
| Cross pair | M1, M2 | 64u/0.13u each (64 fingers). 12u and 32u would not start band 0 at the slow corner; 48u started it with 0.16 V a side, 64u gives 0.19 V |
| Tail | M3, M4 | 62 units of 4u/1u against one; 1 um length for matching. 3.10, 3.26 and 3.41 mA at slow, typ and fast, 0 to 10% above 62 x 50 uA |
| Enable | M5 to M7 | inverter and a pull-down on the mirror gate |
| Fixed tank capacitance | C1 | MIM 13.26 um square across the tank, 266 fF differential (532 fF a side) |
| Bank | C10 to C17, M10 to M13 | bit k has 2^k units a side of a 5.08 um square MIM (39.5 fF) and 2^k switches of 40u/0.13u between the two sides |
| Bank bias | R10 to R17, M20 to M27 | rppd 0.5u x 60u (31 kOhm) from each switch node to its band pin: an off switch sits at vdd, an on switch at vss; an inverter drives each switch gate |
| Varactor | M30 to M35, C40 to C45 | three slices a side of `sg13_lv_nmos` with `rfmode=1`, l=0.2u, w = 24u, 18u and 14u, each gate coupled to the tank by a 9 um square MIM (123 fF); sources and drains on vctrl |
| Varactor bias | R20 to R25, R30 to R32, M40 | gates fed through 31 kOhm from vdd, 0.87 vdd and 0.68 vdd, from an rppd ladder of 30 uA cut by en |
| Wire loads | C30 to C37, C50, C51 | cap_cpara, 15 fF on each tank node and 3 fF a unit on each bank node |

The symbol's `rfmode` is not in the kit symbol's format, so each varactor instance carries its own `format` string with `rfmode=@rfmode`; the netlist shows `rfmode=1` on M30 to M35. With `rfmode=1` the kit's model is the NQS PSP card, whose Q is low: about 11 at 8 GHz for l=0.2u, and 5 to 7 for l=0.3u (AC runs of one device at typical), which is why the slices are short. The slices' sources and drains sit on vctrl, so a rising vctrl lowers their gate-to-channel voltage and their capacitance, and Kvco is positive as the pump expects.

The bank sets the band step, so its unit was sized from the corner shift the bench measured: against typical the bands move down by 2.8 to 3.7% at slow and up by 2.6 to 3.9% at fast (MIM and wiring capacitance move by 10%). The bank therefore spans 7.15 to 8.45 GHz at typical, and the edges keep 0.21 GHz at slow and 0.25 GHz at fast beyond the output range.

### Tank capacitance a side

Read from the oscillation frequency at vctrl 0.6 V and the coil's 0.66 nH, so it includes the coil's own 15 fF of oxide.

| Corner | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| typ | 1477 fF | 1270 fF | 1097 fF |
| slow | 1594 fF | 1358 fF | 1158 fF |
| fast | 1371 fF | 1194 fF | 1046 fF |

At typical, band 15 holds 532 fF of C1, about 220 fF of switched-off bank (15 units of about 15 fF) and about 350 fF of the rest: cross pair, varactor slices, the buffer's input, the divider stand-in (15 fF), wiring (15 fF) and the coil's oxide (15 fF). Each bank unit switched on adds about 25 fF.

## Results

From the vco bench (benches/vco.sp) with `signoff sim signoff/curlew.toml vco` at each corner, schematic netlists, the coil model, cml_buf into 150 fF a side and 15 fF on each tank node standing in for the divider's inputs. Each figure is the frequency over 40 cycles after 1.5 ns of start-up.

| Figure | typ | slow | fast | Target |
|---|---|---|---|---|
| f_low_ghz (band 0, 0.3 V) | 7.150 | 6.885 | 7.426 | at most 7.68 |
| f_high_ghz (band 15, 0.9 V) | 8.447 | 8.210 | 8.665 | at least 8.0 |
| overlap_min_pct | 76.9 | 57.7 | 89.8 | at least 30 |
| band step, mean (MHz) | 76.6 | 79.5 | 72.4 | about 75 |
| varactor span, mean over bands (MHz) | 149 | 137 | 152 | about 2.3 steps (172) |
| span in band steps | 1.94 | 1.73 | 2.10 | about 2.3 |
| kvco_mid_mhz_per_v (band 8, vmid +- 0.1 V) | 317.6 | 307.2 | 312.6 | 250 to 370 |
| peak swing a side, largest (V) | 0.403 | 0.361 | 0.430 | at most 0.45 |
| peak swing a side, smallest (V) | 0.254 | 0.193 | 0.301 | |
| supply current, band 8 at 0.6 V (mA) | 3.29 | 3.13 | 3.44 | tail about 3.5 |

The supply current is the tail plus the 30 uA ladder. The varactor falls short of its 2.3-step span: Kvco peaks at vmid (the three slices' transitions overlap there) and falls to about 260 and 240 MHz/V averaged over the lower and upper halves of the range at typical. A larger varactor would raise Kvco at vmid past its nominal 300 MHz/V, so the span was left at about two steps, which still gives overlaps of 58% or more.

### Band frequencies (GHz)

| Band | typ 0.3 V | typ 0.6 V | typ 0.9 V | slow 0.3 V | slow 0.6 V | slow 0.9 V | fast 0.3 V | fast 0.6 V | fast 0.9 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 7.150 | 7.210 | 7.273 | 6.885 | 6.938 | 6.985 | 7.426 | 7.482 | 7.558 |
| 1 | 7.205 | 7.272 | 7.336 | 6.933 | 7.001 | 7.049 | 7.483 | 7.541 | 7.619 |
| 2 | 7.271 | 7.339 | 7.404 | 6.999 | 7.069 | 7.118 | 7.546 | 7.605 | 7.684 |
| 3 | 7.335 | 7.403 | 7.470 | 7.064 | 7.135 | 7.186 | 7.606 | 7.666 | 7.747 |
| 4 | 7.406 | 7.476 | 7.544 | 7.137 | 7.210 | 7.263 | 7.675 | 7.736 | 7.818 |
| 5 | 7.472 | 7.544 | 7.614 | 7.205 | 7.282 | 7.335 | 7.738 | 7.801 | 7.884 |
| 6 | 7.544 | 7.618 | 7.688 | 7.280 | 7.357 | 7.412 | 7.807 | 7.870 | 7.954 |
| 7 | 7.614 | 7.689 | 7.761 | 7.353 | 7.432 | 7.488 | 7.873 | 7.938 | 8.024 |
| 8 | 7.697 | 7.774 | 7.847 | 7.438 | 7.519 | 7.577 | 7.952 | 8.017 | 8.104 |
| 9 | 7.771 | 7.850 | 7.924 | 7.515 | 7.598 | 7.657 | 8.022 | 8.088 | 8.177 |
| 10 | 7.850 | 7.931 | 8.007 | 7.598 | 7.683 | 7.744 | 8.097 | 8.165 | 8.254 |
| 11 | 7.928 | 8.011 | 8.088 | 7.679 | 7.767 | 7.829 | 8.170 | 8.239 | 8.330 |
| 12 | 8.016 | 8.100 | 8.179 | 7.771 | 7.861 | 7.926 | 8.252 | 8.323 | 8.415 |
| 13 | 8.099 | 8.185 | 8.265 | 7.858 | 7.951 | 8.017 | 8.329 | 8.401 | 8.495 |
| 14 | 8.187 | 8.275 | 8.356 | 7.953 | 8.047 | 8.114 | 8.412 | 8.485 | 8.581 |
| 15 | 8.274 | 8.364 | 8.447 | 8.045 | 8.141 | 8.210 | 8.492 | 8.568 | 8.665 |

doc/vco_tuning.png draws these curves; benches/plot_vco.py made it from the run logs named in its footnote.

## Start-up

The bench starts each run from `.ic v(outp)={vdd+0.02} v(outn)={vdd-0.02}`: the operating point holds 40 mV across the coil, about 13 mA flows in it, and releasing it rings the tank near its final amplitude, so 1.5 ns of start-up is enough. To check that the oscillator starts by itself rather than carrying the kick, a scratch copy of the deck ran bands 0 and 15 at the slow corner from a 2 mV kick with 8 ns of start-up: band 0 grew to 0.19 V a side. The frequencies agreed with the full run within 0.02%, except band 0 at 0.6 and 0.9 V, which read 0.17% (12 MHz) higher: band 0 has the lowest Q and its amplitude is still settling 1.5 ns after the kick. That error lowers the top of band 0, so it can only understate the overlap; f_low agreed within 0.003%. Kvco at band 8 read 300 against 307 MHz/V, a 1.4 MHz difference between the two runs. A second scratch copy with en held low printed no figures: every run reported that the band did not oscillate.

## Runs

Each transient is 7.7 ns with a 2 ps largest step (over 50 steps a cycle at 8.7 GHz). The bench holds 33 MOS devices (26 in vco_core, 7 in cml_buf).

| Run | Corner | Length | CPU time |
|---|---|---|---|
| vco bench, signoff/curlew.toml | typ | 50 transients of 7.7 ns | 257 s |
| vco bench, signoff/curlew.toml | slow | 50 transients of 7.7 ns | 250 s |
| vco bench, signoff/curlew.toml | fast | 50 transients of 7.7 ns | 256 s |
| start-up from a 2 mV kick, scratch copy | slow | 8 transients of 14.2 ns | 73 s |
| en held low, scratch copy | typ | 5 transients of 7.7 ns | 19 s |

About 25 shorter sizing runs (bands 0, 8 and 15 only, 9 to 11 transients, 20 to 70 s each) came before these.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| No oscillation at the slow corner, any band | 12u pair at 1.7 mA needed 0.9 V of gate-source at 125 C, leaving the tail in triode | pair widened to 32u, then 64u |
| No oscillation in band 0 at the slow corner | the full bank's switch resistance lowered the tank to 230 Ohm differential (an AC run at typical), for an estimated loop gain of about 1.4 | 64u pair, 40u switches a unit, bias resistors from 10 to 31 kOhm |
| Swing 0.49 V a side at fast, band 15 | Rp = Q w L grows with frequency; 0.85 nH was too much | coil 0.75 nH, then 0.66 nH, with the tail from 3.7 to 3.4 mA at fast |
| Varactor span of 50 to 90 MHz | first ladder biased two slices below threshold over the whole vctrl range | slices biased at vdd, 0.87 vdd and 0.68 vdd, and 20u per slice |
| Kvco 356 to 377 MHz/V | slices of 20u each with the restaggered bias | 24u, 18u and 14u slices |
| A stopped oscillator printed zeros | a failed measure left no vector, and the test on it silently failed | crossings preset to -1 and tested before use; no figure is printed unless every run oscillated |

## Open points

- An off bank switch has its drain and source at vdd plus the coupled swing (about 0.3 V) and its gate at vss, so its gate-to-drain voltage reaches about vdd + 0.3 V at the fast corner. Gate-source and drain-source voltages were not read from the waveforms.
- The 15 fF capacitors on outp and outn stand in for ilfd_core's inj and injb inputs.
