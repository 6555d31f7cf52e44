v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {clk} -55 -26 0 0 0.15 0.15 {}
T {rst} -55 14 0 0 0.15 0.15 {}
T {q} 55 -6 0 1 0.15 0.15 {}
