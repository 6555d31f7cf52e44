v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter with hold switch} -40 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -320 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 320 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -40 0 0 0 {name=p2 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 300 0 0 0 {name=l0 sig_type=std_logic lab=holdb}
C {sg13g2_pr/rppd.sym} 560 -110 0 0 {name=R2 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=19.5k}
C {devices/lab_wire.sym} 560 -155 0 0 {name=l1 sig_type=std_logic lab=top}
C {sg13g2_pr/rppd.sym} 560 30 0 0 {name=R3 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=19.5k}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 560 100 0 0 {name=l2 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 520 160 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -120 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 2 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 700 -40 0 0 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 968 -70 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1172 -70 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l7 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1240 -120 0 1 {name=l8 sig_type=std_logic lab=holdb}
C {devices/lab_wire.sym} 1340 -200 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 1440 -120 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1640 -140 0 0 {name=R1 w=2e-6 l=92.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=12k}
C {devices/lab_wire.sym} 1760 -20 0 0 {name=l10 sig_type=std_logic lab=zero}
C {sg13g2_pr/cap_cmim.sym} 1640 50 0 0 {name=C1 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1850 50 0 0 {name=C2 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 50 0 0 {name=C3 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2270 50 0 0 {name=C4 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2480 50 0 0 {name=C5 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2690 50 0 0 {name=C6 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 50 0 0 {name=C7 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3110 50 0 0 {name=C8 model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {devices/iopin.sym} 3200 -200 0 0 {name=p3 lab=vctrl}
N -40 -320 220 -320 {}
N 220 -320 560 -320 {}
N -40 320 220 320 {}
N 220 320 560 320 {}
N 560 320 1240 320 {}
N 220 -320 220 -110 {}
N 220 -110 220 -80 {}
N 220 320 220 110 {}
N 220 110 220 80 {}
N -40 0 180 0 {}
N 180 -80 180 0 {}
N 180 0 180 80 {}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 220 0 380 0 {}
N 380 0 380 -200 {}
N 380 -200 520 -200 {}
N 560 -320 560 -230 {}
N 560 -230 560 -200 {}
N 560 -170 560 -140 {}
N 560 -80 560 -40 {}
N 560 -40 560 0 {}
N 560 60 560 130 {}
N 560 190 560 160 {}
N 560 190 560 320 {}
N 560 -40 960 -40 {}
N 960 -40 1180 -40 {}
N 960 -90 960 -40 {}
N 1180 -90 1180 -40 {}
N 960 -150 960 -200 {}
N 960 -200 1180 -200 {}
N 1180 -150 1180 -200 {}
N 960 -120 968 -120 {}
N 968 -120 968 -70 {}
N 1180 -120 1172 -120 {}
N 1172 -120 1172 -70 {}
N 920 -120 900 -120 {}
N 1220 -120 1240 -120 {}
N 1180 -200 1440 -200 {}
N 1440 -200 1640 -200 {}
N 1640 -200 3200 -200 {}
N 1440 -200 1440 -150 {}
N 1440 -90 1440 320 {}
N 1640 -200 1640 -170 {}
N 1640 -110 1640 -20 {}
N 1640 -20 1850 -20 {}
N 1850 -20 2060 -20 {}
N 2060 -20 2270 -20 {}
N 2270 -20 2480 -20 {}
N 2480 -20 2690 -20 {}
N 2690 -20 2900 -20 {}
N 2900 -20 3110 -20 {}
N 1640 -20 1640 20 {}
N 1640 80 1640 320 {}
N 1850 -20 1850 20 {}
N 1850 80 1850 320 {}
N 2060 -20 2060 20 {}
N 2060 80 2060 320 {}
N 2270 -20 2270 20 {}
N 2270 80 2270 320 {}
N 2480 -20 2480 20 {}
N 2480 80 2480 320 {}
N 2690 -20 2690 20 {}
N 2690 80 2690 320 {}
N 2900 -20 2900 20 {}
N 2900 80 2900 320 {}
N 3110 -20 3110 20 {}
N 3110 80 3110 320 {}
N 1240 320 1440 320 {}
N 1440 320 1640 320 {}
N 1640 320 1850 320 {}
N 1850 320 2060 320 {}
N 2060 320 2270 320 {}
N 2270 320 2480 320 {}
N 2480 320 2690 320 {}
N 2690 320 2900 320 {}
N 2900 320 3110 320 {}
T {M1, M2: hold inverter,
minimum size} 240 -170 0 0 0.2 0.2 {}
T {divider switch, on only
while held} 630 -250 0 0 0.2 0.2 {}
T {R2, R3: vmid divider,
about 20 kOhm a side,
30 uA while held} 720 0 0 0 0.2 0.2 {}
T {always on: parks the divider at
vss while hold is open, where it
floated; M5 alone switches it} 630 210 0 0 0.2 0.2 {}
T {M3, M4: hold switch, ties vctrl
to vmid = 0.5 vdd while held} 920 -290 0 0 0.2 0.2 {}
T {C2 = 0.5 pF,
the ripple pole} 1460 -250 0 0 0.2 0.2 {}
T {12 kOhm at typical, the loop zero,
so that the pump's trim codes reach
the loop gain of the hot fast corner} 1660 -250 0 0 0.2 0.2 {}
T {C1 to C8: the loop's C1, 27.5 pF as eight devices of 3.4 pF,
so that R1 C1 keeps the 330 ns zero of 10 kOhm and 33 pF,
each under the kit's 5625 um2 limit for one device} 1660 130 0 0 0.2 0.2 {}
