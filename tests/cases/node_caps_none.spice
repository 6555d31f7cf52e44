* no wiring capacitors at all
.subckt pair a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
