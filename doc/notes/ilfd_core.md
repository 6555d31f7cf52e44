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
| 0 | none | 4.178 GHz | 7.272 to 9.269 GHz (24.2%) |
| 1 | bit 0 (two 32 fF MIM in series) | 4.032 GHz | 7.069 to 8.884 GHz (22.7%) |
| 2 | bit 1 (two 66 fF MIM in series) | 3.872 GHz | 6.860 to 8.481 GHz (21.1%) |
| 3 | both | 3.755 GHz | 6.700 to 8.190 GHz (20.0%) |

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

Lock edges are input frequencies. An edge is the last point at which out is a clean half-rate clock. Beyond most edges the tank stops oscillating rather than drifting, so out stops toggling, which the search counts as out of lock.

| Corner | div_band | Free-running (out) | Low edge | High edge | Range |
|---|---|---|---|---|---|
| typ | 0 | 4.178 GHz | 7.272 GHz | 9.269 GHz | 24.2% |
| typ | 1 | 4.032 GHz | 7.069 GHz | 8.884 GHz | 22.7% |
| typ | 2 | 3.872 GHz | 6.860 GHz | 8.481 GHz | 21.1% |
| typ | 3 | 3.755 GHz | 6.700 GHz | 8.190 GHz | 20.0% |
| slow | 0 | 4.044 GHz | 7.455 GHz | 8.618 GHz | 14.5% |
| slow | 1 | 3.897 GHz | 7.222 GHz | 8.281 GHz | 13.7% |
| slow | 2 | 3.736 GHz | 6.959 GHz | 7.893 GHz | 12.6% |
| slow | 3 | 3.619 GHz | 6.786 GHz | 7.601 GHz | 11.3% |
| fast | 0 | 4.292 GHz | 7.162 GHz | 9.630 GHz | 29.4% |
| fast | 1 | 4.151 GHz | 7.018 GHz | 9.275 GHz | 27.7% |
| fast | 2 | 3.994 GHz | 6.851 GHz | 8.848 GHz | 25.4% |
| fast | 3 | 3.879 GHz | 6.728 GHz | 8.546 GHz | 23.8% |
Every code meets 10% at every corner run, and the nominal code meets 12% at typical.

| Figure (div_band 1, locked at the centre) | typ | slow | fast |
|---|---|---|---|
| Core supply current (tail, diode and replica) | 0.846 mA | 0.829 mA | 0.864 mA |
| Buffer supply current | 0.549 mA | 0.467 mA | 0.690 mA |
| Injection gate bias | 1.153 V | 1.103 V | 1.187 V |
| Tank swing on each node | 0.236 V peak | 0.287 V peak | 0.164 V peak |
| out low and high | -0.06 V, 1.28 V | -0.06 V, 1.21 V | -0.06 V, 1.34 V |
| out rise, 20 to 80% | 27 ps | 38 ps | 18 ps |
| Input capacitance at inj, 2 f0 | 19.3 fF | 19.2 fF | 21.1 fF |

The input capacitance comes from an AC run at the DC operating point (the tank at rest), so it is the small-signal load that the VCO sees through inj, coupling capacitor, gate and wire included.

To keep the specification's divider_margin of 1.5% either side of a VCO band, the band must lie inside these input windows (lock edges pulled in by 1.5%):

| div_band | typ | slow | fast |
|---|---|---|---|
| 0 | 7.38 to 9.13 GHz | 7.57 to 8.49 GHz | 7.27 to 9.49 GHz |
| 1 | 7.18 to 8.75 GHz | 7.33 to 8.16 GHz | 7.12 to 9.14 GHz |
| 2 | 6.96 to 8.36 GHz | 7.07 to 7.78 GHz | 6.96 to 8.72 GHz |
| 3 | 6.80 to 8.07 GHz | 6.89 to 7.49 GHz | 6.83 to 8.42 GHz |

The range centres at typical are 8.27, 7.98, 7.67 and 7.45 GHz, spaced by about 3.5% across the VCO's 7.3 to 8.4 GHz. A map that takes the code whose centre is nearest the band's typical frequency gives div_band 0 above 8.12 GHz, 1 from 7.82 to 8.12 GHz, 2 from 7.56 to 7.82 GHz and 3 below. The divider moves down by about 3.5% at the slow corner. Whether a band keeps its margin there depends on how far the VCO moves with it, which the VCO-and-divider bench judges.

## Runs

| Run | Corner | ngspice runs | Each run | Transistors | ngspice CPU |
|---|---|---|---|---|---|
| ilfd_sweep, 4 codes and 5 tail currents | typ | 129 | 30 ns at 2.5 ps, about 10 s | 30, and 12 in the g_q run | 1290 s |
| ilfd_sweep, 4 codes only (`--scales=`) | slow | 74 | same | same | 696 s |
| ilfd_sweep, 4 codes only (`--scales=`) | fast | 74 | same | same | 758 s |
Design runs before the final netlist (coil, first cuts of the injection device and the buffer) took about 15 CPU minutes more. The coil model was checked by an AC run of its differential impedance (Q 10.0, 9.8 nH at 4 GHz). Its first version coupled the two halves with the wrong dot sense and showed Q 1.8 and 0.5 nH, which the orientation of the second half fixed.

Run `make ilfd-sweep` for the typical sweep (about 20 minutes) and `python3 benches/ilfd_sweep.py --plot build/signoff/ilfd.sim.ilfd_sweep/spec/ilfd_sweep/typ/ilfd_sweep.csv` for doc/ilfd_locking_range.png. The same command with `--scales=` and `--corner slow` or `fast` gives the per-code edges at the other corners.

## Open items

- The crossings (slow and cold, fast and hot at low supply, passives against transistors) have not been run.
- The VCO-and-divider bench, which judges divider_margin with the real VCO, has not been run here.
- The core is not drawn yet, so every figure comes from the schematic with estimated wire loads.
- At half the nominal tail current the divider does not start at typical. Start-up margin at the nominal current has been seen at typical, slow and fast only.
