# Curlew-synth

Curlew-synth is an integer-N charge-pump PLL for IHP SG13G2 that makes the 7.68 to 8.0 GHz differential sampling clock of a time-interleaved converter from a 240 to 250 MHz reference, with N = 32. It uses the 1.2 V CMOS devices only and works from 1.14 to 1.26 V and -40 to 125 C. Its first divider is a direct-injection injection-locked divide-by-2 (ILFD): a small NMOS across the divider's tank, its gate AC-coupled from the VCO and biased near threshold, so no CML latch loads the 8 GHz tank.

## Block diagram

```
ref --> ref buffer --+--> release delay (0.6-1.2 ns) -------> pfd --> cp --> loop_filter --+--> vctrl_mon --> vctrl_hi, vctrl_lo
                     +--> release flop (div_rst) -> div_hold  ^  \                         |
                     +--> tspc_div2 --> clk_ctrl              |   lock_det --> phase_ok    v
band[3:0] --------------------------------------------------- | -------------------> vco_core 7.68-8.0 GHz --> cml_buf --> clkp, clkn
                                                              |                         | inj (AC-coupled gate)
div_band[1:0] ----------------------------------------------- | -------------------> ilfd_core /2 --> ilfd_buf
                                                              |                                          |
                                                              +-- buffer <-- fb 240-250 MHz <-- div16 <--+
                                                                  fb --> buffer --> tspc_div2 --> fb_half
bias_cgm: constant-gm bias for amplifiers and comparators, V/R reference for the VCO, ILFD, pump and output tails
div_hold releases div16, fb_half and the PFD together; the release delay matches the divider's latency
```

Each leaf is an xschem schematic in xschem/, drawn with wires and signal flow, with the reason for each device's size beside it; each redrawn sheet netlists to the same circuit as before (each leaf's note). The ILFD core is also drawn: layout/ilfd_core.py places the kit's PCells and wires them (doc/notes/ilfd_layout.md), and its extracted netlist stands in for its schematic in every bench. The levels above (div16, curlew_clock, curlew_analog) and the coil pi models are SPICE in spice/. The control logic curlew_ctrl is synthesisable SystemVerilog in rtl/ (doc/notes/curlew_ctrl.md: ports, sequence, registers), with its benches in tb/. The edge-by-edge loop model is model/pll.py (doc/notes/model.md), fitted at each corner by benches/fit.py (doc/notes/fit.md). The logic goes through the kit's stock OpenROAD flow by flow/flow.py (doc/notes/flow.md). Benches are in benches/, measurement code in model/, design notes in doc/notes/. The datasheet is doc/datasheet.md.

## Results

