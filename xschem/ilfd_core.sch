v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Injection-locked divide-by-2} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -80 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 -40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -40 0 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -40 40 0 0 {name=p3 lab=inj}
C {devices/ipin.sym} -40 80 0 0 {name=p4 lab=injb}
C {devices/opin.sym} -40 120 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -40 160 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -40 200 0 0 {name=p7 lab=ct}
C {devices/ipin.sym} -40 240 0 0 {name=p8 lab=div_band1}
C {devices/ipin.sym} -40 280 0 0 {name=p9 lab=div_band0}
C {devices/ipin.sym} -40 320 0 0 {name=p10 lab=ivr}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {diode, 8 units, so the mirror runs near 0.1 V of overdrive} 240 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l4 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6 sig_type=std_logic lab=ivr}
C {devices/lab_pin.sym} 220 160 0 0 {name=l7 sig_type=std_logic lab=vss}
T {enable, opens ivr} 240 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {enable, parks pg at vdd} 440 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=160 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {tail, 20 x ivr into ct, clear of the start knee at 41 uA} 640 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M5 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {pair, wide so the tank common mode sits near 0.5 V} 840 155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M6 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {pair, matches M5} 1040 155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 sig_type=std_logic lab=ginj}
C {devices/lab_pin.sym} 920 30 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {injection, gq for 12% range at the slow corner and the VCO swing} 940 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M8 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l28 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=gdum}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l30 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {dummy, same gate load on VCO outn} 1240 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l32 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l33 sig_type=std_logic lab=ginj}
T {coupling, 6x the gate} 1440 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=C2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l34 sig_type=std_logic lab=injb}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l35 sig_type=std_logic lab=gdum}
T {coupling, matches C1} 1540 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l36 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l37 sig_type=std_logic lab=ginj}
T {gate bias feed, 21 kOhm} 1440 55 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l38 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l39 sig_type=std_logic lab=gdum}
T {gate bias feed, matches R1} 1540 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l40 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l41 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {bias feed, ivr / 8, saturated down to 0.1 V} 1740 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=M10 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l44 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l45 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 1720 190 0 0 {name=l46 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1720 160 0 0 {name=l47 sig_type=std_logic lab=vss}
T {injection bias, one threshold above the tank common mode} 1740 115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 160 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l52 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l53 sig_type=std_logic lab=vss}
T {bias decoupling} 1940 115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C4 model=cap_cmim w=7.4e-6 l=7.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l54 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l55 sig_type=std_logic lab=outn}
T {fixed tank capacitance, sets code 0 near 4.18 GHz} 2140 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=C5 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=l56 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=l57 sig_type=std_logic lab=b0p}
T {bank bit 0} 2340 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 100 0 0 {name=C6 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 70 0 0 {name=l58 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l59 sig_type=std_logic lab=outn}
T {bank bit 0} 2340 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M12 l=0.13u w=11u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l60 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l61 sig_type=std_logic lab=div_band0}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l62 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l63 sig_type=std_logic lab=vss}
T {bank switch, about 100 Ohm on, bank Q near 25} 2440 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2600 -100 0 0 {name=R3 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l64 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=l65 sig_type=std_logic lab=nb0}
T {bank bias, 42 kOhm, parks off nodes at the tank common mode} 2640 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2600 100 0 0 {name=R4 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l66 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l67 sig_type=std_logic lab=nb0}
T {bank bias, 42 kOhm, parks off nodes at the tank common mode} 2640 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l68 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l69 sig_type=std_logic lab=div_band0}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l70 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2820 -100 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {bit inverter, pulls up to ct} 2840 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l72 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l73 sig_type=std_logic lab=div_band0}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l75 sig_type=std_logic lab=vss}
T {bit inverter} 2840 55 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -100 0 0 {name=C7 model=cap_cmim w=6.6e-6 l=6.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l76 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l77 sig_type=std_logic lab=b1p}
T {bank bit 1, twice bit 0} 3040 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 100 0 0 {name=C8 model=cap_cmim w=6.6e-6 l=6.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l78 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l79 sig_type=std_logic lab=outn}
T {bank bit 1, twice bit 0} 3040 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=M15 l=0.13u w=22u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l80 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l81 sig_type=std_logic lab=div_band1}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l82 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l83 sig_type=std_logic lab=vss}
T {bank switch, twice bit 0} 3140 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 -100 0 0 {name=R5 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -130 0 0 {name=l84 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 3300 -70 0 0 {name=l85 sig_type=std_logic lab=nb1}
T {bank bias, 42 kOhm, parks off nodes at the tank common mode} 3340 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 100 0 0 {name=R6 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 70 0 0 {name=l86 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 3300 130 0 0 {name=l87 sig_type=std_logic lab=nb1}
T {bank bias, 42 kOhm, parks off nodes at the tank common mode} 3340 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -70 0 0 {name=l88 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l89 sig_type=std_logic lab=div_band1}
C {devices/lab_pin.sym} 3520 -130 0 0 {name=l90 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 3520 -100 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {bit inverter, pulls up to ct} 3540 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 70 0 0 {name=l92 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l93 sig_type=std_logic lab=div_band1}
C {devices/lab_pin.sym} 3520 130 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 100 0 0 {name=l95 sig_type=std_logic lab=vss}
T {bit inverter} 3540 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l200 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l201 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {standby inverter, minimum size} 3840 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 160 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 130 0 0 {name=l204 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3780 160 0 0 {name=l205 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3820 190 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 160 0 0 {name=l207 sig_type=std_logic lab=vss}
T {standby inverter, minimum size} 3840 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l208 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l209 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l211 sig_type=std_logic lab=vss}
T {standby: parks ct and the tank at vss; off M4 and the pair left them floating} 4040 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 160 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l212 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 3980 160 0 0 {name=l213 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4020 190 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 160 0 0 {name=l215 sig_type=std_logic lab=vss}
T {standby: parks vbi and the injection gates at vss; the diode M10 left them floating} 4040 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l216 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l217 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l219 sig_type=std_logic lab=vss}
T {standby: parks nb0 at vss; with its bit low and ct at vss the PMOS M13 left it floating} 4240 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 160 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 130 0 0 {name=l220 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l221 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4220 190 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 160 0 0 {name=l223 sig_type=std_logic lab=vss}
T {standby: parks nb1 at vss, as M22 does nb0} 4240 115 0 0 0.15 0.15 {}
