* Two-input NAND and a flop-like stack, for the standby operating point's stack finder
.subckt nand_pair y a b vdd vss
XM1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3 y a mid vss sg13_lv_nmos w=1u l=0.13u
XM4 mid b vss vss sg13_lv_nmos w=1u l=0.13u
* gated is read by a gate, so it is not a stack node
XM5 gated a vdd vdd sg13_lv_pmos w=1u l=0.13u
XM6 gated b vss vss sg13_lv_nmos w=1u l=0.13u
XM7 y gated
+ tail vss sg13_lv_nmos w=1u l=0.13u
XM8 tail a vss vss sg13_lv_nmos w=1u l=0.13u
XR1 tail vss vss rppd w=1e-6 l=10e-6
.ends nand_pair
.subckt top vdd vss in1 in2 out
x1 out in1 in2 vdd vss nand_pair
x2 inner in1 in2 vdd vss nand_pair
.ends top
