# Model and agreement benches

benches/model_bench.py is one script behind two benches of signoff/curlew.toml. As bench `model` it measures every block at the corner (benches/fit.py, scope plant), fits the loop model (model/pll.py), and prints the rows cold_lock, relock, bandwidth and peaking. As bench `agree` (`--agree`) it measures what the locked loop needs (scope loop), runs the whole transistor loop through a 0.5 rad reference step (benches/step_run.py) and compares vctrl with the model's for the row model_agreement. No figure is typed in: every parameter comes from a run in the same bench at the same corner.

## Model bench

| Step | What runs | Figures |
|---|---|---|
| fit | the blocks in their own decks (doc/notes/fit.md) | parameters.json in the run folder |
| worst loop | `pll.worst_loop`: references of 240 to 250 MHz in 1 MHz steps, every band the search can keep at each with a count one off, the linear loop at the lock point on the settled tuning | `bw_mhz` twice (the narrowest and the widest, so the row judges both), `peaking_db`, and the band and reference of each |
| cold lock | curlew_ctrl under cocotb around the fitted Plant (tb/around_model.py, model cases), from en at 240, 245 and 250 MHz | `cold_lock_us`, the worst, and one figure per reference |
| relock | at 240 and 250 MHz, once locked, 16 standbys in a row, each with the next release phase: short (99 us, under the 100 us standby limit, so C1 keeps vctrl with the fitted leakage) and long (the limit written to 1 us, 2 us of standby, so hold takes vctrl to vmid) | `relock_us`, the worst, and `relock_short_us`, `relock_long_us` |

Lock time, as the Curlew architecture (Logic) defines it, ends when lock is high and the reference-referred phase error stays within 20 ps from then on; cold lock counts from en, relock from standby falling. The release phases spread the first feedback edge evenly over the bounds that the fit's own release run measures (its release run starts the VCO kicked, as the loop bench does; see release_start on signoff/pending).

The planted fault filter_resistor (tests/faults/filter_resistor.patch: R1 of loop_filter given m=2) halves the fitted resistor and fails the bandwidth row. On a copy with the patch the bench gave 2.21 to 2.43 MHz and 2.79 dB at typ (`signoff sim signoff/curlew.toml model --corner typ --samples 0` on a copy of commit faa9187, before the varactor branch was added to the model).

## Agreement bench

The transistor half is benches/step_run.py (doc/notes/agree.md): started in lock on the band the fit keeps at 250 MHz, at the vctrl that the settled tuning gives for 8.0 GHz, two cycles in lock, then every reference edge 318 ps earlier, 40 cycles after. The model's `Loop` starts at the transistor's vctrl and C1 on the first compared edge, with the same first feedback offset, and is fed the PFD's own reference edges, which carry the step. `vctrl_error_pct` is the largest difference of the two traces over the 40 edges after the step, as a share of the transistor trace's largest excursion from its value on the step's edge. The run folder keeps both traces in agree_trace.csv.

### Attempts at the agreement row

Each run is `signoff sim signoff/curlew.toml agree --corner CORNER --samples 0` on the schematics; the figure is vctrl_error_pct against at most 20%.

| Attempt | Change | typ | slow | fast | Commit |
|---|---|---|---|---|---|
| 1 | the model as first built: R, C1 and C2 of loop_filter alone at vctrl, the VCO on vctrl itself | 26.2 | | | faa9187 |
| 2 | the varactor branch (Cv, Cm, Rb, fitted from an AC run of curlew_clock at the lock point): the VCO follows its gate-to-channel voltage | 15.5 | 28.6 | 18.1 | 613dbaf |
| 3 | as 2, with ten cycles in lock before the step instead of five, so the VCO's start drift has passed | 17.1 | 29.8 | 18.2 | 613dbaf with STEP_BEFORE = 10 |

Attempt 2 stands, since 3 was no better and cost about 100 CPU seconds more a corner. On the first edge after the step the model's vctrl still rises about 20 mV more than the transistor's at typ and slow, and at slow the transistor's vctrl then peaks 37 mV above the model's and settles some 15 mV above it. Replays of the recorded traces through the model (benches/agree_replay.py and scratch variants of the fitted parameters) gave these figures (typ, slow, fast):

| Variant of the fitted parameters | typ | slow | fast |
|---|---|---|---|
| as fitted | 15.8 | 28.2 | 18.3 |
| C2 plus 200 fF | 12.1 | 26.2 | 13.5 |
| pump currents times 1.1 | 20.7 | 22.4 | 23.2 |
| Kvco times 1.1 | 16.6 | 25.7 | 22.5 |
| every band 0.09% slower | 30.7 | 19.6 | 27.6 |

No single change that a measurement supports brings slow under 20%. The slow corner's VCO is still drifting 20 ns after its start (doc/notes/fit.md), and the cause of the difference has not been found; the row stays on signoff/pending with these attempts.
