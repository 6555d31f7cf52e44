v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ILFD output buffer} -40 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -520 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 680 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -40 0 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -40 -280 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -40 360 0 0 {name=p4 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 40 -250 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 150 -280 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20.7k}
C {sg13g2_pr/cap_cpara.sym} 120 -70 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l0 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 328 -110 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} 390 -80 0 0 {name=l3 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M5 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l5 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} 620 -280 0 0 {name=l7 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 900 -280 0 0 {name=l8 sig_type=std_logic lab=dp}
C {sg13g2_pr/cap_cpara.sym} 820 -200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1200 -280 0 0 {name=l9 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cpara.sym} 1120 -200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 -200 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {devices/opin.sym} 1600 -280 0 0 {name=p5 lab=out}
C {devices/lab_pin.sym} 400 40 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 390 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 150 360 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20.7k}
C {sg13g2_pr/cap_cpara.sym} 120 570 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 120 600 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 328 530 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 80 440 0 0 {name=l13 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 600 0 1 {name=l14 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 240 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 240 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} 620 360 0 0 {name=l16 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 360 0 1 {name=l17 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 120 0 0 {name=l18 sig_type=std_logic lab=vdd}
N -40 -280 40 -280 {}
N 40 -220 40 -200 {}
N 40 -200 120 -200 {}
N 120 -400 120 -330 {}
N 120 -330 120 -200 {}
N 120 -200 120 -160 {}
N 120 -160 120 -100 {}
N 320 -430 320 -400 {}
N 320 -370 320 -280 {}
N 320 -280 320 -190 {}
N 120 -400 280 -400 {}
N 120 -160 280 -160 {}
N 150 -310 150 -330 {}
N 150 -330 120 -330 {}
N 150 -250 150 -230 {}
N 150 -230 320 -230 {}
N 120 -100 120 -100 {}
N 320 -160 328 -160 {}
N 328 -160 328 -110 {}
N -40 -520 320 -520 {}
N 320 -520 520 -520 {}
N 520 -520 720 -520 {}
N 720 -520 1020 -520 {}
N 1020 -520 1320 -520 {}
N 320 -520 320 -430 {}
N 320 -130 320 -80 {}
N 320 -80 460 -80 {}
N 460 -80 580 -80 {}
N 460 -80 460 -30 {}
N 460 30 460 0 {}
N 460 30 460 40 {}
N -40 0 420 0 {}
N 580 -120 580 -80 {}
N 580 -180 580 -150 {}
N 580 -180 580 -200 {}
N 520 -520 520 -430 {}
N 520 -430 520 -400 {}
N 520 -370 520 -280 {}
N 320 -280 520 -280 {}
N 520 -280 680 -280 {}
N 720 -430 720 -400 {}
N 720 -370 720 -280 {}
N 720 -280 720 -190 {}
N 720 -520 720 -430 {}
N 680 -400 680 -280 {}
N 680 -280 680 -160 {}
N 720 -130 720 -160 {}
N 720 -130 720 40 {}
N 720 -280 820 -280 {}
N 820 -280 980 -280 {}
N 820 -280 820 -230 {}
N 820 -170 820 40 {}
N 1020 -430 1020 -400 {}
N 1020 -370 1020 -280 {}
N 1020 -280 1020 -190 {}
N 1020 -520 1020 -430 {}
N 980 -400 980 -280 {}
N 980 -280 980 -160 {}
N 1020 -130 1020 -160 {}
N 1020 -130 1020 40 {}
N 1020 -280 1120 -280 {}
N 1120 -280 1280 -280 {}
N 1120 -280 1120 -230 {}
N 1120 -170 1120 40 {}
N 1320 -430 1320 -400 {}
N 1320 -370 1320 -280 {}
N 1320 -280 1320 -190 {}
N 1320 -520 1320 -430 {}
N 1280 -400 1280 -280 {}
N 1280 -280 1280 -160 {}
N 1320 -130 1320 -160 {}
N 1320 -130 1320 40 {}
N 1320 -280 1420 -280 {}
N 1420 -280 1600 -280 {}
N 1420 -280 1420 -230 {}
N 1420 -170 1420 40 {}
N 400 40 460 40 {}
N 460 40 720 40 {}
N 720 40 820 40 {}
N 820 40 1020 40 {}
N 1020 40 1120 40 {}
N 1120 40 1320 40 {}
N 1320 40 1420 40 {}
N -40 360 40 360 {}
N 40 420 40 440 {}
N 40 440 120 440 {}
N 120 240 120 310 {}
N 120 310 120 440 {}
N 120 440 120 480 {}
N 120 480 120 540 {}
N 320 210 320 240 {}
N 320 270 320 360 {}
N 320 360 320 450 {}
N 120 240 280 240 {}
N 120 480 280 480 {}
N 150 330 150 310 {}
N 150 310 120 310 {}
N 150 390 150 410 {}
N 150 410 320 410 {}
N 120 540 120 540 {}
N 320 480 328 480 {}
N 328 480 328 530 {}
N 320 120 320 210 {}
N 320 510 320 600 {}
N 520 120 520 210 {}
N 520 210 520 240 {}
N 520 270 520 360 {}
N 320 360 520 360 {}
N 520 360 680 360 {}
N 720 210 720 240 {}
N 720 270 720 360 {}
N 720 360 720 450 {}
N 720 120 720 210 {}
N 680 240 680 360 {}
N 680 360 680 480 {}
N 720 510 720 480 {}
N 720 510 720 680 {}
N 280 120 320 120 {}
N 320 120 520 120 {}
N 520 120 720 120 {}
N -40 680 720 680 {}
T {M1, M2: first stage, 8u/4u for
gain at 4.2 GHz at the slow corner} 160 -470 0 0 0.2 0.2 {}
T {R1: self-bias, 21 kOhm,
holds the stage at its
switching point} 170 -350 0 0 0.2 0.2 {}
T {C1: coupling,
96 fF, 5x the
first-stage gate} -20 -340 0 0 0.2 0.2 {}
T {M5: enable, wide so
the foot stays near vss} 600 -45 0 0 0.2 0.2 {}
T {standby: parks
the foot at vdd} 400 -150 0 0 0.2 0.2 {}
T {standby: parks sp at vdd, so
out rests low; with the foot
off it floated} 380 -330 0 0 0.2 0.2 {}
T {M6, M7: second stage, its
threshold tracks the first} 730 -480 0 0 0.2 0.2 {}
T {M10, M11: third stage, restores
full swing at the slow corner} 1030 -480 0 0 0.2 0.2 {}
T {M12, M13: output, drives
the first TSPC clock} 1330 -480 0 0 0.2 0.2 {}
T {C3 to C7: estimated
wire loads} 830 -120 0 0 0.2 0.2 {}
T {M3, M4: first stage, the same as
M1, M2, so both tank nodes see one load} 160 170 0 0 0.2 0.2 {}
T {R2: matches R1} 170 290 0 0 0.2 0.2 {}
T {C2: matches
C1} -20 300 0 0 0.2 0.2 {}
T {standby: parks sn
at vdd, as M14 does sp} 380 310 0 0 0.2 0.2 {}
T {M8, M9: dummy second stage,
the same Miller load as M6, M7} 730 160 0 0 0.2 0.2 {}
