v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control voltage monitor} -40 -720 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -600 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 900 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -40 330 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -40 -260 0 0 {name=p4 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -440 0 1 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -260 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -260 0 1 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 540 -380 0 0 {name=l0 sig_type=std_logic lab=high_fold}
C {devices/lab_pin.sym} 780 -260 0 1 {name=l1 sig_type=std_logic lab=high_ref}
C {devices/lab_pin.sym} 488 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 712 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 660 -200 0 0 {name=l4 sig_type=std_logic lab=high_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -120 0 0 {name=M5 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 608 -160 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=high_switch}
C {devices/lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -310 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 820 -340 0 0 {name=l8 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 860 -310 0 0 {name=l9 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -440 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -240 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -440 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -240 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1260 -340 0 0 {name=l10 sig_type=std_logic lab=high_sharp}
C {devices/opin.sym} 2440 -340 0 0 {name=p5 lab=hi}
C {devices/lab_pin.sym} 540 80 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 260 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l12 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 260 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 1 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 260 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} 800 260 0 0 {name=l14 sig_type=std_logic lab=local_pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 420 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 628 470 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l17 sig_type=std_logic lab=local_switch}
C {devices/lab_pin.sym} 580 560 0 0 {name=l18 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 380 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 380 0 0 {name=l20 sig_type=std_logic lab=enb}
C {sg13g2_pr/rppd.sym} 900 460 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=41.2k}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 850 420 0 0 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 800 530 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 480 0 0 {name=l23 sig_type=std_logic lab=enb}
C {sg13g2_pr/rppd.sym} 900 560 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=49.5k}
C {devices/lab_pin.sym} 1080 510 0 1 {name=l24 sig_type=std_logic lab=high_ref}
C {sg13g2_pr/rppd.sym} 900 660 0 0 {name=R3 w=0.5e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=43.3k}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 750 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 705 0 0 {name=l25 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 860 750 0 0 {name=l26 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 260 0 0 {name=M18 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 610 0 0 {name=M19 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 610 0 1 {name=M20 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1600 540 0 0 {name=l27 sig_type=std_logic lab=low_tail}
C {devices/lab_wire.sym} 1300 610 0 0 {name=l28 sig_type=std_logic lab=low_ref}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l29 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1408 570 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1652 570 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 780 0 1 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 780 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1460 710 0 0 {name=l32 sig_type=std_logic lab=low_fold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 720 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1760 690 0 0 {name=l33 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l34 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 570 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 810 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 570 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 810 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 2200 690 0 0 {name=l35 sig_type=std_logic lab=low_sharp}
C {devices/opin.sym} 2440 690 0 0 {name=p6 lab=lo}
C {devices/lab_pin.sym} 100 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 480 -470 480 -440 {}
N 720 -470 720 -440 {}
N 520 -440 560 -440 {}
N 560 -440 680 -440 {}
N 560 -440 560 -380 {}
N 560 -380 480 -380 {}
N 480 -410 480 -380 {}
N 480 -380 480 -290 {}
N 720 -410 720 -340 {}
N 720 -340 720 -290 {}
N -40 -260 440 -260 {}
N 760 -260 780 -260 {}
N 480 -260 488 -260 {}
N 488 -260 488 -300 {}
N 720 -260 712 -260 {}
N 712 -260 712 -300 {}
N 480 -230 480 -200 {}
N 480 -200 600 -200 {}
N 600 -200 720 -200 {}
N 720 -230 720 -200 {}
N 600 -200 600 -150 {}
N -40 -120 560 -120 {}
N 600 -120 608 -120 {}
N 608 -120 608 -160 {}
N 600 -90 600 -60 {}
N 600 -60 600 -30 {}
N 600 30 600 0 {}
N 600 30 600 80 {}
N 720 -340 900 -340 {}
N 900 -340 980 -340 {}
N 900 -340 900 -340 {}
N 900 -280 900 -310 {}
N 900 -280 900 80 {}
N 1100 -470 1100 -440 {}
N 1100 -210 1100 -240 {}
N 1100 -410 1100 -340 {}
N 1100 -340 1100 -270 {}
N 1060 -440 1060 -340 {}
N 1060 -340 1060 -240 {}
N 980 -340 1060 -340 {}
N 1420 -470 1420 -440 {}
N 1420 -210 1420 -240 {}
N 1420 -410 1420 -340 {}
N 1420 -340 1420 -270 {}
N 1380 -440 1380 -340 {}
N 1380 -340 1380 -240 {}
N 1100 -340 1380 -340 {}
N 1420 -340 2440 -340 {}
N -40 -600 480 -600 {}
N 480 -600 720 -600 {}
N 720 -600 1100 -600 {}
N 1100 -600 1420 -600 {}
N 480 -470 480 -600 {}
N 720 -470 720 -600 {}
N 1100 -470 1100 -600 {}
N 1420 -470 1420 -600 {}
N 540 80 600 80 {}
N 600 80 900 80 {}
N 900 80 1100 80 {}
N 1100 80 1420 80 {}
N 1100 -210 1100 80 {}
N 1420 -210 1420 80 {}
N 140 230 140 260 {}
N 140 430 140 400 {}
N 140 290 140 330 {}
N 140 330 140 370 {}
N 100 260 100 330 {}
N 100 330 100 400 {}
N -40 330 100 330 {}
N 140 330 220 330 {}
N 360 230 360 260 {}
N 620 230 620 260 {}
N 360 290 360 320 {}
N 360 320 620 320 {}
N 620 290 620 320 {}
N 660 260 700 260 {}
N 700 260 1500 260 {}
N 700 260 700 320 {}
N 700 320 620 320 {}
N 620 320 620 390 {}
N 620 420 628 420 {}
N 628 420 628 470 {}
N 620 450 620 490 {}
N 620 490 620 530 {}
N 620 590 620 560 {}
N 620 590 620 900 {}
N 900 350 900 380 {}
N 900 350 900 330 {}
N 900 410 900 420 {}
N 900 420 900 430 {}
N 900 420 800 420 {}
N 800 420 800 450 {}
N 800 510 800 480 {}
N 800 510 800 530 {}
N 900 490 900 510 {}
N 900 510 900 530 {}
N 900 510 1080 510 {}
N 900 590 900 610 {}
N 900 610 900 630 {}
N 900 690 900 705 {}
N 900 705 900 720 {}
N 900 780 900 750 {}
N 900 780 900 900 {}
N 1540 230 1540 260 {}
N 1500 260 1500 260 {}
N 1540 290 1540 540 {}
N 1400 580 1400 540 {}
N 1400 540 1540 540 {}
N 1540 540 1660 540 {}
N 1660 580 1660 540 {}
N 900 610 1360 610 {}
N 1700 610 1720 610 {}
N 1400 610 1408 610 {}
N 1408 610 1408 570 {}
N 1660 610 1652 610 {}
N 1652 610 1652 570 {}
N 1400 640 1400 710 {}
N 1400 710 1400 750 {}
N 1660 640 1660 690 {}
N 1660 690 1660 750 {}
N 1440 780 1480 780 {}
N 1480 780 1620 780 {}
N 1480 780 1480 710 {}
N 1480 710 1400 710 {}
N 1400 810 1400 780 {}
N 1660 810 1660 780 {}
N 1400 810 1400 900 {}
N 1660 810 1660 900 {}
N 1660 690 1840 690 {}
N 1840 690 1980 690 {}
N 1840 690 1840 690 {}
N 1840 750 1840 720 {}
N 1840 750 1840 900 {}
N 2020 540 2020 570 {}
N 2020 840 2020 810 {}
N 2020 600 2020 690 {}
N 2020 690 2020 780 {}
N 1980 570 1980 690 {}
N 1980 690 1980 810 {}
N 2320 540 2320 570 {}
N 2320 840 2320 810 {}
N 2320 600 2320 690 {}
N 2320 690 2320 780 {}
N 2280 570 2280 690 {}
N 2280 690 2280 810 {}
N 2020 690 2280 690 {}
N 2320 690 2440 690 {}
N 2020 540 2020 160 {}
N 2320 540 2320 160 {}
N 100 160 140 160 {}
N 140 160 360 160 {}
N 360 160 620 160 {}
N 620 160 1540 160 {}
N 1540 160 2020 160 {}
N 2020 160 2320 160 {}
N 140 230 140 160 {}
N 360 230 360 160 {}
N 620 230 620 160 {}
N 1540 230 1540 160 {}
N -40 900 140 900 {}
N 140 900 620 900 {}
N 620 900 900 900 {}
N 900 900 1400 900 {}
N 1400 900 1660 900 {}
N 1660 900 1840 900 {}
N 1840 900 2020 900 {}
N 2020 900 2320 900 {}
N 140 430 140 900 {}
N 2020 840 2020 900 {}
N 2320 840 2320 900 {}
T {M9, M10: load mirror} 560 -540 0 0 0.2 0.2 {}
T {M7, M8: NMOS pair, the
reference sits near 0.69 vdd} 180 -330 0 0 0.2 0.2 {}
T {tail, 7.5 uA from nbias} 660 -110 0 0 0.2 0.2 {}
T {tail switch} 660 10 0 0 0.2 0.2 {}
T {holds hi low
when disabled} 920 -240 0 0 0.2 0.2 {}
T {M12, M13: inverter, weak NMOS to switch
near the balanced level of high_out} 1120 -540 0 0 0.2 0.2 {}
T {M26, M27: output inverter} 1440 -540 0 0 0.2 0.2 {}
T {M1, M2: enable
inverter} 40 480 0 0 0.2 0.2 {}
T {holds the PMOS bias
off when disabled} 250 180 0 0 0.2 0.2 {}
T {PMOS bias diode} 660 180 0 0 0.2 0.2 {}
T {5 uA from nbias for
the PMOS tail bias} 290 395 0 0 0.2 0.2 {}
T {bias switch} 670 600 0 0 0.2 0.2 {}
T {M3, M4: ladder switches} 940 340 0 0 0.2 0.2 {}
T {M30: grounds both
references when
disabled, so no path
crosses an input pair} 690 640 0 0 0.2 0.2 {}
T {R1: 80 of 260 um, high_ref =
0.692 vdd, 14 mV under the
pump's range at 1.26 V} 1040 436 0 0 0.2 0.2 {}
T {R2: 96 of 260 um} 1040 545 0 0 0.2 0.2 {}
T {R3: 84 of 260 um, low_ref =
0.323 vdd, room for the cold
drift at 1.14 V} 1040 640 0 0 0.2 0.2 {}
T {low comparator tail, 7.5 uA} 1580 190 0 0 0.2 0.2 {}
T {M19, M20: PMOS pair, the
reference sits near 0.31 vdd} 1420 430 0 0 0.2 0.2 {}
T {M21, M22: load mirror} 1490 840 0 0 0.2 0.2 {}
T {holds lo low
when disabled} 1860 780 0 0 0.2 0.2 {}
T {M24, M25: inverter, weak PMOS to switch
near the balanced level of low_out} 2040 470 0 0 0.2 0.2 {}
T {M28, M29: output
inverter} 2340 500 0 0 0.2 0.2 {}
