v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias and V/R reference} -40 -720 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -600 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -40 360 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -40 0 0 0 {name=p2 lab=en}
C {devices/opin.sym} 1260 -200 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} 940 -420 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} 2300 -340 0 0 {name=p5 lab=ivr_vco}
C {devices/opin.sym} 3160 -100 0 0 {name=p6 lab=ivr_div}
C {devices/opin.sym} 2500 -340 0 0 {name=p7 lab=ivr_cp}
C {devices/opin.sym} 2700 -340 0 0 {name=p8 lab=ivr_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 1 {name=l0 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l1 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 60 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 420 -100 0 0 {name=l3 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 160 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 160 0 0 {name=l4 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 1 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 1 {name=M4 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 772 -150 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 30 0 0 {name=R1 w=1e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.1k}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l6 sig_type=std_logic lab=source}
C {devices/lab_wire.sym} 620 -240 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -430 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l8 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -140 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -140 0 0 {name=l9 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 1 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -100 0 0 {name=M16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -100 0 1 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1420 -240 0 0 {name=l10 sig_type=std_logic lab=fold}
C {devices/lab_wire.sym} 1560 -40 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1388 -150 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1612 -150 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l14 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 60 0 0 {name=M15 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 1800 -450 0 0 {name=l16 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -510 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -510 0 0 {name=l17 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -330 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -380 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -330 0 0 {name=l19 sig_type=std_logic lab=enb}
C {sg13g2_pr/rppd.sym} 1820 -240 0 0 {name=R2 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=49k}
C {devices/lab_pin.sym} 1820 -285 0 1 {name=l20 sig_type=std_logic lab=top}
C {sg13g2_pr/rppd.sym} 1820 -40 0 0 {name=R3 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=49k}
C {devices/lab_wire.sym} 1740 -100 0 0 {name=l21 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l22 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l23 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -450 0 0 {name=M21 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2040 -240 0 0 {name=R4 w=2e-6 l=93e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=12.1k}
C {devices/lab_pin.sym} 2040 -340 0 1 {name=l24 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -450 0 0 {name=M22 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -450 0 0 {name=l25 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -450 0 0 {name=M23 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l26 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -450 0 0 {name=M24 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -450 0 0 {name=l27 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -450 0 0 {name=M25 l=1u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -450 0 0 {name=l28 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 0 0 1 {name=M26 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 0 0 0 {name=M27 l=1u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 20 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 2750 -100 0 0 {name=l29 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 2640 20 0 0 {name=l30 sig_type=std_logic lab=enb}
N 140 -90 140 -60 {}
N 140 90 140 60 {}
N 140 -600 140 -90 {}
N 140 90 140 360 {}
N 140 -30 140 0 {}
N 140 0 140 30 {}
N 100 -60 100 0 {}
N 100 0 100 60 {}
N -40 0 100 0 {}
N 140 0 200 0 {}
N 340 -330 340 -300 {}
N 340 -600 340 -330 {}
N 340 -270 340 -100 {}
N 340 -100 340 30 {}
N 340 90 340 60 {}
N 340 90 340 360 {}
N 340 -100 480 -100 {}
N 480 -100 540 -100 {}
N 580 -70 580 -100 {}
N 580 -70 580 360 {}
N 480 130 480 100 {}
N 480 100 480 -100 {}
N 480 190 480 160 {}
N 480 190 480 360 {}
N 780 -330 780 -300 {}
N 1020 -330 1020 -300 {}
N 780 -600 780 -330 {}
N 1020 -600 1020 -330 {}
N 820 -300 860 -300 {}
N 860 -300 900 -300 {}
N 900 -300 980 -300 {}
N 860 -300 860 -240 {}
N 860 -240 780 -240 {}
N 900 -300 900 -420 {}
N 900 -420 940 -420 {}
N 820 -100 940 -100 {}
N 940 -100 980 -100 {}
N 940 -100 940 -160 {}
N 940 -160 1020 -160 {}
N 780 -270 780 -240 {}
N 780 -240 780 -130 {}
N 1020 -270 1020 -200 {}
N 1020 -200 1020 -160 {}
N 1020 -160 1020 -130 {}
N 780 -100 772 -100 {}
N 772 -100 772 -150 {}
N 1020 -70 1020 -100 {}
N 1020 -70 1020 360 {}
N 780 -70 780 -30 {}
N 780 -30 780 0 {}
N 780 60 780 360 {}
N 580 -130 580 -240 {}
N 580 -240 780 -240 {}
N 580 -460 580 -430 {}
N 580 -600 580 -460 {}
N 580 -400 580 -240 {}
N 1020 -200 1180 -200 {}
N 1180 -200 1260 -200 {}
N 1180 -200 1180 -170 {}
N 1180 -110 1180 -140 {}
N 1180 -110 1180 360 {}
N 1380 -330 1380 -300 {}
N 1620 -330 1620 -300 {}
N 1380 -600 1380 -330 {}
N 1620 -600 1620 -330 {}
N 1420 -300 1460 -300 {}
N 1460 -300 1580 -300 {}
N 1460 -300 1460 -240 {}
N 1460 -240 1380 -240 {}
N 1380 -270 1380 -240 {}
N 1380 -240 1380 -130 {}
N 1620 -270 1620 -200 {}
N 1620 -200 1620 -130 {}
N 1380 -70 1380 -40 {}
N 1380 -40 1500 -40 {}
N 1500 -40 1620 -40 {}
N 1620 -70 1620 -40 {}
N 1380 -100 1388 -100 {}
N 1388 -100 1388 -150 {}
N 1620 -100 1612 -100 {}
N 1612 -100 1612 -150 {}
N 1340 -100 1320 -100 {}
N 1500 -40 1500 30 {}
N 1500 90 1500 60 {}
N 1500 90 1500 360 {}
N 1620 -200 1700 -200 {}
N 1700 -200 1700 -450 {}
N 1700 -450 2000 -450 {}
N 1700 -480 1700 -450 {}
N 1700 -540 1700 -510 {}
N 1700 -600 1700 -540 {}
N 1820 -360 1820 -330 {}
N 1820 -360 1820 -380 {}
N 1820 -300 1820 -285 {}
N 1820 -285 1820 -270 {}
N 1820 -210 1820 -100 {}
N 1820 -100 1820 -70 {}
N 1660 -100 1820 -100 {}
N 1820 -10 1820 20 {}
N 1820 20 1820 30 {}
N 1820 90 1820 60 {}
N 1820 90 1820 360 {}
N 2040 -480 2040 -450 {}
N 2040 -600 2040 -480 {}
N 2040 -420 2040 -340 {}
N 2040 -340 2040 -270 {}
N 2040 -210 2040 360 {}
N 2220 -480 2220 -450 {}
N 2220 -600 2220 -480 {}
N 2220 -420 2220 -340 {}
N 2220 -340 2300 -340 {}
N 2420 -480 2420 -450 {}
N 2420 -600 2420 -480 {}
N 2420 -420 2420 -340 {}
N 2420 -340 2500 -340 {}
N 2620 -480 2620 -450 {}
N 2620 -600 2620 -480 {}
N 2620 -420 2620 -340 {}
N 2620 -340 2700 -340 {}
N 2820 -480 2820 -450 {}
N 2820 -600 2820 -480 {}
N 2860 0 2900 0 {}
N 2900 0 3020 0 {}
N 2900 0 2900 -60 {}
N 2900 -60 2820 -60 {}
N 2820 -420 2820 -100 {}
N 2820 -100 2820 -60 {}
N 2820 -60 2820 -30 {}
N 2820 30 2820 0 {}
N 3060 30 3060 0 {}
N 2820 30 2820 360 {}
N 3060 30 3060 360 {}
N 3060 -30 3060 -100 {}
N 3060 -100 3160 -100 {}
N 2680 -10 2680 -100 {}
N 2680 -100 2820 -100 {}
N 2680 50 2680 20 {}
N 2680 50 2680 360 {}
N -40 -600 140 -600 {}
N 140 -600 340 -600 {}
N 340 -600 580 -600 {}
N 580 -600 780 -600 {}
N 780 -600 1020 -600 {}
N 1020 -600 1380 -600 {}
N 1380 -600 1620 -600 {}
N 1620 -600 1700 -600 {}
N 1700 -600 2040 -600 {}
N 2040 -600 2220 -600 {}
N 2220 -600 2420 -600 {}
N 2420 -600 2620 -600 {}
N 2620 -600 2820 -600 {}
N -40 360 140 360 {}
N 140 360 340 360 {}
N 340 360 480 360 {}
N 480 360 580 360 {}
N 580 360 780 360 {}
N 780 360 1020 360 {}
N 1020 360 1180 360 {}
N 1180 360 1500 360 {}
N 1500 360 1820 360 {}
N 1820 360 2040 360 {}
N 2040 360 2680 360 {}
N 2680 360 2820 360 {}
N 2820 360 3060 360 {}
T {M1, M2: enable
inverter} 10 120 0 0 0.2 0.2 {}
T {M9: weak pull-up of the
start-up node, under 1 uA} 200 -420 0 0 0.2 0.2 {}
T {M10: clears kick
once nbias is up} 250 110 0 0 0.2 0.2 {}
T {M11: clears kick
when disabled} 400 240 0 0 0.2 0.2 {}
T {M12: start-up, pulls pbias
down from the zero state} 600 20 0 0 0.2 0.2 {}
T {M5: defines pbias,
10 uA in 4u/1u} 800 -480 0 0 0.2 0.2 {}
T {M6: mirrors
M5 into M3} 1040 -400 0 0 0.2 0.2 {}
T {M3: defines nbias,
10 uA in 2u/1u} 1040 -60 0 0 0.2 0.2 {}
T {M4: four times M3,
sets gm by R1} 600 -200 0 0 0.2 0.2 {}
T {R1: constant-gm resistor,
trimmed for 10 uA at typical} 800 90 0 0 0.2 0.2 {}
T {M8: holds pbias high
when disabled} 380 -520 0 0 0.2 0.2 {}
T {M7: holds nbias
low when disabled} 1200 -60 0 0 0.2 0.2 {}
T {M15: amplifier tail, 20 uA} 1540 100 0 0 0.2 0.2 {}
T {M18, M19: load mirror, 10 uA} 1330 -400 0 0 0.2 0.2 {}
T {M16, M17: input pair,
wide for low Vgs at vref} 1260 10 0 0 0.2 0.2 {}
T {M20: turns the V/R mirrors
off when disabled} 1730 -580 0 0 0.2 0.2 {}
T {R2, R3: about 50 kOhm each,
vref = 0.5 vdd; M13, M14: divider
switches, under 0.3% of R2, R3} 1860 110 0 0 0.2 0.2 {}
T {M21: forces 0.5 vdd
across R4, 50 uA} 2060 -560 0 0 0.2 0.2 {}
T {R4: V/R resistor,
about 12 kOhm} 2060 -180 0 0 0.2 0.2 {}
T {copy of M21,
50 uA to the VCO} 2190 -300 0 0 0.2 0.2 {}
T {copy of M21,
50 uA to the pump} 2390 -300 0 0 0.2 0.2 {}
T {copy of M21, 50 uA
to the output buffer} 2590 -300 0 0 0.2 0.2 {}
T {M25: one fifth
of M21, 10 uA} 2840 -560 0 0 0.2 0.2 {}
T {M26: diode for
the divider sink} 2700 80 0 0 0.2 0.2 {}
T {M27: five times M26,
sinks 50 uA from the divider} 3090 40 0 0 0.2 0.2 {}
T {M28: holds the sink
off when disabled} 2520 110 0 0 0.2 0.2 {}
