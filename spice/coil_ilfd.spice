* ILFD coil, centre-tapped pi model
* Differential inductance 9 nH, Q = 10 at 4 GHz. The series resistance is held
* at its 4 GHz value, so Q is only right near the divider's output band.

.subckt coil_ilfd p n ct

* Halves, coupled
lp p_int ct 2.647n
ln ct n_int 2.647n
kpn lp ln 0.7
rp p p_int 8.9
rn n n_int 8.9

* Oxide and substrate, each end
cox_p p sub_p 30f
rsub_p sub_p 0 200
cox_n n sub_n 30f
rsub_n sub_n 0 200

.ends coil_ilfd
