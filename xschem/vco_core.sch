v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO core} -900 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 1000 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -900 880 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 4000 180 0 1 {name=p4 lab=vctrl}
C {devices/ipin.sym} 3180 60 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} 2480 60 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} 1780 60 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} 1080 60 0 0 {name=p8 lab=band0}
C {devices/iopin.sym} -120 0 0 1 {name=p9 lab=outp}
C {devices/iopin.sym} 330 440 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} -900 700 0 1 {name=p11 lab=ivr}
C {devices/iopin.sym} 300 -130 0 0 {name=p12 lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 590 0 1 {name=M1 l=0.13u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 590 0 0 {name=M2 l=0.13u w=64u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 760 0 0 {name=M3 l=0.25u w=1u ng=1 m=90 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 760 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 760 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 820 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 940 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 180 0 0 {name=C1 model=cap_cmim w=13.26e-6 l=13.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 50 0 0 {name=C10 model=cap_cmim w=5.08e-6 l=5.08e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 310 2 1 {name=C11 model=cap_cmim w=5.08e-6 l=5.08e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 150 0 0 {name=M10 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 940 125 0 0 {name=R10 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 940 235 2 1 {name=R11 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 120 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 240 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 125 0 0 {name=C30 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 235 2 1 {name=C31 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 50 0 0 {name=C12 model=cap_cmim w=5.08e-6 l=5.08e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 310 2 1 {name=C13 model=cap_cmim w=5.08e-6 l=5.08e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 150 0 0 {name=M11 l=0.13u w=40u ng=16 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1640 125 0 0 {name=R12 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 1640 235 2 1 {name=R13 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1830 120 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 240 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 125 0 0 {name=C32 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 235 2 1 {name=C33 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 50 0 0 {name=C14 model=cap_cmim w=5.08e-6 l=5.08e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 310 2 1 {name=C15 model=cap_cmim w=5.08e-6 l=5.08e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 150 0 0 {name=M12 l=0.13u w=40u ng=16 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2340 125 0 0 {name=R14 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 2340 235 2 1 {name=R15 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2530 120 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 240 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2240 125 0 0 {name=C34 model=cparasitic C=12f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2240 235 2 1 {name=C35 model=cparasitic C=12f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 50 0 0 {name=C16 model=cap_cmim w=5.08e-6 l=5.08e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 310 2 1 {name=C17 model=cap_cmim w=5.08e-6 l=5.08e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 150 0 0 {name=M13 l=0.13u w=40u ng=16 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3040 125 0 0 {name=R16 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 3040 235 2 1 {name=R17 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3230 120 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 240 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2940 125 0 0 {name=C36 model=cparasitic C=24f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2940 235 2 1 {name=C37 model=cparasitic C=24f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3800 50 0 0 {name=C40 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3800 310 2 1 {name=C41 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 110 0 0 {name=M30 l=0.2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 250 2 1 {name=M31 l=0.2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/rppd.sym} 3640 125 0 0 {name=R20 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 3640 235 2 1 {name=R21 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 4360 50 0 0 {name=C42 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4360 310 2 1 {name=C43 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 110 0 0 {name=M32 l=0.2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 250 2 1 {name=M33 l=0.2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/rppd.sym} 4200 125 0 0 {name=R22 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 4200 235 2 1 {name=R23 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 4920 50 0 0 {name=C44 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4920 310 2 1 {name=C45 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 110 0 0 {name=M34 l=0.2u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 250 2 1 {name=M35 l=0.2u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/rppd.sym} 4760 125 0 0 {name=R24 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 4760 235 2 1 {name=R25 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 3150 520 0 0 {name=R30 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 3150 640 0 0 {name=R31 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 3150 760 0 0 {name=R32 w=0.5e-6 l=52e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 880 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5250 50 0 0 {name=C50 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5250 420 0 0 {name=C51 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -20 730 0 0 {name=R41 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} -140 730 0 0 {name=C61 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 640 0 1 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5640 640 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5380 750 0 0 {name=C60 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5200 750 0 0 {name=R40 w=0.5e-6 l=4.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 880 0 0 {name=M53 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 740 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 880 0 0 {name=M54 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 800 0 1 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 800 0 0 {name=M56 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4810 920 0 0 {name=M57 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 -200 0 0 {name=R42 w=10e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=C62 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 680 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 800 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 880 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 640 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 630 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -8 638 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 268 638 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 200 660 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 570 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 630 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 760 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 50 760 0 0 {name=l7 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} -700 880 0 1 {name=l8 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -760 760 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 708 198 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 150 0 0 {name=l12 sig_type=std_logic lab=bandb0}
C {devices/lab_pin.sym} 840 180 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 180 0 1 {name=l14 sig_type=std_logic lab=bandb0}
C {devices/lab_pin.sym} 1150 60 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 760 95 0 0 {name=l17 sig_type=std_logic lab=bp0}
C {devices/lab_wire.sym} 760 265 0 0 {name=l18 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1408 198 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l20 sig_type=std_logic lab=bandb1}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 180 0 1 {name=l22 sig_type=std_logic lab=bandb1}
C {devices/lab_pin.sym} 1850 60 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1850 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1460 95 0 0 {name=l25 sig_type=std_logic lab=bp1}
C {devices/lab_wire.sym} 1460 265 0 0 {name=l26 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 2108 198 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 150 0 0 {name=l28 sig_type=std_logic lab=bandb2}
C {devices/lab_pin.sym} 2240 180 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 180 0 1 {name=l30 sig_type=std_logic lab=bandb2}
C {devices/lab_pin.sym} 2550 60 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2550 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2160 95 0 0 {name=l33 sig_type=std_logic lab=bp2}
C {devices/lab_wire.sym} 2160 265 0 0 {name=l34 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2808 198 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 150 0 0 {name=l36 sig_type=std_logic lab=bandb3}
C {devices/lab_pin.sym} 2940 180 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 180 0 1 {name=l38 sig_type=std_logic lab=bandb3}
C {devices/lab_pin.sym} 3250 60 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3250 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2860 95 0 0 {name=l41 sig_type=std_logic lab=bp3}
C {devices/lab_wire.sym} 2860 265 0 0 {name=l42 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 3888 158 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3888 202 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3600 180 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3740 95 0 0 {name=l46 sig_type=std_logic lab=gp0}
C {devices/lab_wire.sym} 3740 265 0 0 {name=l47 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 4560 180 0 1 {name=l48 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 4448 158 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4448 202 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4160 180 0 0 {name=l51 sig_type=std_logic lab=vb1}
C {devices/lab_wire.sym} 4300 95 0 0 {name=l52 sig_type=std_logic lab=gp1}
C {devices/lab_wire.sym} 4300 265 0 0 {name=l53 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 5120 180 0 1 {name=l54 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 5008 158 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5008 202 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4720 180 0 0 {name=l57 sig_type=std_logic lab=vb2}
C {devices/lab_wire.sym} 4860 95 0 0 {name=l58 sig_type=std_logic lab=gp2}
C {devices/lab_wire.sym} 4860 265 0 0 {name=l59 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 5250 80 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5250 450 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3150 460 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3090 580 0 0 {name=l63 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 3090 700 0 0 {name=l64 sig_type=std_logic lab=vb2}
C {devices/lab_wire.sym} 3150 820 0 0 {name=l65 sig_type=std_logic lab=lad}
C {devices/lab_pin.sym} 3080 880 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5860 580 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5660 580 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5852 688 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5668 688 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5760 720 0 0 {name=l71 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 5480 580 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 640 0 0 {name=l73 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5140 880 0 0 {name=l74 sig_type=std_logic lab=ivr}
C {devices/lab_wire.sym} 5110 800 0 0 {name=l75 sig_type=std_logic lab=pkl}
C {devices/lab_wire.sym} 4760 860 0 0 {name=l76 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 4750 920 0 0 {name=l77 sig_type=std_logic lab=ivr}
C {devices/lab_pin.sym} 4980 730 0 1 {name=l78 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 4680 740 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4972 752 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4688 752 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 4580 800 0 0 {name=l82 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 4400 880 0 0 {name=l83 sig_type=std_logic lab=ivr}
C {devices/lab_pin.sym} 4160 880 0 0 {name=l84 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4480 680 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4488 692 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 740 0 0 {name=l87 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 4200 740 0 0 {name=l88 sig_type=std_logic lab=rg}
C {devices/lab_pin.sym} 4020 620 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 1000 0 0 {name=l90 sig_type=std_logic lab=vss}
T {M6, M7: enable inverter} -800 1020 0 0 0.15 0.15 {}
T {M4: diode for the
50 uA V/R current} -530 805 0 0 0.15 0.15 {}
T {M5: pulls the mirror gate
low when disabled} -310 805 0 0 0.15 0.15 {}
T {C61: soft start,
0.94 pF: the tail
ramps over some
10 ns after en} -130 800 0 0 0.15 0.15 {}
T {R41: tail gate feed,
4.1 kOhm; M55 pulls
tg down through it} -10 800 0 0 0.15 0.15 {}
T {M3: tail, 90 units of the diode:
starts band 0 at slow; short
units keep its gate quick for
the amplitude control} 150 800 0 0 0.15 0.15 {}
T {M1, M2: cross pair, 64 um
each, the least that starts
band 0 at slow with margin} -230 520 0 0 0.15 0.15 {}
T {M62: standby, parks the tail
at vdd, which leaves the
pair off on the idle tank;
minimum size} 560 600 0 0 0.15 0.15 {}
T {R42: centre-tap feed, about 39 Ohm at
fast: the common mode falls as the
tail current rises, so a full-tail start
stays under 1.6 V on every band;
10 um wide for the current} 320 -260 0 0 0.15 0.15 {}
T {C62: decoupling, 0.94 pF:
shunts the tail's second
harmonic} 340 -95 0 0 0.15 0.15 {}
T {C1: fixed tank
capacitance, 0.27 pF
differential: places
the bands} 415 225 0 0 0.15 0.15 {}
T {bit 0: C10, C11, 1 unit of 39 fF a side, about
75 MHz a unit; M10, 40 um a unit, so band 0
keeps its swing at slow; R10, R11, 31 kOhm:
vdd when off, vss when on; M20, M24 drive
the switch gate; C30, C31 wire estimates} 600 -100 0 0 0.15 0.15 {}
T {bit 1: C12, C13, 2 units of 39 fF a side, about
75 MHz a unit; M11, 40 um a unit, so band 0
keeps its swing at slow; R12, R13, 31 kOhm:
vdd when off, vss when on; M21, M25 drive
the switch gate; C32, C33 wire estimates} 1300 -100 0 0 0.15 0.15 {}
T {bit 2: C14, C15, 4 units of 39 fF a side, about
75 MHz a unit; M12, 40 um a unit, so band 0
keeps its swing at slow; R14, R15, 31 kOhm:
vdd when off, vss when on; M22, M26 drive
the switch gate; C34, C35 wire estimates} 2000 -100 0 0 0.15 0.15 {}
T {bit 3: C16, C17, 8 units of 39 fF a side, about
75 MHz a unit; M13, 40 um a unit, so band 0
keeps its swing at slow; R16, R17, 31 kOhm:
vdd when off, vss when on; M23, M27 drive
the switch gate; C36, C37 wire estimates} 2700 -100 0 0 0.15 0.15 {}
T {slice 0: C40, C41 couple 123 fF, about 3x the
slice; M30, M31, l=0.2u for Q, gate biased
at vdd; R20, R21, 31 kOhm, far above the
coupling reactance} 3600 -100 0 0 0.15 0.15 {}
T {slice 1: C42, C43 couple 123 fF, about 3x the
slice; M32, M33, l=0.2u for Q, gate biased
at 0.87 vdd; R22, R23, 31 kOhm, far above the
coupling reactance} 4160 -100 0 0 0.15 0.15 {}
T {slice 2: C44, C45 couple 123 fF, about 3x the
slice; M34, M35, l=0.2u for Q, gate biased
at 0.68 vdd; R24, R25, 31 kOhm, far above the
coupling reactance} 4720 -100 0 0 0.15 0.15 {}
T {R30 to R32: a ladder of 30 uA that
staggers the slice gate bias;
M40 cuts it when disabled} 3100 400 0 0 0.15 0.15 {}
T {C50, C51: tank
wire estimates, 15 fF} 5265 80 0 0 0.15 0.15 {}
T {amplitude control: holds the tank's peak about 0.2 V above vdd,
so that no node passes 1.6 V at fast} 3900 480 0 0 0.25 0.25 {}
T {M58, M59: reference gate
inverter, minimum: rg is vss
in standby, which cuts M52} 3880 900 0 0 0.15 0.15 {}
T {M60: standby, parks ref
at vss, which cuts M56} 4230 940 0 0 0.15 0.15 {}
T {M52: reference, the detector at
zero swing; rg is vdd while
enabled} 4500 620 0 0 0.15 0.15 {}
T {M53, M54, M57: bleeds,
one diode unit each} 4495 925 0 0 0.15 0.15 {}
T {M55, M56: error pair, steals
tail gate current above
the set point} 4700 640 0 0 0.15 0.15 {}
T {R40: set point, 2.2 kOhm
times the bleed, about
0.11 V at typ} 5215 775 0 0 0.15 0.15 {}
T {C60: holds the
peak, 54 fF} 5395 775 0 0 0.15 0.15 {}
T {M61: standby, parks pk, and
pkl through R40, at vdd} 5420 530 0 0 0.15 0.15 {}
T {M50, M51: peak detectors,
pk follows the upper
tank node} 5640 480 0 0 0.15 0.15 {}
N -900 -260 160 -260 {}
N -900 700 -580 700 {}
N -900 880 -800 880 {}
N -900 1000 -760 1000 {}
N -760 1000 -540 1000 {}
N -540 1000 -320 1000 {}
N -320 1000 -140 1000 {}
N -140 1000 130 1000 {}
N -800 820 -800 880 {}
N -800 880 -800 940 {}
N -760 760 -760 790 {}
N -760 790 -760 820 {}
N -760 850 -760 880 {}
N -760 880 -760 910 {}
N -760 880 -700 880 {}
N -760 940 -760 970 {}
N -760 970 -760 1000 {}
N -580 700 -580 760 {}
N -580 700 -540 700 {}
N -540 700 -540 730 {}
N -540 700 -320 700 {}
N -540 760 -540 790 {}
N -540 790 -540 1000 {}
N -380 760 -360 760 {}
N -320 700 -320 730 {}
N -320 700 -140 700 {}
N -320 760 -320 790 {}
N -320 790 -320 1000 {}
N -140 700 -20 700 {}
N -140 760 -140 1000 {}
N -120 0 0 0 {}
N -20 760 50 760 {}
N 50 760 90 760 {}
N -8 590 -8 638 {}
N -8 590 0 590 {}
N 0 0 0 480 {}
N 0 0 400 0 {}
N 0 480 0 560 {}
N 0 480 140 480 {}
N 0 620 0 660 {}
N 0 660 130 660 {}
N 40 590 120 590 {}
N 120 500 120 590 {}
N 120 500 260 500 {}
N 130 660 130 730 {}
N 130 660 200 660 {}
N 200 660 260 660 {}
N 130 760 130 790 {}
N 130 790 130 1000 {}
N 140 480 140 590 {}
N 140 590 220 590 {}
N 160 -260 160 -230 {}
N 160 -170 160 -130 {}
N 160 -130 240 -130 {}
N 240 -130 300 -130 {}
N 240 -70 240 -50 {}
N 260 360 260 500 {}
N 260 360 330 360 {}
N 260 500 260 560 {}
N 260 590 268 590 {}
N 260 620 260 660 {}
N 260 660 460 660 {}
N 268 590 268 638 {}
N 330 360 330 440 {}
N 330 360 400 360 {}
N 400 0 400 150 {}
N 400 0 700 0 {}
N 700 0 1400 0 {}
N 1400 0 2100 0 {}
N 2100 0 2800 0 {}
N 2800 0 3800 0 {}
N 3800 0 4360 0 {}
N 4360 0 4920 0 {}
N 4920 0 5250 0 {}
N 5250 0 5900 0 {}
N 400 210 400 360 {}
N 400 360 700 360 {}
N 700 360 1400 360 {}
N 1400 360 2100 360 {}
N 2100 360 2800 360 {}
N 2800 360 3800 360 {}
N 3800 360 4360 360 {}
N 4360 360 4920 360 {}
N 4920 360 5250 360 {}
N 5250 360 5620 360 {}
N 400 630 420 630 {}
N 460 570 460 600 {}
N 460 600 460 630 {}
N 640 150 660 150 {}
N 700 0 700 20 {}
N 700 80 700 95 {}
N 700 95 700 120 {}
N 700 95 760 95 {}
N 760 95 840 95 {}
N 700 150 708 150 {}
N 700 180 700 265 {}
N 700 265 700 280 {}
N 700 265 760 265 {}
N 760 265 840 265 {}
N 700 340 700 360 {}
N 708 150 708 198 {}
N 840 95 940 95 {}
N 840 155 840 180 {}
N 840 180 840 205 {}
N 840 265 940 265 {}
N 940 155 940 180 {}
N 940 180 940 205 {}
N 940 180 1080 180 {}
N 1080 60 1080 180 {}
N 1080 180 1110 180 {}
N 1110 120 1110 180 {}
N 1110 180 1110 240 {}
N 1150 60 1150 90 {}
N 1150 90 1150 120 {}
N 1150 150 1150 180 {}
N 1150 180 1150 210 {}
N 1150 180 1180 180 {}
N 1150 240 1150 270 {}
N 1150 270 1150 300 {}
N 1340 150 1360 150 {}
N 1400 0 1400 20 {}
N 1400 80 1400 95 {}
N 1400 95 1400 120 {}
N 1400 95 1460 95 {}
N 1460 95 1540 95 {}
N 1400 150 1408 150 {}
N 1400 180 1400 265 {}
N 1400 265 1400 280 {}
N 1400 265 1460 265 {}
N 1460 265 1540 265 {}
N 1400 340 1400 360 {}
N 1408 150 1408 198 {}
N 1540 95 1640 95 {}
N 1540 155 1540 180 {}
N 1540 180 1540 205 {}
N 1540 265 1640 265 {}
N 1640 155 1640 180 {}
N 1640 180 1640 205 {}
N 1640 180 1780 180 {}
N 1780 60 1780 180 {}
N 1780 180 1810 180 {}
N 1810 120 1810 180 {}
N 1810 180 1810 240 {}
N 1850 60 1850 90 {}
N 1850 90 1850 120 {}
N 1850 150 1850 180 {}
N 1850 180 1850 210 {}
N 1850 180 1880 180 {}
N 1850 240 1850 270 {}
N 1850 270 1850 300 {}
N 2040 150 2060 150 {}
N 2100 0 2100 20 {}
N 2100 80 2100 95 {}
N 2100 95 2100 120 {}
N 2100 95 2160 95 {}
N 2160 95 2240 95 {}
N 2100 150 2108 150 {}
N 2100 180 2100 265 {}
N 2100 265 2100 280 {}
N 2100 265 2160 265 {}
N 2160 265 2240 265 {}
N 2100 340 2100 360 {}
N 2108 150 2108 198 {}
N 2240 95 2340 95 {}
N 2240 155 2240 180 {}
N 2240 180 2240 205 {}
N 2240 265 2340 265 {}
N 2340 155 2340 180 {}
N 2340 180 2340 205 {}
N 2340 180 2480 180 {}
N 2480 60 2480 180 {}
N 2480 180 2510 180 {}
N 2510 120 2510 180 {}
N 2510 180 2510 240 {}
N 2550 60 2550 90 {}
N 2550 90 2550 120 {}
N 2550 150 2550 180 {}
N 2550 180 2550 210 {}
N 2550 180 2580 180 {}
N 2550 240 2550 270 {}
N 2550 270 2550 300 {}
N 2740 150 2760 150 {}
N 2800 0 2800 20 {}
N 2800 80 2800 95 {}
N 2800 95 2800 120 {}
N 2800 95 2860 95 {}
N 2860 95 2940 95 {}
N 2800 150 2808 150 {}
N 2800 180 2800 265 {}
N 2800 265 2800 280 {}
N 2800 265 2860 265 {}
N 2860 265 2940 265 {}
N 2800 340 2800 360 {}
N 2808 150 2808 198 {}
N 2940 95 3040 95 {}
N 2940 155 2940 180 {}
N 2940 180 2940 205 {}
N 2940 265 3040 265 {}
N 3040 155 3040 180 {}
N 3040 180 3040 205 {}
N 3040 180 3180 180 {}
N 3080 880 3110 880 {}
N 3090 580 3150 580 {}
N 3090 700 3150 700 {}
N 3100 1000 3150 1000 {}
N 3150 1000 4020 1000 {}
N 4020 1000 4220 1000 {}
N 4220 1000 4480 1000 {}
N 4480 1000 4830 1000 {}
N 4830 1000 5200 1000 {}
N 5200 1000 5380 1000 {}
N 3150 460 3150 490 {}
N 3150 550 3150 580 {}
N 3150 580 3150 610 {}
N 3150 670 3150 700 {}
N 3150 700 3150 730 {}
N 3150 790 3150 820 {}
N 3150 820 3150 850 {}
N 3150 880 3150 910 {}
N 3150 910 3150 1000 {}
N 3180 60 3180 180 {}
N 3180 180 3210 180 {}
N 3210 120 3210 180 {}
N 3210 180 3210 240 {}
N 3250 60 3250 90 {}
N 3250 90 3250 120 {}
N 3250 150 3250 180 {}
N 3250 180 3250 210 {}
N 3250 180 3280 180 {}
N 3250 240 3250 270 {}
N 3250 270 3250 300 {}
N 3600 180 3640 180 {}
N 3640 95 3740 95 {}
N 3740 95 3800 95 {}
N 3640 155 3640 180 {}
N 3640 180 3640 205 {}
N 3640 265 3740 265 {}
N 3740 265 3800 265 {}
N 3800 0 3800 20 {}
N 3800 80 3800 95 {}
N 3800 95 3800 110 {}
N 3800 110 3840 110 {}
N 3800 250 3800 265 {}
N 3800 250 3840 250 {}
N 3800 265 3800 280 {}
N 3800 340 3800 360 {}
N 3880 60 3880 80 {}
N 3880 60 3980 60 {}
N 3880 110 3888 110 {}
N 3880 140 3880 180 {}
N 3880 180 3880 220 {}
N 3880 180 3980 180 {}
N 3880 250 3888 250 {}
N 3880 280 3880 300 {}
N 3880 300 3980 300 {}
N 3888 110 3888 158 {}
N 3888 202 3888 250 {}
N 3940 740 3980 740 {}
N 3980 60 3980 180 {}
N 3980 180 3980 300 {}
N 3980 180 4000 180 {}
N 3980 680 3980 740 {}
N 3980 740 3980 800 {}
N 4020 620 4020 650 {}
N 4020 650 4020 680 {}
N 4020 710 4020 740 {}
N 4020 740 4020 770 {}
N 4020 740 4200 740 {}
N 4200 740 4440 740 {}
N 4020 800 4020 830 {}
N 4020 830 4020 1000 {}
N 4160 180 4200 180 {}
N 4160 880 4180 880 {}
N 4200 95 4300 95 {}
N 4300 95 4360 95 {}
N 4200 155 4200 180 {}
N 4200 180 4200 205 {}
N 4200 265 4300 265 {}
N 4300 265 4360 265 {}
N 4220 800 4220 850 {}
N 4220 800 4480 800 {}
N 4220 880 4220 910 {}
N 4220 910 4220 1000 {}
N 4360 0 4360 20 {}
N 4360 80 4360 95 {}
N 4360 95 4360 110 {}
N 4360 110 4400 110 {}
N 4360 250 4360 265 {}
N 4360 250 4400 250 {}
N 4360 265 4360 280 {}
N 4360 340 4360 360 {}
N 4400 880 4440 880 {}
N 4440 60 4440 80 {}
N 4440 60 4540 60 {}
N 4440 110 4448 110 {}
N 4440 140 4440 180 {}
N 4440 180 4440 220 {}
N 4440 180 4540 180 {}
N 4440 250 4448 250 {}
N 4440 280 4440 300 {}
N 4440 300 4540 300 {}
N 4448 110 4448 158 {}
N 4448 202 4448 250 {}
N 4480 680 4480 710 {}
N 4480 740 4488 740 {}
N 4480 770 4480 800 {}
N 4480 800 4480 850 {}
N 4480 800 4580 800 {}
N 4580 800 4640 800 {}
N 4480 880 4480 910 {}
N 4480 910 4480 1000 {}
N 4488 692 4488 740 {}
N 4540 60 4540 180 {}
N 4540 180 4540 300 {}
N 4540 180 4560 180 {}
N 4680 740 4680 770 {}
N 4680 800 4688 800 {}
N 4680 830 4680 860 {}
N 4680 860 4760 860 {}
N 4760 860 4830 860 {}
N 4688 752 4688 800 {}
N 4720 180 4760 180 {}
N 4750 920 4790 920 {}
N 4760 95 4860 95 {}
N 4860 95 4920 95 {}
N 4760 155 4760 180 {}
N 4760 180 4760 205 {}
N 4760 265 4860 265 {}
N 4860 265 4920 265 {}
N 4830 860 4830 890 {}
N 4830 860 4980 860 {}
N 4830 920 4830 950 {}
N 4830 950 4830 1000 {}
N 4920 0 4920 20 {}
N 4920 80 4920 95 {}
N 4920 95 4920 110 {}
N 4920 110 4960 110 {}
N 4920 250 4920 265 {}
N 4920 250 4960 250 {}
N 4920 265 4920 280 {}
N 4920 340 4920 360 {}
N 4972 752 4972 800 {}
N 4972 800 4980 800 {}
N 4980 730 4980 770 {}
N 4980 830 4980 860 {}
N 5000 60 5000 80 {}
N 5000 60 5100 60 {}
N 5000 110 5008 110 {}
N 5000 140 5000 180 {}
N 5000 180 5000 220 {}
N 5000 180 5100 180 {}
N 5000 250 5008 250 {}
N 5000 280 5000 300 {}
N 5000 300 5100 300 {}
N 5008 110 5008 158 {}
N 5008 202 5008 250 {}
N 5020 800 5110 800 {}
N 5110 800 5200 800 {}
N 5100 60 5100 180 {}
N 5100 180 5100 300 {}
N 5100 180 5120 180 {}
N 5140 880 5160 880 {}
N 5200 720 5380 720 {}
N 5200 780 5200 800 {}
N 5200 800 5200 850 {}
N 5200 880 5200 910 {}
N 5200 910 5200 1000 {}
N 5250 0 5250 20 {}
N 5250 360 5250 390 {}
N 5380 720 5480 720 {}
N 5380 780 5380 1000 {}
N 5420 640 5440 640 {}
N 5480 580 5480 610 {}
N 5480 610 5480 640 {}
N 5480 670 5480 720 {}
N 5480 720 5660 720 {}
N 5620 360 5620 640 {}
N 5660 580 5660 610 {}
N 5660 640 5668 640 {}
N 5660 670 5660 720 {}
N 5660 720 5760 720 {}
N 5760 720 5860 720 {}
N 5668 640 5668 688 {}
N 5852 640 5852 688 {}
N 5852 640 5860 640 {}
N 5860 580 5860 610 {}
N 5860 670 5860 720 {}
N 5900 0 5900 640 {}
