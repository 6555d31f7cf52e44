v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -90 -45 -70 -45 {}
L 4 -90 -15 -70 -15 {}
L 4 -90 15 -70 15 {}
L 4 -90 45 -70 45 {}
L 4 70 0 90 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -92.5 -47.5 -87.5 -42.5 {name=ref dir=in}
B 5 -92.5 -17.5 -87.5 -12.5 {name=fb dir=in}
B 5 -92.5 12.5 -87.5 17.5 {name=up dir=in}
B 5 -92.5 42.5 -87.5 47.5 {name=dn dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=phase_ok dir=out}
T {ref} -65 -51 0 0 0.15 0.15 {}
T {fb} -65 -21 0 0 0.15 0.15 {}
T {up} -65 9 0 0 0.15 0.15 {}
T {dn} -65 39 0 0 0.15 0.15 {}
T {phase_ok} 65 -6 0 1 0.15 0.15 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -75 0 0 0.2 0.2 {}
