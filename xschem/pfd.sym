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
L 4 -90 -30 -70 -30 {}
L 4 -90 0 -70 0 {}
L 4 -90 30 -70 30 {}
L 4 70 -45 90 -45 {}
L 4 70 -15 90 -15 {}
L 4 70 15 90 15 {}
L 4 70 45 90 45 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=ref dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=fb dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=rst dir=in}
B 5 87.5 -47.5 92.5 -42.5 {name=up dir=out}
B 5 87.5 -17.5 92.5 -12.5 {name=upb dir=out}
B 5 87.5 12.5 92.5 17.5 {name=dn dir=out}
B 5 87.5 42.5 92.5 47.5 {name=dnb dir=out}
T {ref} -65 -36 0 0 0.15 0.15 {}
T {fb} -65 -6 0 0 0.15 0.15 {}
T {rst} -65 24 0 0 0.15 0.15 {}
T {up} 65 -51 0 1 0.15 0.15 {}
T {upb} 65 -21 0 1 0.15 0.15 {}
T {dn} 65 9 0 1 0.15 0.15 {}
T {dnb} 65 39 0 1 0.15 0.15 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -75 0 0 0.2 0.2 {}
