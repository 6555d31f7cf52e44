v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias and V/R reference} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 40 -40 0 0 {name=p0 lab=vdd}
C {iopin.sym} 160 -40 0 0 {name=p1 lab=vss}
C {ipin.sym} 280 -40 0 0 {name=p2 lab=en}
C {opin.sym} 400 -40 0 0 {name=p3 lab=nbias}
C {opin.sym} 520 -40 0 0 {name=p4 lab=pbias}
C {opin.sym} 640 -40 0 0 {name=p5 lab=ivr_vco}
C {opin.sym} 760 -40 0 0 {name=p6 lab=ivr_div}
C {opin.sym} 880 -40 0 0 {name=p7 lab=ivr_cp}
C {opin.sym} 1000 -40 0 0 {name=p8 lab=ivr_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 200 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 230 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 480 200 0 1 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 200 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {defines nbias, 10 uA in w=2u l=1u} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M4 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 200 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 230 0 0 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} 1320 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {four times M3, sets gm by the resistor} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=R1 w=1e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l17 sig_type=std_logic lab=source}
C {lab_pin.sym} 1700 230 0 0 {name=l18 sig_type=std_logic lab=vss}
T {constant-gm resistor, trimmed for 10 uA at typical} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 200 0 1 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 230 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {defines pbias, 10 uA in w=4u l=1u} 2140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 460 0 1 {name=l24 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 490 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 460 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {mirrors M5 into M3} 140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 480 460 0 1 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 490 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 460 0 0 {name=l30 sig_type=std_logic lab=vss}
T {holds nbias low when disabled} 540 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 460 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 460 0 1 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 490 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 460 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {holds pbias high when disabled} 940 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 460 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 460 0 1 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 490 0 0 {name=l37 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1320 460 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {weak pull-up of the start-up node, under 1 uA} 1340 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 460 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l39 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1680 460 0 1 {name=l40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1720 490 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=l42 sig_type=std_logic lab=vss}
T {clears kick once nbias is up} 1740 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l43 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2080 460 0 1 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 490 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 460 0 0 {name=l46 sig_type=std_logic lab=vss}
T {clears kick when disabled} 2140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 80 720 0 1 {name=l48 sig_type=std_logic lab=kick}
C {lab_pin.sym} 120 750 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 720 0 0 {name=l50 sig_type=std_logic lab=vss}
T {start-up: pulls pbias down from the zero state} 140 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 720 0 1 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 750 0 0 {name=l53 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 720 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {divider switch, under 0.3% of R2} 540 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 720 0 0 {name=R2 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 690 0 0 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 750 0 0 {name=l56 sig_type=std_logic lab=vref}
T {divider upper half, about 50 kOhm} 940 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 720 0 0 {name=R3 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 690 0 0 {name=l57 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1300 750 0 0 {name=l58 sig_type=std_logic lab=bottom}
T {divider lower half, vref = 0.5 vdd} 1340 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 0 {name=l59 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1680 720 0 1 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 750 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 720 0 0 {name=l62 sig_type=std_logic lab=vss}
T {divider switch, under 0.3% of R3} 1740 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=M15 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 720 0 1 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 750 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 720 0 0 {name=l66 sig_type=std_logic lab=vss}
T {amplifier tail, 20 uA} 2140 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=M16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l67 sig_type=std_logic lab=fold}
C {lab_pin.sym} 80 980 0 1 {name=l68 sig_type=std_logic lab=vr}
C {lab_pin.sym} 120 1010 0 0 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 980 0 0 {name=l70 sig_type=std_logic lab=vss}
T {input pair, wide for low Vgs at vref} 140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 980 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 950 0 0 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 980 0 1 {name=l72 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 1010 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 980 0 0 {name=l74 sig_type=std_logic lab=vss}
T {input pair} 540 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 980 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 950 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 980 0 1 {name=l76 sig_type=std_logic lab=fold}
C {lab_pin.sym} 920 1010 0 0 {name=l77 sig_type=std_logic lab=fold}
C {lab_pin.sym} 920 980 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {load mirror, 10 uA} 940 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 980 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 950 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 980 0 1 {name=l80 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1320 1010 0 0 {name=l81 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1320 980 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {load mirror} 1340 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 980 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 950 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 980 0 1 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 1010 0 0 {name=l85 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1720 980 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {turns the V/R mirrors off when disabled} 1740 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 980 0 0 {name=M21 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 950 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 980 0 1 {name=l88 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 1010 0 0 {name=l89 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 980 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {forces 0.5 vdd across R4, 50 uA} 2140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 1240 0 0 {name=R4 w=2e-6 l=93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1210 0 0 {name=l91 sig_type=std_logic lab=vr}
C {lab_pin.sym} 100 1270 0 0 {name=l92 sig_type=std_logic lab=vss}
T {V/R resistor, about 12 kOhm} 140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1240 0 0 {name=M22 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1210 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1240 0 1 {name=l94 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 1270 0 0 {name=l95 sig_type=std_logic lab=ivr_vco}
C {lab_pin.sym} 520 1240 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {copy of M21, 50 uA to the VCO} 540 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1240 0 0 {name=M23 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1210 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1240 0 1 {name=l98 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 1270 0 0 {name=l99 sig_type=std_logic lab=ivr_cp}
C {lab_pin.sym} 920 1240 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {copy of M21, 50 uA to the pump} 940 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1240 0 0 {name=M24 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1240 0 1 {name=l102 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1320 1270 0 0 {name=l103 sig_type=std_logic lab=ivr_out}
C {lab_pin.sym} 1320 1240 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {copy of M21, 50 uA to the output buffer} 1340 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1240 0 0 {name=M25 l=1u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1210 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1240 0 1 {name=l106 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1720 1270 0 0 {name=l107 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1720 1240 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {one fifth of M21, 10 uA} 1740 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1240 0 0 {name=M26 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1210 0 0 {name=l109 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2080 1240 0 1 {name=l110 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2120 1270 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1240 0 0 {name=l112 sig_type=std_logic lab=vss}
T {diode for the divider sink} 2140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=M27 l=1u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l113 sig_type=std_logic lab=ivr_div}
C {lab_pin.sym} 80 1500 0 1 {name=l114 sig_type=std_logic lab=sink}
C {lab_pin.sym} 120 1530 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1500 0 0 {name=l116 sig_type=std_logic lab=vss}
T {five times M26, sinks 50 uA from the divider} 140 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l117 sig_type=std_logic lab=sink}
C {lab_pin.sym} 480 1500 0 1 {name=l118 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 1530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {holds the sink off when disabled} 540 1540 0 0 0.15 0.15 {}
