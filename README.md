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

Each leaf is an xschem schematic in xschem/, with the reason for each device's size beside it. The levels above (div16, curlew_clock, curlew_analog) and the coil pi models are SPICE in spice/. The control logic curlew_ctrl is synthesisable SystemVerilog in rtl/ (doc/notes/curlew_ctrl.md: ports, sequence, registers), with its benches in tb/. The edge-by-edge loop model is model/pll.py (doc/notes/model.md), fitted at each corner by benches/fit.py (doc/notes/fit.md). Benches are in benches/, measurement code in model/, design notes in doc/notes/.

## Results

Every figure below comes from the schematics (no block is drawn yet) and from one whole `.ci/run` on a clean clone of commit 34f6342 (2026-12-21: 42 minutes 25 seconds on 8 cores, 209.6 CPU minutes, which is over the 200-minute budget as ci_budget on signoff/pending says, SIGNOFF OPEN with every failure on signoff/pending), through `signoff run signoff/curlew.toml`. The model's rows come from the loop model fitted in the same bench at that corner (doc/notes/model_bench.md). `signoff sim signoff/curlew.toml BENCH --corner CORNER` gives one bench at one corner. Rows still open are in signoff/pending, which CI prints.

| Row | Limit | typ | slow | fast | Status | Bench |
|---|---|---|---|---|---|---|
| vco_cover_low | at most 7.68 GHz | 7.086 | 6.843 | 7.344 | met | vco (benches/vco.sp, rows by benches/vco_post.py) |
| vco_cover_high | at least 8.0 GHz | 8.363 | 8.138 | 8.588 | met | vco |
| vco_band_overlap | at least 30 % | 77.3 | 51.7 | 100.8 | met | vco |
| divider_margin | at least 1.5 % | 8.0 (top of the search) | 4.61 | 8.0 (top of the search) | met | vcodiv (benches/vcodiv.py) |
| stress | at most 1.6 V | 1.482 | 1.384 | 1.577 | met | vcodiv |
| lock_typ | at most 10 ps wander | 0.99 | | | met | loop (benches/loop.py), whole transistor loop |
| lock | at most 10 ps wander | 0.99 | 2.72 | 0.68 | met | loop |
| lock_8g0 | at most 100 ppm | 13.6 | 36.6 | 8.6 | met | loop |
| power | at most 35 mW at typ | 13.11 | | | met | loop |
| output_swing | at least 0.6 V ppd, worst cycle | 0.878 | 0.686 | 0.968 | met | loop |
| ref_spur | at most -40 dBc | -63.2 | -62.0 | -67.6 | met | pump (benches/pump.py) |
| ref_spur_mismatch | at most -40 dBc, 10 samples at typ | -60.9 worst | | | met | pump |
| static_phase_error (stretch) | under 25 ps | 3.8 | 6.3 | 0.9 | met | pump |
| cold_lock | at most 12 us | 7.51 | 8.05 | 7.87 | met | model (benches/model_bench.py): the logic around the loop model fitted at that corner |
| relock | at most 1.5 us | 0.63 | 1.30 | 0.77 | met | model |
| bandwidth | 3 to 5 MHz, narrowest and widest | 3.60 to 4.13 | 3.36 to 4.05 | 3.53 to 4.96 | met | model |
| peaking | at most 1.5 dB | 1.09 | 0.98 | 1.32 | met | model |
| model_agreement | at most 20 % | 15.5 | 28.6 | 18.1 | missed at slow, on signoff/pending with three attempts | agree (benches/model_bench.py --agree): whole transistor loop against the model |
| logic_bench | no failed check | 0 of 163 | | | met | logic (tb/logic.py): curlew_ctrl in Icarus around the model on plan values |
| logic_reset | no unknown output | 0 | | | met | logic |
| jitter, jitter_stretch | 1.5 ps, 1.2 ps | | | | open: no noise bench yet | |
| flow_setup, flow_hold, flow_routed | slack at least 0, 0 violations | | | | open: the kit's flow has not run on curlew_ctrl | |

The planted faults are caught in the same run:

| Fault | Patch (applied to a copy) | Caught by | Faulted figure (typ, slow, fast) |
|---|---|---|---|
| unbiased_injection | tests/faults/unbiased_injection.patch: the injection gate's bias feed cut | divider_margin | 0.04, -0.94, 0.0 % |
| filter_resistor | tests/faults/filter_resistor.patch: the loop filter's R halved | bandwidth (and peaking) | narrowest to widest 2.24 to 2.47, 2.00 to 2.29, 2.34 to 2.98 MHz; peaking 2.90, 2.65, 3.42 dB |
| search_direction | tests/faults/search_direction.patch: the band search steps the wrong way | logic_bench | 95 failed checks (no corner) |

