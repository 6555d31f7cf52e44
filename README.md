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

Every figure below comes from the schematics (no block is drawn yet). Unless a row says otherwise it comes from one whole `.ci/run` on a clean clone of commit 9abc739 (2026-12-21, on an 8-core machine whose one thread ran the 24 ns release run of the whole loop in 179 s, 3.4 times slower than the machine where it took 53 s), through `signoff run signoff/curlew.toml`. The model's rows come from the loop model fitted in the same bench at that corner (doc/notes/model_bench.md). Rows still open are in signoff/pending, which CI prints.

| Row | Limit | typ | slow | fast | Status | Bench and run |
|---|---|---|---|---|---|---|
| vco_cover_low (GHz) | at most 7.68 | 7.090 | 6.846 | 7.348 | met | vco (benches/vco.sp, rows by benches/vco_post.py) |
| vco_cover_high (GHz) | at least 8.0 | 8.364 | 8.139 | 8.588 | met | vco |
| vco_band_overlap (%) | at least 30 | 75.1 | 49.5 | 98.8 | met | vco |
| divider_margin (%) | at least 1.5 | 8.0 (top of the search) | 3.52 | 8.0 (top of the search) | met | vcodiv (benches/vcodiv.py), at each kept band's settled swing |
| stress (V) | at most 1.6 | 1.501 | 1.385 | 1.594 | met | vcodiv, all 16 bands from a full-tail start |
| lock_typ, lock: wander (ps) | at most 10 | 3.55 | 3.60 | 3.51 | met | loop (benches/loop.py --two-run): settling run, behavioural clock path tuned by the fit |
| lock_8g0 (ppm) | at most 100 | 40.8 | 37.3 | 43.7 | met | loop: settling run |
| power (mW) | at most 35 at typ | 13.35 | | | met | loop: transistor step run |
| output_swing (V ppd, worst cycle) | at least 0.6 | 0.919 | 0.717 | 1.012 | met | loop: transistor step run |
| model_agreement (%) | at most 20 | 21.3 | 23.8 | 21.5 | missed, on signoff/pending with four attempts | loop: transistor step run against the model fitted in the same script |
| ref_spur (dBc) | at most -40 | -63.5 | -62.4 | -67.8 | met | pump (benches/pump.py) |
| ref_spur_mismatch (dBc), 10 samples at typ | at most -40 | -61.1 worst | | | met | pump |
| static_phase_error (ps), stretch | under 25 | 3.8 | 5.8 | 0.7 | met | pump |
| standby_exit (rad) | at most 0.5 | 0.325 | 0.391 | 0.550 | missed at fast, on signoff/pending | standby (benches/standby_exit.py) |
| cold_lock (us) | at most 12 | 7.51 | 8.02 | 7.83 | met | model (benches/model_bench.py): the logic around the loop model, with the gain table |
| relock (us) | at most 1.5 | 0.58 | 1.20 | 0.73 | met | model |
| bandwidth (MHz), narrowest to widest | 3 to 5 | 3.45 to 4.35 | 3.51 to 4.55 | 3.75 to 4.84 | met | model, with the gain table |
| peaking (dB) | at most 1.5 | 1.12 | 0.95 | 1.27 | met | model |
| logic_bench, logic_reset | no failed check, no unknown output | 0 of 184, 0 | | | met | logic (tb/logic.py) |
| lock_temperature_span (C), the project's own row | at least 50 | 52.9 | 84.8 | 165 | met | drift (benches/drift.py): drift over 50 C, extrapolated linearly |
| jitter, jitter_stretch | 1.5 ps, 1.2 ps | | | | open: no noise bench yet | |
| flow_setup, flow_hold, flow_routed | slack at least 0, 0 violations | | | | open: the kit's flow has not run on curlew_ctrl | |

In that CI run the model bench stopped at slow, in the fit's divider capture: the divider followed the first chirp on div_band 1 from its start, 30% below its free-running frequency. The fit now chirps again from 50% out when that happens (commit a01ca8a), and the slow column of the model rows comes from `signoff sim signoff/curlew.toml model --corner slow` on that commit (cpu_s 1146 s): the relock's long path, 1.20 us, is the tightest of these rows.

