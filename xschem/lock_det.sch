v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase lock detector} -320 -320 0 0 0.4 0.4 {}
C {devices/opin.sym} 1440 250 0 0 {name=p7 lab=phase_ok}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -150 60 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 0 30 2 0 {name=R1 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 280 60 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -110 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 580 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -150 560 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 0 530 2 0 {name=R2 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 280 440 2 1 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 390 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 500 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 580 500 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 500 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 980 20 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 980 520 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 250 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_wire.sym} -45 60 0 0 {name=l1 sig_type=std_logic lab=refn}
C {devices/lab_wire.sym} 340 0 0 0 {name=l2 sig_type=std_logic lab=refr}
C {devices/lab_pin.sym} 40 -110 0 0 {name=l3 sig_type=std_logic lab=refhold}
C {devices/lab_wire.sym} 530 0 0 0 {name=l4 sig_type=std_logic lab=refd1}
C {devices/lab_wire.sym} 710 0 0 0 {name=l5 sig_type=std_logic lab=refd2}
C {devices/lab_wire.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=refd}
C {devices/lab_pin.sym} 875 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -45 560 0 0 {name=l8 sig_type=std_logic lab=fbn}
C {devices/lab_wire.sym} 340 500 0 0 {name=l9 sig_type=std_logic lab=fbr}
C {devices/lab_pin.sym} 40 390 0 0 {name=l10 sig_type=std_logic lab=fbhold}
C {devices/lab_pin.sym} 120 330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 530 500 0 0 {name=l12 sig_type=std_logic lab=fbd1}
C {devices/lab_wire.sym} 710 500 0 0 {name=l13 sig_type=std_logic lab=fbd2}
C {devices/lab_wire.sym} 880 500 0 0 {name=l14 sig_type=std_logic lab=fbd}
C {devices/lab_pin.sym} 875 570 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1160 0 0 0 {name=l16 sig_type=std_logic lab=late_up}
C {devices/lab_wire.sym} 1160 500 0 0 {name=l17 sig_type=std_logic lab=late_dn}
C {devices/lab_pin.sym} 1070 20 0 1 {name=l18 sig_type=std_logic lab=late_upn}
C {devices/lab_pin.sym} 1070 520 0 1 {name=l19 sig_type=std_logic lab=late_dnn}
T {R1: with C1, crosses mid-rail about
0.9 ns after refhold rises (typ)} -90 100 0 0 0.15 0.15 {}
T {C1: MIM, stable
over the corners} 300 120 0 0 0.15 0.15 {}
T {M1: recharges the RC node once
the delayed edge has ended refhold} 140 -190 0 0 0.15 0.15 {}
T {x2 to x4: square the RC ramp
into a clean clock edge} 410 45 0 0 0.15 0.15 {}
T {x9: up alone still high after
the delay: the reference leads} 1000 70 0 0 0.15 0.15 {}
T {x6 to x8: as x2 to x4} 410 545 0 0 0.15 0.15 {}
T {x10: dn alone still high after
the delay: the feedback leads} 1000 570 0 0 0.15 0.15 {}
T {x11: neither pulse
outlasted the delay} 1260 300 0 0 0.15 0.15 {}
C {devices/iopin.sym} -1000 -220 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 250 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -1000 60 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -1000 560 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} 560 140 0 0 {name=p5 lab=up}
C {devices/ipin.sym} 560 640 0 0 {name=p6 lab=dn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -800 -60 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -800 -160 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -600 40 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 60 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 180 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_wire.sym} -700 -60 0 0 {name=l101 sig_type=std_logic lab=refarm}
C {devices/lab_wire.sym} -500 40 0 0 {name=l102 sig_type=std_logic lab=refsetn}
C {devices/lab_wire.sym} -260 60 0 0 {name=l103 sig_type=std_logic lab=refhold}
C {devices/lab_pin.sym} -860 -40 0 0 {name=l104 sig_type=std_logic lab=refarmn}
C {devices/lab_pin.sym} -740 -160 0 1 {name=l105 sig_type=std_logic lab=refarmn}
C {devices/lab_pin.sym} -860 -180 0 0 {name=l106 sig_type=std_logic lab=refarm}
C {devices/lab_pin.sym} -860 -140 0 0 {name=l107 sig_type=std_logic lab=refholdn}
C {devices/lab_pin.sym} -460 80 0 0 {name=l108 sig_type=std_logic lab=refholdn}
C {devices/lab_pin.sym} -340 180 0 1 {name=l109 sig_type=std_logic lab=refholdn}
C {devices/lab_pin.sym} -460 160 0 0 {name=l110 sig_type=std_logic lab=refd2}
C {devices/lab_pin.sym} -460 200 0 0 {name=l111 sig_type=std_logic lab=refhold}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -800 440 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -800 340 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -600 540 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 560 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 680 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_wire.sym} -700 440 0 0 {name=l112 sig_type=std_logic lab=fbarm}
C {devices/lab_wire.sym} -500 540 0 0 {name=l113 sig_type=std_logic lab=fbsetn}
C {devices/lab_wire.sym} -260 560 0 0 {name=l114 sig_type=std_logic lab=fbhold}
C {devices/lab_pin.sym} -860 460 0 0 {name=l115 sig_type=std_logic lab=fbarmn}
C {devices/lab_pin.sym} -740 340 0 1 {name=l116 sig_type=std_logic lab=fbarmn}
C {devices/lab_pin.sym} -860 320 0 0 {name=l117 sig_type=std_logic lab=fbarm}
C {devices/lab_pin.sym} -860 360 0 0 {name=l118 sig_type=std_logic lab=fbholdn}
C {devices/lab_pin.sym} -460 580 0 0 {name=l119 sig_type=std_logic lab=fbholdn}
C {devices/lab_pin.sym} -340 680 0 1 {name=l120 sig_type=std_logic lab=fbholdn}
C {devices/lab_pin.sym} -460 660 0 0 {name=l121 sig_type=std_logic lab=fbd2}
C {devices/lab_pin.sym} -460 700 0 0 {name=l122 sig_type=std_logic lab=fbhold}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 220 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 220 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 760 120 0 0 {name=x26 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_wire.sym} 700 220 0 0 {name=l123 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 800 220 0 1 {name=l124 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 700 100 0 0 {name=l125 sig_type=std_logic lab=dn_late}
C {devices/lab_wire.sym} 850 80 0 0 {name=l126 sig_type=std_logic lab=up_alone}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 720 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 720 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 760 620 0 0 {name=x27 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_wire.sym} 700 720 0 0 {name=l127 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 800 720 0 1 {name=l128 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 700 600 0 0 {name=l129 sig_type=std_logic lab=up_late}
C {devices/lab_wire.sym} 850 580 0 0 {name=l130 sig_type=std_logic lab=dn_alone}
T {x12 to x14: ref's rising edge sets
refhold once; the arm latch (x13, x14)
clears once refhold is set and rearms
while ref is low} -900 -290 0 0 0.15 0.15 {}
T {x15, x16: hold the RC discharging
from ref's rising edge until the
delayed edge (refd2) resets it, so
ref's high time does not matter} -560 110 0 0 0.15 0.15 {}
T {x1: drives the RC delay} -230 20 0 0 0.15 0.15 {}
T {x17 to x21, x5, R2, C2, M2:
as x12 to x16, x1, R1, C1, M1} -900 640 0 0 0.15 0.15 {}
T {x26: up high and dn not yet seen;
x22, x23 delay up for x27 (and
x24, x25 dn for x26) so that
the reset's fall, dn slower
than up, leaves no glitch} 560 260 0 0 0.15 0.15 {}
T {x24, x25, x27: as x22, x23, x26} 560 760 0 0 0.15 0.15 {}
N -110 60 -45 60 {}
N -45 60 0 60 {}
N -110 560 -45 560 {}
N -45 560 0 560 {}
N 0 0 120 0 {}
N 0 500 120 500 {}
N 40 -110 80 -110 {}
N 40 390 80 390 {}
N 120 -220 120 -140 {}
N 120 -140 120 -110 {}
N 120 -80 120 0 {}
N 120 0 280 0 {}
N 120 330 120 360 {}
N 120 360 120 390 {}
N 120 420 120 500 {}
N 120 500 280 500 {}
N 280 0 280 30 {}
N 280 0 340 0 {}
N 340 0 360 0 {}
N 280 90 280 250 {}
N 280 250 280 410 {}
N 280 470 280 500 {}
N 280 500 340 500 {}
N 340 500 360 500 {}
N 440 0 530 0 {}
N 530 0 540 0 {}
N 440 500 530 500 {}
N 530 500 540 500 {}
N 620 0 710 0 {}
N 710 0 720 0 {}
N 620 500 710 500 {}
N 710 500 720 500 {}
N 800 0 880 0 {}
N 880 0 890 0 {}
N 800 500 880 500 {}
N 880 500 890 500 {}
N 875 40 875 70 {}
N 875 40 890 40 {}
N 875 540 875 570 {}
N 875 540 890 540 {}
N 1070 0 1160 0 {}
N 1160 0 1180 0 {}
N 1070 500 1160 500 {}
N 1160 500 1180 500 {}
N 1180 0 1180 230 {}
N 1180 230 1240 230 {}
N 1180 270 1180 500 {}
N 1180 270 1240 270 {}
N 1360 250 1440 250 {}
N -1000 -220 120 -220 {}
N -1000 250 280 250 {}
N -1000 60 -660 60 {}
N -900 60 -900 -80 {}
N -900 -80 -860 -80 {}
N -740 -60 -700 -60 {}
N -700 -60 -700 20 {}
N -700 20 -660 20 {}
N -540 40 -460 40 {}
N -340 60 -190 60 {}
N -1000 560 -660 560 {}
N -900 560 -900 420 {}
N -900 420 -860 420 {}
N -740 440 -700 440 {}
N -700 440 -700 520 {}
N -700 520 -660 520 {}
N -540 540 -460 540 {}
N -340 560 -190 560 {}
N 560 140 700 140 {}
N 600 140 600 220 {}
N 680 220 720 220 {}
N 820 120 850 120 {}
N 850 120 850 20 {}
N 850 20 890 20 {}
N 560 640 700 640 {}
N 600 640 600 720 {}
N 680 720 720 720 {}
N 820 620 850 620 {}
N 850 620 850 520 {}
N 850 520 890 520 {}