Every figure below comes from one whole `.ci/run` on a clean clone of commit 1041975 (2026-12-23), unless a row says otherwise. It gave SIGNOFF PASS for signoff/cross.toml and signoff/ilfd.toml, and every row of signoff/curlew.toml met; that configuration failed only because its pending list still held model_agreement, which the run met, and the row was then removed. A second whole run on a clean clone of commit 1ec16c5, with the row removed, gave SIGNOFF PASS for all three configurations and every figure of the first to the last digit, in 73.2 minutes of wall time and 359.2 CPU minutes. The ILFD core is simulated from its extracted layout (Magic's extraction with its parallel fingers merged, `make extracted`); every other block from its schematic. It ran on an 8-core machine whose one thread runs the loop bench's 24 ns release deck at typ (step_release) in 100.6 s alone, and in 93 to 108 s with eight copies at once (53 s on the machine of the project's CPU budget for the 24 ns release run of its day). The model's rows come from the loop model fitted in the same bench at that corner (doc/notes/model_bench.md). The jitter rows are estimates from `.noise` and the impulse sensitivity function (doc/notes/noise.md), not a noise simulation. Rows still open are in signoff/pending, which CI prints; the datasheet, doc/datasheet.md, gathers every figure with its run.

| Row | Limit | typ | slow | fast | Status | Bench and run |
|---|---|---|---|---|---|---|
| vco_cover_low (GHz) | at most 7.68 | 7.089 | 6.844 | 7.347 | met | vco (benches/vco.sp, rows by benches/vco_post.py) |
| vco_cover_high (GHz) | at least 8.0 | 8.363 | 8.138 | 8.586 | met | vco |
| vco_band_overlap (%) | at least 30 | 75.1 | 49.7 | 98.8 | met | vco |
| divider_margin (%), after extraction | at least 1.5 | 7.00 | 4.25 | 8.00 (top of the search) | met | vcodiv (benches/vcodiv.py), extracted core, at each kept band's settled swing |
| ilfd_range (%), the drawn core alone | at least 10 | 18.18 | 10.53 | 25.24 | met | ilfd (benches/ilfd_range.py, signoff/ilfd.toml), extracted core, worst of the four codes at the VCO's smallest settled swing |
| stress (V) | at most 1.6 | 1.502 | 1.386 | 1.594 | met | vcodiv, all 16 bands from a full-tail start |
| lock_typ, lock: wander (ps) | at most 10 | 4.31 | 3.30 | 3.75 | met | loop (benches/loop.py --two-run): settling run, behavioural clock path tuned by the fit |
| lock_8g0 (ppm) | at most 100 | 55.5 | 39.4 | 50.9 | met | loop: settling run |
| power (mW) | at most 35 at typ | 13.31 |  |  | met | loop: transistor step run |
| output_swing (V ppd, worst cycle) | at least 0.6 | 0.919 | 0.717 | 1.013 | met | loop: transistor step run |
| model_agreement (%) | at most 20 | 19.9 | 19.6 | 19.7 | met, with little margin | loop: transistor step run against the model fitted in the same script |
| ref_spur (dBc) | at most -40 | -63.7 | -62.1 | -68.0 | met | pump (benches/pump.py) |
| ref_spur_mismatch (dBc), 10 samples at typ | at most -40 | -61.8 worst |  |  | met | pump |
| static_phase_error (ps), stretch | under 25 | 5.6 | 9.5 | 0.5 | met | pump |
| standby_exit (rad) | at most 0.5 | 0.315 | 0.296 | 0.426 | met | standby (benches/standby_exit.py), four releases a quarter div_clk period apart |
| cold_lock (us) | at most 12 | 8.94 | 9.12 | 8.67 | met | model (benches/model_bench.py): the logic around the loop model, with the gain table |
| relock (us) | at most 1.5 | 0.84 | 1.31 | 0.70 | met | model |
| bandwidth (MHz), narrowest to widest | 3 to 5 | 3.42 to 4.27 | 3.46 to 4.44 | 3.69 to 4.76 | met | model, with the gain table, at every range's edges and both sides of every band switch |
| peaking (dB) | at most 1.5 | 1.17 | 1.00 | 1.32 | met | model |
| jitter (ps rms, 10 kHz to 100 MHz), an estimate | at most 1.5 | 0.441 | 0.579 | 0.331 | met | noise (benches/noise.py): .noise and the impulse sensitivity function, shaped by the fitted loop |
| jitter_stretch (ps rms), an estimate | at most 1.2 | 0.441 | 0.579 | 0.331 | met | noise |
| logic_bench, logic_reset | no failed check, no unknown output | 0 of 188, 0 |  |  | met | logic (tb/logic.py) |
| flow_setup, flow_hold (ns): worst slack at the slow and fast corners | at least 0 | 0.196 setup (slow), 0.121 hold (fast) |  |  | met | flow (flow/flow.py): the kit's OpenROAD flow, 5% derate, routed layout |
| flow_routed (violations) | 0 | 0 |  |  | met | flow |
| lock_temperature_span (C), the project's own row | at least 50 | 165.0 | 59.0 | 165.0 | met | drift (benches/drift.py): drift over 50 C, extrapolated linearly |

The fit, the model and the loop's settling run measure the clock path, the extracted core included, so the model's rows also rest on it. The last CI run on the schematics, with the ILFD core's estimated wire loads (commit 609067f), is kept in each bench's notes; there divider_margin read 8.0, 3.50 and 8.0% and standby_exit 0.366, 0.326 and 0.388 rad.

The crossings (signoff/cross.toml, the model bench alone, rows of curlew_cross.limits.toml: slow_cold is ss at 1.14 V and -40 C with wcs passives, fast_hot and fast_hot_high ff at 125 C with bcs passives, at 1.14 and 1.26 V), from the same CI run:

| Row | Limit | slow_cold | fast_hot | fast_hot_high | Status |
|---|---|---|---|---|---|
| bandwidth_cross (MHz) | 3 to 5 | 3.32 to 4.25 | 3.25 to 4.10 | 3.45 to 4.43 | met |
| peaking_cross (dB) | at most 1.5 | 1.00 | 1.42 | 1.41 | met |
| cold_lock_cross (us) | at most 12 | 9.30 | 8.73 | 8.90 | met |
| relock_cross (us) | at most 1.5 | 1.20 | 0.76 | 0.80 | met |

The search counts its final pair over 256 cycles and weighs a count under the target three times, so a kept lock point stays inside the pump's matched range where the cold varactor flattens above vmid. The gain table sets icp_trim by the 156.25 kHz reference range that you write into register 12 and by the kept band, so that within one range a lock point moves by only about 16 mV on the varactor's curve. It is chosen from the fits of typ, slow, fast and the three crossings with every VCO frequency taken to the chip's tank, since the fit's runs read the tank 0.34% slow at their 4 ps step, and the model bench judges every range's edges and both sides of every band switch (doc/notes/model.md, Gain table; doc/notes/curlew_ctrl.md). The loop filter's R1 is 12 kOhm so that the trims reach the loop gain of fast devices hot at 1.26 V, and C1 27.5 pF so that the zero stays at 330 ns (doc/notes/loop_filter.md).

The loop rows come from the specification's two-run form, since on this machine the whole transistor loop takes 28 to 105 minutes a corner, by load. The settling run closes curlew_analog with its clock path behavioural (an XSPICE oscillator on the fit's settled tuning of the kept band, with the fitted varactor branch), lock_det reduced to its input gates and the release delay's middle replaced by a timed copy of the reference, from the fit's preset and a 0.5 rad reference phase error, for 140 reference cycles, and gives wander and frequency error. The transistor step run starts the whole transistor loop in lock, steps the reference by 0.5 rad and runs 40 cycles after the step: it counts 1440 VCO cycles in 45 reference cycles at every corner, removes 146 to 162 ps of the 318 ps lag over 10 cycles while vctrl rises 91 to 102 mV, and gives power, swing and the agreement. Both runs use the fit made in the same script and set the pump's trim from the logic's gain table on the band kept at 250 MHz: code 2 at typ and fast, 3 at slow (doc/notes/loop.md).

The whole transistor loop, `make lock CORNER=...` (bench loop_whole of benches/loop.toml), ran once at every corner on the extracted core: typ and slow on commit 59296d3, fast on commit 1e87271, whose bench retries a deck once after a time-step failure (the first settling run at fast stopped at 40.8 ns; the retry ran through). It starts from the band and vctrl that short VCO probes find, settles a 0.5 rad error over 140 reference cycles, and is judged over the last 20. These runs predate the pump's wider sinks, the pump trim from the gain table (they held code 4) and lock_det's one-shot delays; the last column, typ on commit a44c865, has those but predates the loop filter's R1 at 12 kOhm, C1 at 27.5 pF and the gain table by 156.25 kHz range. The present design has no whole-loop run (whole_loop_record on signoff/pending):

| Figure | typ | slow | fast | typ, commit a44c865 |
|---|---|---|---|---|
| wander over the last 20 cycles (ps) | 2.12 | 3.87 | 0.08 | 2.46 |
| frequency error (ppm) | +28.1 | +50.6 | -0.7 | +32.4 |
| power (mW) | 13.36 | 10.74 | 16.21 | 13.36 |
| output swing, worst cycle (V ppd) | 0.918 | 0.717 | 1.012 | 0.918 |
| static offset, feedback minus reference at the PFD (ps) | +4.5 | +10.8 | +1.5 | +5.0 |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 | 640 |
| time on this machine (s), single-threaded | 1847 wall | 1707 wall | 1927 wall | 1910 CPU, 2944 wall beside CI |

Every lock row holds, within 0.25 ps and 3.3 ppm of the same runs on the schematics (commit 609067f, doc/notes/loop.md). Against the two-run form's settling run (3.41, 3.16 and 3.04 ps; 41.8, 46.8 and 42.8 ppm) the whole loop is better at typ and fast and worse at slow, 3.87 ps and 50.6 ppm: it starts from the probes' preset, below its lock point, where the settling run starts on it (doc/notes/loop.md).

The planted faults, all caught in the CI run above (those of signoff/curlew.toml rerun at every corner):

| Fault | Patch (applied to a copy) | Caught by | Faulted figures (typ, slow, fast) |
|---|---|---|---|
| unbiased_injection | tests/faults/unbiased_injection.patch: the injection gate's bias feed cut, in the schematic and in the layout | divider_margin (vcodiv), extracted core | 1.25, -0.58, 0.19% |
| filter_resistor | tests/faults/filter_resistor.patch: the loop filter's R halved | bandwidth (model) | 2.13, 2.02, 2.39 MHz narrowest; 3.07, 2.67, 3.41 dB |
| search_direction | tests/faults/search_direction.patch: the band search steps the wrong way | logic_bench | 103 failed checks |
| cut_via | tests/faults/cut_via.patch: the via from bank 0's switch gate to div_band0 left out of the layout (signoff/ilfd.toml) | lvs | port div_band0 lacks one gate |

Other figures of the same CI run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| band kept at 250 MHz by the fit, preset vctrl (V), Kvco there (MHz/V), icp_trim | 12, 0.620, 355, 2 | 15, 0.470, 331, 3 | 9, 0.683, 334, 2 | loop |
| settling run's static offset (ps) | -15.5 | -21.2 | -6.7 | loop |
| pump zero-charge offset over 10 mismatch samples at typ (ps) | -19.7 to +4.7 | | | pump (pump_mismatch_spe on signoff/pending) |

## ILFD core layout

![ILFD core layout](doc/ilfd_core_layout.png)

The ILFD core is the one drawn block. layout/ilfd_core.py places the kit's PCells, wires them by explicit coordinates and labels the pins; the coil stays a pi model outside, joined at the outp, outn and ct pins on the lower edge. `make extracted` has signoff extract it with Magic and merges its parallel fingers (253 finger devices into the schematic's 22, junctions averaged so the totals stay Magic's), and every configuration simulates that netlist in place of the schematic. signoff/ilfd.toml signs the core off as a block of kind analog (doc/notes/ilfd_layout.md).

| Figure | Value | Run |
|---|---|---|
| ilfd_core.area_um2 | 6622.3 um2 (58.1 x 114.1 um) | lvs check of signoff/ilfd.toml |
| drc, lvs | no violation; 36 devices and 11 ports match | signoff/ilfd.toml |
| wiring on outp, outn (total to every net) | 22.7, 23.4 fF against the schematic's estimate of 15 fF each | layout of commit 4bb9d12, benches/node_caps.py |
| wiring on inj, injb, ginj, gdum | 2.8, 2.8, 7.9, 7.2 fF against 5, 5, 2, 2 fF | same |
| tank capacitor C4 | 7.0 um, trimmed from 7.4 um: the drawn wiring moved the divider's ranges about 3.5% down at slow | vcodiv at slow, doc/notes/ilfd_layout.md |

## CI time

The run above took 76.8 minutes of wall time on this machine and 374.6 CPU minutes, the process's own total (`/usr/bin/time`); the benches' own `cpu_s` add up to 349.5 minutes. This machine runs the loop bench's 24 ns release deck at typ in 100.6 s alone and 93 to 108 s with eight copies at once, against 53 s for the 24 ns release run on the machine of the project's 150-minute budget, so by that reading the run is about 197 CPU minutes there, over the budget. The previous CI run's benches took 4 to 16% less CPU at typ than these on a machine that read the release run at 132 to 179 s, so the two readings of the reference disagree; ci_budget on signoff/pending keeps this open. Each bench's CPU time in the run above, from its own `cpu_s` (the vco bench's from ngspice's elapsed time):

| Bench | typ | slow | fast | All runs (min) |
|---|---|---|---|---|
| vco | 746 s (elapsed) | 753 s | 787 s | 38 |
| loop | 1616 s | 1415 s | 1532 s | 76 |
| pump, nominal | 79 s | 79 s | 87 s | 4 |
| standby | 516 s | 415 s | 511 s | 24 |
| vcodiv | 414 s | 388 s | 354 s | 19 |
| model | 935 s | 683 s | 1016 s | 44 |
| noise | 416 s | 411 s | 414 s | 21 |
| drift | 100 s | 127 s | 87 s | 5 |
| pump, 10 mismatch samples at typ | 76 to 82 s each | | | 13 |
| model at the crossings | 997 s (slow_cold) | 990 s (fast_hot) | 1000 s (fast_hot_high) | 50 |
| ilfd (signoff/ilfd.toml) | 622 s | 486 s | 672 s | 30 |
| flow, on two cores | 555 s (372 s wall) | | | 9 |
| faults: unbiased_injection, filter_resistor | 153 s, 1006 s | 126 s, 731 s | 225 s, 1018 s | 8, 46 |

Each bench's `minutes` is three times its time on the budget's machine as the former reading of the reference scaled it (3.4 times this kind of machine a thread), and the configurations' `patience = 3` triples them again.

The drawn core alone locks over 18.2, 10.5 and 25.2% of its input on its narrowest code at typ, slow and fast (the ilfd row above; every code in doc/notes/ilfd_range.md). Other block results (pump mismatch under 0.5% over vmid plus or minus 0.25 V, PFD reset 0.32 to 0.63 ns) are in doc/notes/, each with the run that made it, and every block's shortest bench at the four crossings is in doc/notes/crossings.md.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), ngspice 45, xschem, Icarus Verilog, Yosys (with its built-in `read_slang`), KLayout's Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Magic and Netgen, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (/opt/orfs/flow), and the sign-off command `signoff`, which is the project's sign-off; cocotb comes into the Python environment from requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics, draws and extracts the ILFD core, makes the Python environment and runs the whole transistor loop at typical through `signoff sim` (bench loop_whole of benches/loop.toml: about 20 minutes of one core on a machine where the 24 ns release run takes 53 s, 28 to 105 on one where it takes 132 to 179 s, by load) |
| `make test` | netlists the schematics, makes the Python environment, synthesises curlew_ctrl to the kit's cells and runs the tests |

Other targets:

| Command | What it does |
|---|---|
| `make lock CORNER=slow` | the whole transistor loop at another corner |
| `make layout` | draws the ILFD core into build/gds/ilfd_core.gds |
| `make extracted` | extracts the drawn core with signoff extract and merges its parallel fingers into build/pex/ilfd_core.spice, the netlist every bench simulates |
| `make layout-plot` | redraws doc/ilfd_core_layout.png from the GDS |
| `make loop-two-run CORNER=...` | the loop bench of signoff/curlew.toml at one corner: the fit, the behavioural settling run and the transistor step run |
| `make loop-vmid` | the whole loop from vmid presets at slow, on the kept band and on the band below |
| `make vcodiv CORNER=...` | the VCO-and-divider bench: divider margin at the settled drive, and stress on all 16 bands |
| `make standby CORNER=...` | the standby exit bench: the first feedback edge after a standby at one corner |
| `make standby-op CORNER=...` | the standby operating point: convergence and the nodes held only by leakage, at a corner or crossing |
| `make ilfd-codes CORNER=...` | the ILFD's lock edges on each bank code at the VCO's swing |
| `make ilfd-sweep` | ILFD locking range against tail current at typical, with its plot |
| `make vco-plot` | the vco bench at every corner, and doc/vco_tuning.png from it |
| `make crossings` | every block's shortest bench at the four crossings of the specification's ranges, and lock_det and the standby exit with the reference at 40% and 60% duty (doc/notes/crossings.md) |
| `make flow` | the kit's OpenROAD flow on curlew_ctrl at the slow and fast corners, with slack and routing read from its reports |
| `make power-blocks` | power by block in lock at typ, on the whole transistor loop |
| `make pump-bench` | pump currents, PFD reset and the detector-and-pump bench at one corner (`CORNER=...`) |
| `make model CORNER=...` | the model bench at one corner: block fit, worst bandwidth and peaking with the gain table, cold lock and relock of the logic around the fitted model |
| `make fit CORNER=...` | the block fit alone, writing the model's parameters.json |
| `make logic` | the logic bench by hand: the Icarus reset test and the cases around the model on plan values (doc/notes/logic_bench.md) |
| `make synth` | synthesises curlew_ctrl to the kit's typical cells with Yosys and prints the cell count |
| `make signoff` | `signoff run signoff/curlew.toml`, every row at every corner |

`signoff sim signoff/curlew.toml BENCH --corner CORNER` gives one bench at one corner, `signoff sim signoff/cross.toml model --corner slow_cold` the model bench at a crossing, and `signoff sim signoff/ilfd.toml ilfd --corner CORNER` the drawn core's range bench. `.ci/run` installs what it uses, builds the netlists, draws and extracts the ILFD core, runs `make test`, then `signoff run` on each configuration in signoff/ side by side, and prints signoff/pending.
