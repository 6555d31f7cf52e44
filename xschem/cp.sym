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
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
T {cp} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 245 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
L 4 -120 0 -100 0 {}
T {en} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=up dir=in}
L 4 -120 20 -100 20 {}
T {up} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=upb dir=in}
L 4 -120 40 -100 40 {}
T {upb} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=dn dir=in}
L 4 -120 60 -100 60 {}
T {dn} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=dnb dir=in}
L 4 -120 80 -100 80 {}
T {dnb} -95 74 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vctrl dir=inout}
L 4 100 40 120 40 {}
T {vctrl} 95 34 0 1 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ivr dir=in}
L 4 -120 100 -100 100 {}
T {ivr} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=nbias dir=in}
L 4 -120 120 -100 120 {}
T {nbias} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=pbias dir=in}
L 4 -120 140 -100 140 {}
T {pbias} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=trim2 dir=in}
L 4 -120 160 -100 160 {}
T {trim2} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=trim1 dir=in}
L 4 -120 180 -100 180 {}
T {trim1} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=trim0 dir=in}
L 4 -120 200 -100 200 {}
T {trim0} -95 194 0 0 0.15 0.15 {}