Other figures of the same CI run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| band kept by the search at 250 MHz, div_band | 12, 1 | 15, 0 | 9, 2 | loop |
| static offset in lock, feedback minus reference at the PFD (ps) | +0.6 | +5.6 | +0.1 | loop |
| Kvco at the lock point (MHz/V), from the loop bench's short probes | 358 | 327 | 326 | loop |
| band kept at 250 MHz by the model bench's fit, and its settled Kvco over vmid +- 0.25 V (MHz/V) | 12, 302 | 15, 310 | 9, 291 | model |
| bands the search can keep for 240 to 250 MHz | 8 to 12 | 11 to 15 | 4 to 9 | vcodiv |
| smallest VCO swing on those bands, each side (V peak) | 0.287 | 0.259 | 0.290 | vcodiv |
| static phase error over the 10 mismatch samples (ps) | -31.5 to +10.0 | | | pump |
| whole bench, one thread, with the other benches running (min): loop, vcodiv, pump, model, agree | 23.9, 4.7, 1.8, 6.1, 10.2 | 22.0, 6.6, 1.6, 5.5, 9.4 | 24.2, 5.0, 1.7, 6.3, 9.6 | |

The loop bench's VCO probes start the tank with a small kick and read 40 cycles within 8.5 ns, before the VCO has settled: they read the frequency 0.11 to 0.18% high and Kvco about 10% low (doc/notes/fit.md). The loop bench uses them only to find its band and preset; the model bench reads each kept band settled. The loop rows come from the whole transistor loop: curlew_analog with every analog block on its schematic and the two coil models (595 transistors), started from the band and vctrl that short VCO runs find at that corner, settling a 0.5 rad reference phase error over 140 reference cycles (doc/notes/loop.md, doc/lock_transient.png). The two-run form of the specification, with a behavioural clock path for the settling, is kept as `make loop-two-run` for a machine on which the whole run would pass 30 minutes a corner.

The standby exit bench (`make standby CORNER=...`, doc/notes/standby_exit.md) has no locked row, so signoff does not run it; on commit d678f37 it put the first feedback edge after a standby exit within 0.358, 0.324 and 0.494 rad of its reference edge (typ, slow, fast) over every VCO phase, against 0.5 rad. The divider alone (bench ilfd_codes of benches/ilfd.toml, doc/notes/ilfd_core.md) locks over 19.9 to 22.3% (typ), 12.4 to 14.2% (slow) and 25.8 to 28.3% (fast) of its input on its four codes, driven at the VCO's smallest swing on the kept bands (commit c93236b). Other block results (pump mismatch under 0.5% over vmid plus or minus 0.25 V, PFD reset 0.32 to 0.63 ns, the bias and monitor crossings) are in doc/notes/, each with the run that made it.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), ngspice 45, xschem, Icarus Verilog, Yosys (with its built-in `read_slang`) and the sign-off command `signoff`, which is the project's sign-off; cocotb comes into the Python environment from requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics, makes the Python environment and runs the loop bench at typical through `signoff sim` (about 20 minutes of one core) |
| `make test` | netlists the schematics, makes the Python environment, synthesises curlew_ctrl to the kit's cells and runs the tests |

Other targets:

| Command | What it does |
|---|---|
| `make lock CORNER=slow` | the loop bench at another corner |
| `make loop-vmid` | the loop bench from vmid presets at slow, on the kept band and on the band below |
| `make loop-two-run` | the loop bench's two-run form at one corner (`CORNER=...`) |
| `make vcodiv CORNER=...` | the VCO-and-divider bench: divider margin and device stress at one corner |
| `make standby CORNER=...` | the standby exit bench: the first feedback edge after a standby at one corner |
| `make ilfd-codes CORNER=...` | the ILFD's lock edges on each bank code at the VCO's swing |
| `make ilfd-sweep` | ILFD locking range against tail current at typical, with its plot |
| `make vco-plot` | the vco bench at every corner, and doc/vco_tuning.png from it |
| `make crossings` | the bias, monitor and pump benches at the four crossings of the specification's ranges |
| `make pump-bench` | pump currents, PFD reset and the detector-and-pump bench at one corner (`CORNER=...`) |
| `make model CORNER=...` | the model bench at one corner: block fit, worst bandwidth and peaking, cold lock and relock of the logic around the fitted model (about 6 minutes of one core) |
| `make agree CORNER=...` | the agreement bench at one corner: the whole transistor loop through a 0.5 rad reference step against the model (about 8 minutes) |
| `make fit CORNER=...` | the block fit alone, writing the model's parameters.json |
| `make step CORNER=...` | the transistor step run of the agreement bench alone (doc/notes/agree.md) |
| `make logic` | the logic bench by hand: the Icarus reset test and the cases around the model on plan values (doc/notes/logic_bench.md) |
| `make synth` | synthesises curlew_ctrl to the kit's typical cells with Yosys and prints the cell count |
| `make signoff` | `signoff run signoff/curlew.toml`, every row at every corner |

`.ci/run` installs what it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
