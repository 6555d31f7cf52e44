v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 -480 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 760 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -40 -200 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -40 200 0 0 {name=p3 lab=inj}
C {devices/ipin.sym} -40 0 0 0 {name=p4 lab=injb}
C {devices/opin.sym} 3500 0 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 3500 560 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 1480 -140 0 0 {name=p7 lab=ct}
C {devices/ipin.sym} 3320 310 0 1 {name=p8 lab=div_band1}
C {devices/ipin.sym} 2520 310 0 1 {name=p9 lab=div_band0}
C {devices/ipin.sym} -40 -100 0 0 {name=p10 lab=ivr}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M1 l=0.5u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M10 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -160 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 60 0 0 {name=C2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 360 60 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 160 260 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M4 l=0.5u w=4u ng=1 m=160 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -40 0 0 {name=M8 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -80 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 680 0 1 {name=M5 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 680 0 0 {name=M6 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 280 0 0 {name=M7 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 280 0 0 {name=C4 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 50 0 0 {name=C5 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 280 0 0 {name=M12 l=0.13u w=11u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 510 0 0 {name=C6 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 110 0 0 {name=R3 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 450 2 0 {name=R4 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 250 0 1 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 370 0 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 470 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 50 0 0 {name=C7 model=cap_cmim w=6.6e-6 l=6.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 280 0 0 {name=M15 l=0.13u w=22u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 510 0 0 {name=C8 model=cap_cmim w=6.6e-6 l=6.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3000 110 0 0 {name=R5 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 450 2 0 {name=R6 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 250 0 1 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 370 0 1 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 470 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -340 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -220 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 420 -320 0 0 {name=l0 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 428 -152 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 800 -260 0 0 {name=l2 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 928 -152 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 360 120 0 0 {name=l7 sig_type=std_logic lab=gdum}
C {devices/lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 360 200 0 0 {name=l9 sig_type=std_logic lab=vbi}
C {devices/lab_pin.sym} 460 320 0 1 {name=l10 sig_type=std_logic lab=ginj}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1068 8 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -50 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l15 sig_type=std_logic lab=ginj}
C {devices/lab_pin.sym} 1568 328 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 280 0 0 {name=l17 sig_type=std_logic lab=div_band0}
C {devices/lab_pin.sym} 2008 328 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2100 80 0 0 {name=l19 sig_type=std_logic lab=b0p}
C {devices/lab_wire.sym} 2100 480 0 0 {name=l20 sig_type=std_logic lab=b0n}
C {devices/lab_wire.sym} 2400 340 0 0 {name=l21 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 2400 180 0 1 {name=l22 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2392 202 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 500 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 470 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2760 280 0 0 {name=l27 sig_type=std_logic lab=div_band1}
C {devices/lab_pin.sym} 2808 328 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2900 80 0 0 {name=l29 sig_type=std_logic lab=b1p}
C {devices/lab_wire.sym} 2900 480 0 0 {name=l30 sig_type=std_logic lab=b1n}
C {devices/lab_wire.sym} 3200 340 0 0 {name=l31 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 3200 180 0 1 {name=l32 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 3192 202 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 500 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 470 0 0 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1920 -190 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -280 0 1 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l39 sig_type=std_logic lab=en}
N -40 -480 220 -480 {}
N -40 -200 140 -200 {}
N -40 -100 420 -100 {}
N -40 0 160 0 {}
N -40 200 160 200 {}
N -40 760 1200 760 {}
N 140 -400 140 -200 {}
N 140 -400 180 -400 {}
N 140 -200 380 -200 {}
N 160 0 160 30 {}
N 160 90 160 120 {}
N 160 120 360 120 {}
N 160 200 160 230 {}
N 160 290 160 320 {}
N 160 320 360 320 {}
N 220 -480 220 -430 {}
N 220 -480 420 -480 {}
N 220 -430 220 -400 {}
N 220 -370 220 -320 {}
N 220 -320 360 -320 {}
N 360 -400 360 -320 {}
N 360 -400 380 -400 {}
N 360 -320 420 -320 {}
N 360 0 360 30 {}
N 360 90 360 120 {}
N 360 120 980 120 {}
N 360 200 360 230 {}
N 360 290 360 320 {}
N 360 320 460 320 {}
N 420 -480 420 -430 {}
N 420 -480 920 -480 {}
N 420 -430 420 -400 {}
N 420 -370 420 -320 {}
N 420 -320 420 -230 {}
N 420 -320 840 -320 {}
N 420 -200 428 -200 {}
N 420 -170 420 -100 {}
N 428 -200 428 -152 {}
N 660 -260 660 -230 {}
N 660 -260 800 -260 {}
N 660 -170 660 -150 {}
N 800 -260 800 -190 {}
N 800 -260 860 -260 {}
N 800 -160 800 -130 {}
N 840 -400 840 -320 {}
N 840 -400 880 -400 {}
N 860 -260 860 -200 {}
N 860 -260 920 -260 {}
N 860 -200 880 -200 {}
N 920 -480 920 -430 {}
N 920 -480 1220 -480 {}
N 920 -430 920 -400 {}
N 920 -370 920 -260 {}
N 920 -260 920 -230 {}
N 920 -200 928 -200 {}
N 920 -170 920 -140 {}
N 920 -140 1060 -140 {}
N 928 -200 928 -152 {}
N 980 -40 980 120 {}
N 980 -40 1020 -40 {}
N 1060 -140 1060 -70 {}
N 1060 -140 1160 -140 {}
N 1060 -40 1068 -40 {}
N 1060 -10 1060 20 {}
N 1060 20 1160 20 {}
N 1068 -40 1068 8 {}
N 1160 -140 1160 20 {}
N 1160 -140 1220 -140 {}
N 1200 0 1200 620 {}
N 1200 0 1560 0 {}
N 1200 620 1200 650 {}
N 1200 620 1330 680 {}
N 1200 680 1200 710 {}
N 1200 710 1200 760 {}
N 1200 760 1400 760 {}
N 1220 -480 1220 -430 {}
N 1220 -480 1920 -480 {}
N 1220 -430 1220 -400 {}
N 1220 -370 1220 -140 {}
N 1220 -140 1340 -140 {}
N 1240 680 1270 680 {}
N 1270 680 1400 620 {}
N 1330 680 1360 680 {}
N 1340 -140 1340 -110 {}
N 1340 -140 1480 -140 {}
N 1340 -80 1340 -50 {}
N 1400 560 1400 620 {}
N 1400 560 1560 560 {}
N 1400 620 1400 650 {}
N 1400 680 1400 710 {}
N 1400 710 1400 760 {}
N 1560 0 1560 250 {}
N 1560 0 1760 0 {}
N 1560 280 1568 280 {}
N 1560 310 1560 560 {}
N 1560 560 1760 560 {}
N 1568 280 1568 328 {}
N 1760 0 1760 250 {}
N 1760 0 2000 0 {}
N 1760 310 1760 560 {}
N 1760 560 2000 560 {}
N 1820 -280 1860 -280 {}
N 1860 -340 1860 -280 {}
N 1860 -340 1880 -340 {}
N 1860 -280 1860 -220 {}
N 1860 -220 1880 -220 {}
N 1920 -480 1920 -370 {}
N 1920 -370 1920 -340 {}
N 1920 -310 1920 -280 {}
N 1920 -280 1920 -250 {}
N 1920 -280 1980 -280 {}
N 1920 -220 1920 -190 {}
N 2000 0 2000 20 {}
N 2000 0 2800 0 {}
N 2000 80 2000 250 {}
N 2000 80 2100 80 {}
N 2000 280 2008 280 {}
N 2000 310 2000 480 {}
N 2000 480 2100 480 {}
N 2000 540 2000 560 {}
N 2000 560 2800 560 {}
N 2008 280 2008 328 {}
N 2100 80 2200 80 {}
N 2100 480 2200 480 {}
N 2200 140 2200 310 {}
N 2200 310 2200 420 {}
N 2200 310 2300 310 {}
N 2300 310 2300 440 {}
N 2300 310 2400 310 {}
N 2300 470 2300 500 {}
N 2392 202 2392 250 {}
N 2392 250 2400 250 {}
N 2400 180 2400 220 {}
N 2400 280 2400 310 {}
N 2400 310 2400 340 {}
N 2400 370 2400 400 {}
N 2400 400 2400 430 {}
N 2440 250 2460 250 {}
N 2440 370 2460 370 {}
N 2460 250 2460 310 {}
N 2460 310 2460 370 {}
N 2460 310 2520 310 {}
N 2800 0 2800 20 {}
N 2800 0 3500 0 {}
N 2800 80 2800 250 {}
N 2800 80 2900 80 {}
N 2800 280 2808 280 {}
N 2800 310 2800 480 {}
N 2800 480 2900 480 {}
N 2800 540 2800 560 {}
N 2800 560 3500 560 {}
N 2808 280 2808 328 {}
N 2900 80 3000 80 {}
N 2900 480 3000 480 {}
N 3000 140 3000 310 {}
N 3000 310 3000 420 {}
N 3000 310 3100 310 {}
N 3100 310 3100 440 {}
N 3100 310 3200 310 {}
N 3100 470 3100 500 {}
N 3192 202 3192 250 {}
N 3192 250 3200 250 {}
N 3200 180 3200 220 {}
N 3200 280 3200 310 {}
N 3200 310 3200 340 {}
N 3200 370 3200 400 {}
N 3200 400 3200 430 {}
N 3240 250 3260 250 {}
N 3240 370 3260 370 {}
N 3260 250 3260 310 {}
N 3260 310 3260 370 {}
N 3260 310 3320 310 {}
T {Injection-locked divide-by-2} -40 -580 0 0 0.4 0.4 {}
T {M18, M19: standby inverter,
minimum size} 1934 -440 0 0 0.15 0.15 {}
T {enable, parks pg at vdd} 234 -466 0 0 0.15 0.15 {}
T {diode, 8 units, so the mirror
runs near 0.1 V of overdrive} 434 -466 0 0 0.15 0.15 {}
T {enable, opens ivr} 434 -266 0 0 0.15 0.15 {}
T {bias feed, ivr / 8, saturated
down to 0.1 V} 934 -466 0 0 0.15 0.15 {}
T {injection bias, one threshold
above the tank common mode} 934 -266 0 0 0.15 0.15 {}
T {bias decoupling} 750 -230 0 0 0.15 0.15 {}
T {standby: parks vbi and the
injection gates at vss; the
diode M10 left them floating} 620 -120 0 0 0.15 0.15 {}
T {coupling, matches C1} 200 -10 0 0 0.15 0.15 {}
T {gate bias feed, matches R1} 450 30 0 0 0.15 0.15 {}
T {coupling, 6x the gate} 200 190 0 0 0.15 0.15 {}
T {gate bias feed, 21 kOhm} 450 230 0 0 0.15 0.15 {}
T {tail, 20 x ivr into ct, clear
of the start knee at 41 uA} 1234 -466 0 0 0.15 0.15 {}
T {dummy, same gate load on VCO
outn} 1074 -106 0 0 0.15 0.15 {}
T {standby: parks ct and the tank
at vss; off M4 and the pair
left them floating} 1354 -40 0 0 0.15 0.15 {}
T {pair, wide so the tank common
mode sits near 0.5 V} 1050 614 0 0 0.15 0.15 {}
T {pair, matches M5} 1414 614 0 0 0.15 0.15 {}
T {injection, gq for 12% range at
the slow corner and the VCO
swing} 1574 214 0 0 0.15 0.15 {}
T {fixed tank capacitance, sets
7.0 um, not 7.4, for the drawn
wiring on the tank} 1775 200 0 0 0.15 0.15 {}
T {C5, C6: bank bit 0} 2100 16 0 0 0.15 0.15 {}
T {bank switch, about 100 Ohm on,
bank Q near 25} 2014 214 0 0 0.15 0.15 {}
T {R3, R4: bank bias, 42 kOhm,
parks off nodes at the tank
common mode} 2215 30 0 0 0.15 0.15 {}
T {bit inverter, pulls up to ct} 2470 200 0 0 0.15 0.15 {}
T {bit inverter} 2470 356 0 0 0.15 0.15 {}
T {standby: parks nb0 at vss;
with its bit low and ct at vss
the PMOS M13 left it floating} 2330 505 0 0 0.15 0.15 {}
T {C7, C8: bank bit 1, twice bit
0} 2900 16 0 0 0.15 0.15 {}
T {bank switch, twice bit 0} 2814 214 0 0 0.15 0.15 {}
T {R5, R6: bank bias, 42 kOhm,
parks off nodes at the tank
common mode} 3015 30 0 0 0.15 0.15 {}
T {bit inverter, pulls up to ct} 3270 200 0 0 0.15 0.15 {}
T {bit inverter} 3270 356 0 0 0.15 0.15 {}
T {standby: parks nb1 at vss, as
M22 does nb0} 3130 505 0 0 0.15 0.15 {}
