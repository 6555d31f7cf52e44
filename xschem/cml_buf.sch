v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML output buffer} -40 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -400 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 800 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -40 -60 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -40 460 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -40 520 0 1 {name=p4 lab=ivr}
C {devices/ipin.sym} -40 660 0 0 {name=p5 lab=en}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 620 60 0 0 {name=l0 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 420 130 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20.7k}
C {sg13g2_pr/cap_cpara.sym} 560 130 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 560 180 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 40 110 0 0 {name=R5 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=6.31k}
C {devices/lab_pin.sym} 40 60 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 360 200 0 0 {name=l3 sig_type=std_logic lab=vbg}
C {sg13g2_pr/rppd.sym} 40 290 0 0 {name=R6 w=0.5e-6 l=108e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=55.6k}
C {devices/lab_pin.sym} 40 360 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 270 0 0 {name=C7 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 340 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 270 2 1 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20.7k}
C {sg13g2_pr/cap_cmim.sym} 300 400 2 1 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 340 0 1 {name=l6 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cpara.sym} 560 410 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 560 460 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M1 l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 1 {name=M2 l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l8 sig_type=std_logic lab=gn}
C {devices/lab_wire.sym} 880 130 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 728 110 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 972 110 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 -250 0 0 {name=R4 w=10e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=176}
C {sg13g2_pr/rppd.sym} 980 -250 0 0 {name=R3 w=10e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=176}
C {sg13g2_pr/cap_cpara.sym} 620 -100 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1400 -100 0 0 {name=p6 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 1160 -40 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1400 -160 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 600 0 0 {name=M3 l=1u w=4u ng=1 m=110 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 545 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 400 660 0 0 {name=l15 sig_type=std_logic lab=enb}
N -40 -60 300 -60 {}
N 300 -60 300 -30 {}
N 300 30 300 60 {}
N 300 60 420 60 {}
N 420 60 540 60 {}
N 540 60 680 60 {}
N 420 60 420 100 {}
N 420 160 420 200 {}
N 560 60 560 100 {}
N 560 160 560 180 {}
N 40 60 40 80 {}
N 40 140 40 200 {}
N 40 200 260 200 {}
N 260 200 420 200 {}
N 40 200 40 260 {}
N 40 320 40 360 {}
N 260 200 260 240 {}
N 260 300 260 340 {}
N 420 200 420 240 {}
N 420 300 420 340 {}
N -40 460 300 460 {}
N 300 460 300 430 {}
N 300 370 300 340 {}
N 300 340 420 340 {}
N 420 340 560 340 {}
N 560 340 640 340 {}
N 560 340 560 380 {}
N 560 440 560 460 {}
N 1020 60 1040 60 {}
N 720 90 720 130 {}
N 720 130 850 130 {}
N 850 130 980 130 {}
N 980 90 980 130 {}
N 720 60 728 60 {}
N 728 60 728 110 {}
N 980 60 972 60 {}
N 972 60 972 110 {}
N -40 -400 160 -400 {}
N 160 -400 720 -400 {}
N 720 -400 980 -400 {}
N 720 -400 720 -280 {}
N 980 -400 980 -280 {}
N 720 -220 720 -160 {}
N 720 -160 720 -100 {}
N 720 -100 720 30 {}
N 980 -220 980 -100 {}
N 980 -100 980 30 {}
N 720 -160 620 -160 {}
N 620 -160 620 -130 {}
N 620 -70 620 -40 {}
N 980 -100 1160 -100 {}
N 1160 -100 1400 -100 {}
N 1160 -100 1160 -70 {}
N 1160 -10 1160 20 {}
N 720 -160 1400 -160 {}
N 850 130 850 570 {}
N 850 630 850 600 {}
N 850 630 850 800 {}
N -40 520 580 520 {}
N 580 520 660 520 {}
N 660 520 720 520 {}
N 720 520 780 520 {}
N 720 570 720 520 {}
N 680 600 660 600 {}
N 660 600 660 520 {}
N 780 520 780 600 {}
N 780 600 810 600 {}
N 720 630 720 600 {}
N 720 630 720 800 {}
N 580 570 580 520 {}
N 580 630 580 600 {}
N 580 630 580 800 {}
N 320 570 320 600 {}
N 320 570 320 545 {}
N 320 750 320 720 {}
N 320 750 320 800 {}
N -40 660 280 660 {}
N 280 600 280 660 {}
N 280 660 280 720 {}
N 320 630 320 660 {}
N 320 660 320 690 {}
N 320 660 480 660 {}
N 480 660 480 600 {}
N 480 600 540 600 {}
N -40 800 320 800 {}
N 320 800 580 800 {}
N 580 800 720 800 {}
N 720 800 850 800 {}
T {C1, C2: input coupling, 216 fF,
about 5x the pair's gate} 320 -110 0 0 0.2 0.2 {}
T {R5, R6: gate bias divider,
vbg = 0.9 vdd keeps the gates
under 1.4 V at fast and 0.25 V
on the tail at slow} 180 90 0 0 0.2 0.2 {}
T {20 uA in all, on even when disabled: a
switch here left the loop's operating
point unsolved at fast} 0 385 0 0 0.2 0.2 {}
T {holds vbg, 96 fF} 275 305 0 0 0.2 0.2 {}
T {R1, R2: gate bias
from vbg, 21 kOhm} 560 240 0 0 0.2 0.2 {}
T {M1, M2: pair, 32u, switches the tail
on the regulated tank swing at slow;
24u gave 0.04 V ppd less} 760 -40 0 0 0.2 0.2 {}
T {R3, R4: loads, about 180 Ohm; with some 200 fF a side the
swing at 8 GHz still rises with R, and 150 Ohm gave 4% less} 760 -360 0 0 0.2 0.2 {}
T {C3 to C6:
estimated
wire loads} 470 -60 0 0 0.2 0.2 {}
T {tail, x110 of the diode, 5.5 mA at typ;
x90 left 0.56 V ppd at slow in the loop} 900 520 0 0 0.2 0.2 {}
T {diode for the
50 uA reference} 740 680 0 0 0.2 0.2 {}
T {pulls the mirror gate
low when disabled} 440 700 0 0 0.2 0.2 {}
T {M6, M7: enable
inverter} 100 760 0 0 0.2 0.2 {}
