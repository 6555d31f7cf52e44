v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump} -400 -320 0 0 0.4 0.4 {}
T {Drawn by xschem/draw_cp.py; change it there and run it again.} -400 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=en}
C {ipin.sym} -400 120 0 0 {name=p3 lab=up}
C {ipin.sym} -400 160 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 200 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 240 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -400 320 0 0 {name=p8 lab=ivr}
C {ipin.sym} -400 360 0 0 {name=p9 lab=nbias}
C {ipin.sym} -400 400 0 0 {name=p10 lab=pbias}
C {ipin.sym} -400 440 0 0 {name=p11 lab=trim2}
C {ipin.sym} -400 480 0 0 {name=p12 lab=trim1}
C {ipin.sym} -400 520 0 0 {name=p13 lab=trim0}
T {Enable and trim} 0 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 150 0 0 {name=l4 sig_type=std_logic lab=vss}
N 80 30 80 60 {}
N 80 60 80 90 {}
N 80 60 120 60 {}
C {lab_pin.sym} 120 60 0 0 {name=l5 sig_type=std_logic lab=enb}
N 40 0 20 0 {}
N 20 0 20 120 {}
N 20 120 40 120 {}
C {lab_pin.sym} 20 0 0 1 {name=l6 sig_type=std_logic lab=en}
T {enable inverter} 20 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 120 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=vss}
N 280 30 280 60 {}
N 280 60 280 90 {}
N 280 60 320 60 {}
C {lab_pin.sym} 320 60 0 0 {name=l11 sig_type=std_logic lab=trim2b}
N 240 0 220 0 {}
N 220 0 220 120 {}
N 220 120 240 120 {}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=trim2}
T {trim2 inverter} 220 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 120 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 150 0 0 {name=l16 sig_type=std_logic lab=vss}
N 480 30 480 60 {}
N 480 60 480 90 {}
N 480 60 520 60 {}
C {lab_pin.sym} 520 60 0 0 {name=l17 sig_type=std_logic lab=trim1b}
N 440 0 420 0 {}
N 420 0 420 120 {}
N 420 120 440 120 {}
C {lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=trim1}
T {trim1 inverter} 420 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 120 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 150 0 0 {name=l22 sig_type=std_logic lab=vss}
N 680 30 680 60 {}
N 680 60 680 90 {}
N 680 60 720 60 {}
C {lab_pin.sym} 720 60 0 0 {name=l23 sig_type=std_logic lab=trim0b}
N 640 0 620 0 {}
N 620 0 620 120 {}
N 620 120 640 120 {}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=trim0}
T {trim0 inverter} 620 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=l27 sig_type=std_logic lab=en}
N 920 30 920 60 {}
C {lab_pin.sym} 920 60 0 0 {name=l28 sig_type=std_logic lab=vpup}
T {M5: turns every source
off when disabled} 860 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 420 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 420 0 0 {name=l30 sig_type=std_logic lab=vss}
N 80 270 80 240 {}
C {lab_pin.sym} 80 240 0 0 {name=l31 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 40 300 0 1 {name=l32 sig_type=std_logic lab=trim2}
N 80 330 80 360 {}
N 80 360 80 390 {}
N 80 360 120 360 {}
C {lab_pin.sym} 120 360 0 0 {name=l33 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 40 420 0 1 {name=l34 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 80 450 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 420 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 420 0 0 {name=l37 sig_type=std_logic lab=vss}
N 280 270 280 240 {}
C {lab_pin.sym} 280 240 0 0 {name=l38 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 240 300 0 1 {name=l39 sig_type=std_logic lab=trim1}
N 280 330 280 360 {}
N 280 360 280 390 {}
N 280 360 320 360 {}
C {lab_pin.sym} 320 360 0 0 {name=l40 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 240 420 0 1 {name=l41 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 280 450 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 420 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 420 0 0 {name=l44 sig_type=std_logic lab=vss}
N 480 270 480 240 {}
C {lab_pin.sym} 480 240 0 0 {name=l45 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 440 300 0 1 {name=l46 sig_type=std_logic lab=trim0}
N 480 330 480 360 {}
N 480 360 480 390 {}
N 480 360 520 360 {}
C {lab_pin.sym} 520 360 0 0 {name=l47 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 440 420 0 1 {name=l48 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 480 450 0 0 {name=l49 sig_type=std_logic lab=vss}
T {M8, M12, M16 pass the mirror gate to a trim bit's legs;
M9, M13, M17 hold them off. The trim costs no headroom.} 20 500 0 0 0.15 0.15 {}
T {Mirror input} 700 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=M3 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 380 0 0 {name=l50 sig_type=std_logic lab=vss}
N 740 350 740 310 {}
N 700 380 680 380 {}
N 680 380 680 310 {}
N 680 310 740 310 {}
N 740 310 820 310 {}
C {lab_pin.sym} 820 310 0 0 {name=l51 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 740 410 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M3: takes the 50 uA V/R current,
6.25 uA a finger; 2u/2u as the sink fingers} 760 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 380 0 0 {name=l53 sig_type=std_logic lab=vss}
N 920 350 920 310 {}
C {lab_pin.sym} 920 310 0 0 {name=l54 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 880 380 0 1 {name=l55 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 410 0 0 {name=l56 sig_type=std_logic lab=vss}
T {M4: turns every
sink off when disabled} 940 330 0 0 0.15 0.15 {}
T {Pump} 1300 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=M26 l=1u w=10u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -40 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -70 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -40 0 1 {name=l59 sig_type=std_logic lab=vpup}
T {M26: up source, 12 fingers, wide so that it and its switch
fit in 0.24 V at slow with vctrl at vmid + 0.25 V} 1640 -110 0 0 0.15 0.15 {}
N 1620 -10 1620 30 {}
C {lab_pin.sym} 1620 30 0 0 {name=l60 sig_type=std_logic lab=source}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=M28 l=0.13u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 100 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 100 0 1 {name=M29 l=0.13u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 100 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 1620 30 1500 30 {}
N 1500 30 1500 70 {}
N 1620 30 1740 30 {}
N 1740 30 1740 70 {}
C {lab_pin.sym} 1460 100 0 1 {name=l63 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1780 100 0 0 {name=l64 sig_type=std_logic lab=up}
T {M28: upb low steers
the up current to vctrl} 1250 140 0 0 0.15 0.15 {}
T {M29: up low steers it
to the dump node} 1800 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 310 0 0 {name=M30 l=0.13u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 310 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 310 0 1 {name=M31 l=0.13u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 310 0 1 {name=l66 sig_type=std_logic lab=vss}
N 1500 130 1500 220 {}
N 1500 220 1500 280 {}
N 1500 220 1420 220 {}
C {lab_pin.sym} 1420 220 0 1 {name=l67 sig_type=std_logic lab=vctrl}
N 1740 130 1740 220 {}
N 1740 220 1740 280 {}
N 1740 220 1820 220 {}
C {lab_pin.sym} 1820 220 0 0 {name=l68 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1460 310 0 1 {name=l69 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1780 310 0 0 {name=l70 sig_type=std_logic lab=dnb}
T {M30: dn high steers the
down current from vctrl} 1250 350 0 0 0.15 0.15 {}
T {M31: dnb high steers it
from the dump node} 1800 350 0 0 0.15 0.15 {}
T {switches of equal units, four in
the pump and one in the replica,
so the drops match} 1250 260 0 0 0.15 0.15 {}
N 1500 340 1500 390 {}
N 1500 390 1620 390 {}
N 1740 340 1740 390 {}
N 1740 390 1620 390 {}
N 1620 390 1620 440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=M18 l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 560 0 0 {name=l71 sig_type=std_logic lab=vss}
N 1320 530 1320 500 {}
C {lab_pin.sym} 1280 560 0 1 {name=l72 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 1320 590 0 0 {name=l73 sig_type=std_logic lab=vss}
T {M18: base, 16 fingers,
half of the nominal Icp} 1330 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=M20 l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 560 0 0 {name=l74 sig_type=std_logic lab=vss}
N 1580 530 1580 500 {}
C {lab_pin.sym} 1540 560 0 1 {name=l75 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1580 590 0 0 {name=l76 sig_type=std_logic lab=vss}
T {M20: trim2, 16} 1590 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 560 0 0 {name=M22 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 560 0 0 {name=l77 sig_type=std_logic lab=vss}
N 1840 530 1840 500 {}
C {lab_pin.sym} 1800 560 0 1 {name=l78 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1840 590 0 0 {name=l79 sig_type=std_logic lab=vss}
T {M22: trim1, 8} 1850 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 560 0 0 {name=M24 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 560 0 0 {name=l80 sig_type=std_logic lab=vss}
N 2100 530 2100 500 {}
C {lab_pin.sym} 2060 560 0 1 {name=l81 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 2100 590 0 0 {name=l82 sig_type=std_logic lab=vss}
T {M24: trim0, 4} 2110 600 0 0 0.15 0.15 {}
N 1320 500 1580 500 {}
N 1580 500 1620 500 {}
N 1620 500 1840 500 {}
N 1840 500 2100 500 {}
N 1620 440 1620 500 {}
C {lab_pin.sym} 1620 440 0 0 {name=l83 sig_type=std_logic lab=sink}
T {sink: 2u/2u fingers of 6.4 uA, 32 give 205 uA at code 100;
four times the area of 1.005u/1u so that they match their replica} 1300 640 0 0 0.15 0.15 {}
T {Replica} 2500 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -40 0 0 {name=M27 l=1u w=10u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -40 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -70 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -40 0 1 {name=l86 sig_type=std_logic lab=vpup}
T {M27: replica source,
one quarter} 2640 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=M32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 100 0 0 {name=l87 sig_type=std_logic lab=vdd}
N 2620 -10 2620 30 {}
N 2620 30 2620 70 {}
C {lab_pin.sym} 2620 30 0 0 {name=l88 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 2580 100 0 1 {name=l89 sig_type=std_logic lab=enb}
T {M32: replica of the
up switch, always on} 2640 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 310 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 0 {name=l90 sig_type=std_logic lab=vss}
N 2620 130 2620 220 {}
N 2620 220 2620 280 {}
N 2620 220 2700 220 {}
C {lab_pin.sym} 2700 220 0 0 {name=l91 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2580 310 0 1 {name=l92 sig_type=std_logic lab=en}
T {M33: replica of the
down switch, always on} 2640 330 0 0 0.15 0.15 {}
N 2620 340 2620 440 {}
C {lab_pin.sym} 2620 440 0 0 {name=l93 sig_type=std_logic lab=replica_sink}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=M19 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 560 0 0 {name=l94 sig_type=std_logic lab=vss}
N 2420 530 2420 500 {}
C {lab_pin.sym} 2380 560 0 1 {name=l95 sig_type=std_logic lab=ivr}
C {lab_pin.sym} 2420 590 0 0 {name=l96 sig_type=std_logic lab=vss}
T {M19: base, 4} 2430 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 560 0 0 {name=M21 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 560 0 0 {name=l97 sig_type=std_logic lab=vss}
N 2680 530 2680 500 {}
C {lab_pin.sym} 2640 560 0 1 {name=l98 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 2680 590 0 0 {name=l99 sig_type=std_logic lab=vss}
T {M21: trim2, 4} 2690 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 560 0 0 {name=M23 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 560 0 0 {name=l100 sig_type=std_logic lab=vss}
N 2940 530 2940 500 {}
C {lab_pin.sym} 2900 560 0 1 {name=l101 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 2940 590 0 0 {name=l102 sig_type=std_logic lab=vss}
T {M23: trim1, 2} 2950 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 560 0 0 {name=M25 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 560 0 0 {name=l103 sig_type=std_logic lab=vss}
N 3200 530 3200 500 {}
C {lab_pin.sym} 3160 560 0 1 {name=l104 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 3200 590 0 0 {name=l105 sig_type=std_logic lab=vss}
T {M25: trim0, 1} 3210 600 0 0 0.15 0.15 {}
N 2420 500 2620 500 {}
N 2620 500 2680 500 {}
N 2680 500 2940 500 {}
N 2940 500 3200 500 {}
N 2620 440 2620 500 {}
T {replica sink: one quarter of each leg; its threshold against the
sink's set the zero-charge offset's spread over mismatch samples} 2400 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2860 60 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C1: Miller compensation of the
matching loop, about 0.5 pF} 2880 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2860 30 0 0 {name=l106 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 2860 90 0 0 {name=l107 sig_type=std_logic lab=replica}
T {Matching amplifier: drives both sources' gate so that the replica's
middle node sits at vctrl; 10 uA tails} 3400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -100 0 1 {name=M38 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -100 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -100 0 0 {name=M39 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -100 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -130 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 -130 0 0 {name=l111 sig_type=std_logic lab=vdd}
N 3560 -100 3630 -100 {}
N 3630 -100 3700 -100 {}
N 3630 -100 3630 -50 {}
N 3630 -50 3520 -50 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 40 0 0 {name=M36 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 40 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 40 0 1 {name=M37 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 40 0 1 {name=l113 sig_type=std_logic lab=vss}
N 3520 -70 3520 -50 {}
N 3520 -50 3520 10 {}
C {lab_pin.sym} 3520 -50 0 1 {name=l114 sig_type=std_logic lab=match_nfold}
N 3740 -70 3740 -30 {}
N 3740 -30 3740 10 {}
C {lab_pin.sym} 3740 -30 0 0 {name=l115 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 3480 40 0 1 {name=l116 sig_type=std_logic lab=replica}
C {lab_pin.sym} 3780 40 0 0 {name=l117 sig_type=std_logic lab=vctrl}
N 3520 70 3520 110 {}
N 3520 110 3630 110 {}
N 3740 70 3740 110 {}
N 3740 110 3630 110 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3610 170 0 0 {name=M34 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 170 0 0 {name=l118 sig_type=std_logic lab=vss}
N 3630 110 3630 140 {}
C {lab_pin.sym} 3630 110 0 0 {name=l119 sig_type=std_logic lab=match_ntail}
C {lab_pin.sym} 3590 170 0 1 {name=l120 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3610 260 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 260 0 0 {name=l121 sig_type=std_logic lab=vss}
N 3630 200 3630 230 {}
C {lab_pin.sym} 3630 200 0 0 {name=l122 sig_type=std_logic lab=match_nswitch}
C {lab_pin.sym} 3590 260 0 1 {name=l123 sig_type=std_logic lab=en}
C {lab_pin.sym} 3630 290 0 0 {name=l124 sig_type=std_logic lab=vss}
T {NMOS pair M36, M37 (4u/0.5u) serves the upper range;
loads M38, M39; tail M34 from nbias, switch M35} 3440 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4090 -140 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4110 -140 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4110 -170 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4070 -140 0 1 {name=l127 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4090 -50 0 0 {name=M40 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4110 -50 0 0 {name=l128 sig_type=std_logic lab=vdd}
N 4110 -110 4110 -80 {}
C {lab_pin.sym} 4110 -80 0 0 {name=l129 sig_type=std_logic lab=match_pswitch}
C {lab_pin.sym} 4070 -50 0 1 {name=l130 sig_type=std_logic lab=pbias}
N 4110 -20 4110 10 {}
C {lab_pin.sym} 4110 10 0 0 {name=l131 sig_type=std_logic lab=match_ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 70 0 0 {name=M42 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 70 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 70 0 1 {name=M43 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 4110 10 4000 10 {}
N 4000 10 4000 40 {}
N 4110 10 4220 10 {}
N 4220 10 4220 40 {}
C {lab_pin.sym} 3960 70 0 1 {name=l134 sig_type=std_logic lab=replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 230 0 1 {name=M44 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 230 0 0 {name=M45 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4000 260 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 260 0 0 {name=l138 sig_type=std_logic lab=vss}
N 4040 230 4110 230 {}
N 4110 230 4180 230 {}
N 4110 230 4110 170 {}
N 4110 170 4000 170 {}
N 4000 100 4000 170 {}
N 4000 170 4000 200 {}
C {lab_pin.sym} 4000 170 0 1 {name=l139 sig_type=std_logic lab=match_pfold}
N 4220 100 4220 160 {}
N 4220 160 4220 200 {}
C {lab_pin.sym} 4220 160 0 0 {name=l140 sig_type=std_logic lab=vpup}
C {lab_pin.sym} 4260 70 0 0 {name=l141 sig_type=std_logic lab=vctrl}
T {PMOS pair M42, M43 (8u/0.5u) serves the lower range;
loads M44, M45; tail M40 from pbias, switch M41} 3920 -250 0 0 0.15 0.15 {}
T {Dump buffer: a follower that holds the dump node at vctrl;
80 uA tails to return a pulse's charge within the period} 3400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 650 0 1 {name=M50 l=1.5u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 650 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 650 0 0 {name=M51 l=1.5u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 650 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 620 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 620 0 0 {name=l145 sig_type=std_logic lab=vdd}
N 3560 650 3630 650 {}
N 3630 650 3700 650 {}
N 3630 650 3630 700 {}
N 3630 700 3520 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 790 0 0 {name=M48 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 790 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 790 0 1 {name=M49 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 790 0 1 {name=l147 sig_type=std_logic lab=vss}
N 3520 680 3520 700 {}
N 3520 700 3520 760 {}
C {lab_pin.sym} 3520 700 0 1 {name=l148 sig_type=std_logic lab=buffer_nfold}
N 3740 680 3740 720 {}
N 3740 720 3740 760 {}
C {lab_pin.sym} 3740 720 0 0 {name=l149 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3480 790 0 1 {name=l150 sig_type=std_logic lab=vctrl}
N 3780 790 3800 790 {}
N 3800 790 3800 720 {}
N 3800 720 3740 720 {}
N 3520 820 3520 860 {}
N 3520 860 3630 860 {}
N 3740 820 3740 860 {}
N 3740 860 3630 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3610 920 0 0 {name=M46 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 920 0 0 {name=l151 sig_type=std_logic lab=vss}
N 3630 860 3630 890 {}
C {lab_pin.sym} 3630 860 0 0 {name=l152 sig_type=std_logic lab=buffer_ntail}
C {lab_pin.sym} 3590 920 0 1 {name=l153 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 3610 1010 0 0 {name=M47 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 1010 0 0 {name=l154 sig_type=std_logic lab=vss}
N 3630 950 3630 980 {}
C {lab_pin.sym} 3630 950 0 0 {name=l155 sig_type=std_logic lab=buffer_nswitch}
C {lab_pin.sym} 3590 1010 0 1 {name=l156 sig_type=std_logic lab=en}
C {lab_pin.sym} 3630 1040 0 0 {name=l157 sig_type=std_logic lab=vss}
T {NMOS pair M48, M49 (4 x 8u/2u, long for a low offset);
loads M50, M51 (4 x 12u/1.5u, wide for a low saturation voltage);
tail M46 (eight units, 80 uA), switch M47} 3440 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4090 610 0 0 {name=M53 l=0.13u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4110 610 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4110 580 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4070 610 0 1 {name=l160 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4090 700 0 0 {name=M52 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4110 700 0 0 {name=l161 sig_type=std_logic lab=vdd}
N 4110 640 4110 670 {}
C {lab_pin.sym} 4110 670 0 0 {name=l162 sig_type=std_logic lab=buffer_pswitch}
C {lab_pin.sym} 4070 700 0 1 {name=l163 sig_type=std_logic lab=pbias}
N 4110 730 4110 760 {}
C {lab_pin.sym} 4110 760 0 0 {name=l164 sig_type=std_logic lab=buffer_ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 820 0 0 {name=M54 l=2u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 820 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 820 0 1 {name=M55 l=2u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 820 0 1 {name=l166 sig_type=std_logic lab=vdd}
N 4110 760 4000 760 {}
N 4000 760 4000 790 {}
N 4110 760 4220 760 {}
N 4220 760 4220 790 {}
C {lab_pin.sym} 3960 820 0 1 {name=l167 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 980 0 1 {name=M56 l=1.5u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 980 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 980 0 0 {name=M57 l=1.5u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 980 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4000 1010 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 1010 0 0 {name=l171 sig_type=std_logic lab=vss}
N 4040 980 4110 980 {}
N 4110 980 4180 980 {}
N 4110 980 4110 920 {}
N 4110 920 4000 920 {}
N 4000 850 4000 920 {}
N 4000 920 4000 950 {}
C {lab_pin.sym} 4000 920 0 1 {name=l172 sig_type=std_logic lab=buffer_pfold}
N 4220 850 4220 910 {}
N 4220 910 4220 950 {}
C {lab_pin.sym} 4220 910 0 0 {name=l173 sig_type=std_logic lab=dump}
N 4260 820 4280 820 {}
N 4280 820 4280 910 {}
N 4280 910 4220 910 {}
T {PMOS pair M54, M55 (4 x 16u/2u); loads M56, M57 (4 x 6u/1.5u);
tail M52 (eight units, 80 uA), switch M53.
M49 and M55 sit at Vds = Vgs, the offset's cause (cp note)} 3920 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4600 900 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {C2: holds the dump node through a pulse,
about 1 pF; small so the buffer settles} 4620 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 4600 870 0 0 {name=l174 sig_type=std_logic lab=dump}
C {lab_pin.sym} 4600 930 0 0 {name=l175 sig_type=std_logic lab=vss}
T {Estimated wire loads: 5 fF on each logic input from the detector, 20 fF on vctrl} 1300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 860 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1340 830 0 0 {name=l176 sig_type=std_logic lab=up}
C {lab_pin.sym} 1340 890 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 860 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 830 0 0 {name=l178 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1500 890 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 860 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 830 0 0 {name=l180 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1660 890 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 860 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l182 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1820 890 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 860 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1980 830 0 0 {name=l184 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1980 890 0 0 {name=l185 sig_type=std_logic lab=vss}
