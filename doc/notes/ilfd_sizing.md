# ILFD sizing

The divider is sized from the analytic locking-range relation of the direct injection-locked divider in "The Design and Analysis of CMOS Millimeter-Wave Integrated Circuits for Ultra-Wideband Communication Systems" (Chi-Yao Yu, 2008), Chapter 2.1. Its tank of inductance L and capacitance C (both taken between outp and outn) is pulled by the quadrature part of the injection device's mixing current at the output frequency. With g_q = I_q / (2 v_o), where v_o is the amplitude on each tank node, the input locking range is

    Δω_in = 2 g_q,max / C = 2 ω0² L g_q,max                      relation (2.10)

and, where g_q,max and |g_q,min| differ, Δω_in = (g_q,max + |g_q,min|) / C (relation (2.9)). As a share of the input frequency 2 f0 this becomes

    Δf_in / f_in = ω0 L (g_q,max + |g_q,min|) / 2

so that, at a given g_q, the range grows with L alone. The tank Q does not enter directly; it sets the tail current needed for a given swing (Chapter 2.2.3), and a smaller swing gives a larger g_q.

## Numbers

Every figure in this note comes from the schematic, with the ILFD core's estimated wire loads, in the runs named. The drawn core's ranges at slow, with C4 trimmed to 7.0 um, are in ILFD range bench (On the extracted core).

You need 12% at typical and 10% at every corner, at the VCO's own smallest swing. With L = 9 nH and f0 = 4.0 GHz, ω0 L = 226 Ohm, so the relation asks for g_q,max + |g_q,min| of at least 1.06 mS at typical. The bench measures g_q itself: it drives the injection device alone with the locked tank swing on drain and source (twelve output phases over half a cycle) and the measured gate swing at twice the frequency, and projects the drain current onto the output phase.

