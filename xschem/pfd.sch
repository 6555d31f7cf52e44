v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} 0 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 90 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=rst}
C {opin.sym} -400 150 0 0 {name=p6 lab=up}
C {opin.sym} -400 180 0 0 {name=p7 lab=upb}
C {opin.sym} -400 210 0 0 {name=p8 lab=dn}
C {opin.sym} -400 240 0 0 {name=p9 lab=dnb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=qu}
C {lab_pin.sym} 90 0 0 1 {name=l5 sig_type=std_logic lab=qun}
T {up flip-flop, D tied high} -60 45 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 580 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} -90 600 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 620 0 0 {name=l8 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 90 580 0 1 {name=l9 sig_type=std_logic lab=qd}
C {lab_pin.sym} 90 600 0 1 {name=l10 sig_type=std_logic lab=qdn}
T {down flip-flop, D tied high} -60 645 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 300 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 320 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 280 0 0 {name=l11 sig_type=std_logic lab=qu}
C {lab_pin.sym} 240 320 0 0 {name=l12 sig_type=std_logic lab=qd}
N 360 300 440 300 {}
C {lab_pin.sym} 400 300 0 0 {name=l13 sig_type=std_logic lab=both}
C {lab_pin.sym} 440 340 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 560 320 0 1 {name=l15 sig_type=std_logic lab=rstn}
T {both outputs high} 240 345 0 0 0.15 0.15 {}
T {AND or rst clears both; no delay cell, as the drivers' slow edges stretch the pulse} 440 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -700 0 0 {name=l16 sig_type=std_logic lab=qu}
N 1020 -700 1340 -700 {}
N 1340 -700 1380 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -760 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -640 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -790 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -760 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -610 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -640 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1380 -760 1380 -700 {}
N 1380 -700 1380 -640 {}
N 1420 -730 1420 -700 {}
N 1420 -700 1420 -670 {}
T {pre-driver: light load on Q} 1360 -590 0 0 0.15 0.15 {}
N 1420 -700 1580 -700 {}
C {lab_pin.sym} 1580 -700 0 0 {name=l21 sig_type=std_logic lab=up_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -760 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -640 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -790 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -760 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -610 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -640 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1580 -760 1580 -700 {}
N 1580 -700 1580 -640 {}
N 1620 -730 1620 -700 {}
N 1620 -700 1620 -670 {}
T {up driver: about 70 fF of PMOS switch gate; NMOS as wide as PMOS so falls lead rises (make before break)} 1560 -590 0 0 0.15 0.15 {}
N 1620 -700 1720 -700 {}
C {lab_pin.sym} 1720 -700 0 1 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 1020 -360 0 0 {name=l27 sig_type=std_logic lab=qun}
N 1020 -360 1120 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -330 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -330 0 1 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -330 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 1120 -360 1160 -360 {}
N 1120 -300 1160 -300 {}
T {pass gate: stands in for the Q stage that Q_N skips} 1060 -280 0 0 0.15 0.15 {}
N 1160 -300 1340 -300 {}
C {lab_pin.sym} 1340 -300 0 1 {name=l32 sig_type=std_logic lab=upb_pass}
N 1340 -300 1380 -300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -240 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -360 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -210 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -240 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1380 -360 1380 -300 {}
N 1380 -300 1380 -240 {}
N 1420 -330 1420 -300 {}
N 1420 -300 1420 -270 {}
T {pre-driver: as M1, M2} 1360 -190 0 0 0.15 0.15 {}
N 1420 -300 1580 -300 {}
C {lab_pin.sym} 1580 -300 0 0 {name=l37 sig_type=std_logic lab=upb_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -360 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -210 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -240 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1580 -360 1580 -300 {}
N 1580 -300 1580 -240 {}
N 1620 -330 1620 -300 {}
N 1620 -300 1620 -270 {}
T {upb driver: as M3, M4, into the vctrl switch} 1560 -190 0 0 0.15 0.15 {}
N 1620 -300 1720 -300 {}
C {lab_pin.sym} 1720 -300 0 1 {name=l42 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1020 1000 0 0 {name=l43 sig_type=std_logic lab=qd}
N 1020 1000 1340 1000 {}
N 1340 1000 1380 1000 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 940 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1060 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 910 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 940 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1090 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1060 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1380 940 1380 1000 {}
N 1380 1000 1380 1060 {}
N 1420 970 1420 1000 {}
N 1420 1000 1420 1030 {}
T {pre-driver: as M1, M2} 1360 1110 0 0 0.15 0.15 {}
N 1420 1000 1580 1000 {}
C {lab_pin.sym} 1580 1000 0 0 {name=l48 sig_type=std_logic lab=dn_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 940 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1060 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 910 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 940 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1090 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1060 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1580 940 1580 1000 {}
N 1580 1000 1580 1060 {}
N 1620 970 1620 1000 {}
N 1620 1000 1620 1030 {}
T {dn driver: about 35 fF of NMOS switch gate; weak NMOS so rises lead falls (make before break)} 1560 1110 0 0 0.15 0.15 {}
N 1620 1000 1720 1000 {}
C {lab_pin.sym} 1720 1000 0 1 {name=l53 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 1340 0 0 {name=l54 sig_type=std_logic lab=qdn}
N 1020 1340 1120 1340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1370 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1370 0 1 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1370 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1370 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1370 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1370 0 0 {name=l58 sig_type=std_logic lab=vdd}
N 1120 1340 1160 1340 {}
N 1120 1400 1160 1400 {}
T {pass gate: as M5, M6} 1060 1420 0 0 0.15 0.15 {}
N 1160 1400 1340 1400 {}
C {lab_pin.sym} 1340 1400 0 1 {name=l59 sig_type=std_logic lab=dnb_pass}
N 1340 1400 1380 1400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1340 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1460 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1340 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1490 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1460 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1380 1340 1380 1400 {}
N 1380 1400 1380 1460 {}
N 1420 1370 1420 1400 {}
N 1420 1400 1420 1430 {}
T {pre-driver: as M1, M2} 1360 1510 0 0 0.15 0.15 {}
N 1420 1400 1580 1400 {}
C {lab_pin.sym} 1580 1400 0 0 {name=l64 sig_type=std_logic lab=dnb_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1340 0 0 {name=M20 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1460 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1310 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1340 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1490 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1460 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1580 1340 1580 1400 {}
N 1580 1400 1580 1460 {}
N 1620 1370 1620 1400 {}
N 1620 1400 1620 1430 {}
T {dnb driver: as M13, M14} 1560 1510 0 0 0.15 0.15 {}
N 1620 1400 1720 1400 {}
C {lab_pin.sym} 1720 1400 0 1 {name=l69 sig_type=std_logic lab=dnb}
C {sg13g2_pr/cap_cpara.sym} -200 600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 570 0 0 {name=l70 sig_type=std_logic lab=ref}
C {lab_pin.sym} -200 630 0 0 {name=l71 sig_type=std_logic lab=vss}
T {ref wire estimate} -260 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -200 800 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 770 0 0 {name=l72 sig_type=std_logic lab=fb}
C {lab_pin.sym} -200 830 0 0 {name=l73 sig_type=std_logic lab=vss}
T {fb wire estimate} -260 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -200 1000 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -200 970 0 0 {name=l74 sig_type=std_logic lab=rstn}
C {lab_pin.sym} -200 1030 0 0 {name=l75 sig_type=std_logic lab=vss}
T {rstn wire estimate} -260 1045 0 0 0.15 0.15 {}
