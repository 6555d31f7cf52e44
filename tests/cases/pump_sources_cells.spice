* Cells for the pump sources' known answers
.subckt bias_cgm vdd vss en nbias pbias ivr_vco ivr_div ivr_cp ivr_out
r1 vdd nbias 10k
.ends bias_cgm

.subckt loop_filter vdd vss vctrl hold
r1 vctrl vss 10k
.ends loop_filter

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
.ends

.subckt pfd vdd vss ref fb rst up upb dn dnb
x1 qu qun ref vdd rstn vdd vss sg13g2_dfrbp_1
x2 qd qdn fb vdd rstn vdd vss sg13g2_dfrbp_1
XM1 up_drive qu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 ref vss cparasitic C=2f
.ends pfd

.subckt cp vdd vss en up upb dn dnb vctrl ivr nbias pbias trim2 trim1 trim0
XM18 sink ivr vss vss sg13_lv_nmos w=1.005u l=1u ng=1 m=16
XM26 source vpup vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=12
XC2 dump vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends cp
