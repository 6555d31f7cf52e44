# Block fit

The edge-by-edge loop model takes its physics from one JSON object of parameters a corner, in the form of the model's `Parameters`. benches/fit.py measures every block at the corner that signoff sets, each in its own small deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and always on the transistor schematics, fits the parameters and writes them to `parameters.json` in $SIGNOFF_DIR. `measure(bench)` returns the same JSON text to any bench built on the loop bench's `Bench`, so the model and agree benches can call it. Run it alone as bench `fit` of benches/model.toml:

`signoff sim benches/model.toml fit --corner typ --samples 0 --out build/runs/fit_typ`

The bench fails (exit 1) on a failed simulation, a missing or garbled printed reading, a filter fit that misses the impedance by more than 5%, a threshold outside its search range, a divider that is locked at the start of its chirp or not locked at its end, a tuning curve that does not rise, or any failure of the standby exit bench's release checks.

## Measurements

| Block | Deck | What it reads | Parameter |
|---|---|---|---|
| loop_filter | AC sweep, 1 kHz to 10 GHz, 10 points a decade, hold open; operating point of a second filter with hold closed | R, C1 and C2 by a Gauss-Newton fit of R + C1 in series with C2 across, on the relative error; the held node's voltage | filter, vmid_v |
| cp | operating points at icp_trim = 4 with up (or dn) held on, vctrl through 10 Ohm from vmid - 0.35 to vmid + 0.35 V in 50 mV steps, as benches/pump_iv.sp | current into vctrl with up on, out of it with dn on | pump |
| pfd | 10.5 ns transient at 250 MHz with no offset, loaded by lock_det and the pump, as benches/pfd.sp; the second edge pair after the reset is released | mean width of the upb and dn pulses | reset_s |
| lock_det | six trials of 5.3 ns, one edge pair each, a lead copy and a lag copy of pfd and lock_det in each, bisected together over 0.25 to 1.85 ns | phase error where phase_ok falls, to 25 ps; the smaller of lead and lag | lock_det |
| vctrl_mon | DC sweeps of vctrl up (hi) and down (lo) | vctrl where hi rises and where lo rises | monitor |
| VCO | the loop bench's vmid probes of curlew_clock for every band that the logic's search visits at 240 to 250 MHz in 1 MHz steps with one-count errors (vcodiv's search_outcomes), a round of the search a deck; then the loop bench's probes at vmid - 0.3, - 0.15, + 0.15 and + 0.3 V on every band that can be kept | frequency over 40 cycles; tank swing and common mode over the last 3 ns | vco |
| ilfd_core | each div_band driven as the VCO drives it (vcodiv's source and tank resistance) at the smallest swing and its common mode over all tuning runs: a 6 ns free-running run, then two 24 ns chirps from 30% outside the free-running frequency in to it | free-running frequency; the input frequency at the end of the last slip, from each output edge's phase against the chirp's | divider |
| release | 23.1 ns of curlew_analog on the band that the loop bench's search keeps at 250 MHz, vctrl preset for 8 GHz, started with the loop bench's tank kick; releases on the reference edges at 17 ns and, after div_rst is high for a quarter period and the reference has moved 125 ps (half a div_clk period), at 21.125 ns | first feedback edge minus the PFD's reference edge and the div_clk wait of each release, bounded over the VCO phase by the standby exit bench's offset_bounds | release |
| leakage | operating point of curlew_analog in standby (div_rst high, en_cp high, hold low, en_vco, en_div and en_out low), vctrl forced to the preset | current the source takes from vctrl | leakage |

The divider's edges are capture edges: the chirp moves 30% of the free-running frequency in 24 ns, and a divider near its edge slips slowly, so the last slip comes up to about one slip's time before the true edge. The synthetic chirp in the tests puts that error within 1%. They are not the vcodiv bench's fixed-frequency edges, which cost a 24 ns run a trial; the two have not yet been compared. All four codes are measured, none scaled.

The VCO table of a kept band holds its vmid probe and its four tuning points; a band that the search only visits holds its vmid probe alone. A cycle-by-cycle read of a slow vctrl ramp was not taken: the varactor gates are AC-coupled to the tank and biased through about 30 kOhm against some 0.12 pF, a 4 ns lag, so a ramp fast enough to save time would read vctrl tens of millivolts late.

## Printed figures

| Figure | Meaning |
|---|---|
| vmid_v, reset_ps, icp_up_ua, icp_down_ua | hold voltage, PFD reset pulse, pump currents at the sweep point nearest vmid |
| resistor_kohm, c1_pf, c2_pf | the filter fit |
| threshold_ps, lead_ps, lag_ps | lock_det: the smaller threshold, and each side |
| monitor_low_v, monitor_high_v | vctrl where lo and hi change |
| bands_probed, bands_kept, band_250, vctrl_preset_v, swing_min_v | the search's cost and result, the release band and its preset, the divider's drive |
| vco_vmid_ghz_bN, kvco_mhz_per_v_bN | each kept band at vmid and its slope there |
| divider_low_ghz_dN, divider_high_ghz_dN, divider_free_ghz_dN | each div_band's lock edges and free-running frequency, in VCO frequency |
| release_early_ps, release_late_ps | the release bounds |
| leakage_na | net current into vctrl in standby; negative droops |
| cpu_s | CPU time of the script and its simulations |

## Results

From `signoff sim benches/model.toml fit --corner typ --samples 0 --out build/runs/fit_typ`, on the schematics, commit 0ca565c. The slow and fast corners have not been run yet.

| Parameter | typ |
|---|---|
| vmid (V) | 0.5974 |
| PFD reset (ps) | 445.9 |
| pump up, down at vmid (uA) | 205.03, 204.82 |
| R (kOhm), C1 (pF), C2 (pF) | 9.995, 33.03, 0.5025 |
| lock_det lead, lag (ps) | 887.5, 862.5 (threshold 862.5) |
| monitor lo, hi (V) | 0.3670, 0.8270 |
| bands probed at vmid, kept | 12 (0 to 2, 4 to 12), 5 (8 to 12) |
| band at 250 MHz, preset vctrl (V) | 12, 0.5852 |
| Kvco at vmid, bands 8 to 12 (MHz/V) | 296.5, 304.5, 313.3, 322.1, 331.8 |
| smallest swing on the kept bands (V peak a side) | 0.258 |
| div_band 0: low, high, free (GHz) | 7.448, 9.276, 8.279 |
| div_band 1 | 6.767, 8.848, 8.005 |
| div_band 2 | 6.715, 8.412, 7.708 |
| div_band 3 | 6.289, 8.332, 7.484 |
| release: first edges (ps), div_clk waits (ps) | +17 and +149, 71 and 170 |
| release bounds over the VCO phase (ps) | -134.9 to +300.9 |
| standby leakage into vctrl (nA) | +0.286 (vctrl rises) |
| cpu_s | 373 |

The run took 373 CPU seconds against the 270 that a corner may have. The parts, from the deck times in its log: vmid probes 81 s (12 bands in three decks), tuning points 136 s (20 runs), divider 64 s, release 65 s, lock_det 15 s, the rest 12 s. Twenty of the 32 VCO runs are tuning points; three points a band in place of four, or shorter probes checked against the loop bench's, would bring it within budget.

The release bounds, -135 to +301 ps, are close to the standby exit bench's -228 to +180 ps at typ (commit d678f37) in width but later by about 100 ps. That bench starts the VCO from rest and waits 24 cycles; this one starts from the loop bench's kicked operating point and releases at 17 ns. The two have not been reconciled.

## Tests

benches/tests/test_fit.py holds known-answer tests: the filter fit on synthetic impedances rounded to six digits (the plan values, R halved, unequal capacitors), the frequency of a synthetic sine, lock edges on synthetic chirps on both sides, the lock_det bisection with lead and lag unequal in both orders, the JSON writer against the keys of the model's Parameters, and garbled or missing readings from tests/cases/fit_*.txt, which must fail.
