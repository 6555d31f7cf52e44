# Power by block

The loop bench reads only the supply's total. benches/power_blocks.py splits it: it runs the whole transistor loop in lock at typ with each block's vdd on its own net, fed through a 0 V source, and averages each source's current over whole reference cycles. You run it with `make power-blocks` (bench power_blocks of benches/loop.toml, `signoff sim benches/loop.toml power_blocks --corner typ --samples 0`). It is not a CI bench.

## Bench

The bench reuses the loop bench's decks by subclassing its step run, and changes only the two levels above the leaves.

| Step | What it does |
|---|---|
| fit | `fit.measure(scope="loop")`, as the loop bench's two-run form: the band kept at 250 MHz and the preset vctrl for 8.0 GHz on its settled tuning |
| supply split | writes curlew_clock_power.spice and curlew_analog_power.spice into the run folder: each instance on vdd moves onto its block's net, and a 0 V source from vdd feeds each net; curlew_clock's instance stays on vdd, as its blocks have their own sources one level down |
| release run | 24 ns of the loop with the reference unshifted, which gives the shift for zero error at the first comparison (the step run's release) |
| locked run | the loop from that shift for 4 reference cycles of settling and 8 averaged cycles after the first comparison, at the loop's 4 ps largest step; the bench fails unless the first comparison is within 0.05 rad of zero |
| figures | each block's mean power over the 8 cycles between rising reference edges at the PFD, their sum, the supply's own power over the same window and the two halves of the window |

The split fails on an instance on vdd that belongs to no block or to two, a block with no instance, and any other device on vdd; the reader fails on a missing current, a garbled wave file, a negative mean and a window without its edges (benches/tests/test_power_blocks.py). The sum must match the supply's own power within 0.1%, and the loop bench's total, given as `--total-mw=13.35` (the power row at typ in the CI run of 8dec35b), within 2%.

| Block | Instances |
|---|---|
| vco_core, cml_buf, ilfd_core, ilfd_buf, div16 | xvco, xout, xilfd, xilfd_buf, xdiv16 of curlew_clock |
| bias_cgm, pfd, cp, loop_filter, lock_det, vctrl_mon | xbias, xpfd, xcp, xfilter, xlock, xmon of curlew_analog |
| reference path | xref1, xref2, the release flop and its inverters, xref_dly1 to xref_dly14 and xref_load1 to xref_load3 |
| feedback buffers | xfb_pfd, xfb |
| halving stages | xref_ctrl, xclk_ctrl, xfb_clk, xfb_half |

## Results

From `make power-blocks` on commit d2abe96, typ, transistors with the ILFD core's extracted layout (build/pex/ilfd_core.spice), band 12, div_band 1, preset vctrl 0.6214 V, averaged from 37.9 to 69.9 ns.

| Block | Power (mW) | Budget (mW) |
|---|---|---|
| vco_core | 3.783 | 4.2 |
| cml_buf | 6.116 | 4.8 |
| ilfd_core | 1.279 | 2.4 |
| ilfd_buf | 0.700 | 1.2 |
| div16 | 0.289 | 2.5, the dividers |
| halving stages | 0.028 | |
| pfd | 0.150 | 0.9, with the pump and monitors |
| cp | 0.468 | |
| lock_det | 0.114 | |
| vctrl_mon | 0.033 | |
| loop_filter | 0.0000004 | |
| bias_cgm | 0.311 | 0.4 |
| reference path | 0.082 | |
| feedback buffers | 0.013 | |
| sum | 13.365 | 16.4 without the logic |

The sum equals the supply's power over the window (13.365 mW) and lies 0.1% above the loop bench's 13.35 mW. The window's halves read 13.369 and 13.362 mW, so the loop had settled. The output buffer takes 46% of the total and runs 1.3 mW over its budget; the divider chain (ILFD, its buffer and div16) takes 2.3 mW against 6.1 budgeted. Slow and fast were not run.

The run took 336 s of CPU on this 8-core machine (fit 100 s, release run 62 s, locked run 179 s of wall time), whose one thread runs the whole loop's 24 ns release run at typ in 132 to 179 s alone (53 s on the budget's machine); 5 min 43 s of wall time, with other runs on the machine.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first supply split refused curlew_analog: xclock on vdd in no block | the clock path is one instance at the top, its blocks one level down | curlew_clock is split in its own level and its instance stays on vdd |