The crossings (signoff/cross.toml, the model bench alone, rows of curlew_cross.limits.toml). In the CI run of 9abc739 neither crossing gave a value: at fast_hot the fit's filter sweep, which then started at 1 kHz, read the hold switch's leakage to the parked vmid divider (fixed in ea9648d), and at slow_cold the bench, run at a lower priority, passed its time limit (fixed in 4fe1edc). The figures below come from single-bench runs on the commits named:

| Row | Limit | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| bandwidth_cross (MHz) | 3 to 5 | 1.27 to 4.07, missed (band 11 at 242 MHz) | 3.27 to 4.41 | `signoff sim signoff/cross.toml model --corner CROSSING`: slow_cold on commit a01ca8a, fast_hot on ea9648d |
| peaking_cross (dB) | at most 1.5 | 2.12, missed | 1.37 | same |
| cold_lock_cross (us) | at most 12 | 8.11 | 7.88 | same |
| relock_cross (us) | at most 1.5 | 1.09 | 0.78 | same |

The loop rows come from the specification's two-run form, since on this machine the whole transistor loop takes about 90 to 105 CPU minutes a corner. The settling run closes curlew_analog with its clock path behavioural (an XSPICE oscillator on the fit's settled tuning of the kept band, with the fitted varactor branch) from the fit's preset and a 0.5 rad reference phase error, for 140 reference cycles, and gives wander and frequency error. The transistor step run starts the whole transistor loop (595 transistors and the two coil models) in lock, steps the reference by 0.5 rad and runs 40 cycles after the step: it counts 1440 VCO cycles in 45 reference cycles at every corner, removes 161 to 180 ps of the 318 ps lag over 10 cycles while vctrl rises 94 to 102 mV, and gives power, swing and the agreement. Both runs use the fit made in the same script (doc/notes/loop.md).

The whole transistor loop, `make lock CORNER=...` (bench loop_whole of benches/loop.toml), ran once at every corner on commit 33ad017, which is the merged design of this round with one more reference delay buffer (sixteen) than the final fifteen. It started from the band and vctrl that short VCO probes find, settled a 0.5 rad error over 140 reference cycles, and met every lock row:

| Figure | typ | slow | fast |
|---|---|---|---|
| wander over the last 20 cycles (ps) | 1.84 | 4.00 | 0.17 |
| frequency error (ppm) | +24.8 | +53.5 | +2.0 |
| power (mW) | 13.36 | 10.74 | 16.20 |
| output swing, worst cycle (V ppd) | 0.919 | 0.717 | 1.013 |
| static offset, feedback minus reference at the PFD (ps) | +4.1 | +11.6 | +2.0 |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 |
| CPU on this machine (s) | 5931 | 5450 | 6276 |

The planted faults, each rerun at every corner in CI:

| Fault | Patch (applied to a copy) | Caught by |
|---|---|---|
| unbiased_injection | tests/faults/unbiased_injection.patch: the injection gate's bias feed cut | divider_margin (vcodiv) at typ and slow; at fast the faulted run stops, so the fault is on signoff/pending |
| filter_resistor | tests/faults/filter_resistor.patch: the loop filter's R halved | bandwidth (model) |
| search_direction | tests/faults/search_direction.patch: the band search steps the wrong way | logic_bench |

On the faulted copies in the CI run of 9abc739: filter_resistor gave 2.17 to 2.56 MHz and 2.98 dB at typ; unbiased_injection gave margins of -0.90% at typ and -0.16% at slow, since the divider still divides with its injection gate only AC-coupled, over a narrower range, so vcodiv runs whole on it; search_direction gave 100 failed checks. The faulted model bench at slow stopped in the divider capture, as the clean one did in that run.

