v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {ilfd_core} -60 -120 0 0 0.3 0.3 {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=en dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inj dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=injb dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=outp dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=outn dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=ct dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=div_band1 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=div_band0 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=ivr dir=in}
L 4 0 -110 0 -90 {}
T {vdd} 5 -88 0 0 0.2 0.2 {}
L 4 0 90 0 110 {}
T {vss} 5 74 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {en} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {inj} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {injb} -95 -16 0 0 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {outp} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {outn} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {ct} 95 -16 0 1 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {div_band1} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {div_band0} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {ivr} -95 44 0 0 0.2 0.2 {}
