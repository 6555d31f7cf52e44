v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
T {vco_core} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
L 4 -100 0 -120 0 {}
T {en} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vctrl dir=in}
L 4 -100 20 -120 20 {}
T {vctrl} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=band3 dir=in}
L 4 -100 40 -120 40 {}
T {band3} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=band2 dir=in}
L 4 -100 60 -120 60 {}
T {band2} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=band1 dir=in}
L 4 -100 80 -120 80 {}
T {band1} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=band0 dir=in}
L 4 -100 100 -120 100 {}
T {band0} -95 94 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=outp dir=inout}
L 4 100 40 120 40 {}
T {outp} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=outn dir=inout}
L 4 100 60 120 60 {}
T {outn} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=ivr dir=inout}
L 4 100 80 120 80 {}
T {ivr} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=ct dir=inout}
L 4 100 100 120 100 {}
T {ct} 95 94 0 1 0.15 0.15 {}