Other figures of the same CI run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| band kept at 250 MHz by the fit, preset vctrl (V), Kvco there (MHz/V) | 12, 0.617, 364 | 15, 0.463, 332 | 9, 0.677, 330 | loop |
| settling run's static offset (ps) | -14.6 | -21.0 | -7.3 | loop |
| smallest settled VCO swing on the kept bands, each side (V peak) | 0.275 | 0.230 | 0.295 | vcodiv (doc/notes/vcodiv.md, its own runs) |
| standby leakage and every node at a rail | see doc/notes/standby_exit.md | | | standby_op (`make standby-op`) |
| CPU of each bench on this machine (min): loop, vcodiv, pump, standby, model, drift | 58, 20, 11, 15, 19, 4 | 52, 31, 10, 11, 19, 4 | 55, 25, 12, 14, 19, 3 | |

The whole CI run took 114 minutes on this machine, with the three whole-loop runs of `make lock` beside it for its first 80 minutes. The CPU budget of 150 minutes on the faster machine is not met (ci_budget on signoff/pending). Each bench's `minutes` is three times its time on that machine, and the configurations' `patience = 2` doubles them for a machine 3.4 times slower a thread.

The divider alone at the settled drive (0.230 V at slow) locks over 12.5% of its input on div_band 0 and 11.9% on div_band 1 (doc/notes/ilfd_core.md); the other codes and corners have not been rerun at that drive. Other block results (pump mismatch under 0.5% over vmid plus or minus 0.25 V, PFD reset 0.32 to 0.63 ns, the bias and monitor crossings) are in doc/notes/, each with the run that made it.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), ngspice 45, xschem, Icarus Verilog, Yosys (with its built-in `read_slang`) and the sign-off command `signoff`, which is the project's sign-off; cocotb comes into the Python environment from requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics, makes the Python environment and runs the whole transistor loop at typical through `signoff sim` (bench loop_whole of benches/loop.toml: about 20 minutes of one core on a machine where the 24 ns release run takes 53 s, about 90 to 105 on one where it takes 179 s) |
| `make test` | netlists the schematics, makes the Python environment, synthesises curlew_ctrl to the kit's cells and runs the tests |

Other targets:

| Command | What it does |
|---|---|
| `make lock CORNER=slow` | the whole transistor loop at another corner |
| `make loop-two-run CORNER=...` | the loop bench of signoff/curlew.toml at one corner: the fit, the behavioural settling run and the transistor step run |
| `make loop-vmid` | the whole loop from vmid presets at slow, on the kept band and on the band below |
| `make vcodiv CORNER=...` | the VCO-and-divider bench: divider margin at the settled drive, and stress on all 16 bands |
| `make standby CORNER=...` | the standby exit bench: the first feedback edge after a standby at one corner |
| `make standby-op CORNER=...` | the standby operating point: convergence and the nodes held only by leakage, at a corner or crossing |
| `make ilfd-codes CORNER=...` | the ILFD's lock edges on each bank code at the VCO's swing |
| `make ilfd-sweep` | ILFD locking range against tail current at typical, with its plot |
| `make vco-plot` | the vco bench at every corner, and doc/vco_tuning.png from it |
| `make crossings` | the bias, monitor and pump benches at the four crossings of the specification's ranges |
| `make pump-bench` | pump currents, PFD reset and the detector-and-pump bench at one corner (`CORNER=...`) |
| `make model CORNER=...` | the model bench at one corner: block fit, worst bandwidth and peaking with the gain table, cold lock and relock of the logic around the fitted model |
| `make fit CORNER=...` | the block fit alone, writing the model's parameters.json |
| `make logic` | the logic bench by hand: the Icarus reset test and the cases around the model on plan values (doc/notes/logic_bench.md) |
| `make synth` | synthesises curlew_ctrl to the kit's typical cells with Yosys and prints the cell count |
| `make signoff` | `signoff run signoff/curlew.toml`, every row at every corner |

`signoff sim signoff/curlew.toml BENCH --corner CORNER` gives one bench at one corner, and `signoff sim signoff/cross.toml model --corner slow_cold` the model bench at a crossing. `.ci/run` installs what it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in signoff/ side by side (the crossings at a lower priority), and prints signoff/pending.
