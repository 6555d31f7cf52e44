v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter with hold switch} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 40 -40 0 0 {name=p0 lab=vdd}
C {iopin.sym} 160 -40 0 0 {name=p1 lab=vss}
C {iopin.sym} 280 -40 0 0 {name=p2 lab=vctrl}
C {ipin.sym} 400 -40 0 0 {name=p3 lab=hold}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R1 w=2e-6 l=77.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 230 0 0 {name=l2 sig_type=std_logic lab=zero}
T {10 kOhm, the loop zero} 140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C1 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 500 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C2 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l5 sig_type=std_logic lab=zero}
C {lab_pin.sym} 900 230 0 0 {name=l6 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C3 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1300 230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=C4 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l9 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1700 230 0 0 {name=l10 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=C5 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l11 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2100 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 2140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 460 0 0 {name=C6 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 430 0 0 {name=l13 sig_type=std_logic lab=zero}
C {lab_pin.sym} 100 490 0 0 {name=l14 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 460 0 0 {name=C7 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=l15 sig_type=std_logic lab=zero}
C {lab_pin.sym} 500 490 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 540 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=C8 model=cap_cmim w=52.4e-6 l=52.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l17 sig_type=std_logic lab=zero}
C {lab_pin.sym} 900 490 0 0 {name=l18 sig_type=std_logic lab=vss}
T {one eighth of C1 = 33 pF, under the 5625 um2 limit of one device} 940 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 460 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l19 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 490 0 0 {name=l20 sig_type=std_logic lab=vss}
T {C2 = 0.5 pF, the ripple pole} 1340 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 460 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 460 0 1 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1720 490 0 0 {name=l23 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1720 460 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {hold inverter} 1740 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l25 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2080 460 0 1 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 490 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 460 0 0 {name=l28 sig_type=std_logic lab=vss}
T {hold inverter} 2140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 0 {name=l29 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 720 0 1 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 750 0 0 {name=l31 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 120 720 0 0 {name=l32 sig_type=std_logic lab=vss}
T {hold switch, NMOS half} 140 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l33 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 480 720 0 1 {name=l34 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 520 750 0 0 {name=l35 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 720 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {hold switch, PMOS half} 540 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 720 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 720 0 1 {name=l38 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 920 750 0 0 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 720 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {divider on only while held} 940 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 720 0 0 {name=R2 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 690 0 0 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 750 0 0 {name=l42 sig_type=std_logic lab=vmid}
T {divider upper half, about 20 kOhm} 1340 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 720 0 0 {name=R3 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 690 0 0 {name=l43 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1700 750 0 0 {name=l44 sig_type=std_logic lab=bottom}
T {divider lower half, vmid = 0.5 vdd} 1740 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l45 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 2080 720 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 750 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 720 0 0 {name=l48 sig_type=std_logic lab=vss}
T {always on: parks the divider at vss while hold is open, where it floated; M5 alone switches it} 2140 760 0 0 0.15 0.15 {}
