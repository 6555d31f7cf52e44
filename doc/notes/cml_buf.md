# cml_buf

The output buffer is one CML stage. Its inputs are AC-coupled inside the cell from the VCO tank, and its gates are biased at vdd through rppd resistors, which leaves the most headroom for the tail. An NMOS pair steers a 124:1 mirror of the 50 uA V/R current between two rppd loads of about 110 Ohm, so the swing follows only the supply and resistor matching. The pair is in triode at the top of each input swing; it still steers the whole tail, which is all a limiting stage needs.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | high runs the buffer; low pulls the mirror gate to vss |
| inp, inn | in | from the VCO tank nodes outp and outn, AC-coupled inside |
| outp, outn | out | differential clock into 150 fF a side; outp follows inp |
| ivr | inout | 50 uA V/R current, sourced into the diode M4 |

## Design

| Part | Devices | Sizing |
|---|---|---|
| Input coupling | C1, C2 | MIM 12 um square (216 fF), about five times the pair's gate, so the gates see about 80% of the tank swing |
| Gate bias | R1, R2 | rppd 0.5u x 40u (21 kOhm) to vdd. A divider at 0.75 vdd left the tail node at 0.09 V and the tail in triode (2.4 mA instead of 4) |
| Pair | M1, M2 | 32u/0.13u each (32 fingers). 20u gave 0.49 V ppd in band 0 at the slow corner, 28u 0.54 V and 36u 0.56 V, with more load on the tank; 32u is the compromise |
| Loads | R3, R4 | rppd 10u x 4u, about 110 Ohm (260 Ohm a square over 0.4 squares, plus the heads), near the plan's 100 Ohm |
| Tail | M3, M4 | 124 units of 4u/1u against one, about 6.2 mA at typical (80 units in the first cut, see below) |
| Enable | M5 to M7 | inverter and a pull-down on the mirror gate |
| Wire loads | C3 to C6 | cap_cpara, 5 fF on each gate and 10 fF on each output |

The input pair and its coupling load each tank node with roughly 35 fF, which is part of the VCO's tank capacitance and so of its band placement.

## Design failure: swing at slow in the loop

The tail was first sized at 80:1 in the vco bench, which feeds ivr from an ideal 50 uA source. In the loop, bias_cgm gives 42.4 uA at the slow corner (rppd at wcs and 1.14 V), so the tail fell to 3.4 mA and the loop bench at slow read 0.556 V ppd in band 14, under the 0.6 V row. The 150 fF load and the pair's incomplete switching keep the swing below I x R, so it falls with the current. The tail is now 124:1. A probe at slow (VCO in band 14 at 0.583 V, real bias_cgm, ILFD load, 4.5 ns) gave 0.708 V ppd, and the CI run of the loop bench gave 0.692 V at slow, 0.92 V at typ and 1.06 V at fast, with 13.9 mW in all at typ.

In that CI run the loop missed at slow (17.1 ps, 218 ppm): the ILFD slipped after the dividers' release. The tail was suspected first and put back to 80:1, but a run of the whole loop at all corners with 80:1 and the same bench missed at slow the same way (19.5 ps, 180 ppm), so the tail is not the cause. The earlier run that locked at slow used a tank kick of 0.2 V instead of 40 mV, which points at the divider's start-up and lock margin at slow (listed, with the vcodiv bench).

## Results of the first cut

The tables below come from the vco bench with the 80:1 tail, 50 uA bench sources and capacitors standing in for the divider's inputs (`signoff sim signoff/curlew.toml vco` at each corner, schematic netlists): cml_buf driven by vco_core and its coil over bands 0 to 15 at vctrl 0.3, 0.6 and 0.9 V, into 150 fF a side. The swing is the differential peak to peak over the 40 measured cycles; the current is the average supply current with the VCO in band 8 at 0.6 V.

| Figure | typ | slow | fast | Target |
|---|---|---|---|---|
| supply current (mA) | 3.99 | 3.80 | 4.17 | 4 mA budget (now about 6.2 mA at typical) |
| swing, smallest where the VCO is within 7.68 to 8.0 GHz (V ppd) | 0.715 (band 8) | 0.667 (band 10) | 0.722 (band 5) | at least 0.6 |
| swing, smallest over all bands (V ppd) | 0.657 (band 0) | 0.519 (band 0) | 0.700 (band 0) | |
| swing, largest (V ppd) | 0.765 | 0.733 | 0.757 | |

The swing follows the VCO's amplitude, which is lowest in band 0, where the full bank lowers the tank's Q. At the slow corner bands 0 to 3, and the lower parts of bands 4 to 6, give 0.52 to 0.60 V; those runs lie between 6.89 and 7.28 GHz, below the output range, where the loop never settles at that corner.

### Swing by band (V ppd, over vctrl 0.3 to 0.9 V)

| Band | typ | slow | fast |
|---|---|---|---|
| 0 | 0.657 to 0.680 | 0.519 to 0.547 | 0.700 to 0.718 |
| 2 | 0.670 to 0.695 | 0.538 to 0.575 | 0.708 to 0.726 |
| 4 | 0.686 to 0.710 | 0.568 to 0.604 | 0.718 to 0.734 |
| 6 | 0.700 to 0.723 | 0.595 to 0.629 | 0.726 to 0.741 |
| 8 | 0.715 to 0.737 | 0.624 to 0.657 | 0.734 to 0.747 |
| 10 | 0.728 to 0.747 | 0.649 to 0.681 | 0.740 to 0.751 |
| 12 | 0.739 to 0.756 | 0.674 to 0.704 | 0.745 to 0.754 |
| 14 | 0.748 to 0.763 | 0.696 to 0.724 | 0.748 to 0.756 |
| 15 | 0.752 to 0.765 | 0.706 to 0.733 | 0.749 to 0.757 |

## Runs

The buffer was simulated only inside the vco bench; the run lengths, the transistor count (7 here, 33 in the bench) and CPU times are in the vco_core notes. The sizing steps above came from short runs of bands 0, 8 and 15 at the slow corner, 20 to 70 s each.

## Open points

- The output_swing row is read in the loop bench at lock; this bench shows it met wherever the VCO lies within the output range, at all three corners.
- The gates reach about vdd + 0.35 V at the top of the swing; gate-source and drain-source voltages were not read from the waveforms.
