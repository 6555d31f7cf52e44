# loop_filter

The filter is the usual second-order network from vctrl to vss: R1, a 10 kOhm rppd resistor, in series with C1 = 33 pF, and C2 = 0.5 pF in parallel with both. C1 is eight cap_cmim devices of 52.4 um by 52.4 um (2746 um2 each), since one device may not exceed 5625 um2. A hold switch, an NMOS and a PMOS in parallel, ties vctrl to vmid = 0.5 vdd when hold is high. vmid comes from an rppd divider whose top is switched on only while hold is high, so it costs nothing in operation. Its bottom switch M6 is always on, so with hold open the divider sits at vss instead of floating, and the standby state has one operating point.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| vctrl | inout | control voltage, from the pump to the VCO |
| hold | in | high closes the hold switch and turns the vmid divider's top on |

## Design

| Device | Size | Reason |
|---|---|---|
| R1 | rppd w=2u l=77.1u | 10 kOhm at typical, the loop zero |
| C1 to C8 | cap_cmim 52.4u x 52.4u | C1 = 33 pF in eight devices |
| C9 | cap_cmim 18u x 18u | C2 = 0.5 pF |
| M3, M4 | NMOS 2u/0.13u, PMOS 4u/0.13u | hold switch |
| R2, R3 | rppd w=1u l=75u each | vmid divider, about 20 kOhm a side, 30 uA while held |
| M5, M6 | PMOS 4u/0.13u, NMOS 2u/0.13u | divider switch (M5) and the always-on bottom device (M6), which parks the divider at vss while hold is open |

With hold high, vctrl reaches vmid through about 10 kOhm of divider, the switch and R1, a time constant of about 0.7 us on C1. The band search holds for 6.8 us, so vctrl settles well before hold opens.

## Results

Measured in benches/pump_iv.sp on the schematic (`signoff sim benches/pump.toml pump_iv --corner CORNER` on commit 3f193a8 at each corner). R is the real part of the admittance at 100 MHz, C1 + C2 the imaginary part at 10 kHz, C2 the imaginary part at 100 MHz. The hold error is the held vctrl against 0.5 vdd with 10 fF on vctrl.

| Figure | typ | slow | fast |
|---|---|---|---|
| R (kOhm) | 9.99 | 11.21 | 8.92 |
| C1 + C2 (pF) | 33.5 | 36.9 | 30.2 |
| C2 (pF) | 0.50 | 0.55 | 0.45 |
| Hold error (mV) | -2.6 | -2.9 | -1.3 |

The filter's supply current, its vmid divider's while held, is part of the loop bench's power figure; no bench reads it alone.

## Runs

| Run | Corners | Length | Transistors | CPU a corner |
|---|---|---|---|---|
| pump_iv (the filter part) | typ, slow, fast | one operating point, two AC points | 6 in each of two filters | within the pump_iv run |

## Design failures met

The first cut (R1 l=75.8u, C1 devices 52u square) gave 9.83 kOhm and 32.5 pF at typical. R1 was lengthened and C1 enlarged once to reach 10.0 kOhm and 33.0 pF.
