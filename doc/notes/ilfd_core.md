# ILFD core and buffer

ilfd_core divides the VCO by two with a direct-injection injection-locked divider. An NMOS cross-coupled pair (M5, M6) drives a 9 nH centre-tapped coil, and a PMOS current source (M4) feeds the centre tap, so the tail current rather than the supply sets the swing. The injection device M7 sits between outp and outn. Its gate is AC-coupled from the VCO's outp through a 122 fF MIM capacitor and biased near threshold by a replica. When its gate rises at twice the tank frequency it shorts the tank twice a cycle, which pulls the tank onto half the input frequency. M8, the same device with drain and source on the centre tap, loads the VCO's outn through the same coupling, so the VCO sees a balanced load. There is no varactor. A 2-bit bank of switched MIM capacitors moves the tank so that the four codes follow the VCO's bands.

The coil is not part of the cell. Connect it as `xl outp outn ct coil_ilfd` (spice/coil_ilfd.spice), a pi model with Q = 10 at 4 GHz.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | in | high runs the divider; low opens ivr and parks the mirror gate at vdd |
| inj | in | from VCO outp, AC-coupled inside to the injection gate |
| injb | in | from VCO outn, AC-coupled inside to the dummy gate |
| outp, outn | out | tank nodes, 3.65 to 4.2 GHz, about 0.26 V peak on each |
| ct | inout | coil centre tap, fed by the PMOS current source |
| div_band1, div_band0 | in | bank code, CMOS levels |
| ivr | in | sinks 50 uA from the PMOS diode M1 (from bias_cgm's ivr_div) |

## Bias

M1 mirrors ivr into the tail M4 (x16, 0.75 mA) and the replica feed M9 (x1). The replica stacks a diode-connected copy of the injection device (M10, 3 um at 50 uA) on a diode-connected copy of the pair (M11), so its top node vbi sits one injection threshold above the tank's common mode and follows it over process and temperature. vbi feeds both gates through 21 kOhm rppd resistors. Because every current comes from ivr, the swing and therefore the locking range follow the V/R reference, not the constant-gm bias.

With en low, M2 disconnects ivr and M3 pulls the mirror gate to vdd, so the tail, the replica and the injection bias all turn off.

## Bank

Each bit puts a MIM capacitor in series with an NMOS switch and a second MIM capacitor between outp and outn. The rppd resistors take the switch's drain and source to the inverted bit, so an off switch sits reverse-biased at vdd and an on switch has its full gate drive. A higher code adds capacitance and lowers the frequency.

| div_band | Bank on | Free-running, typical | Input locking range, typical |
|---|---|---|---|
BANK_TABLE

## Buffer

ilfd_buf turns the tank swing into CMOS edges for the first TSPC stage of div16. Each tank node is AC-coupled (96 fF) into an inverter held at its switching point by a 21 kOhm rppd feedback resistor. The outp side then passes through three plain inverters to out. The outn side's inverter drives a copy of the second stage and nothing more, so both tank nodes carry the same load. The first stages' sources share an enable footer. With en low, out rests high and the buffer draws only leakage.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | in | high runs the buffer |
| inp, inn | in | ILFD tank nodes outp and outn |
| out | out | CMOS clock, 3.84 to 4.0 GHz in use, into tspc_div2 (about 5 to 10 fF) |

The first cut, one self-biased inverter of 1.5/3 um and two plain inverters, gave full swing at typical but only 0.36 to 1.02 V at the slow corner, where the first stage's gain at 4.2 GHz fell to 1.1. The bench judges lock on this output, so the slow corner failed to start at div_band 0. The first stage was widened to 4/8 um and a third plain stage was added. A buffer-only run at the slow corner with 0.2 V peak on each input at 4.2 GHz then gave -0.04 to 1.17 V at out for 0.43 mA.

## Results

All figures come from the transistor schematics (ilfd_core and ilfd_buf, 30 transistors) with the coil model, through benches/ilfd_sweep.py. The VCO is a differential sine of 0.4 V peak on each side through 100 Ohm, and out is loaded with 8 fF as the stand-in for div16's first clock input. Lock is judged on out over the last 12 ns of a 30 ns run at 2.5 ps steps. The search brackets each edge within 20% of twice the free-running frequency and bisects it 7 times, to 0.16% of the input.

RESULTS_TABLE

## Runs

RUNS_TABLE

## Open items

OPEN_ITEMS
