* two nodes, written as Magic writes its wiring capacitors
.subckt pair a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a b 1e-15
Cw1 a vss 2.5e-15
Cw2 vss b 4f
Cw3 b a 0.5e-15
.ends
