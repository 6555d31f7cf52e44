# Closed loop on transistors

The loop bench (benches/loop.py, bench `loop` of signoff/curlew.toml) runs curlew_analog, every analog block on its transistor schematic, with the VCO and ILFD coil models, from preset codes and a preset control voltage with a 0.5 rad reference phase error. It prints `wander_ps`, `freq_error_ppm`, `power_mw` and `swing_vppd`, which signoff judges as the rows lock_typ, lock, lock_8g0, power and output_swing.

## How the bench runs

1. It finds the band as the logic will. The search probes band 8 first and keeps a bit while the count over 128 clk_ctrl cycles stays under 256, then counts the bracketing pair again and keeps the nearer. Each probe is a short run (8.5 ns, 40 cycles after 2 ns) of the VCO with its real loads: cml_buf into 150 fF per side, ilfd_core with its coil and ilfd_buf on the mapped div_band, div16, and bias_cgm for the V/R currents. vctrl is held at vmid.
2. It finds vctrl for 8.0 GHz on that band from probes at vmid and vmid plus and minus 0.12 V, fitted by a quadratic, then checks the root with one more probe and fits again.
3. It runs the whole loop for 20 ns with the measured presets and reads the natural offset of the first feedback edge after the release. div_rst falls at 6 ns, div16 and fb_half start on the next reference edge (9 ns) and the PFD on the falling edge after it, so its first comparison is at 13 ns.
4. It runs the whole loop again with the reference edges from 10 ns on shifted so that the first comparison sees the feedback 0.5 rad (318 ps) late, and judges the last 20 reference cycles of the run at the PFD's inputs.

The reference comes through 50 Ohm with 50 ps edges, the logic inputs through 1 kOhm, and clkp and clkn are loaded with 150 fF each. The runs use trap integration with a 4 ps largest step (31 steps a VCO cycle), reltol 2e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-15. The probes use the same settings, so the small frequency shift that the step causes is the same in the probes and in the loop.

The behavioural form of the loop (benches/loop_behavioural.sp, `make loop-behavioural`) keeps the PFD, pump, filter and bias on transistors and replaces the VCO and dividers by an XSPICE oscillator of 300 MHz/V and a divide-by-32. It served to check the loop's dynamics before the transistor VCO and dividers existed, and it is the settling half of the plan's two-run fallback. Its run at typical (`make loop-behavioural`, 4.3 minutes of CPU) started 565 ps off, because the XSPICE oscillator starts at a fixed phase, and ended with 6.1 ps of wander over the last 20 cycles at 600 ns.

## Results

These runs were made with `signoff sim signoff/curlew.toml loop --corner CORNER` (fast through a copy of that configuration) on the schematics, with the output buffer's first 80:1 tail and a 0.2 V tank kick at typ and slow. The figures of record are those of the CI run in the README: with a 40 mV kick the ILFD slipped after the release at slow and the loop missed there (17.1 ps, 218 ppm), listed in signoff/pending.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| band kept, div_band | 11, 1 | 14, 0 | 8, 2 | |
| preset vctrl (V) | 0.680 | 0.583 | 0.708 | |
| first feedback edge after release, against the reference (ps) | +783 | +1195 | +656 | |
| initial error at the first comparison (ps) | +318 | +318 | +318 | 0.5 rad |
| wander over the last 20 cycles (ps) | 3.89 | 2.31 | 5.21 | lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | -50.4 | -25.4 | -71.7 | lock_8g0: at most 100 |
| supply power (mW) | 11.47 | 9.06 | 14.56 | power: at most 35 at typ |
| output swing (V ppd) | 0.721 | 0.556 | 0.833 | output_swing: at least 0.6 |
| static offset, fb - ref at the PFD (ps) | -88.6 | -115.6 | -64.5 | |
| vctrl at the end (V) | 0.665 | 0.600 | 0.699 | |

