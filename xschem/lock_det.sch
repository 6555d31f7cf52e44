v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase lock detector} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 90 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=up}
C {ipin.sym} -400 150 0 0 {name=p6 lab=dn}
C {opin.sym} -400 180 0 0 {name=p7 lab=phase_ok}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=refn}
T {drives the RC delay} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=refn}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=refr}
T {delay resistor: crosses mid-rail in 1.3 ns, within the 2 ns high time} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=refr}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {delay capacitor: MIM, stable over corners} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -170 0 0 {name=l7 sig_type=std_logic lab=refr}
C {lab_pin.sym} 330 -200 0 0 {name=l8 sig_type=std_logic lab=ref}
C {lab_pin.sym} 370 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -200 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {recharges the RC node while ref is low, so duty cycle does not move the delay} 290 -155 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 0 0 0 {name=l11 sig_type=std_logic lab=refr}
C {lab_pin.sym} 490 0 0 0 {name=l12 sig_type=std_logic lab=refd1}
T {squares the RC ramp} 390 45 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l13 sig_type=std_logic lab=refd1}
C {lab_pin.sym} 640 0 0 0 {name=l14 sig_type=std_logic lab=refd2}
T {sharpens the edge} 540 45 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 0 0 0 {name=l15 sig_type=std_logic lab=refd2}
C {lab_pin.sym} 790 0 0 0 {name=l16 sig_type=std_logic lab=refd}
T {delayed reference clock} 690 45 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 250 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 250 0 0 {name=l17 sig_type=std_logic lab=fb}
C {lab_pin.sym} 40 250 0 0 {name=l18 sig_type=std_logic lab=fbn}
T {same as x1} -60 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=R2 w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l19 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 200 280 0 0 {name=l20 sig_type=std_logic lab=fbr}
T {same as R1} 140 295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l21 sig_type=std_logic lab=fbr}
C {lab_pin.sym} 300 280 0 0 {name=l22 sig_type=std_logic lab=vss}
T {same as C1} 240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 450 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 480 0 0 {name=l23 sig_type=std_logic lab=fbr}
C {lab_pin.sym} 330 450 0 0 {name=l24 sig_type=std_logic lab=fb}
C {lab_pin.sym} 370 420 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 450 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {same as M1} 290 495 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 250 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 250 0 0 {name=l27 sig_type=std_logic lab=fbr}
C {lab_pin.sym} 490 250 0 0 {name=l28 sig_type=std_logic lab=fbd1}
T {same as x2} 390 295 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 250 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 250 0 0 {name=l29 sig_type=std_logic lab=fbd1}
C {lab_pin.sym} 640 250 0 0 {name=l30 sig_type=std_logic lab=fbd2}
T {same as x3} 540 295 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 250 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 250 0 0 {name=l31 sig_type=std_logic lab=fbd2}
C {lab_pin.sym} 790 250 0 0 {name=l32 sig_type=std_logic lab=fbd}
T {same as x4} 690 295 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 0 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -20 0 0 {name=l33 sig_type=std_logic lab=refd}
C {lab_pin.sym} 910 0 0 0 {name=l34 sig_type=std_logic lab=up}
C {lab_pin.sym} 910 20 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1090 -20 0 0 {name=l36 sig_type=std_logic lab=late_up}
C {lab_pin.sym} 1090 0 0 0 {name=l37 sig_type=std_logic lab=late_upn}
T {up still high after the delay: reference leads} 940 45 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 250 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 230 0 0 {name=l38 sig_type=std_logic lab=fbd}
C {lab_pin.sym} 910 250 0 0 {name=l39 sig_type=std_logic lab=dn}
C {lab_pin.sym} 910 270 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1090 230 0 0 {name=l41 sig_type=std_logic lab=late_dn}
C {lab_pin.sym} 1090 250 0 0 {name=l42 sig_type=std_logic lab=late_dnn}
T {dn still high after the delay: feedback leads} 940 295 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 125 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 105 0 0 {name=l43 sig_type=std_logic lab=late_up}
C {lab_pin.sym} 1240 145 0 0 {name=l44 sig_type=std_logic lab=late_dn}
C {lab_pin.sym} 1360 125 0 0 {name=l45 sig_type=std_logic lab=phase_ok}
T {neither pulse outlasted the delay} 1240 170 0 0 0.15 0.15 {}