| Quantity (div_band 1, locked at the centre) | typ | slow | fast |
|---|---|---|---|
| Drive, each side (the VCO's smallest swing) | 0.287 V | 0.259 V | 0.290 V |
| ivr from bias_cgm | 49.1 uA | 40.5 uA | 60.4 uA |
| Tail current | 1.01 mA | 0.83 mA | 1.26 mA |
| Free-running f0 | 4.003 GHz | 3.890 GHz | 4.110 GHz |
| Tank swing, each node | 0.331 V peak | 0.312 V peak | 0.349 V peak |
| Injection gate bias (from the centre tap) | 0.921 V | 0.905 V | 0.914 V |
| g_q,max, g_q,min | 1.13 mS, -1.46 mS | 0.71 mS, -1.03 mS | 1.41 mS, -1.76 mS |
| Predicted range, relation (2.9) | 29.4% | 19.1% | 36.8% |
| Simulated range | 21.5% | 13.8% | 27.3% |

These come from bench ilfd_codes of benches/ilfd.toml at each corner (`signoff sim benches/ilfd.toml ilfd_codes --corner CORNER` on commit c93236b, transistor schematic), at the swing of the VCO with its amplitude control and centre-tap feed. The coil is 9.0 nH (9.8 nH seen at 4 GHz with its oxide capacitance) with Q 10.0 at 4 GHz, so the tank's parallel resistance Q ω0 L is about 2.3 kOhm.

The simulated range is 0.73 of the prediction at typical, 0.72 at slow and 0.74 at fast. The relation holds the tank swing fixed, while near each edge the swing falls, the cross-coupled pair loses its margin and the CMOS output stops toggling before the phase condition runs out. The relation is still the right guide for the direction of each change, as the steps below show. Against the first cut (1.36 and -1.57 mS at typical, 0.84 and -1.03 mS at slow, with an ideal 0.4 V drive), g_q has fallen at slow with the gate swing, which is now the VCO's. The wider injection device and the larger tail hold the range at 21.5% at typical and 13.8% at slow, against the first cut's 22.7% and 13.7% at its ideal 0.4 V drive.

## Steps taken

| Step | Change | Relation | Simulated, typical | Simulated, slow |
|---|---|---|---|---|
| 1 | L 6 nH, injection 4 um, coupling 75 fF, tail 1.2 mA | 7.9% | 6.2% | not run |
| 2 | injection 8 um | 14.5% | 10.0% | not run |
| 3 | injection 12 um | 19.0% | 11.9% | 6.4% |
| 4 | L 9 nH, coupling 122 fF, tail 0.75 mA, bank rescaled | 34.9% | 22.9% | 13.0% |
| 5 | wider buffer (more load on the tank), fixed capacitor trimmed | 33.4% | 22.7% | 13.7% |
| 6 | step 5 with bias_cgm and the VCO's 0.31 V | not computed | not run | 9.8% |
| 7 | pair 24 um, bias diode on the centre tap, mirror of 8 units, tail 20 x ivr, C4 7.4 um | not computed | not run | 12.0% (div_band 3: 10.8%) |
| 8 | injection 16 um, off bank switches parked at the tap | not computed | not run | div_band 3: 13.3% |
| 9 | injection 20 um | not computed | not run | div_band 3: 15.8% |
| 10 | step 9 at the first VCO's smallest swing, 0.22 V at slow (commit d2b0458) | 29.7% | 21.8% | 11.4% (div_band 3: 10.3%) |
| 11 | step 9 at the held VCO's smallest swing, 0.239 V at slow (commit 80a4076) | 24.1% | 17.5% | 12.5% (div_band 3: 11.3%) |
| 12 | step 9 at the swing of the VCO with its centre-tap feed, 0.259 V at slow (commit c93236b) | 29.4% | 21.5% | 13.8% (div_band 3: 12.4%) |
| 13 | step 9 at the VCO's settled swing, 0.230 V at slow, with the longer centre-tap feed (cells of 8de3f58) | not run | not run | 11.9%, predicted 16.3% (div_band 0: 12.5%; div_band 2 and 3 not run) |

Steps 1 to 5 ran with an ideal 50 uA bias and an ideal 0.4 V drive through 100 Ohm. Steps 6 to 9 are design runs at slow of a scratch deck (bias_cgm, the cell, its buffer and one tspc_div2 stage, 0.31 V through 160 Ohm), div_band 1 unless stated. At step 7 a tail of 16 times ivr gave 11.3% on div_band 1 (12.0% at 20 times) and 24 times gave 11.5% on div_band 3 (10.8% at 20 times). The injection device's width bought far more for no current, so the tail stays at 20 times. Steps 10 to 12 are bench ilfd_codes; step 13 is a design run of the same sweep at slow with the drive set by hand to the VCO-and-divider bench's settled swing (ILFD core and buffer note, At the settled drive).

Step 3 showed that the slow corner loses about 45% of g_q (mobility at 125 C and the device's overdrive). Raising L, which the relation rewards directly, and letting the swing fall were the cheapest ways to recover it. A narrower replica device, which raises the gate overdrive, gave only 0.4% more range, so the injection gate stays near threshold.

The tail current sweep of the first cut (below, at typical with an ideal bias and 0.4 V drive, commit 3f193a8) shows the other limit of Chapter 2.2.4. Below about 0.6 mA the cross-coupled pair no longer covers the tank loss, which the injection device's own channel doubles, and the range collapses. At 0.4 mA the divider does not start at all. Above the nominal value the range falls slowly as the swing grows.

| ivr | Tail current | Free-running | Lock edges (input) | Range |
|---|---|---|---|---|
| 25 uA | 0.37 mA (scaled) | does not start | none | 0 |
| 37.5 uA | 0.57 mA | 4.019 GHz | 7.247 to 8.692 GHz | 18.1% |
| 50 uA | 0.75 mA | 4.032 GHz | 7.069 to 8.884 GHz | 22.7% |
| 75 uA | 1.10 mA | 4.045 GHz | 7.180 to 8.911 GHz | 21.5% |
| 100 uA | 1.42 mA | 4.044 GHz | 7.229 to 8.948 GHz | 21.2% |

These are div_band 1 of the first cut at the typical corner, from the transistor schematic. At slow bias_cgm gave 40.5 uA, a tail of 0.66 mA, near the knee, which is why the tail ratio went from 16 to 20.

The same sweep of this round, at slow with an ideal ivr and the VCO's smallest swing of 0.22 V (bench ilfd_knee of benches/ilfd.toml, `signoff sim benches/ilfd.toml ilfd_knee --corner slow`, working tree of branch ilfd at commit d2b0458, 92 ngspice runs, 610 s of ngspice CPU), shows no collapse down to half the current and the range still rising with the tail. doc/ilfd_locking_range.png plots it.

| ivr (ideal) | Tail current | Range (div_band 1, slow) |
|---|---|---|
| 25 uA | 0.52 mA | 8.45% |
| 35 uA | 0.72 mA | 10.48% |
| 40.5 uA (bias_cgm) | 0.83 mA | 11.42% |
| 50 uA | 1.02 mA | 12.67% |
| 70 uA | 1.41 mA | 14.69% |

The 40.5 uA row is bias_cgm's own current in the same run. A tail above 20 times ivr would buy a little more range at slow (0.7% on div_band 3 for 24 times at step 7), at 20% more core current; the core is at 1.07 mA of its 2 mA budget at typical.
