v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML output buffer} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -80 0 0 {name=p3 lab=en}
C {ipin.sym} 360 -80 0 0 {name=p4 lab=inp}
C {ipin.sym} 480 -80 0 0 {name=p5 lab=inn}
C {opin.sym} 600 -80 0 0 {name=p6 lab=outp}
C {opin.sym} 720 -80 0 0 {name=p7 lab=outn}
C {iopin.sym} 840 -80 0 0 {name=p8 lab=ivr}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=gp}
T {input coupling, 216 fF: about 5x the pair's gate} 240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 130 0 0 {name=l4 sig_type=std_logic lab=gn}
T {input coupling, 216 fF: about 5x the pair's gate} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 70 0 0 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} 840 130 0 0 {name=l6 sig_type=std_logic lab=vbg}
T {gate bias from vbg, 21 kOhm} 880 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 100 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 70 0 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1160 130 0 0 {name=l8 sig_type=std_logic lab=vbg}
T {gate bias from vbg, 21 kOhm} 1200 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 100 0 0 {name=M1 l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 100 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1500 130 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pair, 32u: switches the tail on the regulated tank swing at slow; 24u gave 0.04 V ppd less} 1520 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M2 l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 100 0 0 {name=l14 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 130 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pair, 32u: switches the tail on the regulated tank swing at slow; 24u gave 0.04 V ppd less} 1840 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=R3 w=10e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 350 0 0 {name=l18 sig_type=std_logic lab=outp}
T {load about 180 Ohm: with some 200 fF a side the swing at 8 GHz still rises with R, and 150 Ohm gave 4% less} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=R4 w=10e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 290 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 350 0 0 {name=l20 sig_type=std_logic lab=outn}
T {load about 180 Ohm: with some 200 fF a side the swing at 8 GHz still rises with R, and 150 Ohm gave 4% less} 560 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=M3 l=1u w=4u ng=1 m=110 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 320 0 0 {name=l22 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 860 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail: x110 of the diode, 5.5 mA at typ; x90 left 0.56 V ppd at slow in the loop} 880 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 290 0 0 {name=l25 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1140 320 0 0 {name=l26 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1180 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {diode for the 50 uA reference} 1200 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 320 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l29 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1460 320 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1500 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {pulls the mirror gate low when disabled} 1520 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 320 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {enable inverter} 1840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 540 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 570 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 540 0 0 {name=l40 sig_type=std_logic lab=vss}
T {enable inverter} 240 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 540 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=l41 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 570 0 0 {name=l42 sig_type=std_logic lab=vss}
T {gate wiring} 560 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 540 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=l43 sig_type=std_logic lab=gn}
C {lab_pin.sym} 840 570 0 0 {name=l44 sig_type=std_logic lab=vss}
T {gate wiring} 880 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 540 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1160 510 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 570 0 0 {name=l46 sig_type=std_logic lab=vss}
T {output wiring} 1200 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1480 540 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 570 0 0 {name=l48 sig_type=std_logic lab=vss}
T {output wiring} 1520 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R5 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 830 0 0 {name=l302 sig_type=std_logic lab=vbg}
T {gate bias divider: vbg = 0.9 vdd keeps the gates under 1.4 V at fast and 0.25 V on the tail at slow} 240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=R6 w=0.5e-6 l=108e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l303 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 520 830 0 0 {name=l304 sig_type=std_logic lab=vss}
T {gate bias divider, 20 uA in all; on even when disabled, since a switch here left the loop's operating point unsolved at fast} 560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 800 0 0 {name=C7 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 770 0 0 {name=l309 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1160 830 0 0 {name=l310 sig_type=std_logic lab=vss}
T {holds vbg, 96 fF} 1200 840 0 0 0.15 0.15 {}
