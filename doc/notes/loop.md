# Closed loop on transistors

The loop bench (benches/loop.py, bench `loop` of signoff/curlew.toml) runs curlew_analog, every analog block on its transistor schematic, with the VCO and ILFD coil models, from preset codes and a preset control voltage with a 0.5 rad reference phase error. It prints `wander_ps`, `freq_error_ppm`, `power_mw` and `swing_vppd`, which signoff judges as the rows lock_typ, lock, lock_8g0, power and output_swing.

## How the bench runs

1. It finds the band as the logic will. The search probes band 8 first and keeps a bit while the count over 128 clk_ctrl cycles stays under 256, then counts the bracketing pair again and keeps the nearer. Each probe is a short run (8.5 ns, 40 cycles after 2 ns) of the VCO with its real loads: cml_buf into 150 fF per side, ilfd_core with its coil and ilfd_buf on the mapped div_band, div16, and bias_cgm for the V/R currents. vctrl is held at vmid.
2. It finds vctrl for 8.0 GHz on that band from probes at vmid and vmid plus and minus 0.12 V, fitted by a quadratic, then checks the root with one more probe and fits again.
3. It runs the whole loop for 20 ns with the measured presets and reads the natural offset of the first feedback edge after the release. div_rst falls at 6 ns, div16 and fb_half start on the next reference edge (9 ns) and the PFD on the falling edge after it, so its first comparison is at 13 ns.
4. It runs the whole loop again with the reference edges from 10 ns on shifted so that the first comparison sees the feedback 0.5 rad (318 ps) late, and judges the last 20 reference cycles of the run at the PFD's inputs.

The reference comes through 50 Ohm with 50 ps edges, the logic inputs through 1 kOhm, and clkp and clkn are loaded with 150 fF each. The runs use trap integration with a 4 ps largest step (31 steps a VCO cycle), reltol 2e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-15. The probes use the same settings, so the small frequency shift that the step causes is the same in the probes and in the loop.

The behavioural form of the loop (benches/loop_behavioural.sp, `make loop-behavioural`) keeps the PFD, pump, filter and bias on transistors and replaces the VCO and dividers by an XSPICE oscillator of 300 MHz/V and a divide-by-32. It served to check the loop's dynamics before the transistor VCO and dividers existed, and it is the settling half of the plan's two-run fallback.

## Results

RESULTS

## Run cost

RUNCOST

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Bands 0 to 3 read no frequency at typical in the first probe | 7.5 ns held fewer than 56 cycles at 7.15 GHz | probe for 8.5 ns |
| The first loop deck would not start | curlew_analog uses kit cells (sg13g2_inv_2) that no leaf uses, so signoff's netlist lacked them | the deck includes the kit's standard-cell netlist after signoff's |
| A probe at fast stopped at 74 ps with "timestep too small" at vctrl | a 0.2 V tank kick put 63 mA into the coil | kick the tank by 40 mV, as the VCO bench does |
| The probe's operating point failed at fast on band 10 | vctrl was held only through 100 Ohm, with no capacitance | 0.5 pF on vctrl in the probe, standing in for the filter's C2 |
