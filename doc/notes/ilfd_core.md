# ILFD core and buffer

ilfd_core divides the VCO by two with a direct-injection injection-locked divider. An NMOS cross-coupled pair (M5, M6) drives a 9 nH centre-tapped coil, and a PMOS current source (M4) feeds the centre tap, so the tail current rather than the supply sets the swing. The injection device M7 (20 um) sits between outp and outn. Its gate is AC-coupled from the VCO's outp through a 122 fF MIM capacitor and biased one threshold above the tank's common mode. When its gate rises at twice the tank frequency it shorts the tank twice a cycle, which pulls the tank onto half the input frequency. M8, the same device with drain and source on the centre tap, loads the VCO's outn through the same coupling, so the VCO sees a balanced load. There is no varactor. A 2-bit bank of switched MIM capacitors moves the tank so that the four codes follow the VCO's bands.

The coil is not part of the cell. Connect it as `xl outp outn ct coil_ilfd` (spice/coil_ilfd.spice), a pi model with Q = 10 at 4 GHz.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | in | high runs the divider; low opens ivr and parks the mirror gate at vdd |
| inj | in | from VCO outp, AC-coupled inside to the injection gate |
| injb | in | from VCO outn, AC-coupled inside to the dummy gate |
| outp, outn | out | tank nodes, 3.6 to 4.2 GHz, about 0.3 to 0.36 V peak on each about 0.5 V |
| ct | inout | coil centre tap, fed by the PMOS current source |
| div_band1, div_band0 | in | bank code, CMOS levels |
| ivr | in | sinks the V/R current (40.5 to 60.4 uA from bias_cgm's ivr_div) from the PMOS diode M1 |

## Schematic

The sheet reads from left to right. On the left are the enable and the bias mirror (M1 to M3), the injection bias (M9, M10, C3, M21) and the injection coupling (C1, R1 and C2, R2). The tank is in the middle: tail M4, the dummy M8 and the pull-down M20 on the centre tap, the cross pair M5 and M6, the injection device M7 and C4. The two bank bits are on the right, and the standby inverter (M18, M19) sits above the bank. vdd runs along the top and vss along the bottom. Wires join the devices. Labels are left only for ports and for nets that cross the sheet: pg, vbi, ginj and enb, the bank bits at the switch gates, ct at the bit inverters, and the rails where a bulk or source cannot reach them by wire. The symbol shows each device's size, and its reason sits beside it.

The kit's rppd symbol prints its resistance as an unevaluated expression (R=expr_eng(...)), a long line that runs across the wires next to each resistor. If you draw a net label on one side of the sheet only, and its part of the net reaches only gates, xschem reports an undriven node and exits 10 without writing a netlist, which stops `make netlists`. A `lab=` attribute on a wire does not name the net, so name nets with a lab_wire or lab_pin.

The redraw dropped the eleven estimated wire loads. The core is now drawn, and from commit 4bb9d12 on every configuration simulates its extracted layout, which carries the real wire capacitance in their place (ILFD core layout).

| Load | Net | Value |
|---|---|---|
| C9, C10 | outp, outn | 15 fF each |
| C11 | ct | 5 fF |
| C12, C13 | inj, injb | 5 fF each |
| C14, C15 | ginj, gdum | 2 fF each |
| C16 to C19 | b0p, b0n, b1p, b1n | 3 fF each |

The redrawn sheet (commit 3cf9131) netlists to the same circuit as the sheet of commit c8df4ce without those loads. To check it, run the following from the worktree's root. It keeps its files in /tmp. xschem writes the top cell's subcircuit line as a comment, so the sed step uncomments it for netgen.

```
mkdir -p /tmp/ilfdcmp/old /tmp/ilfdcmp/new $HOME/.xschem
git show c8df4ce:xschem/ilfd_core.sch > /tmp/ilfdcmp/old/ilfd_core.sch
git show 3cf9131:xschem/ilfd_core.sch > /tmp/ilfdcmp/new/ilfd_core.sch
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
for side in old new; do
  (cd /tmp/ilfdcmp/$side && xschem -n -s -q -x --rcfile $RC --tcl 'set undo_type memory' -o /tmp/ilfdcmp/$side ilfd_core.sch)
done
cd /tmp/ilfdcmp
grep -v cparasitic old/ilfd_core.spice | sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' > old.spice
sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' new/ilfd_core.spice > new.spice
grep '^X' old.spice | sort > old.sorted
grep '^X' new.spice | sort > new.sorted
diff old.sorted new.sorted && echo "device lines equal"
netgen -batch lvs "old.spice ilfd_core" "new.spice ilfd_core" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lvs.out
```

| Check | Old sheet, loads dropped | New sheet |
|---|---|---|
| cparasitic lines dropped | 11 | none present |
| Device lines, sorted | 36 | 36, the same text, so names, nets, models and sizes match |
| Subcircuit line | `ilfd_core vdd vss en inj injb outp outn ct div_band1 div_band0 ivr` | the same |
| netgen devices | 36 | 36 |
| netgen nets | 22 | 22 |
| netgen result | "Netlists match uniquely", "Cell pin lists are equivalent", "Final result: Circuits match uniquely." | |

netgen treats the kit's devices as black boxes because the netlists carry no models. It therefore compares connectivity and pin order, and the sorted device lines compare the sizes. It counts the PMOS multipliers as 173 devices and merges them to 7.

## Bias

M1 (8 units of 4/0.5 um) takes ivr, so the mirror runs with about 0.1 V of overdrive. M4 (160 units) gives the tail 20 times ivr, 0.83 mA at slow (40.5 uA) and 1.26 mA at fast (60.4 uA), clear of the start knee near 0.6 mA. M9 (one unit) feeds ivr/8 into M10, a 12 um diode whose source is the centre tap ct. The tap carries the tank's common mode, so vbi sits one near-threshold Vgs above the common mode and follows it over process, temperature and swing. M10's 5 to 7 uA flows on through the pair. vbi feeds both gates through 21 kOhm rppd resistors and is decoupled by C3.

The pair (24 um each) is wide so that the common mode sits near 0.5 V in oscillation. Locked at slow (1.14 V, 0.22 V of drive, div_band 1 at the centre) M9 then has 0.234 V across it against the 0.191 V at which the PSP model puts its saturation, so vbi follows the tap, not the supply. With the tank at rest the common mode is 0.1 V higher and M9 has only 0.141 V against 0.190 V at slow (0.161 against 0.160 V at typ, 0.223 against 0.143 V at fast), so it is at the edge of saturation until the divider starts; a 36 um bias diode gains only 40 mV of that. The first cut stacked a diode-connected copy of the injection device on a copy of the pair under a 50 uA feed; with the pair's 0.65 V common mode its top sat at 1.10 to 1.19 V, the feed was in triode with 37 to 73 mV across it, and vbi moved 0.75 V for each volt of supply.

| Figure (DC, div_band 1, tank at rest) | typ | slow | fast |
|---|---|---|---|
| vbi, first cut | 1.185 V | 1.131 V | 1.223 V |
| vbi / vdd, first cut | 0.78 | 0.86 | 0.66 |
| vbi, this design | 1.039 V | 0.999 V | 1.037 V |
| vdd - vbi, this design | 0.161 V | 0.141 V | 0.223 V |
| vbi / vdd, this design | 0.15 | 0.20 | 0.13 |
| ct / vdd, this design | 0.09 | 0.10 | 0.09 |

These are DC sweeps of vdd by plus and minus 30 mV with bias_cgm, the cell and its buffer at rest, and an operating point and a 24 ns locked run for M9's figures (design runs in a scratch folder, not a bench). What remains of vbi's supply slope beyond the tap's is M9's output conductance and the edge of saturation at rest. In oscillation the common mode falls to about 0.5 V and vbi with it, to 0.906 V at slow and 0.921 V at typ.

With en low, M2 disconnects ivr and M3 pulls the mirror gate to vdd, so the tail, the bias feed and the injection bias all turn off. The mirror now has 169 units on its gate, nine times the first cut's 18, so from rest the tank's common mode takes about 25 ns at slow to settle (start from rest, vcodiv bench at slow), inside the 0.1 us that the architecture's start budget gives the VCO, ILFD and dividers.

### The bias feed on the extracted core

These figures come from the extracted core at slow (1.14 V, 125 C), div_band 1, in scratch decks of the VCO-and-divider bench's divider circuit (bias_cgm, the core with its coil, ilfd_buf and one tspc_div2 stage, the drive through 161.4 Ohm a side). They were run by hand with ngspice in build/scratch on the netlists of commit 46cb327; they are not a bench. The drive is the range bench's at slow, 0.2297 V peak about 1.012 V, at div_band 1's centre, 7.7229 GHz. Vdsat is the PSP model's vdss of M9 (X160 of the extraction).

| M9 (vdd - vbi against its Vdsat) | Extracted, slow | Schematic, slow (above) |
|---|---|---|
| at rest: operating point, drive at its common mode | 0.1407 V against 0.1903 V, 4.46 uA; ct 0.591 V | 0.141 against 0.190 V |
| locked: 22 to 24 ns of a run from the operating point | 0.238 V against 0.190 V, 4.85 uA; ct 0.497 V | 0.234 against 0.191 V |

The drawn core repeats the schematic: at rest M9 is 49 mV into triode, and once oscillating it is saturated with 48 mV to spare.

At rest here means the operating point with the tank still, and in use that state does not last. In standby M21 parks vbi at vss, and after the enables the tank starts by itself long before vbi has charged. While vbi charges, M9 has 0.25 to 1.17 V across it and is saturated throughout. What holds the divider back is the charge itself. M9's 5 uA has to lift vbi, with C3 and, through the 21 kOhm feeds, the coupling capacitors C1 and C2, by about 0.9 V, at 11 mV/ns at slow. Until vbi is up, the injection device's gate bias is too low to pull the tank. The divider runs 1.1 to 1.3% slow of half its input, and pulls in only once vbi passes about 0.6 V (68 ns in the run after standby below, with 0.53 V across M9).

| Start, slow, extracted | Tank oscillating | Phase within 0.05 cycle of its final value | First 6 ns window judged locked (the VCO-and-divider bench's test) | CPU (s) |
|---|---|---|---|---|
| from the biased operating point, kicked at 0.3 ns | at once | 2.95 ns | 12 to 18 ns | 11 |
| after standby: bias running, core and buffer enabled at 0.2 ns | 26 ns | 68.0 ns | 84 to 90 ns (90 to 96 ns read 321 ppm, just over the 300 allowed; locked from 96 ns on) | 51 |
| cold: bias, core and buffer enabled together at 0.2 ns | 48 ns | 87.6 ns | 102 to 108 ns | 50 |

So from rest the divider locks some 40 ns after its tank starts, where once biased it locks within 3 ns. The logic hides that wait. At a cold start it raises the enables only after its 25-cycle bias wait, so the bias is running as in the run after standby, and its first search count starts 21 clk_ctrl cycles (168 ns at 250 MHz) after them: START's 13 and SETTLE's 8. On an exit it releases the divider 14 cycles (112 ns) after the enables (curlew_ctrl, Sequence and Standby). Against the run after standby those waits leave 100 and 44 ns to spare at slow. The cold run, with the bias started together with the core, is a state that the logic never makes. The standby exit bench shows the same in the whole circuit on the extracted core (CI run of commit 8dec35b, exit wave read again by hand). With the enables at 1.5 ns, div_clk ran slow of half the VCO until 60 ns at slow, 56 ns at typ and 44 ns at fast, by 1.2 to 1.5%, 2.2 to 3.8% and 3.7 to 6.4%. It came within 0.1% of it from 80, 68 and 56 ns, and the bench's check before the release at 97 ns passed at every corner. This is also why the vcodiv bench's 45 ns start from rest (enables at 0.2 ns) did not see the divider follow at typ or slow: at 40 to 45 ns vbi had reached only 0.37 V at typ and 0.28 V at slow, against about 0.9 V once locked.

The triode feed at rest therefore changes nothing a user sees. The capture time from rest is set by vbi's charge from vss, and the logic's waits cover it.

## Bank

Each bit puts a MIM capacitor in series with an NMOS switch and a second MIM capacitor between outp and outn. The rppd resistors take the switch's drain and source to the inverted bit. The bit inverters (M13, M16) pull up to ct rather than to vdd, so an off switch sits at the tank's common mode, about 0.5 V, with its gate at 0 V, and an on switch has its full gate drive. Parked at vdd, an off switch's drain reached 1.61 V against its gate in a start from rest at typ (vcodiv bench, first run). A higher code adds capacitance and lowers the frequency. C4 was cut from 8.2 to 7.4 um a side to give back the capacitance of the wider pair and injection device, which leaves the four codes within 1% of where they were.

## Buffer

ilfd_buf turns the tank swing into CMOS edges for the first TSPC stage of div16. Each tank node is AC-coupled (96 fF) into an inverter held at its switching point by a 21 kOhm rppd feedback resistor. The outp side then passes through three plain inverters to out. The outn side's inverter drives a copy of the second stage and nothing more, so both tank nodes carry the same load. The first stages' sources share an enable footer. With en low, out rests low (M14 holds sp at vdd) and the buffer draws only leakage.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | in | high runs the buffer |
| inp, inn | in | ILFD tank nodes outp and outn |
| out | out | CMOS clock, 3.84 to 4.0 GHz in use, into tspc_div2 (about 5 to 10 fF) |

The first cut, one self-biased inverter of 1.5/3 um and two plain inverters, gave full swing at typical but only 0.36 to 1.02 V at the slow corner, where the first stage's gain at 4.2 GHz fell to 1.1. The bench judges lock on this output, so the slow corner failed to start at div_band 0. The first stage was widened to 4/8 um and a third plain stage was added. A buffer-only run at the slow corner with 0.2 V peak on each input at 4.2 GHz then gave -0.04 to 1.17 V at out for 0.43 mA.

### Buffer schematic

The sheet has two rows. The top row is the outp side and reads from left to right: inp through C1 to the gate line gp, the first stage M1, M2 with its self-bias resistor R1 drawn from the gate line to the drain, then the second, third and output stages to out, with vdd above and vss below. The foot runs under the first stage to the enable switch M5, with the standby devices M14 (on sp) and M16 (on the foot) beside them. The bottom row is the outn side: C2, M3, M4 with R2, the park device M15 and the dummy second stage M8, M9, whose output dn goes nowhere. The bottom row's vdd line, the top row's vss line, M4's source (foot) and the standby gates (en) are joined by labels, since a wire would cross the other row. Each resistor shows the kit's typical resistance (its value attribute, which only the LVS netlist reads) in place of the unevaluated expression.

The redrawn sheet (commit 5fe1b40) netlists to the same circuit as the sheet of commit 46cb327, checked as for the core above (xschem netlists of both sheets, sorted device lines compared as text, netgen lvs with the kit's setup file).

| Check | Sheet of 46cb327 | Redrawn sheet |
|---|---|---|
| Subcircuit line | `ilfd_buf vdd vss en inp inn out` | the same |
| Device lines, sorted | 25, five of them estimated wire loads (C3 to C7) | 25, the same text (names, nets, models, sizes) |
| Nets | 14 | 14 |
| netgen | 20 devices (the kit's setup file ignores cparasitic, so the sorted device lines alone cover the five wire loads), 14 nets | "Circuits match uniquely" |

## Standby

With en low every node of the core and of ilfd_buf sits at a rail, so the standby state of curlew_analog has one operating point (finding 36 of the design review). A minimum-size inverter (M18, M19) makes the core's own enable complement. M20 parks ct, and with it the tank, at vss, where the off tail M4 and the cross pair left them floating. M21 parks vbi and the injection gates at vss, which the diode M10 left floating. M22 and M23 park the bank nodes nb0 and nb1 at vss. In ilfd_buf, M14 and M15 park sp and sn at vdd, so div_clk rests low, and M16 parks the foot at vdd. Each is off while en is high and adds only its junction to the node it guards. The standby operating-point bench (`make standby-op CORNER=...`, benches/standby_op.toml) shows which nodes are still held by leakage alone (doc/notes/standby_exit.md).

## Results

Every figure of Results and Runs comes from the schematics, with the ILFD core's estimated wire loads, in the runs named. The drawn core's ranges at slow are in ILFD range bench (On the extracted core), and its divider margin and stress at slow in VCO-and-divider bench (On the extracted core).

The bench drives the divider at the VCO's smallest settled swing on the bands the search keeps at that corner, with its common mode, which it measures in the same run: benches/ilfd_sweep.py runs the VCO-and-divider bench's search and its settled span runs (see that bench's note) before the divider runs, and drives through the VCO's half-tank loss resistance Q ω L / 2 at each trial's frequency (162.5 Ohm at 7.84 GHz). The sweep carries no swing of its own; `--peak` and `--middle` together set one by hand for a design run.

The table of edges below comes from the transistor schematics with the coil model, through benches/ilfd_sweep.py as bench ilfd_codes of benches/ilfd.toml (`signoff sim benches/ilfd.toml ilfd_codes --corner CORNER` on commit c93236b), when the sweep still took a typed-in drive: the VCO's swing 5.5 to 8.5 ns after a full-tail start, before its amplitude control settled (0.287 V typ, 0.259 V slow, 0.290 V peak fast, each side, about vdd), through 162.5 Ohm. The core takes its bias from bias_cgm's ivr_div, and out drives one tspc_div2 stage, div16's first. Lock is judged on out over the last 12 ns of a 30 ns run at 2.5 ps steps. The search brackets each edge within 20% of twice the free-running frequency and bisects it 7 times, to 0.16% of the input. The deck holds 73 transistors.

Lock edges are input frequencies. An edge is the last point at which out is a clean half-rate clock. Beyond most edges the tank stops oscillating cleanly and out's periods scatter, which the search counts as out of lock.

| Corner | div_band | Free-running (out) | Low edge | High edge | Range |
|---|---|---|---|---|---|
| typ | 0 | 4.139 GHz | 7.334 GHz | 9.170 GHz | 22.3% |
| typ | 1 | 4.003 GHz | 7.131 GHz | 8.845 GHz | 21.5% |
| typ | 2 | 3.853 GHz | 6.898 GHz | 8.476 GHz | 20.5% |
| typ | 3 | 3.742 GHz | 6.724 GHz | 8.209 GHz | 19.9% |
| slow | 0 | 4.030 GHz | 7.481 GHz | 8.627 GHz | 14.2% |
| slow | 1 | 3.890 GHz | 7.232 GHz | 8.302 GHz | 13.8% |
| slow | 2 | 3.734 GHz | 6.978 GHz | 7.935 GHz | 12.8% |
| slow | 3 | 3.620 GHz | 6.777 GHz | 7.671 GHz | 12.4% |
| fast | 0 | 4.237 GHz | 7.243 GHz | 9.626 GHz | 28.3% |
| fast | 1 | 4.110 GHz | 7.064 GHz | 9.298 GHz | 27.3% |
| fast | 2 | 3.966 GHz | 6.854 GHz | 8.936 GHz | 26.4% |
| fast | 3 | 3.861 GHz | 6.697 GHz | 8.675 GHz | 25.8% |

Every code meets the 10% that the architecture asks at every corner, at the VCO's own smallest swing, and the nominal code gives 21.5% at typical. Against the first VCO's swing (0.29, 0.22 and 0.37 V, commit d2b0458) the range is about the same at typ, larger at slow (13.8% against 11.4% on div_band 1) and smaller at fast (27.3% against 36.7%). For comparison, the first cut gave 13.7% (div_band 1) at slow with an ideal 50 uA bias and an ideal 0.4 V drive, and 9.8% with bias_cgm's 40.5 uA and a 0.31 V drive (design run, not a bench).

### At the settled drive

The VCO-and-divider bench now reads the VCO's swing once its amplitude control has settled, with the centre tap fed through R42 of 10u x 1.3u (vco_core's note). The smallest settled swing on the bands the search keeps is 0.275 V at typ (band 8, vmid minus 0.25 V), 0.230 V at slow (band 11) and 0.295 V at fast (band 4) at fast, each side, about 1.069, 1.011 and 1.128 V (vcodiv runs of commit 5452054, that bench's note). At slow the two codes the search uses there (div_band 1 for bands 11 and 12, div_band 0 for bands 13 to 15) were rerun at 0.230 V about 1.011 V: a design run of the sweep with the drive set by hand, `python3 benches/ilfd_sweep.py --scales= --codes=0,1 --peak=0.230 --middle=1.011` as a command bench in a scratch configuration (`signoff sim CONFIG ilfd_codes --corner slow`, cells of commit 8de3f58, schematic), 38 ngspice runs, 1083 s of ngspice CPU here (179 s for the agreement bench's 24 ns release run at typ).

| Corner | div_band | Drive | Free-running (out) | Low edge | High edge | Range |
|---|---|---|---|---|---|---|
| slow | 0 | 0.230 V about 1.011 V | 4.030 GHz | 7.544 GHz | 8.552 GHz | 12.5% |
| slow | 1 | 0.230 V about 1.011 V | 3.890 GHz | 7.305 GHz | 8.229 GHz | 11.9% |
| slow | 0 | 0.259 V about vdd (table above) | 4.030 GHz | 7.481 GHz | 8.627 GHz | 14.2% |
| slow | 1 | 0.259 V about vdd (table above) | 3.890 GHz | 7.232 GHz | 8.302 GHz | 13.8% |

At the settled drive both codes still meet the architecture's 10% at slow, with 1.9 to 2.5 points less than at the unsettled drive; the low edge of div_band 0 rises from 7.481 to 7.544 GHz (0.84%). On div_band 1, locked at the centre, the tank swings 0.308 V peak, g_q is 0.58 and -0.90 mS and relation (2.9) predicts 16.3%, 0.73 of which is the simulated 11.9%, the same ratio as before. div_band 2 and 3 at slow, and every code at typ and fast, were not rerun at the settled drive: the bench now spends some 10 minutes here on the VCO's search and span runs before some 37 minutes of divider runs a corner, more than this round's simulation time allowed. At typ the settled drive (0.275 V) is 4% under the 0.287 V of the table, and at fast it is +2% against the table's 0.290 V.


| Figure (div_band 1, locked at the centre) | typ | slow | fast |
|---|---|---|---|
| Drive, each side (the VCO's smallest swing) | 0.287 V peak | 0.259 V peak | 0.290 V peak |
| ivr from bias_cgm | 49.1 uA | 40.5 uA | 60.4 uA |
| Core supply current (tail, diode and bias feed) | 1.069 mA | 0.877 mA | 1.328 mA |
| Tail current | 1.014 mA | 0.831 mA | 1.260 mA |
| Buffer supply current, with one tspc_div2 stage | 0.680 mA | 0.575 mA | 0.787 mA |
| Injection gate bias | 0.921 V | 0.905 V | 0.914 V |
| Tank swing on each node | 0.331 V peak | 0.312 V peak | 0.349 V peak |
| g_q largest and smallest | 1.13, -1.46 mS | 0.71, -1.03 mS | 1.41, -1.76 mS |
| out low and high | -0.06 V, 1.31 V | -0.05 V, 1.18 V | -0.07 V, 1.34 V |
| out rise, 20 to 80% | 33 ps | 46 ps | 23 ps |
| Input capacitance at inj, 2 f0 | 24.9 fF | 24.9 fF | 25.1 fF |

The input capacitance comes from an AC run at the DC operating point (the tank at rest), so it is the small-signal load that the VCO sees through inj, coupling capacitor, gate and wire included. The wider injection device raised it from about 19 fF to 25 fF.

The VCO-and-divider bench (see its note, VCO-and-divider bench, Results) judges the margin against the VCO's span on every band the search keeps, with the map of model/bands.py unchanged; its figures at every corner are in the README's results table, from the CI run named there.

In the closed loop at slow (`signoff sim signoff/curlew.toml loop --corner slow`, cells of commit af8b118 on branch ilfd, the whole transistor loop from its 40 mV tank kick and 0.5 rad phase error) the search kept band 15 with div_band 0, and over the last 20 reference cycles the wander was 4.25 ps and the frequency error 50.9 ppm (rows lock and lock_8g0: at most 10 ps and 100 ppm), with 640 VCO cycles in 20 feedback cycles, 0.683 V ppd of output swing and 11.19 mW. The run took 987 s of CPU. The loop with every repaired block is in the README's results table.

## Runs

| Run | Corner | ngspice runs | Each run | Transistors | ngspice CPU |
|---|---|---|---|---|---|
| ilfd_codes, 4 codes at the VCO's swing | typ | 74 | 30 ns at 2.5 ps, about 9 s | 73, and 12 in the g_q run | 632 s |
| ilfd_codes | slow | 74 | same | same | 633 s |
| ilfd_codes | fast | 74 | same | same | 632 s |
| ilfd_knee, div_band 1 and 4 ideal tail currents | slow | 92 | same | same | 610 s |
| design run of the sweep, div_band 0 and 1 at the settled drive (0.230 V), cells of 8de3f58 | slow | 38 | same, about 28 s here | same | 1083 s here |

Design runs of this round (a scratch deck with bias_cgm, the cell, its buffer and one tspc_div2 stage at 0.31 V of drive through 160 Ohm, and DC sweeps of the bias) took about 25 CPU minutes more and are summarised in the sizing note. The coil model was checked by an AC run of its differential impedance (Q 10.0, 9.8 nH at 4 GHz). Its first version coupled the two halves with the wrong dot sense and showed Q 1.8 and 0.5 nH, which the orientation of the second half fixed.

Run `signoff sim benches/ilfd.toml ilfd_codes --corner CORNER` for the four codes at a corner (about 11 minutes on the reference machine for the divider runs, and some 3 more for the VCO's search and span runs that now give the drive; its limit of 41 minutes is three times that estimate, not a measured time), `make ilfd-sweep` for the codes and the ideal-current tail sweep at typical, and `signoff sim benches/ilfd.toml ilfd_knee --corner slow` for the tail knee at slow. `python3 benches/ilfd_sweep.py --plot CSV --plot-corner slow` draws doc/ilfd_locking_range.png from a sweep's CSV.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The injection bias followed the supply (vbi 1.153, 1.103 and 1.187 V at typ, slow and fast, 37 to 73 mV across its feed device) | A copy of the injection device stacked on a copy of the pair sat one Vgs above a 0.65 V common mode, within 0.1 V of vdd, so the feed was in triode | The pair was widened to 24 um so the common mode sits near 0.5 V, the bias diode stands on the centre tap, and the mirror runs at 0.1 V of overdrive; the feed keeps 0.14 V at rest and 0.23 V in oscillation at slow |
| 9.8% at slow (div_band 1) with bias_cgm's 40.5 uA and the VCO's 0.31 V, against the 13.7% quoted from an ideal bias and 0.4 V drive | The tail (0.66 mA) sat near the start knee and the injection device lost g_q with the smaller gate swing | Tail raised to 20 times ivr, injection device widened from 12 to 20 um; ranges are now quoted only at the VCO's own swing |
| An off bank switch reached 1.61 V gate to drain at typ in a start from rest (first vcodiv run) | Off switches were parked at vdd through 42 kOhm, with the tank's swing coupled on top | The bit inverters pull up to the centre tap, so off switches sit near 0.5 V |

## Open items

- At the settled drive only div_band 0 and 1 at slow have been rerun (a design run with the drive set by hand); bench ilfd_codes, which now measures the drive itself, has not been run at any corner on this code.
- The crossings (slow and cold, fast and hot at low supply, passives against transistors) have not been run.
- Every figure in this note comes from the schematic with its eleven estimated wire loads (61 fF in all). The sheet no longer carries them, and from commit 4bb9d12 on the extracted layout stands in for the schematic. Of this note's runs, only the ranges at slow and vcodiv at slow have been run on the extracted core (see Results); ilfd_codes, ilfd_knee and the operating figures above have not.
- At 8.5 ns into a span run at slow the divider had not finished pulling in on two of ten runs (vcodiv bench, unsettled runs); in the settled runs of commit 5452054 it followed in every span run at typ and slow. In the vcodiv bench's 45 ns start from rest it did not follow the VCO over the last 3 ns at typ or slow, since the injection bias vbi was still charging from vss (The bias feed on the extracted core). That run's judgement is not a check of the divider.
