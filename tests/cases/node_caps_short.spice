* a capacitor line with its value missing
.subckt pair a b vss
Cw0 a b
.ends
