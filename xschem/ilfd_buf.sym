v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {ilfd_buf} -60 -90 0 0 0.3 0.3 {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} 5 44 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {en} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {out} 95 -26 0 1 0.2 0.2 {}
