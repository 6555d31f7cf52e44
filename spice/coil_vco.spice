* VCO coil model

* Centre-tapped coil, 0.66 nH between p and n, Q = 10 at 8 GHz (read from
* an AC sweep of this model alone: Q 9.97 to 10.1 for 1.6 to 1.575 Ohm a half).
* Each half is a series L and R; the halves couple with k = 0.5, so the
* differential inductance is 2 * 0.22 nH * 1.5 = 0.66 nH. Each end has its
* oxide capacitance and substrate resistance to ground.
*
* Why 0.66 nH: the tail current and the swing row fix the tank resistance.
* With a current-limited pair the peak swing a side is (2/pi) I Rp, so
* 3.1 to 3.4 mA and at most 0.45 V need Rp (a half) of about 200 Ohm at the
* top band at the fast corner, where Q w L is largest. 0.85 nH and 0.75 nH
* gave 0.47 to 0.49 V there; 0.66 nH gives 0.43 V. The tank then needs
* about 1.2 pF a side at 7.84 GHz, which holds the 4-bit bank, the varactor,
* the cross pair, the output buffer and the divider inputs with room to spare.

.subckt coil_vco p n ct
* halves
lp p ap 0.22n
rp ap ct 1.59
ln ct an 0.22n
rn an n 1.59
kpn lp ln 0.5
* oxide and substrate at each end
cop p sp 15f
rsp sp 0 300
con n sn 15f
rsn sn 0 300
.ends coil_vco
