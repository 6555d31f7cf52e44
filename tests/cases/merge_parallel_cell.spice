* cell, extracted by Magic (a hand-written case: three fingers of a pair device and one switch)
.subckt cell outp outn g en vss
X0 outp g outn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 outn g outp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 outp en vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 outp g outn vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 outp outn cap_cmim w=9u l=9u
Cw0 outp outn 1.2e-15
Cw1 outp vss 4.5e-15
.ends cell
