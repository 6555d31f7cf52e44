v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 40 -40 0 0 {name=p0 lab=vdd}
C {iopin.sym} 160 -40 0 0 {name=p1 lab=vss}
C {ipin.sym} 280 -40 0 0 {name=p2 lab=en}
C {ipin.sym} 400 -40 0 0 {name=p3 lab=up}
C {ipin.sym} 520 -40 0 0 {name=p4 lab=upb}
C {ipin.sym} 640 -40 0 0 {name=p5 lab=dn}
C {ipin.sym} 760 -40 0 0 {name=p6 lab=dnb}
C {iopin.sym} 880 -40 0 0 {name=p7 lab=vctrl}
C {ipin.sym} 1000 -40 0 0 {name=p8 lab=ivr}
C {ipin.sym} 1120 -40 0 0 {name=p9 lab=nbias}
C {ipin.sym} 1240 -40 0 0 {name=p10 lab=pbias}
C {ipin.sym} 1360 -40 0 0 {name=p11 lab=trim2}
C {ipin.sym} 1480 -40 0 0 {name=p12 lab=trim1}
C {ipin.sym} 1600 -40 0 0 {name=p13 lab=trim0}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M3 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l9 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 880 200 0 1 {name=l10 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 920 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {takes the 50 uA V/R current, 6.25 uA a finger; 2u/2u as the sink fingers} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l13 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1280 200 0 1 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {turns every sink off when disabled} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 200 0 1 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 230 0 0 {name=l19 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 1720 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {turns every source off when disabled} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 200 0 1 {name=l22 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2120 230 0 0 {name=l23 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 2120 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {trim2 inverter} 2140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l25 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 80 460 0 1 {name=l26 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 120 490 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 460 0 0 {name=l28 sig_type=std_logic lab=vss}
T {trim2 inverter} 140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l29 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 480 460 0 1 {name=l30 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 520 490 0 0 {name=l31 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 520 460 0 0 {name=l32 sig_type=std_logic lab=vss}
T {passes the mirror gate to the trim2 legs} 540 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l33 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 880 460 0 1 {name=l34 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 920 490 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {turns the trim2 legs off} 940 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 460 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 460 0 1 {name=l38 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1320 490 0 0 {name=l39 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 1320 460 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {trim1 inverter} 1340 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 460 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l41 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 1680 460 0 1 {name=l42 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1720 490 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=l44 sig_type=std_logic lab=vss}
T {trim1 inverter} 1740 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l45 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 2080 460 0 1 {name=l46 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2120 490 0 0 {name=l47 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 2120 460 0 0 {name=l48 sig_type=std_logic lab=vss}
T {passes the mirror gate to the trim1 legs} 2140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 0 {name=l49 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 80 720 0 1 {name=l50 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 120 750 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 720 0 0 {name=l52 sig_type=std_logic lab=vss}
T {turns the trim1 legs off} 140 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 720 0 1 {name=l54 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 520 750 0 0 {name=l55 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 520 720 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {trim0 inverter} 540 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l57 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 880 720 0 1 {name=l58 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 920 750 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 720 0 0 {name=l60 sig_type=std_logic lab=vss}
T {trim0 inverter} 940 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l61 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1280 720 0 1 {name=l62 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1320 750 0 0 {name=l63 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1320 720 0 0 {name=l64 sig_type=std_logic lab=vss}
T {passes the mirror gate to the trim0 legs} 1340 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 0 {name=l65 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1680 720 0 1 {name=l66 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 1720 750 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 720 0 0 {name=l68 sig_type=std_logic lab=vss}
T {turns the trim0 legs off} 1740 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=M18 l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l69 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2080 720 0 1 {name=l70 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 2120 750 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 720 0 0 {name=l72 sig_type=std_logic lab=vss}
T {base legs, half of the nominal Icp, 6.4 uA a finger so 32 fingers give 205 uA; 2u/2u so the replica matches} 2140 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=M19 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l73 sig_type=std_logic lab=replica_sink}
C {lab_pin.sym} 80 980 0 1 {name=l74 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 120 1010 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 980 0 0 {name=l76 sig_type=std_logic lab=vss}
T {replica of the ivr legs, one quarter; its threshold set the zero-charge offset's spread} 140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 980 0 0 {name=M20 l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 950 0 0 {name=l77 sig_type=std_logic lab=sink}
C {lab_pin.sym} 480 980 0 1 {name=l78 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 520 1010 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 980 0 0 {name=l80 sig_type=std_logic lab=vss}
T {trim2 legs, half of the nominal Icp, 6.4 uA a finger so 32 fingers give 205 uA} 540 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 980 0 0 {name=M21 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 950 0 0 {name=l81 sig_type=std_logic lab=replica_sink}
C {lab_pin.sym} 880 980 0 1 {name=l82 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 920 1010 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 980 0 0 {name=l84 sig_type=std_logic lab=vss}
T {replica of the gate2 legs, one quarter} 940 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 980 0 0 {name=M22 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 950 0 0 {name=l85 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1280 980 0 1 {name=l86 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1320 1010 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 980 0 0 {name=l88 sig_type=std_logic lab=vss}
T {trim1 legs, a quarter, 6.4 uA a finger so 32 fingers give 205 uA} 1340 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 980 0 0 {name=M23 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 950 0 0 {name=l89 sig_type=std_logic lab=replica_sink}
C {lab_pin.sym} 1680 980 0 1 {name=l90 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1720 1010 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 980 0 0 {name=l92 sig_type=std_logic lab=vss}
T {replica of the gate1 legs, one quarter} 1740 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 980 0 0 {name=M24 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 950 0 0 {name=l93 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2080 980 0 1 {name=l94 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 2120 1010 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 980 0 0 {name=l96 sig_type=std_logic lab=vss}
T {trim0 legs, an eighth, 6.4 uA a finger so 32 fingers give 205 uA} 2140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1240 0 0 {name=M25 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1210 0 0 {name=l97 sig_type=std_logic lab=replica_sink}
C {lab_pin.sym} 80 1240 0 1 {name=l98 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 120 1270 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1240 0 0 {name=l100 sig_type=std_logic lab=vss}
T {replica of the gate0 legs, one quarter} 140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1240 0 0 {name=M26 l=1u w=10u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1210 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1240 0 1 {name=l102 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 520 1270 0 0 {name=l103 sig_type=std_logic lab=source}
C {lab_pin.sym} 520 1240 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {up source, wide for 0.24 V of headroom at the slow corner} 540 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1240 0 0 {name=M27 l=1u w=10u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1210 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1240 0 1 {name=l106 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 920 1270 0 0 {name=l107 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 920 1240 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {replica up source, one quarter} 940 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1240 0 0 {name=M28 l=0.13u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 0 {name=l109 sig_type=std_logic lab=source}
C {lab_pin.sym} 1280 1240 0 1 {name=l110 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1320 1270 0 0 {name=l111 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 1240 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {steers the up current to vctrl} 1340 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1240 0 0 {name=M29 l=0.13u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1210 0 0 {name=l113 sig_type=std_logic lab=source}
C {lab_pin.sym} 1680 1240 0 1 {name=l114 sig_type=std_logic lab=up}
C {lab_pin.sym} 1720 1270 0 0 {name=l115 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1720 1240 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {steers the up current to the dump node} 1740 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1240 0 0 {name=M30 l=0.13u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1210 0 0 {name=l117 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2080 1240 0 1 {name=l118 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 1270 0 0 {name=l119 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2120 1240 0 0 {name=l120 sig_type=std_logic lab=vss}
T {steers the down current from vctrl} 2140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=M31 l=0.13u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l121 sig_type=std_logic lab=dump}
C {lab_pin.sym} 80 1500 0 1 {name=l122 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 120 1530 0 0 {name=l123 sig_type=std_logic lab=sink}
C {lab_pin.sym} 120 1500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {steers the down current from the dump node} 140 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=M32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l125 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 480 1500 0 1 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 1530 0 0 {name=l127 sig_type=std_logic lab=replica}
C {lab_pin.sym} 520 1500 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {replica of the up switch, always on} 540 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l129 sig_type=std_logic lab=replica}
C {lab_pin.sym} 880 1500 0 1 {name=l130 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 1530 0 0 {name=l131 sig_type=std_logic lab=replica_sink}
C {lab_pin.sym} 920 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
T {replica of the down switch, always on} 940 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=M34 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 0 {name=l133 sig_type=std_logic lab=match_ntail}
C {lab_pin.sym} 1280 1500 0 1 {name=l134 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 1530 0 0 {name=l135 sig_type=std_logic lab=match_nswitch}
C {lab_pin.sym} 1320 1500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {match: NMOS pair tail, 10 uA from nbias} 1340 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1500 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 0 {name=l137 sig_type=std_logic lab=match_nswitch}
C {lab_pin.sym} 1680 1500 0 1 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 1530 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1500 0 0 {name=l140 sig_type=std_logic lab=vss}
T {match: tail switch} 1740 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=M36 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l141 sig_type=std_logic lab=match_nfold}
C {lab_pin.sym} 2080 1500 0 1 {name=l142 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2120 1530 0 0 {name=l143 sig_type=std_logic lab=match_ntail}
C {lab_pin.sym} 2120 1500 0 0 {name=l144 sig_type=std_logic lab=vss}
T {match: NMOS pair, serves the upper input range} 2140 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=M37 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 0 {name=l145 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 80 1760 0 1 {name=l146 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 120 1790 0 0 {name=l147 sig_type=std_logic lab=match_ntail}
C {lab_pin.sym} 120 1760 0 0 {name=l148 sig_type=std_logic lab=vss}
T {match: NMOS pair} 140 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1760 0 0 {name=M38 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1760 0 1 {name=l150 sig_type=std_logic lab=match_nfold}
C {lab_pin.sym} 520 1790 0 0 {name=l151 sig_type=std_logic lab=match_nfold}
C {lab_pin.sym} 520 1760 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {match: NMOS pair load} 540 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1760 0 0 {name=M39 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1760 0 1 {name=l154 sig_type=std_logic lab=match_nfold}
C {lab_pin.sym} 920 1790 0 0 {name=l155 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 920 1760 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {match: NMOS pair load} 940 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=M40 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 0 {name=l157 sig_type=std_logic lab=match_pswitch}
C {lab_pin.sym} 1280 1760 0 1 {name=l158 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 1790 0 0 {name=l159 sig_type=std_logic lab=match_ptail}
C {lab_pin.sym} 1320 1760 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {match: PMOS pair tail, 10 uA from pbias} 1340 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1760 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1730 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1760 0 1 {name=l162 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 1790 0 0 {name=l163 sig_type=std_logic lab=match_pswitch}
C {lab_pin.sym} 1720 1760 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {match: tail switch} 1740 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1760 0 0 {name=M42 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 0 {name=l165 sig_type=std_logic lab=match_ptail}
C {lab_pin.sym} 2080 1760 0 1 {name=l166 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2120 1790 0 0 {name=l167 sig_type=std_logic lab=match_pfold}
C {lab_pin.sym} 2120 1760 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {match: PMOS pair, serves the lower input range} 2140 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2020 0 0 {name=M43 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1990 0 0 {name=l169 sig_type=std_logic lab=match_ptail}
C {lab_pin.sym} 80 2020 0 1 {name=l170 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 120 2050 0 0 {name=l171 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 120 2020 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {match: PMOS pair} 140 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2020 0 0 {name=M44 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1990 0 0 {name=l173 sig_type=std_logic lab=match_pfold}
C {lab_pin.sym} 480 2020 0 1 {name=l174 sig_type=std_logic lab=match_pfold}
C {lab_pin.sym} 520 2050 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2020 0 0 {name=l176 sig_type=std_logic lab=vss}
T {match: PMOS pair load} 540 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2020 0 0 {name=M45 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1990 0 0 {name=l177 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 880 2020 0 1 {name=l178 sig_type=std_logic lab=match_pfold}
C {lab_pin.sym} 920 2050 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2020 0 0 {name=l180 sig_type=std_logic lab=vss}
T {match: PMOS pair load} 940 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2020 0 0 {name=M46 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1990 0 0 {name=l181 sig_type=std_logic lab=buffer_ntail}
C {lab_pin.sym} 1280 2020 0 1 {name=l182 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 2050 0 0 {name=l183 sig_type=std_logic lab=buffer_nswitch}
C {lab_pin.sym} 1320 2020 0 0 {name=l184 sig_type=std_logic lab=vss}
T {buffer: NMOS pair tail, 80 uA from nbias, to return a pulse's charge within the period} 1340 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2020 0 0 {name=M47 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1990 0 0 {name=l185 sig_type=std_logic lab=buffer_nswitch}
C {lab_pin.sym} 1680 2020 0 1 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 2050 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2020 0 0 {name=l188 sig_type=std_logic lab=vss}
T {buffer: tail switch} 1740 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2020 0 0 {name=M48 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1990 0 0 {name=l189 sig_type=std_logic lab=buffer_nfold}
C {lab_pin.sym} 2080 2020 0 1 {name=l190 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2120 2050 0 0 {name=l191 sig_type=std_logic lab=buffer_ntail}
C {lab_pin.sym} 2120 2020 0 0 {name=l192 sig_type=std_logic lab=vss}
T {buffer: NMOS pair, serves the upper input range; long for a low offset} 2140 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2280 0 0 {name=M49 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2250 0 0 {name=l193 sig_type=std_logic lab=dump}
C {lab_pin.sym} 80 2280 0 1 {name=l194 sig_type=std_logic lab=dump}
C {lab_pin.sym} 120 2310 0 0 {name=l195 sig_type=std_logic lab=buffer_ntail}
C {lab_pin.sym} 120 2280 0 0 {name=l196 sig_type=std_logic lab=vss}
T {buffer: NMOS pair} 140 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2280 0 0 {name=M50 l=1.5u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2250 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2280 0 1 {name=l198 sig_type=std_logic lab=buffer_nfold}
C {lab_pin.sym} 520 2310 0 0 {name=l199 sig_type=std_logic lab=buffer_nfold}
C {lab_pin.sym} 520 2280 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {buffer: NMOS pair load, wide for a low saturation voltage at high vctrl} 540 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2280 0 0 {name=M51 l=1.5u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2250 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2280 0 1 {name=l202 sig_type=std_logic lab=buffer_nfold}
C {lab_pin.sym} 920 2310 0 0 {name=l203 sig_type=std_logic lab=dump}
C {lab_pin.sym} 920 2280 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {buffer: NMOS pair load, wide for a low saturation voltage at high vctrl} 940 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2280 0 0 {name=M52 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2250 0 0 {name=l205 sig_type=std_logic lab=buffer_pswitch}
C {lab_pin.sym} 1280 2280 0 1 {name=l206 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 2310 0 0 {name=l207 sig_type=std_logic lab=buffer_ptail}
C {lab_pin.sym} 1320 2280 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {buffer: PMOS pair tail, 80 uA from pbias, as M46} 1340 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2280 0 0 {name=M53 l=0.13u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2250 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 2280 0 1 {name=l210 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 2310 0 0 {name=l211 sig_type=std_logic lab=buffer_pswitch}
C {lab_pin.sym} 1720 2280 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {buffer: tail switch} 1740 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2280 0 0 {name=M54 l=2u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2250 0 0 {name=l213 sig_type=std_logic lab=buffer_ptail}
C {lab_pin.sym} 2080 2280 0 1 {name=l214 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2120 2310 0 0 {name=l215 sig_type=std_logic lab=buffer_pfold}
C {lab_pin.sym} 2120 2280 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {buffer: PMOS pair, serves the lower input range; long for a low offset} 2140 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2540 0 0 {name=M55 l=2u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2510 0 0 {name=l217 sig_type=std_logic lab=buffer_ptail}
C {lab_pin.sym} 80 2540 0 1 {name=l218 sig_type=std_logic lab=dump}
C {lab_pin.sym} 120 2570 0 0 {name=l219 sig_type=std_logic lab=dump}
C {lab_pin.sym} 120 2540 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {buffer: PMOS pair} 140 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2540 0 0 {name=M56 l=1.5u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2510 0 0 {name=l221 sig_type=std_logic lab=buffer_pfold}
C {lab_pin.sym} 480 2540 0 1 {name=l222 sig_type=std_logic lab=buffer_pfold}
C {lab_pin.sym} 520 2570 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2540 0 0 {name=l224 sig_type=std_logic lab=vss}
T {buffer: PMOS pair load, wide for a low saturation voltage at low vctrl} 540 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2540 0 0 {name=M57 l=1.5u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2510 0 0 {name=l225 sig_type=std_logic lab=dump}
C {lab_pin.sym} 880 2540 0 1 {name=l226 sig_type=std_logic lab=buffer_pfold}
C {lab_pin.sym} 920 2570 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2540 0 0 {name=l228 sig_type=std_logic lab=vss}
T {buffer: PMOS pair load, wide for a low saturation voltage at low vctrl} 940 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2540 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2510 0 0 {name=l229 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 1300 2570 0 0 {name=l230 sig_type=std_logic lab=replica}
T {Miller compensation of the matching loop, about 0.5 pF} 1340 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2540 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2510 0 0 {name=l231 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1700 2570 0 0 {name=l232 sig_type=std_logic lab=vss}
T {holds the dump node through a pulse, about 1 pF; smaller so the buffer settles within the period} 1740 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2540 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 2510 0 0 {name=l233 sig_type=std_logic lab=up}
C {lab_pin.sym} 2100 2570 0 0 {name=l234 sig_type=std_logic lab=vss}
T {estimated wire from the detector} 2140 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 2800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 2770 0 0 {name=l235 sig_type=std_logic lab=upb}
C {lab_pin.sym} 100 2830 0 0 {name=l236 sig_type=std_logic lab=vss}
T {estimated wire from the detector} 140 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 2800 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 2770 0 0 {name=l237 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 2830 0 0 {name=l238 sig_type=std_logic lab=vss}
T {estimated wire from the detector} 540 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2800 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 2770 0 0 {name=l239 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 900 2830 0 0 {name=l240 sig_type=std_logic lab=vss}
T {estimated wire from the detector} 940 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2800 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 0 {name=l241 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 2830 0 0 {name=l242 sig_type=std_logic lab=vss}
T {estimated wire to the loop filter} 1340 2840 0 0 0.15 0.15 {}
