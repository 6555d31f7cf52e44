v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ILFD output buffer} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -80 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 -40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -40 0 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -40 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -40 80 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -40 120 0 0 {name=p5 lab=out}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=gp}
T {coupling, 5x the first-stage gate} 240 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l3 sig_type=std_logic lab=sp}
T {self-bias, 20 kOhm} 440 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {first stage, gain at 4 GHz} 440 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l8 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 380 160 0 0 {name=l9 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 420 190 0 0 {name=l10 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 420 160 0 0 {name=l11 sig_type=std_logic lab=vss}
T {first stage, gain at 4 GHz} 440 115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 430 0 0 {name=l13 sig_type=std_logic lab=gn}
T {coupling, matches C1} 240 355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l14 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 400 330 0 0 {name=l15 sig_type=std_logic lab=sn}
T {self-bias, matches R1} 440 255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l16 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l17 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 370 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {first stage, balances the tank} 440 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l20 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 560 0 0 {name=l21 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 590 0 0 {name=l22 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 420 560 0 0 {name=l23 sig_type=std_logic lab=vss}
T {first stage, balances the tank} 440 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M5 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l24 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 700 0 0 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 730 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l27 sig_type=std_logic lab=vss}
T {enable, wide so the foot stays near vss} 640 655 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l28 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l29 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {second stage, threshold tracks the first} 740 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l32 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 160 0 0 {name=l33 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 720 190 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 160 0 0 {name=l35 sig_type=std_logic lab=vss}
T {second stage} 740 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 0 {name=l36 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 680 400 0 0 {name=l37 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 720 370 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 400 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {dummy second stage, same Miller load} 740 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 0 {name=l40 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 680 560 0 0 {name=l41 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 720 590 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 560 0 0 {name=l43 sig_type=std_logic lab=vss}
T {dummy second stage} 740 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l44 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 980 0 0 0 {name=l45 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {third stage, restores full swing at the slow corner} 1040 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l48 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 980 160 0 0 {name=l49 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l51 sig_type=std_logic lab=vss}
T {third stage} 1040 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l52 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l53 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {output, drives the first TSPC clock} 1340 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l56 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l57 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l59 sig_type=std_logic lab=vss}
T {output} 1340 115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l60 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l61 sig_type=std_logic lab=vss}
T {gate wire} 1740 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l62 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l63 sig_type=std_logic lab=vss}
T {gate wire} 1840 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l64 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l65 sig_type=std_logic lab=vss}
T {stage wire} 1940 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l66 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l67 sig_type=std_logic lab=vss}
T {stage wire} 2040 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l68 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l69 sig_type=std_logic lab=vss}
T {output wire} 2140 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l200 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l201 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {standby: parks sp at vdd, so div_clk rests low; with the foot off it floated} 2340 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l204 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l205 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {standby: parks sn at vdd, matches M14} 2540 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l208 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l209 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l211 sig_type=std_logic lab=vdd}
T {standby: parks the foot at vdd} 2740 -45 0 0 0.15 0.15 {}