The loop settles in about 200 ns from the 0.5 rad error (doc/lock_transient.png, typ run above). Two things stand out. The feedback sits 65 to 115 ps ahead of the reference in lock, so the pump's down current is working against a longer up pulse every cycle, and vctrl carries about 60 mV peak to peak of reference-rate ripple at typical. A ripple of that size points at a reference spur near -35 dBc with Kvco of 300 MHz/V, so the spur and static phase error rows (pump bench, not built yet) will need the pump's dynamic mismatch found and fixed first. The frequency error is not yet zero after 550 ns because the filter zero's tail is still moving vctrl.

The first feedback edge after div16's release lands 0.66 to 1.2 ns after the reference at the PFD, which is 1.0 to 1.9 rad, not the 0.5 rad the time budget assumes for a relock. The PFD reads it as the lag it is (it is released on the falling reference edge), but the relock row of the model must start from this offset.

## The bench shown able to miss

With vctrl preset at vmid instead (`make loop-vmid`, bench loop_vmid of benches/loop.toml, slow), the wander was 0.51 ps and the frequency error -1.6 ppm: the search kept band 14, which lies within 5 MHz of 8.0 GHz at vmid at the slow corner, so the vmid preset was nearly right and the bench did not miss. The same target then reached for from the band below (bench loop_vmid_off, `--band-step=-1`, vmid preset, about 80 MHz from 8.0 GHz) was run with the output buffer's tail raised to 124:1 and missed by far (675 ps of wander, -8754 ppm), but for another reason: the ILFD lost lock after the release (the cml_buf note), so the feedback no longer followed the VCO, which ended 0.9% slow with vctrl at 0.86 V. The vmid case with a real band residual has not been shown to miss on its own.

## Run cost

The loop deck holds 544 transistors (curlew_analog: pfd 94, lock_det 90, six tspc_div2 96, cp 57, vctrl_mon 30, bias_cgm 28, vco_core 26, ilfd_core 17, ilfd_buf 13, cml_buf 7, loop_filter 6, and 80 in the kit cells of the reference buffer and the retiming flip-flops) and about 40 rppd resistors. One ngspice thread takes about 5.8 s a simulated nanosecond, 149,000 time points at 3.8 ps on average, so a corner costs 45 to 60 minutes.

| Part of a corner (typ) | CPU |
|---|---|
| four band probes | 89 s |
| tuning and check probes | 58 s |
| release run, 20 ns | 123 s |
| loop run, 570 ns | 2938 s |
| whole bench | 3211 s (slow 2843 s, fast 3596 s) |

That misses the 25 minutes a corner aimed at, and it sets CI's length: a whole `.ci/run` on a clean clone took 59 minutes on 8 cores, with the three loop corners in parallel. A 5 ns profile of the loop deck split the load time as 26% for the VCO, ILFD, buffers, div16 and bias, 43% for the PFD, pump and retiming flip-flops, and 31% for lock_det, vctrl_mon and the two logic-clock dividers; the six kit flip-flops (34 transistors each) alone are 37% of the transistors. A 4 ps largest step and looser tolerances (reltol 2e-3) already took the cost from 9 to 5.8 s a nanosecond; KLU and device bypass gave nothing. The 25 minutes would need about half the transistors or the plan's two-run form, in which the settling runs on the behavioural oscillator and dividers.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Bands 0 to 3 read no frequency at typical in the first probe | 7.5 ns held fewer than 56 cycles at 7.15 GHz | probe for 8.5 ns |
| The first loop deck would not start | curlew_analog uses kit cells (sg13g2_inv_2) that no leaf uses, so signoff's netlist lacked them | the deck includes the kit's standard-cell netlist after signoff's |
| A probe at fast stopped at 74 ps with "timestep too small" at vctrl | a 0.2 V tank kick put 63 mA into the coil | kick the tank by 40 mV, as the VCO bench does |
| The probe's operating point failed at fast on band 10 | vctrl was held only through 100 Ohm, with no capacitance | 0.5 pF on vctrl in the probe, standing in for the filter's C2 |
