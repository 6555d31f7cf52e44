v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO core} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -80 0 0 {name=p3 lab=en}
C {ipin.sym} 360 -80 0 0 {name=p4 lab=vctrl}
C {ipin.sym} 480 -80 0 0 {name=p5 lab=band3}
C {ipin.sym} 600 -80 0 0 {name=p6 lab=band2}
C {ipin.sym} 720 -80 0 0 {name=p7 lab=band1}
C {ipin.sym} 840 -80 0 0 {name=p8 lab=band0}
C {iopin.sym} 960 -80 0 0 {name=p9 lab=outp}
C {iopin.sym} 1080 -80 0 0 {name=p10 lab=outn}
C {iopin.sym} 1200 -80 0 0 {name=p11 lab=ivr}
C {iopin.sym} 1320 -80 0 0 {name=p12 lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {cross pair: sized to start band 0 at the slow corner} 240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=0.13u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 100 0 0 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 130 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {cross pair: sized to start band 0 at the slow corner} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M3 l=0.25u w=1u ng=1 m=90 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 100 0 0 {name=l10 sig_type=std_logic lab=tg}
C {lab_pin.sym} 860 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail: x90 of the diode, enough to start band 0 at slow; short units keep its gate quick for the amplitude control} 880 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 70 0 0 {name=l13 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1140 100 0 0 {name=l14 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1180 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {diode for the 50 uA reference} 1200 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l17 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1460 100 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1500 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {pulls the mirror gate low when disabled} 1520 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {enable inverter} 1840 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 320 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {enable inverter} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=C1 model=cap_cmim w=13.26e-6 l=13.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 350 0 0 {name=l30 sig_type=std_logic lab=outn}
T {fixed tank capacitance, 0.27 pF differential; sets the band placement} 560 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=C10 model=cap_cmim w=5.08e-6 l=5.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 350 0 0 {name=l32 sig_type=std_logic lab=bp0}
T {bank bit 0: 1 unit(s) of 39 fF, about 75 MHz a unit} 880 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 320 0 0 {name=C11 model=cap_cmim w=5.08e-6 l=5.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 350 0 0 {name=l34 sig_type=std_logic lab=bn0}
T {bank bit 0: 1 unit(s) of 39 fF, about 75 MHz a unit} 1200 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 320 0 0 {name=M10 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l35 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 1460 320 0 0 {name=l36 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1500 350 0 0 {name=l37 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 1500 320 0 0 {name=l38 sig_type=std_logic lab=vss}
T {bank switch, 40 um a unit: band 0 keeps its swing at the slow corner} 1520 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=R10 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 290 0 0 {name=l39 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 1800 350 0 0 {name=l40 sig_type=std_logic lab=band0}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 1840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 540 0 0 {name=R11 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 510 0 0 {name=l41 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 200 570 0 0 {name=l42 sig_type=std_logic lab=band0}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 240 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 540 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l43 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 500 540 0 0 {name=l44 sig_type=std_logic lab=band0}
C {lab_pin.sym} 540 510 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 540 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {band inverter drives the switch gate} 560 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 540 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l47 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 820 540 0 0 {name=l48 sig_type=std_logic lab=band0}
C {lab_pin.sym} 860 570 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 540 0 0 {name=l50 sig_type=std_logic lab=vss}
T {band inverter drives the switch gate} 880 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 540 0 0 {name=C30 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1160 510 0 0 {name=l51 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 1160 570 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 1200 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1480 540 0 0 {name=C31 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l53 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 1480 570 0 0 {name=l54 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 1520 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 540 0 0 {name=C12 model=cap_cmim w=5.08e-6 l=5.08e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 510 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1800 570 0 0 {name=l56 sig_type=std_logic lab=bp1}
T {bank bit 1: 2 unit(s) of 39 fF, about 75 MHz a unit} 1840 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 760 0 0 {name=C13 model=cap_cmim w=5.08e-6 l=5.08e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 730 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 790 0 0 {name=l58 sig_type=std_logic lab=bn1}
T {bank bit 1: 2 unit(s) of 39 fF, about 75 MHz a unit} 240 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 760 0 0 {name=M11 l=0.13u w=40u ng=16 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 0 {name=l59 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 500 760 0 0 {name=l60 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 540 790 0 0 {name=l61 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 540 760 0 0 {name=l62 sig_type=std_logic lab=vss}
T {bank switch, 40 um a unit: band 0 keeps its swing at the slow corner} 560 800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 760 0 0 {name=R12 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 730 0 0 {name=l63 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 840 790 0 0 {name=l64 sig_type=std_logic lab=band1}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 880 800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 760 0 0 {name=R13 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 730 0 0 {name=l65 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1160 790 0 0 {name=l66 sig_type=std_logic lab=band1}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 1200 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 760 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 790 0 0 {name=l67 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1460 760 0 0 {name=l68 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1500 730 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 760 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {band inverter drives the switch gate} 1520 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 760 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l71 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1780 760 0 0 {name=l72 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1820 790 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 760 0 0 {name=l74 sig_type=std_logic lab=vss}
T {band inverter drives the switch gate} 1840 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 980 0 0 {name=C32 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 950 0 0 {name=l75 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 200 1010 0 0 {name=l76 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 240 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 980 0 0 {name=C33 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 520 950 0 0 {name=l77 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 520 1010 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 560 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 980 0 0 {name=C14 model=cap_cmim w=5.08e-6 l=5.08e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 840 950 0 0 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 1010 0 0 {name=l80 sig_type=std_logic lab=bp2}
T {bank bit 2: 4 unit(s) of 39 fF, about 75 MHz a unit} 880 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 980 0 0 {name=C15 model=cap_cmim w=5.08e-6 l=5.08e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1160 950 0 0 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 1010 0 0 {name=l82 sig_type=std_logic lab=bn2}
T {bank bit 2: 4 unit(s) of 39 fF, about 75 MHz a unit} 1200 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 980 0 0 {name=M12 l=0.13u w=40u ng=16 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 950 0 0 {name=l83 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1460 980 0 0 {name=l84 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1500 1010 0 0 {name=l85 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1500 980 0 0 {name=l86 sig_type=std_logic lab=vss}
T {bank switch, 40 um a unit: band 0 keeps its swing at the slow corner} 1520 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 980 0 0 {name=R14 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 950 0 0 {name=l87 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1800 1010 0 0 {name=l88 sig_type=std_logic lab=band2}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 1840 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R15 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l89 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 200 1230 0 0 {name=l90 sig_type=std_logic lab=band2}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l91 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 500 1200 0 0 {name=l92 sig_type=std_logic lab=band2}
C {lab_pin.sym} 540 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {band inverter drives the switch gate} 560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l95 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 820 1200 0 0 {name=l96 sig_type=std_logic lab=band2}
C {lab_pin.sym} 860 1230 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l98 sig_type=std_logic lab=vss}
T {band inverter drives the switch gate} 880 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 1200 0 0 {name=C34 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l99 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1160 1230 0 0 {name=l100 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 1200 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1480 1200 0 0 {name=C35 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l101 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1480 1230 0 0 {name=l102 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 1520 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=C16 model=cap_cmim w=5.08e-6 l=5.08e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1800 1230 0 0 {name=l104 sig_type=std_logic lab=bp3}
T {bank bit 3: 8 unit(s) of 39 fF, about 75 MHz a unit} 1840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1420 0 0 {name=C17 model=cap_cmim w=5.08e-6 l=5.08e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 200 1390 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 1450 0 0 {name=l106 sig_type=std_logic lab=bn3}
T {bank bit 3: 8 unit(s) of 39 fF, about 75 MHz a unit} 240 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1420 0 0 {name=M13 l=0.13u w=40u ng=16 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1390 0 0 {name=l107 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 500 1420 0 0 {name=l108 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 540 1450 0 0 {name=l109 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 540 1420 0 0 {name=l110 sig_type=std_logic lab=vss}
T {bank switch, 40 um a unit: band 0 keeps its swing at the slow corner} 560 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1420 0 0 {name=R16 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1390 0 0 {name=l111 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 840 1450 0 0 {name=l112 sig_type=std_logic lab=band3}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 880 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 1420 0 0 {name=R17 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1390 0 0 {name=l113 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1160 1450 0 0 {name=l114 sig_type=std_logic lab=band3}
T {switch bias, 31 kOhm: vdd when off, 0 when on} 1200 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1420 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1450 0 0 {name=l115 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 1460 1420 0 0 {name=l116 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1500 1390 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1420 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {band inverter drives the switch gate} 1520 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1420 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1390 0 0 {name=l119 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 1780 1420 0 0 {name=l120 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1820 1450 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1420 0 0 {name=l122 sig_type=std_logic lab=vss}
T {band inverter drives the switch gate} 1840 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 1640 0 0 {name=C36 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 200 1610 0 0 {name=l123 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 200 1670 0 0 {name=l124 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 240 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 1640 0 0 {name=C37 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 520 1610 0 0 {name=l125 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 520 1670 0 0 {name=l126 sig_type=std_logic lab=vss}
T {bank net wiring estimate} 560 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1640 0 0 {name=C40 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1610 0 0 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 1670 0 0 {name=l128 sig_type=std_logic lab=gp0}
T {varactor coupling, 122 fF: about 3x the slice} 880 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 1640 0 0 {name=C41 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1610 0 0 {name=l129 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 1670 0 0 {name=l130 sig_type=std_logic lab=gn0}
T {varactor coupling, 122 fF: about 3x the slice} 1200 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1640 0 0 {name=M30 l=0.2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1500 1610 0 0 {name=l131 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1460 1640 0 0 {name=l132 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1500 1670 0 0 {name=l133 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1500 1640 0 0 {name=l134 sig_type=std_logic lab=vss}
T {varactor slice 0, gate biased at vdd} 1520 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1640 0 0 {name=M31 l=0.2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1820 1610 0 0 {name=l135 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1780 1640 0 0 {name=l136 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1820 1670 0 0 {name=l137 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1820 1640 0 0 {name=l138 sig_type=std_logic lab=vss}
T {varactor slice 0, gate biased at vdd} 1840 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1860 0 0 {name=R20 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1830 0 0 {name=l139 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 200 1890 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {gate bias, 31 kOhm: far above the coupling reactance} 240 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1860 0 0 {name=R21 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1830 0 0 {name=l141 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 520 1890 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {gate bias, 31 kOhm: far above the coupling reactance} 560 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1860 0 0 {name=C42 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1830 0 0 {name=l143 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 1890 0 0 {name=l144 sig_type=std_logic lab=gp1}
T {varactor coupling, 122 fF: about 3x the slice} 880 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 1860 0 0 {name=C43 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1830 0 0 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 1890 0 0 {name=l146 sig_type=std_logic lab=gn1}
T {varactor coupling, 122 fF: about 3x the slice} 1200 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1860 0 0 {name=M32 l=0.2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1500 1830 0 0 {name=l147 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1460 1860 0 0 {name=l148 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1500 1890 0 0 {name=l149 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1500 1860 0 0 {name=l150 sig_type=std_logic lab=vss}
T {varactor slice 1, gate biased at 0.87 vdd} 1520 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1860 0 0 {name=M33 l=0.2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1820 1830 0 0 {name=l151 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1780 1860 0 0 {name=l152 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1820 1890 0 0 {name=l153 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1820 1860 0 0 {name=l154 sig_type=std_logic lab=vss}
T {varactor slice 1, gate biased at 0.87 vdd} 1840 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 2080 0 0 {name=R22 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2050 0 0 {name=l155 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 200 2110 0 0 {name=l156 sig_type=std_logic lab=vb1}
T {gate bias, 31 kOhm: far above the coupling reactance} 240 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 2080 0 0 {name=R23 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2050 0 0 {name=l157 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 520 2110 0 0 {name=l158 sig_type=std_logic lab=vb1}
T {gate bias, 31 kOhm: far above the coupling reactance} 560 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2080 0 0 {name=C44 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2050 0 0 {name=l159 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 2110 0 0 {name=l160 sig_type=std_logic lab=gp2}
T {varactor coupling, 122 fF: about 3x the slice} 880 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 2080 0 0 {name=C45 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 2050 0 0 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 2110 0 0 {name=l162 sig_type=std_logic lab=gn2}
T {varactor coupling, 122 fF: about 3x the slice} 1200 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2080 0 0 {name=M34 l=0.2u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1500 2050 0 0 {name=l163 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1460 2080 0 0 {name=l164 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1500 2110 0 0 {name=l165 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1500 2080 0 0 {name=l166 sig_type=std_logic lab=vss}
T {varactor slice 2, gate biased at 0.68 vdd} 1520 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2080 0 0 {name=M35 l=0.2u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1820 2050 0 0 {name=l167 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1780 2080 0 0 {name=l168 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1820 2110 0 0 {name=l169 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1820 2080 0 0 {name=l170 sig_type=std_logic lab=vss}
T {varactor slice 2, gate biased at 0.68 vdd} 1840 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 2300 0 0 {name=R24 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2270 0 0 {name=l171 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 200 2330 0 0 {name=l172 sig_type=std_logic lab=vb2}
T {gate bias, 31 kOhm: far above the coupling reactance} 240 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 2300 0 0 {name=R25 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2270 0 0 {name=l173 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 520 2330 0 0 {name=l174 sig_type=std_logic lab=vb2}
T {gate bias, 31 kOhm: far above the coupling reactance} 560 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 2300 0 0 {name=R30 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2270 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2330 0 0 {name=l176 sig_type=std_logic lab=vb1}
T {ladder: staggers the slice gate bias, 30 uA} 880 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 2300 0 0 {name=R31 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2270 0 0 {name=l177 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1160 2330 0 0 {name=l178 sig_type=std_logic lab=vb2}
T {ladder: staggers the slice gate bias, 30 uA} 1200 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 2300 0 0 {name=R32 w=0.5e-6 l=52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2270 0 0 {name=l179 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1480 2330 0 0 {name=l180 sig_type=std_logic lab=lad}
T {ladder: staggers the slice gate bias, 30 uA} 1520 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 0 {name=l181 sig_type=std_logic lab=lad}
C {lab_pin.sym} 1780 2300 0 0 {name=l182 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 2330 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2300 0 0 {name=l184 sig_type=std_logic lab=vss}
T {cuts the ladder when disabled} 1840 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 2520 0 0 {name=C50 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 2490 0 0 {name=l185 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 2550 0 0 {name=l186 sig_type=std_logic lab=vss}
T {tank wiring estimate} 240 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 2520 0 0 {name=C51 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 520 2490 0 0 {name=l187 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 2550 0 0 {name=l188 sig_type=std_logic lab=vss}
T {tank wiring estimate} 560 2560 0 0 0.15 0.15 {}
T {amplitude control: holds the swing near 0.27 V a side, so that no tank node passes 1.6 V at fast} 0 2720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 2800 0 0 {name=R41 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2770 0 0 {name=l501 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 200 2830 0 0 {name=l502 sig_type=std_logic lab=tg}
T {tail gate feed, 4.1 kOhm: M55 pulls tg down through it} 240 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 2800 0 0 {name=C61 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l503 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 520 2830 0 0 {name=l504 sig_type=std_logic lab=vss}
T {soft start, 0.94 pF: the tail ramps over some ns after en} 560 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 0 {name=l505 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2800 0 0 {name=l506 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 2830 0 0 {name=l507 sig_type=std_logic lab=pk}
C {lab_pin.sym} 860 2800 0 0 {name=l508 sig_type=std_logic lab=vss}
T {peak detector: pk follows the upper tank node} 880 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2800 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2770 0 0 {name=l509 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 2800 0 0 {name=l510 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 2830 0 0 {name=l511 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1180 2800 0 0 {name=l512 sig_type=std_logic lab=vss}
T {peak detector} 1200 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1480 2800 0 0 {name=C60 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 2770 0 0 {name=l513 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1480 2830 0 0 {name=l514 sig_type=std_logic lab=vss}
T {holds the peak, 54 fF} 1520 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 2800 0 0 {name=R40 w=0.5e-6 l=4.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2770 0 0 {name=l515 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1800 2830 0 0 {name=l516 sig_type=std_logic lab=pkl}
T {set point: 2.2 kOhm times the bleed, about 0.11 V at typ; the feed's drop adds to the swing} 1840 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3020 0 0 {name=M53 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2990 0 0 {name=l517 sig_type=std_logic lab=pkl}
C {lab_pin.sym} 180 3020 0 0 {name=l518 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 220 3050 0 0 {name=l519 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3020 0 0 {name=l520 sig_type=std_logic lab=vss}
T {bleed, one diode unit} 240 3060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3020 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2990 0 0 {name=l521 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 3020 0 0 {name=l522 sig_type=std_logic lab=rg}
C {lab_pin.sym} 540 3050 0 0 {name=l523 sig_type=std_logic lab=ref}
C {lab_pin.sym} 540 3020 0 0 {name=l524 sig_type=std_logic lab=vss}
T {reference: the detector at vdd, zero swing; its gate rg is vdd while enabled} 560 3060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3020 0 0 {name=M54 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2990 0 0 {name=l525 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 3020 0 0 {name=l526 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 860 3050 0 0 {name=l527 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3020 0 0 {name=l528 sig_type=std_logic lab=vss}
T {bleed, one diode unit} 880 3060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3020 0 0 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2990 0 0 {name=l529 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1140 3020 0 0 {name=l530 sig_type=std_logic lab=pkl}
C {lab_pin.sym} 1180 3050 0 0 {name=l531 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1180 3020 0 0 {name=l532 sig_type=std_logic lab=vss}
T {error pair: steals tail gate current above the set point} 1200 3060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3020 0 0 {name=M56 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2990 0 0 {name=l533 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3020 0 0 {name=l534 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1500 3050 0 0 {name=l535 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1500 3020 0 0 {name=l536 sig_type=std_logic lab=vss}
T {error pair} 1520 3060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3020 0 0 {name=M57 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2990 0 0 {name=l537 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1780 3020 0 0 {name=l538 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1820 3050 0 0 {name=l539 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3020 0 0 {name=l540 sig_type=std_logic lab=vss}
T {error pair tail, one diode unit} 1840 3060 0 0 0.15 0.15 {}
T {centre-tap feed: the tank's common mode falls as the tail current rises, so a full tail cannot carry the tank or the varactor gates past 1.6 V} 0 3240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 3320 0 0 {name=R42 w=10e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3290 0 0 {name=l541 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 3350 0 0 {name=l542 sig_type=std_logic lab=ct}
T {feed, 10u x 1.3u, about 39 Ohm at fast: 0.21 V drop at the full 5.3 mA tail caps a full-tail start under 1.6 V on every band; 10 um wide for the current} 240 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 3320 0 0 {name=C62 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3290 0 0 {name=l543 sig_type=std_logic lab=ct}
C {lab_pin.sym} 520 3350 0 0 {name=l544 sig_type=std_logic lab=vss}
T {centre-tap decoupling, 0.94 pF: shunts the tail's second harmonic} 560 3360 0 0 0.15 0.15 {}
T {standby: with en low every node below is parked at a rail, so no node of the cell is held by leakage alone} 0 3480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3560 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3530 0 0 {name=l545 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 3560 0 0 {name=l546 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 3590 0 0 {name=l547 sig_type=std_logic lab=rg}
C {lab_pin.sym} 220 3560 0 0 {name=l548 sig_type=std_logic lab=vdd}
T {reference gate inverter, minimum size: rg is vdd while enabled and vss in standby, which cuts M52; with M52's gate on vdd, ref sat near vdd and the error pair ran 40 uA into tg} 240 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3560 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3530 0 0 {name=l549 sig_type=std_logic lab=rg}
C {lab_pin.sym} 500 3560 0 0 {name=l550 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 3590 0 0 {name=l551 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3560 0 0 {name=l552 sig_type=std_logic lab=vss}
T {reference gate inverter, minimum size} 560 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3560 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3530 0 0 {name=l553 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 3560 0 0 {name=l554 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 3590 0 0 {name=l555 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3560 0 0 {name=l556 sig_type=std_logic lab=vss}
T {standby: parks ref at vss, which cuts M56, so cs and tg follow ivr through M55 and R41; minimum size, it only sinks M52's off current} 880 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 3560 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3530 0 0 {name=l557 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 3560 0 0 {name=l558 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 3590 0 0 {name=l559 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1180 3560 0 0 {name=l560 sig_type=std_logic lab=vdd}
T {standby: parks pk, and pkl through R40, at vdd; the detectors' gates sit at vdd on the idle tank, so vdd is the rail that leaves them off; minimum size} 1200 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3560 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 3530 0 0 {name=l561 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3560 0 0 {name=l562 sig_type=std_logic lab=en}
C {lab_pin.sym} 1500 3590 0 0 {name=l563 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 3560 0 0 {name=l564 sig_type=std_logic lab=vdd}
T {standby: parks tail at vdd, which leaves the pair off on the idle tank; minimum size, it only feeds M3's off current} 1520 3600 0 0 0.15 0.15 {}
