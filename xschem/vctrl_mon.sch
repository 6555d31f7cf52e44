v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control voltage monitor} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 40 -40 0 0 {name=p0 lab=vdd}
C {iopin.sym} 160 -40 0 0 {name=p1 lab=vss}
C {ipin.sym} 280 -40 0 0 {name=p2 lab=en}
C {ipin.sym} 400 -40 0 0 {name=p3 lab=nbias}
C {ipin.sym} 520 -40 0 0 {name=p4 lab=vctrl}
C {opin.sym} 640 -40 0 0 {name=p5 lab=hi}
C {opin.sym} 760 -40 0 0 {name=p6 lab=lo}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 1 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 230 0 0 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {ladder switch} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 230 0 0 {name=l14 sig_type=std_logic lab=high_ref}
T {80 of 260 um, high_ref = 0.692 vdd: 22 mV under the pump's range at 1.26 V} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l15 sig_type=std_logic lab=high_ref}
C {lab_pin.sym} 1700 230 0 0 {name=l16 sig_type=std_logic lab=low_ref}
T {96 of 260 um} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R3 w=0.5e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l17 sig_type=std_logic lab=low_ref}
C {lab_pin.sym} 2100 230 0 0 {name=l18 sig_type=std_logic lab=bottom}
T {84 of 260 um, low_ref = 0.323 vdd: room for the cold drift at 1.14 V} 2140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l19 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 80 460 0 1 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 490 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 460 0 0 {name=l22 sig_type=std_logic lab=vss}
T {ladder switch} 140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 460 0 1 {name=l24 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 490 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 460 0 0 {name=l26 sig_type=std_logic lab=vss}
T {grounds both references when disabled, so no path crosses an input pair} 540 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=M5 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l27 sig_type=std_logic lab=high_tail}
C {lab_pin.sym} 880 460 0 1 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 490 0 0 {name=l29 sig_type=std_logic lab=high_switch}
C {lab_pin.sym} 920 460 0 0 {name=l30 sig_type=std_logic lab=vss}
T {high comparator tail, 7.5 uA from nbias} 940 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l31 sig_type=std_logic lab=high_switch}
C {lab_pin.sym} 1280 460 0 1 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 490 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 460 0 0 {name=l34 sig_type=std_logic lab=vss}
T {tail switch} 1340 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 460 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l35 sig_type=std_logic lab=high_fold}
C {lab_pin.sym} 1680 460 0 1 {name=l36 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1720 490 0 0 {name=l37 sig_type=std_logic lab=high_tail}
C {lab_pin.sym} 1720 460 0 0 {name=l38 sig_type=std_logic lab=vss}
T {NMOS pair, the reference sits near 0.69 vdd} 1740 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l39 sig_type=std_logic lab=high_out}
C {lab_pin.sym} 2080 460 0 1 {name=l40 sig_type=std_logic lab=high_ref}
C {lab_pin.sym} 2120 490 0 0 {name=l41 sig_type=std_logic lab=high_tail}
C {lab_pin.sym} 2120 460 0 0 {name=l42 sig_type=std_logic lab=vss}
T {NMOS pair} 2140 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 720 0 1 {name=l44 sig_type=std_logic lab=high_fold}
C {lab_pin.sym} 120 750 0 0 {name=l45 sig_type=std_logic lab=high_fold}
C {lab_pin.sym} 120 720 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {load mirror} 140 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 720 0 1 {name=l48 sig_type=std_logic lab=high_fold}
C {lab_pin.sym} 520 750 0 0 {name=l49 sig_type=std_logic lab=high_out}
C {lab_pin.sym} 520 720 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {load mirror} 540 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l51 sig_type=std_logic lab=high_out}
C {lab_pin.sym} 880 720 0 1 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 750 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 720 0 0 {name=l54 sig_type=std_logic lab=vss}
T {holds hi low when disabled} 940 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 720 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 720 0 1 {name=l56 sig_type=std_logic lab=high_out}
C {lab_pin.sym} 1320 750 0 0 {name=l57 sig_type=std_logic lab=high_sharp}
C {lab_pin.sym} 1320 720 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {inverter} 1340 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 0 {name=l59 sig_type=std_logic lab=high_sharp}
C {lab_pin.sym} 1680 720 0 1 {name=l60 sig_type=std_logic lab=high_out}
C {lab_pin.sym} 1720 750 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 720 0 0 {name=l62 sig_type=std_logic lab=vss}
T {inverter, weak NMOS to switch near the balanced level of high_out} 1740 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 720 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 720 0 1 {name=l64 sig_type=std_logic lab=high_sharp}
C {lab_pin.sym} 2120 750 0 0 {name=l65 sig_type=std_logic lab=hi}
C {lab_pin.sym} 2120 720 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {output inverter} 2140 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l67 sig_type=std_logic lab=hi}
C {lab_pin.sym} 80 980 0 1 {name=l68 sig_type=std_logic lab=high_sharp}
C {lab_pin.sym} 120 1010 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 980 0 0 {name=l70 sig_type=std_logic lab=vss}
T {output inverter} 140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 980 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 950 0 0 {name=l71 sig_type=std_logic lab=local_pbias}
C {lab_pin.sym} 480 980 0 1 {name=l72 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 1010 0 0 {name=l73 sig_type=std_logic lab=local_switch}
C {lab_pin.sym} 520 980 0 0 {name=l74 sig_type=std_logic lab=vss}
T {5 uA from nbias for the PMOS tail bias} 540 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 980 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 950 0 0 {name=l75 sig_type=std_logic lab=local_switch}
C {lab_pin.sym} 880 980 0 1 {name=l76 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 1010 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 980 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bias switch} 940 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 980 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 950 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 980 0 1 {name=l80 sig_type=std_logic lab=local_pbias}
C {lab_pin.sym} 1320 1010 0 0 {name=l81 sig_type=std_logic lab=local_pbias}
C {lab_pin.sym} 1320 980 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {PMOS bias diode} 1340 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 980 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 950 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 980 0 1 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 1010 0 0 {name=l85 sig_type=std_logic lab=local_pbias}
C {lab_pin.sym} 1720 980 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {holds the PMOS bias off when disabled} 1740 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 980 0 0 {name=M18 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 950 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 980 0 1 {name=l88 sig_type=std_logic lab=local_pbias}
C {lab_pin.sym} 2120 1010 0 0 {name=l89 sig_type=std_logic lab=low_tail}
C {lab_pin.sym} 2120 980 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {low comparator tail, 7.5 uA} 2140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1240 0 0 {name=M19 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1210 0 0 {name=l91 sig_type=std_logic lab=low_tail}
C {lab_pin.sym} 80 1240 0 1 {name=l92 sig_type=std_logic lab=low_ref}
C {lab_pin.sym} 120 1270 0 0 {name=l93 sig_type=std_logic lab=low_fold}
C {lab_pin.sym} 120 1240 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {PMOS pair, the reference sits near 0.31 vdd} 140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1240 0 0 {name=M20 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1210 0 0 {name=l95 sig_type=std_logic lab=low_tail}
C {lab_pin.sym} 480 1240 0 1 {name=l96 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 1270 0 0 {name=l97 sig_type=std_logic lab=low_out}
C {lab_pin.sym} 520 1240 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {PMOS pair} 540 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1240 0 0 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1210 0 0 {name=l99 sig_type=std_logic lab=low_fold}
C {lab_pin.sym} 880 1240 0 1 {name=l100 sig_type=std_logic lab=low_fold}
C {lab_pin.sym} 920 1270 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1240 0 0 {name=l102 sig_type=std_logic lab=vss}
T {load mirror} 940 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1240 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 0 {name=l103 sig_type=std_logic lab=low_out}
C {lab_pin.sym} 1280 1240 0 1 {name=l104 sig_type=std_logic lab=low_fold}
C {lab_pin.sym} 1320 1270 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1240 0 0 {name=l106 sig_type=std_logic lab=vss}
T {load mirror} 1340 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1240 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1210 0 0 {name=l107 sig_type=std_logic lab=low_out}
C {lab_pin.sym} 1680 1240 0 1 {name=l108 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 1270 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1240 0 0 {name=l110 sig_type=std_logic lab=vss}
T {holds lo low when disabled} 1740 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1240 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1210 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1240 0 1 {name=l112 sig_type=std_logic lab=low_out}
C {lab_pin.sym} 2120 1270 0 0 {name=l113 sig_type=std_logic lab=low_sharp}
C {lab_pin.sym} 2120 1240 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {inverter, weak PMOS to switch near the balanced level of low_out} 2140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l115 sig_type=std_logic lab=low_sharp}
C {lab_pin.sym} 80 1500 0 1 {name=l116 sig_type=std_logic lab=low_out}
C {lab_pin.sym} 120 1530 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1500 0 0 {name=l118 sig_type=std_logic lab=vss}
T {inverter} 140 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1500 0 1 {name=l120 sig_type=std_logic lab=low_sharp}
C {lab_pin.sym} 520 1530 0 0 {name=l121 sig_type=std_logic lab=lo}
C {lab_pin.sym} 520 1500 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {output inverter} 540 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l123 sig_type=std_logic lab=lo}
C {lab_pin.sym} 880 1500 0 1 {name=l124 sig_type=std_logic lab=low_sharp}
C {lab_pin.sym} 920 1530 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l126 sig_type=std_logic lab=vss}
T {output inverter} 940 1540 0 0 0.15 0.15 {}
