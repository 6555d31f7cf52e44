v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} -300 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -10 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 1130 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 100 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -300 1020 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} 360 620 0 1 {name=p5 lab=rst}
C {devices/opin.sym} 1520 100 0 0 {name=p6 lab=up}
C {devices/opin.sym} 1520 420 0 0 {name=p7 lab=upb}
C {devices/opin.sym} 1520 1020 0 0 {name=p8 lab=dn}
C {devices/opin.sym} 1520 700 0 0 {name=p9 lab=dnb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 120 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 2 1 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 540 0 1 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 240 600 0 1 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 40 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 350 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 350 0 1 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1080 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 960 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1080 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 630 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 630 0 1 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 640 0 0 {name=M20 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 760 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -260 130 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -260 990 2 1 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 630 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -120 120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 160 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 960 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 300 100 0 0 {name=l5 sig_type=std_logic lab=qu}
C {devices/lab_wire.sym} 300 1020 0 0 {name=l6 sig_type=std_logic lab=qd}
C {devices/lab_wire.sym} 330 540 0 0 {name=l7 sig_type=std_logic lab=both}
C {devices/lab_wire.sym} 100 600 0 0 {name=l8 sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 0 660 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 90 120 0 1 {name=l10 sig_type=std_logic lab=qun}
C {devices/lab_pin.sym} 90 1000 0 1 {name=l11 sig_type=std_logic lab=qdn}
C {devices/lab_wire.sym} 1150 100 0 0 {name=l12 sig_type=std_logic lab=up_drive}
C {devices/lab_pin.sym} 940 210 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 280 0 0 {name=l14 sig_type=std_logic lab=qun}
C {devices/lab_wire.sym} 950 420 0 0 {name=l15 sig_type=std_logic lab=upb_pass}
C {devices/lab_pin.sym} 668 398 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 832 302 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 350 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 350 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1150 420 0 0 {name=l20 sig_type=std_logic lab=upb_drive}
C {devices/lab_pin.sym} 940 310 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 530 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 560 0 0 {name=l23 sig_type=std_logic lab=qdn}
C {devices/lab_wire.sym} 950 700 0 0 {name=l24 sig_type=std_logic lab=dnb_pass}
C {devices/lab_pin.sym} 668 678 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 832 582 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 630 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 630 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1150 700 0 0 {name=l29 sig_type=std_logic lab=dnb_drive}
C {devices/lab_pin.sym} 940 590 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 810 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1150 1020 0 0 {name=l32 sig_type=std_logic lab=dn_drive}
C {devices/lab_pin.sym} 940 910 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {x1: up flip-flop, D tied high} -70 50 0 0 0.15 0.15 {}
T {x2: down flip-flop, D tied high} -70 1070 0 0 0.15 0.15 {}
T {C1: ref wire
estimate} -245 170 0 0 0.15 0.15 {}
T {C2: fb wire
estimate} -245 930 0 0 0.15 0.15 {}
T {C3: rstn wire
estimate} 15 670 0 0 0.15 0.15 {}
T {x3: both outputs high} 360 480 0 0 0.15 0.15 {}
T {x4: the AND or rst clears both;
no delay cell, as the drivers'
slow edges stretch the pulse} 180 650 0 0 0.15 0.15 {}
T {M1, M2: pre-driver,
light load on Q} 1115 10 0 0 0.15 0.15 {}
T {M3, M4: up driver, about 70 fF
of PMOS switch gate; NMOS as
wide as PMOS so falls lead rises
(make before break)} 1415 10 0 0 0.15 0.15 {}
T {M7, M8: pre-driver,
as M1, M2} 1115 330 0 0 0.15 0.15 {}
T {M9, M10: upb driver, as M3, M4,
into the vctrl switch} 1415 330 0 0 0.15 0.15 {}
T {M17, M18: pre-driver,
as M1, M2} 1115 610 0 0 0.15 0.15 {}
T {M19, M20: dnb driver,
as M13, M14} 1415 610 0 0 0.15 0.15 {}
T {M11, M12: pre-driver,
as M1, M2} 1115 930 0 0 0.15 0.15 {}
T {M13, M14: dn driver, about 35 fF
of NMOS switch gate; weak NMOS
so rises lead falls (make before
break)} 1415 930 0 0 0.15 0.15 {}
T {M5, M6: always-on pass gate;
stands in for the stage
that Q_N skips} 600 220 0 0 0.15 0.15 {}
T {M15, M16: pass gate,
as M5, M6} 600 500 0 0 0.15 0.15 {}
N -300 -10 1020 -10 {}
N 1020 -10 1320 -10 {}
N -300 100 -260 100 {}
N -300 1020 -260 1020 {}
N -300 1130 1020 1130 {}
N 1020 1130 1320 1130 {}
N -260 100 -90 100 {}
N -260 1020 -90 1020 {}
N -140 140 -140 600 {}
N -140 600 -140 980 {}
N -140 140 -90 140 {}
N -140 600 0 600 {}
N -140 980 -90 980 {}
N -120 120 -90 120 {}
N -120 1000 -90 1000 {}
N 0 600 100 600 {}
N 100 600 180 600 {}
N 90 100 300 100 {}
N 300 100 500 100 {}
N 90 1020 300 1020 {}
N 300 1020 520 1020 {}
N 300 580 320 580 {}
N 300 620 360 620 {}
N 320 540 320 580 {}
N 320 540 330 540 {}
N 330 540 340 540 {}
N 460 520 500 520 {}
N 460 560 520 560 {}
N 500 100 500 520 {}
N 500 100 980 100 {}
N 520 560 520 1020 {}
N 520 1020 980 1020 {}
N 580 280 660 280 {}
N 580 560 660 560 {}
N 600 350 620 350 {}
N 600 630 620 630 {}
N 660 280 660 320 {}
N 660 280 840 280 {}
N 660 350 668 350 {}
N 660 380 660 420 {}
N 660 420 840 420 {}
N 660 560 660 600 {}
N 660 560 840 560 {}
N 660 630 668 630 {}
N 660 660 660 700 {}
N 660 700 840 700 {}
N 668 350 668 398 {}
N 668 630 668 678 {}
N 832 302 832 350 {}
N 832 350 840 350 {}
N 832 582 832 630 {}
N 832 630 840 630 {}
N 840 280 840 320 {}
N 840 380 840 420 {}
N 840 420 950 420 {}
N 950 420 980 420 {}
N 840 560 840 600 {}
N 840 660 840 700 {}
N 840 700 950 700 {}
N 950 700 980 700 {}
N 880 350 900 350 {}
N 880 630 900 630 {}
N 940 210 1020 210 {}
N 1020 210 1320 210 {}
N 940 310 1020 310 {}
N 1020 310 1320 310 {}
N 940 530 1020 530 {}
N 1020 530 1320 530 {}
N 940 590 1020 590 {}
N 1020 590 1320 590 {}
N 940 810 1020 810 {}
N 1020 810 1320 810 {}
N 940 910 1020 910 {}
N 1020 910 1320 910 {}
N 980 40 980 100 {}
N 980 100 980 160 {}
N 980 360 980 420 {}
N 980 420 980 480 {}
N 980 640 980 700 {}
N 980 700 980 760 {}
N 980 960 980 1020 {}
N 980 1020 980 1080 {}
N 1020 -10 1020 10 {}
N 1020 10 1020 40 {}
N 1020 70 1020 100 {}
N 1020 100 1020 130 {}
N 1020 100 1150 100 {}
N 1150 100 1280 100 {}
N 1020 160 1020 190 {}
N 1020 190 1020 210 {}
N 1020 310 1020 330 {}
N 1020 330 1020 360 {}
N 1020 390 1020 420 {}
N 1020 420 1020 450 {}
N 1020 420 1150 420 {}
N 1150 420 1280 420 {}
N 1020 480 1020 510 {}
N 1020 510 1020 530 {}
N 1020 590 1020 610 {}
N 1020 610 1020 640 {}
N 1020 670 1020 700 {}
N 1020 700 1020 730 {}
N 1020 700 1150 700 {}
N 1150 700 1280 700 {}
N 1020 760 1020 790 {}
N 1020 790 1020 810 {}
N 1020 910 1020 930 {}
N 1020 930 1020 960 {}
N 1020 990 1020 1020 {}
N 1020 1020 1020 1050 {}
N 1020 1020 1150 1020 {}
N 1150 1020 1280 1020 {}
N 1020 1080 1020 1110 {}
N 1020 1110 1020 1130 {}
N 1280 40 1280 100 {}
N 1280 100 1280 160 {}
N 1280 360 1280 420 {}
N 1280 420 1280 480 {}
N 1280 640 1280 700 {}
N 1280 700 1280 760 {}
N 1280 960 1280 1020 {}
N 1280 1020 1280 1080 {}
N 1320 -10 1320 10 {}
N 1320 10 1320 40 {}
N 1320 70 1320 100 {}
N 1320 100 1320 130 {}
N 1320 100 1520 100 {}
N 1320 160 1320 190 {}
N 1320 190 1320 210 {}
N 1320 310 1320 330 {}
N 1320 330 1320 360 {}
N 1320 390 1320 420 {}
N 1320 420 1320 450 {}
N 1320 420 1520 420 {}
N 1320 480 1320 510 {}
N 1320 510 1320 530 {}
N 1320 590 1320 610 {}
N 1320 610 1320 640 {}
N 1320 670 1320 700 {}
N 1320 700 1320 730 {}
N 1320 700 1520 700 {}
N 1320 760 1320 790 {}
N 1320 790 1320 810 {}
N 1320 910 1320 930 {}
N 1320 930 1320 960 {}
N 1320 990 1320 1020 {}
N 1320 1020 1320 1050 {}
N 1320 1020 1520 1020 {}
N 1320 1080 1320 1110 {}
N 1320 1110 1320 1130 {}
