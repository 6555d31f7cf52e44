v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2 with reset} -200 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 560 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -240 130 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -240 270 0 0 {name=p4 lab=rst}
C {devices/opin.sym} 2080 270 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M2 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 80 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 340 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 460 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 80 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 340 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 460 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 80 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 340 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 160 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2020 320 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 320 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} -120 190 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 270 0 1 {name=l2 sig_type=std_logic lab=rstb}
C {devices/lab_wire.sym} 420 140 0 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 420 400 0 0 {name=l4 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 428 152 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 428 388 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 80 0 0 {name=l7 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 350 200 0 0 {name=l8 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 350 460 0 0 {name=l9 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 570 200 0 0 {name=l10 sig_type=std_logic lab=rstb}
C {devices/lab_wire.sym} 520 270 0 0 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 840 400 0 0 {name=l12 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 848 388 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 80 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 770 460 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_wire.sym} 960 200 0 0 {name=l16 sig_type=std_logic lab=b}
C {devices/lab_wire.sym} 1260 400 0 0 {name=l17 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1268 388 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1190 340 0 0 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1410 80 0 0 {name=l20 sig_type=std_logic lab=rstb}
C {devices/lab_wire.sym} 1380 270 0 0 {name=l21 sig_type=std_logic lab=qb}
T {C1: clock input
wire estimate} -230 212 0 0 0.15 0.15 {}
T {reset inverter, minimum:
reset is a slow path} 110 174 0 0 0.15 0.15 {}
T {reset inverter, minimum} 110 314 0 0 0.15 0.15 {}
T {stage 1 data: two PMOS
in series, twice the NMOS} 510 54 0 0 0.15 0.15 {}
T {stage 1 clock,
matches M3} 510 174 0 0 0.15 0.15 {}
T {stage 1 pull-down} 510 314 0 0 0.15 0.15 {}
T {blocks M5 in reset,
as wide as M5} 510 434 0 0 0.15 0.15 {}
T {holds a high in reset;
minimum, no fight} 730 174 0 0 0.15 0.15 {}
T {stage 2 precharge
within half a clock} 930 54 0 0 0.15 0.15 {}
T {stage 2 evaluate: b falls
before M12 pulls qb} 930 314 0 0 0.15 0.15 {}
T {stage 2 clock foot} 930 434 0 0 0.15 0.15 {}
T {stage 3 pull-up} 1350 54 0 0 0.15 0.15 {}
T {stage 3 clocked pull-down} 1350 314 0 0 0.15 0.15 {}
T {stage 3 data pull-down} 1350 434 0 0 0.15 0.15 {}
T {holds qb high in reset,
a static hold} 1570 54 0 0 0.15 0.15 {}
T {C3: feedback
wire estimate} 1570 380 0 0 0.15 0.15 {}
T {output inverter, drives
the next stage's clock} 1870 174 0 0 0.15 0.15 {}
T {output inverter} 1870 314 0 0 0.15 0.15 {}
T {C2: output
wire estimate} 2030 380 0 0 0.15 0.15 {}
N -240 0 20 0 {}
N 20 0 420 0 {}
N 420 0 640 0 {}
N 640 0 840 0 {}
N 840 0 1260 0 {}
N 1260 0 1480 0 {}
N 1480 0 1780 0 {}
N -240 130 -120 130 {}
N -240 270 -60 270 {}
N -240 560 20 560 {}
N 20 560 420 560 {}
N 420 560 840 560 {}
N 840 560 1260 560 {}
N 1260 560 1560 560 {}
N 1560 560 1780 560 {}
N 1780 560 2020 560 {}
N -60 200 -60 270 {}
N -60 270 -60 340 {}
N -60 200 -20 200 {}
N -60 340 -20 340 {}
N 20 0 20 170 {}
N 20 170 20 200 {}
N 20 230 20 270 {}
N 20 270 20 310 {}
N 20 270 80 270 {}
N 20 340 20 370 {}
N 20 370 20 560 {}
N 300 80 300 340 {}
N 300 80 380 80 {}
N 300 340 380 340 {}
N 350 200 380 200 {}
N 350 460 380 460 {}
N 420 0 420 50 {}
N 420 50 420 80 {}
N 420 110 420 140 {}
N 420 140 420 170 {}
N 420 200 428 200 {}
N 420 230 420 270 {}
N 420 270 420 310 {}
N 420 270 520 270 {}
N 520 270 640 270 {}
N 640 270 700 270 {}
N 420 340 428 340 {}
N 420 370 420 400 {}
N 420 400 420 430 {}
N 420 460 420 490 {}
N 420 490 420 560 {}
N 428 152 428 200 {}
N 428 340 428 388 {}
N 570 200 600 200 {}
N 640 0 640 170 {}
N 640 170 640 200 {}
N 640 230 640 270 {}
N 700 270 700 340 {}
N 700 340 800 340 {}
N 770 80 800 80 {}
N 770 460 800 460 {}
N 840 0 840 50 {}
N 840 50 840 80 {}
N 840 110 840 200 {}
N 840 200 840 310 {}
N 840 200 960 200 {}
N 960 200 1120 200 {}
N 840 340 848 340 {}
N 840 370 840 400 {}
N 840 400 840 430 {}
N 840 460 840 490 {}
N 840 490 840 560 {}
N 848 340 848 388 {}
N 1120 80 1120 200 {}
N 1120 200 1120 460 {}
N 1120 80 1220 80 {}
N 1120 460 1220 460 {}
N 1190 340 1220 340 {}
N 1260 0 1260 50 {}
N 1260 50 1260 80 {}
N 1260 110 1260 270 {}
N 1260 270 1260 310 {}
N 1260 270 1380 270 {}
N 1380 270 1480 270 {}
N 1480 270 1560 270 {}
N 1260 340 1268 340 {}
N 1260 370 1260 400 {}
N 1260 400 1260 430 {}
N 1260 460 1260 490 {}
N 1260 490 1260 560 {}
N 1268 340 1268 388 {}
N 1410 80 1440 80 {}
N 1480 0 1480 50 {}
N 1480 50 1480 80 {}
N 1480 110 1480 270 {}
N 1560 270 1560 290 {}
N 1560 270 1680 270 {}
N 1560 350 1560 560 {}
N 1680 200 1680 270 {}
N 1680 270 1680 340 {}
N 1680 200 1740 200 {}
N 1680 340 1740 340 {}
N 1780 0 1780 170 {}
N 1780 170 1780 200 {}
N 1780 230 1780 270 {}
N 1780 270 1780 310 {}
N 1780 270 2020 270 {}
N 1780 340 1780 370 {}
N 1780 370 1780 560 {}
N 2020 270 2020 290 {}
N 2020 270 2080 270 {}
N 2020 350 2020 560 {}
