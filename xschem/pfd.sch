v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} 0 -200 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=qu}
C {lab_pin.sym} 90 0 0 0 {name=l5 sig_type=std_logic lab=qun}
T {up flip-flop, D tied high} -60 45 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} -90 200 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l8 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 90 180 0 0 {name=l9 sig_type=std_logic lab=qd}
C {lab_pin.sym} 90 200 0 0 {name=l10 sig_type=std_logic lab=qdn}
T {down flip-flop, D tied high} -60 245 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 80 0 0 {name=l11 sig_type=std_logic lab=qu}
C {lab_pin.sym} 240 120 0 0 {name=l12 sig_type=std_logic lab=qd}
C {lab_pin.sym} 360 100 0 0 {name=l13 sig_type=std_logic lab=both}
T {both outputs high} 240 145 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 100 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 100 0 0 {name=l14 sig_type=std_logic lab=both}
C {lab_pin.sym} 540 100 0 0 {name=l15 sig_type=std_logic lab=both_d}
T {reset delay: kit delay cell made the pulse 0.72 ns at slow, so a buffer} 440 145 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 100 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 80 0 0 {name=l16 sig_type=std_logic lab=both_d}
C {lab_pin.sym} 640 120 0 0 {name=l17 sig_type=std_logic lab=rst}
C {lab_pin.sym} 760 100 0 0 {name=l18 sig_type=std_logic lab=rstn}
T {delayed AND or rst clears both} 640 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=upi}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=qun}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {up driver: few fF pump load} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 0 {name=l23 sig_type=std_logic lab=upi}
C {lab_pin.sym} 980 -150 0 0 {name=l24 sig_type=std_logic lab=qun}
C {lab_pin.sym} 1020 -180 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -150 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {up driver, twice the NMOS} 940 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l27 sig_type=std_logic lab=up}
C {lab_pin.sym} 1230 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 30 0 0 {name=l29 sig_type=std_logic lab=upi}
C {lab_pin.sym} 1270 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {pass gate: matches the Q stage of upb} 1190 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -150 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -120 0 0 {name=l31 sig_type=std_logic lab=upi}
C {lab_pin.sym} 1230 -150 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -180 0 0 {name=l33 sig_type=std_logic lab=up}
C {lab_pin.sym} 1270 -150 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {pass gate, PMOS half} 1190 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l35 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1480 0 0 0 {name=l36 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1520 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {upb driver: same as M1} 1440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -120 0 0 {name=l39 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1480 -150 0 0 {name=l40 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1520 -180 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -150 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {upb driver: same as M2} 1440 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l43 sig_type=std_logic lab=dni}
C {lab_pin.sym} 980 300 0 0 {name=l44 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 1020 330 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {dn driver: same as M1} 940 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 480 0 0 {name=l47 sig_type=std_logic lab=dni}
C {lab_pin.sym} 980 450 0 0 {name=l48 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 1020 420 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 450 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {dn driver: same as M2} 940 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 300 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 270 0 0 {name=l51 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1230 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 330 0 0 {name=l53 sig_type=std_logic lab=dni}
C {lab_pin.sym} 1270 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {pass gate: same as M3} 1190 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 450 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 480 0 0 {name=l55 sig_type=std_logic lab=dni}
C {lab_pin.sym} 1230 450 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 420 0 0 {name=l57 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1270 450 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {pass gate: same as M4} 1190 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l59 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1480 300 0 0 {name=l60 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1520 330 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l62 sig_type=std_logic lab=vss}
T {dnb driver: same as M1} 1440 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 480 0 0 {name=l63 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1480 450 0 0 {name=l64 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1520 420 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 450 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {dnb driver: same as M2} 1440 495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l67 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1800 30 0 0 {name=l68 sig_type=std_logic lab=vss}
T {reference wire estimate} 1740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 150 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l69 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1800 180 0 0 {name=l70 sig_type=std_logic lab=vss}
T {feedback wire estimate} 1740 195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l71 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1800 330 0 0 {name=l72 sig_type=std_logic lab=vss}
T {reset wire estimate} 1740 345 0 0 0.15 0.15 {}
