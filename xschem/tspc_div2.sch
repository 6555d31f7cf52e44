v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2 with reset} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 90 0 0 {name=p4 lab=rst}
C {opin.sym} -400 120 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {reset inverter, slow path: minimum} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {reset inverter, minimum} -60 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 270 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {stage 1 data: two PMOS in series, twice the NMOS} 190 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 180 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 230 150 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 270 120 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 270 150 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {stage 1 clock: matches M3} 190 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 230 300 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 270 330 0 0 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 270 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {stage 1 pull-down} 190 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 450 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 420 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 230 450 0 0 {name=l22 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 270 480 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 450 0 0 {name=l24 sig_type=std_logic lab=vss}
T {blocks M5 in reset; as wide as M5} 190 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 630 0 0 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 230 600 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 270 570 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 600 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {holds a high in reset; minimum, no fight} 190 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {stage 2 precharge within half a clock} 440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 150 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 180 0 0 {name=l35 sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {stage 2 evaluate: discharges b before M12 wins} 440 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {stage 2 clock foot} 440 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 730 0 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 770 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {stage 3 pull-up} 690 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 730 150 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 770 180 0 0 {name=l47 sig_type=std_logic lab=n4}
C {lab_pin.sym} 770 150 0 0 {name=l48 sig_type=std_logic lab=vss}
T {stage 3 clocked pull-down} 690 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 0 {name=l49 sig_type=std_logic lab=n4}
C {lab_pin.sym} 730 300 0 0 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 770 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {stage 3 data pull-down} 690 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 450 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 480 0 0 {name=l53 sig_type=std_logic lab=qb}
C {lab_pin.sym} 730 450 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 770 420 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 450 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {holds qb high in reset: static hold} 690 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 0 0 0 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 -30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {output inverter: drives next stage clock} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 150 0 0 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 180 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l64 sig_type=std_logic lab=vss}
T {output inverter} 940 195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l65 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1250 30 0 0 {name=l66 sig_type=std_logic lab=vss}
T {clock input wire estimate} 1190 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 150 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1250 120 0 0 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 1250 180 0 0 {name=l68 sig_type=std_logic lab=vss}
T {output wire estimate} 1190 195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 300 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1250 270 0 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1250 330 0 0 {name=l70 sig_type=std_logic lab=vss}
T {feedback wire estimate} 1190 345 0 0 0.15 0.15 {}
