# ILFD sizing

The divider is sized from the analytic locking-range relation of the direct injection-locked divider in "The Design and Analysis of CMOS Millimeter-Wave Integrated Circuits for Ultra-Wideband Communication Systems" (Chi-Yao Yu, 2008), Chapter 2.1. Its tank of inductance L and capacitance C (both taken between outp and outn) is pulled by the quadrature part of the injection device's mixing current at the output frequency. With g_q = I_q / (2 v_o), where v_o is the amplitude on each tank node, the input locking range is

    Δω_in = 2 g_q,max / C = 2 ω0² L g_q,max                      relation (2.10)

and, where g_q,max and |g_q,min| differ, Δω_in = (g_q,max + |g_q,min|) / C (relation (2.9)). As a share of the input frequency 2 f0 this becomes

    Δf_in / f_in = ω0 L (g_q,max + |g_q,min|) / 2

so that, at a given g_q, the range grows with L alone. The tank Q does not enter directly; it sets the tail current needed for a given swing (Chapter 2.2.3), and a smaller swing gives a larger g_q.

## Numbers

You need 12% at typical and 10% at every corner. With L = 9 nH and f0 = 4.03 GHz, ω0 L = 228 Ohm, so the relation asks for g_q,max + |g_q,min| of at least 1.05 mS at typical. The bench measures g_q itself: it drives the injection device alone with the locked tank swing on drain and source (twelve output phases over half a cycle) and the measured gate swing at twice the frequency, and projects the drain current onto the output phase.

| Quantity | Value (typical, div_band 1) | Source |
|---|---|---|
| Coil L, differential | 9.0 nH (9.8 nH seen at 4 GHz with its oxide capacitance) | coil model |
| Coil Q | 10.0 at 4 GHz | AC run of the coil model |
| Tank parallel resistance Q ω0 L | 2.3 kOhm | from the two rows above |
| Free-running f0 | 4.032 GHz | sweep, free run |
| Tank C = 1 / (ω0² L) | 0.173 pF | from f0 and L |
| Tail current | 0.75 mA (16 x 50 uA) | sweep |
| Tank swing, locked at the centre | 0.236 V peak on each node, 0.646 V mean | sweep |
| Injection gate bias (replica) | 1.153 V | sweep |
| Injection gate swing | 0.345 V peak | sweep |
| g_q,max, g_q,min | 1.36 mS, -1.57 mS | device-alone run at that bias |
| Predicted range, relation (2.9) | 33.4% | from the rows above |
| Simulated range | 22.7% (7.07 to 8.88 GHz in) | edge search, transistor schematic |

At the slow corner the same steps give g_q,max 0.84 mS and g_q,min -1.03 mS, a prediction of 20.6% and a simulated 13.7%.

The simulated range is 0.68 of the prediction at typical and 0.66 at slow. The relation holds the tank swing fixed, while near each edge the swing falls, the cross-coupled pair loses its margin and the CMOS output stops toggling before the phase condition runs out. The relation is still the right guide for the direction of each change, as the steps below show.

## Steps taken

| Step | Change | Relation | Simulated, typical | Simulated, slow |
|---|---|---|---|---|
| 1 | L 6 nH, injection 4 um, coupling 75 fF, tail 1.2 mA | 7.9% | 6.2% | not run |
| 2 | injection 8 um | 14.5% | 10.0% | not run |
| 3 | injection 12 um | 19.0% | 11.9% | 6.4% |
| 4 | L 9 nH, coupling 122 fF, tail 0.75 mA, bank rescaled | 34.9% | 22.9% | 13.0% |
| 5 | wider buffer (more load on the tank), fixed capacitor trimmed | 33.4% | 22.7% | 13.7% |

Step 3 showed that the slow corner loses about 45% of g_q (mobility at 125 C and the device's overdrive). Raising L, which the relation rewards directly, and letting the swing fall were the cheapest ways to recover it. A narrower replica device, which raises the gate overdrive, gave only 0.4% more range, so the injection gate stays near threshold.

The tail current sweep (below, and the plot in doc/ilfd_locking_range.png) shows the other limit of Chapter 2.2.4. Below about 0.6 mA the cross-coupled pair no longer covers the tank loss, which the injection device's own channel doubles, and the range collapses. At 0.4 mA the divider does not start at all. Above the nominal value the range falls slowly as the swing grows.

| ivr | Tail current | Free-running | Lock edges (input) | Range |
|---|---|---|---|---|
| 25 uA | 0.37 mA (scaled) | does not start | none | 0 |
| 37.5 uA | 0.57 mA | 4.019 GHz | 7.247 to 8.692 GHz | 18.1% |
| 50 uA | 0.75 mA | 4.032 GHz | 7.069 to 8.884 GHz | 22.7% |
| 75 uA | 1.10 mA | 4.045 GHz | 7.180 to 8.911 GHz | 21.5% |
| 100 uA | 1.42 mA | 4.044 GHz | 7.229 to 8.948 GHz | 21.2% |

These are div_band 1 at the typical corner, from the transistor schematic. The tail current is the core's supply current less the two 50 uA-scaled branches (diode and replica). The replica follows ivr too, so the gate bias moves slightly along the sweep. The nominal 0.75 mA sits above the knee with the core at 0.85 mA of its 2 mA budget. Should the start-up margin prove short at the crossings, raise the tail ratio from 16 to 20 first.
