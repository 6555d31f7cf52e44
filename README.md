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

Each leaf is an xschem schematic in xschem/, with the reason for each device's size beside it. The levels above (div16, curlew_analog) and the coil pi models are SPICE in spice/. Benches are in benches/, measurement code in model/, design notes in doc/notes/.

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it. Rows still open are in signoff/pending, which CI prints.

RESULTS_TABLE

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), ngspice 45, xschem and the sign-off command `signoff`, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics, makes the Python environment and runs the closed-loop transistor bench at typical through `signoff sim` (about 25 minutes) |
| `make test` | netlists the schematics, makes the Python environment and runs the tests |

Other targets:

| Command | What it does |
|---|---|
| `make lock CORNER=slow` | the loop bench at another corner |
| `make ilfd-sweep` | ILFD locking range against tail current at typical, with its plot |
| `make pump-bench` | pump up and down currents over vmid plus or minus 0.25 V at typical |
| `make signoff` | `signoff run signoff/curlew.toml`, every row at every corner |

`.ci/run` installs what it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
