* a capacitor whose value is cut off
.subckt pair a b vss
Cw0 a b 1e-1x
.ends
