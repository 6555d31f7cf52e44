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
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
T {loop_filter} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vctrl dir=inout}
L 4 100 40 120 40 {}
T {vctrl} 95 34 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=hold dir=in}
L 4 -120 0 -100 0 {}
T {hold} -95 -6 0 0 0.15 0.15 {}
