# Curlew-synth

Curlew-synth is an integer-N charge-pump PLL for IHP SG13G2 that makes the 7.68 to 8.0 GHz differential sampling clock of a time-interleaved converter from a 240 to 250 MHz reference, with N = 32. It uses the 1.2 V CMOS devices only and works from 1.14 to 1.26 V and -40 to 125 C. Its first divider is a direct-injection injection-locked divide-by-2 (ILFD): a small NMOS across the divider's tank, its gate AC-coupled from the VCO and biased near threshold, so no CML latch loads the 8 GHz tank.

## Block diagram

```
ref --> ref buffer --+--> retime (div_rst) --------------------> pfd --> cp --> loop_filter --+--> vctrl_mon --> vctrl_hi, vctrl_lo
                     +--> tspc_div2 --> clk_ctrl                  ^  \                        |
                                                                  |   lock_det --> phase_ok    v
band[3:0] ------------------------------------------------------- | -------------------> vco_core 7.68-8.0 GHz --> cml_buf --> clkp, clkn
                                                                  |                         | inj (AC-coupled gate)
div_band[1:0] --------------------------------------------------- | -------------------> ilfd_core /2 --> ilfd_buf
                                                                  |                                          |
                                                                  +------ fb 240-250 MHz <---- div16 <-------+
                                                                          fb --> tspc_div2 --> fb_half
bias_cgm: constant-gm bias for amplifiers and comparators, V/R reference for the VCO, ILFD, pump and output tails
```

Each leaf is an xschem schematic in xschem/, with the reason for each device's size beside it. The levels above (div16, curlew_clock, curlew_analog) and the coil pi models are SPICE in spice/. Benches are in benches/, measurement code in model/, design notes in doc/notes/.

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it. Rows still open are in signoff/pending, which CI prints.

| Row | Limit | typ | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| vco_cover_low | at most 7.68 GHz | 7.127 | 6.868 | 7.398 | met | vco bench, `signoff sim signoff/curlew.toml vco`, schematic |
| vco_cover_high | at least 8.0 GHz | 8.410 | 8.178 | 8.625 | met | vco bench, as above |
| vco_band_overlap | at least 30 % | 76.9 | 57.2 | 91.7 | met | vco bench, as above |
| lock_typ | at most 10 ps wander | 2.98 | | | met | loop bench, whole transistor loop, schematic |
| lock | at most 10 ps wander | 2.98 | 3.13 | 5.72 | met | loop bench, as above |
| lock_8g0 | at most 100 ppm | 35.9 | 36.0 | 72.7 | met | loop bench, as above |
| power | at most 35 mW at typ | 13.86 | | | met | loop bench, as above |
| output_swing | at least 0.6 V ppd, worst cycle | 0.918 | 0.691 | 1.060 | met | loop bench, as above |
| divider_margin, stress | at least 1.5 %, at most 1.6 V | | | | open: no vcodiv bench yet | |
| ref_spur, ref_spur_mismatch | at most -40 dBc | | | | open: no spur bench yet | |
| static_phase_error (stretch) | under 25 ps | | | | not measured | |
| cold_lock, relock, bandwidth, peaking | 12 us, 1.5 us, 3 to 5 MHz, 1.5 dB | | | | open: no model yet | |
| jitter, jitter_stretch | 1.5 ps, 1.2 ps | | | | open: no noise bench yet | |
| model_agreement | at most 20 % | | | | open: no model yet | |
| logic_bench, logic_reset, flow_* | 0 failures, 0 unknowns, slack at least 0, 0 violations | | | | open: no logic yet | |

The loop rows come from the whole transistor loop: curlew_analog with every analog block on its schematic and the two coil models, started from the band and vctrl that short VCO runs find at that corner, settling a 0.5 rad reference phase error over 140 reference cycles (doc/notes/loop.md, doc/lock_transient.png). Every figure in the table comes from a whole `.ci/run` on a clean clone of commit ab1f7a0 (2026-12-20: 22 minutes 33 seconds on 8 cores, 70.5 CPU minutes, the slowest loop corner 22.3 minutes, SIGNOFF OPEN with every failure on signoff/pending). A second whole run on commit e3ecfe9, after the bench's code was shared between its two forms, printed the same figures in 19 minutes 16 seconds and 60.8 CPU minutes, and `signoff sim signoff/curlew.toml loop --corner CORNER` (`make lock CORNER=...`) gives the same loop figures one corner at a time. The two-run form of the specification, with a behavioural clock path for the settling, is kept as `make loop-two-run` for a machine on which the whole run would pass 30 minutes a corner; its figures are in the same note. Other block results (ILFD locking range 20 to 24% at typ and at least 11.3% at slow, pump mismatch under 0.5%, PFD reset 0.33 to 0.64 ns, divider to 5 GHz at slow) are in doc/notes/.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), ngspice 45, xschem and the sign-off command `signoff`, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics, makes the Python environment and runs the loop bench at typical through `signoff sim` (about 20 minutes of one core) |
| `make test` | netlists the schematics, makes the Python environment and runs the tests |

Other targets:

| Command | What it does |
|---|---|
| `make lock CORNER=slow` | the loop bench at another corner |
| `make loop-vmid` | the loop bench from vmid presets at slow, on the kept band and on the band below |
| `make loop-two-run` | the loop bench's two-run form at one corner (`CORNER=...`) |
| `make ilfd-sweep` | ILFD locking range against tail current at typical, with its plot |
| `make pump-bench` | pump currents, PFD reset and the detector-and-pump bench at one corner (`CORNER=...`) |
| `make signoff` | `signoff run signoff/curlew.toml`, every row at every corner |

`.ci/run` installs what it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
