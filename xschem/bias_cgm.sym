v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
T {bias_cgm} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 185 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
L 4 -120 0 -100 0 {}
T {en} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=nbias dir=out}
L 4 100 40 120 40 {}
T {nbias} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=pbias dir=out}
L 4 100 60 120 60 {}
T {pbias} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=ivr_vco dir=out}
L 4 100 80 120 80 {}
T {ivr_vco} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=ivr_div dir=out}
L 4 100 100 120 100 {}
T {ivr_div} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=ivr_cp dir=out}
L 4 100 120 120 120 {}
T {ivr_cp} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=ivr_out dir=out}
L 4 100 140 120 140 {}
T {ivr_out} 95 134 0 1 0.15 0.15 {}
