# Closed loop

curlew_analog closes the loop: every analog block on its transistor schematic, except ilfd_core, which is its extracted layout from commit 4bb9d12 on (ILFD core layout, Checks), with the two coil models. Two benches run it from preset codes and a preset control voltage.

Every figure in this note comes from the schematics, with the ILFD core's estimated wire loads, or from the model fitted on them, in the runs named, unless its run names the extracted ILFD core.

| Bench | Command | What it runs | Rows |
|---|---|---|---|
| loop of signoff/curlew.toml, the two-run form | `make loop-two-run CORNER=...` (`benches/loop.py --two-run`) | the model's fit, a settling run with a behavioural clock path, one transistor run through a 0.5 rad step | lock_typ, lock, lock_8g0, power, output_swing, model_agreement |
| loop_whole of benches/loop.toml, the whole transistor loop | `make lock CORNER=...` (`benches/loop.py`) | 140 reference cycles of the whole transistor loop after a 0.5 rad error | none: the README's main job, recorded here at every corner |

The specification allows the two-run form where the whole transistor loop would take over 30 minutes a corner. It takes 18 to 22 minutes on the machine of the CI run of 34f6342 and about 70 minutes on a machine 3.4 times slower a thread, so CI runs the two-run form and the whole loop is run by hand.

## Two-run form

One script run at one corner does three things, in this order.

1. The fit (benches/fit.py, `measure(bench, fitted, scope="loop")`, doc/notes/fit.md): filter, pump, PFD reset, the band that the logic's search keeps at 250 MHz, that band's settled tuning, its divider code, leakage and the varactor branch. It writes parameters.json and gives the band and the preset vctrl for 8.0 GHz on the settled points.
2. The settling run: curlew_analog with its clock path behavioural and lock_det and the release delay's middle as stand-ins, from the presets with a 0.5 rad reference phase error, for 140 reference cycles after the first comparison, judged over the last 20 as the whole loop is.
3. The step run (benches/step_run.py, `run_step`, doc/notes/agree.md): the whole transistor loop started in lock, five cycles in lock, a +0.5 rad reference step, 40 cycles after it.

Both runs and the whole transistor loop set the pump's trim as the chip does: the logic's gain table (rtl/curlew_ctrl.sv's GAIN_TABLE, read by `loop.table_trim`) gives the code for the kept band at 250 MHz (range 7), and the step run's model replay runs the fitted pump, measured at code 4, scaled to that code. The fit itself still measures the pump at code 4. The bench prints the code as `icp_trim`. Before commit a323eaf every run held code 4.

The settling run and the step run share nothing but the fit, so they run side by side, one ngspice thread each (from commit cf20b6c); the settling run works on a copy of the bench, so the step run's planned reference can't reach its decks. The bench's time is then the fit plus the longer of the two runs, and its CPU time is split only into the fit and the two runs together.

### The behavioural clock path

The settling deck replaces curlew_clock (VCO, ILFD, buffers and div16); besides it, only the stand-ins below differ from the design. An XSPICE `d_osc` runs at a 32nd of the fitted tuning curve of the kept band (the model's monotone cubic through the fit's settled points, tabled every 5 mV), so it starts on the same curve as the model and not on the short probes, which read 0.11 to 0.18% high and Kvco about 10% low. vctrl drives the fitted varactor branch (Cv into a gate node that Cm holds to ground and Rb to its rest), and the oscillator follows vctrl less the gate's move, as the model's VCO does. An AND gate holds the output low while div16's reset is high. The XSPICE gates and bridges have 1 ps delays in place of their 1 ns defaults; the one adc_bridge reads div16's reset, which is still after the release. The path leaves out the dividers' latency, some 0.8 ns of constant delay, which moves the loop's phase at crossover by under 2 degrees. The run steps at 40 ps at most (the transistor loop at 4 ps).

### Stand-ins of the settling run

The settling run simulates, besides the behavioural clock path, two parts of curlew_analog in a cheaper form; the step run and the whole loop keep the design. benches/loop.py writes both into the run folder: cells_settle.spice (the cells with lock_det's stand-in) and curlew_analog_settle.spice (the analog top with the shorter release delay).

| Part | Design | In the settling run | Why it can't change the settling |
|---|---|---|---|
| lock_det | two one-shot RC delay lines, two lone-pulse gates, two flip-flops, a NOR | its input gates only: the two NANDs on each of ref and fb, and the inverter and nor2b on each of up and dn, their other inputs tied through 1 MOhm (from commit 52b7461; before it, the delay lines' first stages) | phase_ok goes only to the logic; with an ideal supply nothing else of the detector reaches the loop, and ref_int, fb_int, up and dn keep their loads |
| release delay | fourteen kit buffers from ref_buf to ref_int, ref_dly7 loaded by three buffer inputs | xref_dly1, xref_dly2 (loading ref_buf as in the design) and xref_dly13, xref_dly14 (driving the PFD as in the design), the loads dropped with the middle; the last two take a copy of the reference through the reference's two inverters and two buffers of its own, shifted by the time the missing buffers and loads take | the chain is a fixed delay of each edge; the shift is timed in the release run for rising and falling edges apart |

The release run keeps the design's chain and runs the short chain beside it, from the unshifted reference and loaded as xref_dly13 loads ref_dly12. The bench takes the copy's shift as the mean delay from the short chain's output to ref_dly12 over the edges after 5 ns, and fails when those delays spread by more than 1 ps, when an edge lacks its partner, or when fewer than three pairs are found. It prints the two shifts as settle_copy_rise_ps and settle_copy_fall_ps.

Both stand-ins were checked on the settling deck of a typ bench run of commit 68895e5 (`signoff sim signoff/curlew.toml loop --corner typ --samples 0 --out build/runs/probe_typ`, stopped once the deck was written; fit band 12, preset 0.6167 V), run to 45 ns, the release and the first five cycles after the 0.5 rad error, by a scratch script. The offsets are fb - ref at the PFD on the cycles from the first comparison.

| Deck, to 45 ns | CPU s (this machine) | Points | Offsets on the first six comparisons (ps) | vctrl at 45 ns (V) |
|---|---|---|---|---|
| design, as the bench ran it | 84.8 | 4317 | 318.58, 310.51, 297.37, 280.27, 260.17, 238.99 | 0.73660 |
| design with `.option klu` | 84.7 | 4319 | 318.58, 310.51, 297.66, 280.22, 260.02, 238.58 | 0.73658 |
| lock_det's stand-in | 49.8 | 4147 | 318.59, 311.15, 297.67, 280.01, 259.56, 238.34 | 0.73654 |
| lock_det's stand-in and the shorter release delay (Bench.settle of commit f1281a0, six cycles) | wall 54 s under load | 3826 to 46.8 ns | 317.97, 310.94, 297.01, 279.91, 259.79, 238.59 | 0.73652 |

The stand-ins move the offsets by 0.66 ps at most, against 0.4 ps from the solver alone (KLU), and put the PFD's reference edge within 0.4 ps of the design's (21.7668 against 21.7664 ns).

These checks ran on the earlier lock detector, whose RC delays followed ref and fb. The one-shot detector of commit 52b7461 loads ref and fb with two NAND inputs each and up and dn with an inverter and a nor2b input; its stand-in keeps those gates, and has not been checked against the design on the settling deck.

### Figures

| Figure | Run | Meaning | Row |
|---|---|---|---|
| wander_ps | settling | peak to peak of the fb - ref offset at the PFD over the last 20 reference cycles | lock_typ, lock (at most 10 ps) |
| freq_error_ppm | settling | 32 times the feedback frequency over the last 20 cycles, against 8.0 GHz | lock_8g0 (at most 100 ppm) |
| power_mw | step | supply power over the last 20 of the 40 cycles after the step | power (at most 35 mW at typ) |
| swing_vppd | step | worst VCO cycle's clkp - clkn peak to peak over the same 20 cycles, into 150 fF a side | output_swing (at least 0.6 V ppd) |
| vctrl_error_pct | step and model | the model against the transistor run on vctrl over the 40 cycles after the step (doc/notes/agree.md) | model_agreement (at most 20%) |
| settle_freq_offset_ppm, settle_static_offset_ps, settle_first_error_ps, settle_vctrl_final_v | settling | signed frequency error, mean offset over the last 20 cycles, first error (318 ps wanted), vctrl at the end | none |
| settle_cycles, settle_step_ps, settle_table_points | settling | the run's length, largest step and the oscillator's table size | none |
| settle_copy_rise_ps, settle_copy_fall_ps | settling | the shift of the reference's copy that stands in for the release delay's middle eleven buffers, rising and falling edges | none |
| step_vco_cycles, step_cycles_counted | step | VCO cycles from the first to the last feedback edge of the trace, and the feedback cycles they span; the bench fails unless 32 a cycle | none |
| step_lag_ps, step_lag_removed_ps, step_vctrl_moved_mv | step | feedback lag on the stepped edge, and over the 10 cycles after it the lag removed and vctrl's move the way that speeds the VCO up; the bench fails unless the lag carries at least half the step with its sign and both others are positive | none |
| step_first_error_ps, step_ps, step_rad, step_vctrl_before_v, step_excursion_mv, step_excursion_cycle, step_vctrl_end_v, reference_delay_ps | step | the run's stimulus and trace | none |
| step_before_cycles, step_after_cycles, band, divider_band, vctrl_preset_v, kvco_mhz_per_v | both | the settings: cycles around the step, the fit's band and preset, and the fitted Kvco at the preset | none |
| fit_cpu_s, runs_cpu_s, settle_wall_s, step_wall_s, cpu_s | | CPU time of the fit, of the two runs together and of the whole bench (the script and its simulations), and the wall time of each run | none |

The bench exits non-zero, and gives no figure, on a wrong count, a correction of the wrong sign, a stimulus that misses its 0.5 rad error or step, a missing feedback edge, a failed simulation, or a missing or garbled wave file. The step run writes step_trace.csv (reference edge, vctrl, C1) and agree_trace.csv (reference edge, transistor and model vctrl, which benches/agree_replay.py reads) to the run folder.

### Results

In the whole `.ci/run` on a clean clone of commit 1041975 (the loop filter's R1 at 12 kOhm and C1 at 27.5 pF, the gain table by 156.25 kHz range, which gives icp_trim 2, 3 and 2 on the band kept at 250 MHz), the two-run form gave wander 4.31, 3.30 and 3.75 ps and frequency error 55.5, 39.4 and 50.9 ppm at typ, slow and fast (settling run), power 13.31 mW, worst-cycle swing 0.919, 0.717 and 1.013 V and model_agreement 19.9, 19.6 and 19.7% (transistor step run: 1440 VCO cycles in 45 reference cycles at every corner), every row met; the bench took 1616, 1415 and 1532 CPU seconds here. The runs below are earlier records.

In the whole `.ci/run` on a clean clone of commit 8dec35b, with the ILFD core simulated from its extracted layout, the two-run form gave wander 3.41, 3.16 and 3.04 ps and frequency error 41.8, 46.8 and 42.8 ppm at typ, slow and fast (settling run), power 13.35 mW, worst-cycle swing 0.919, 0.717 and 1.012 V and model_agreement 21.3, 23.4 and 21.6% (transistor step run: 1440 VCO cycles in 45 reference cycles at every corner, 164 to 179 ps of the 318 ps lag removed over 10 cycles). The bench took 1190, 1065 and 1189 s of CPU on this 8-core machine, which ran nothing else beside that CI run (132 to 179 s for the 24 ns release run at typ alone, against 53 s on the budget's machine). The figures of the run on the schematics follow.

At the gain table's trim (from commit a323eaf), `signoff sim signoff/curlew.toml loop --corner typ --samples 0 --out build/runs/loop_typ` on that commit, the ILFD core extracted, kept band 12 at 250 MHz, for which the table gives icp_trim 3 (180 uA at typ against 205 uA at code 4, the pump note's trim table). Beside the CI run of 8dec35b at code 4:

| Figure at typ | code 3, commit a323eaf | code 4, CI run of 8dec35b |
|---|---|---|
| wander over the last 20 cycles (ps; lock: at most 10) | 4.36 | 3.41 |
| frequency error (ppm; lock_8g0: at most 100) | 55.7 | 41.8 |
| settling run's static offset (ps) | -15.6 | -14.9 |
| power (mW) | 13.31 | 13.35 |
| output swing, worst cycle (V ppd) | 0.919 | 0.919 |
| vctrl_error_pct (%; model_agreement: at most 20) | 20.86, missed | 21.3, missed |
| cpu_s (s), this machine | 1019 (fit 98, runs 921; 11 min 58 s of wall time, load 4 to 7) | 1190 |

Every lock row holds at the table's code; model_agreement still misses (signoff/pending), by 0.86 points. Slow and fast were not run at the table's code; the table gives code 3 there too for the bands the fit kept in the CI run of 8dec35b (15 at slow, 9 at fast).

The loop bench ran whole at every corner in a `.ci/run` on a clean clone of commit 609067f, on the schematics, with the settling run's stand-ins, the weighted search and the release delay of fourteen loaded buffers. The machine has 8 cores; one of its threads runs the 24 ns release run of the whole loop at typ in 132 s at a load near 5 (a single-bench run of commit f1281a0) and 179 s at a load of 8 to 9, against 53 s on the machine where the whole loop took 18 to 22 minutes. In this CI run, at a load of 11 to 15 with the three whole-loop runs below beside it, the same release run took 296 s.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| band kept, preset vctrl (V), Kvco there (MHz/V) | 12, 0.6161, 358 | 15, 0.4649, 328 | 9, 0.6781, 317 | fit |
| wander over the last 20 cycles (ps) | 3.30 | 3.06 | 3.39 | settling; lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | 44.0 | 43.7 | 45.7 | settling; lock_8g0: at most 100 |
| static offset (ps) | -14.9 | -20.7 | -7.3 | settling |
| VCO cycles in 45 reference cycles | 1440 | 1440 | 1440 | step; must be 32 a cycle |
| lag removed and vctrl's move over the 10 cycles after the step | 170 ps, +95.5 mV | 163 ps, +91.9 mV | 181 ps, +100.7 mV | step; right sign |
| power (mW) | 13.35 | 10.74 | 16.20 | step; power: at most 35 at typ |
| output swing, worst cycle (V ppd) | 0.919 | 0.717 | 1.012 | step; output_swing: at least 0.6 |
| vctrl_error_pct (%) | 21.4 | 23.6 | 21.1 | step and model; model_agreement: at most 20, missed |
| fit CPU, both runs' CPU (s) | 208, 1764 | 167, 1613 | 169, 1545 | |
| settling and step runs' wall time (s) | 1263, 1939 | 1156, 1806 | 939, 1443 | |
| whole bench, cpu_s (s) | 1972 | 1780 | 1714 | |

Every lock row holds with 6.6 ps and 54 ppm of margin or more; the agreement misses at every corner (signoff/pending). The bench now costs 29 to 33 CPU minutes a corner here under CI's load, against 52 to 58 in the CI run of 9abc739 below, and its `minutes` is 45.

### Results of the CI run of 9abc739

The loop bench ran whole at every corner in a `.ci/run` on a clean clone of commit 9abc739, on the schematics, with the settling run and the step run side by side. This machine ran the agreement bench's 24 ns release run at typ in 179 s (53 s on the machine where the whole loop took 18 to 22 minutes a corner), and the runs shared its eight cores with the rest of CI and with the three whole-loop runs below.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| band kept, preset vctrl (V), Kvco there (MHz/V) | 12, 0.6167, 364 | 15, 0.4634, 332 | 9, 0.6769, 330 | fit |
| wander over the last 20 cycles (ps) | 3.55 | 3.60 | 3.51 | settling; lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | 40.8 | 37.3 | 43.7 | settling; lock_8g0: at most 100 |
| static offset (ps) | -14.6 | -21.0 | -7.3 | settling |
| VCO cycles in 45 reference cycles | 1440 | 1440 | 1440 | step; must be 32 a cycle |
| lag removed and vctrl's move over the 10 cycles after the step | 170 ps, +95.6 mV | 161 ps, +94.5 mV | 180 ps, +102.0 mV | step; right sign |
| power (mW) | 13.35 | 10.73 | 16.19 | step; power: at most 35 at typ |
| output swing, worst cycle (V ppd) | 0.919 | 0.717 | 1.012 | step; output_swing: at least 0.6 |
| vctrl_error_pct (%) | 21.3 | 23.8 | 21.5 | step and model; model_agreement: at most 20, missed |
| fit CPU, both runs' CPU (s) | 254, 3228 | 236, 2879 | 310, 2983 | |
| settling and step runs' wall time (s) | 2666, 2690 | 2396, 2472 | 2170, 2112 | |
| whole bench, cpu_s (s) | 3482 | 3114 | 3293 | |

Every lock row holds with 6.4 ps and 56 ppm of margin or more. The agreement misses at every corner, by 1.3 to 3.8 points (signoff/pending). The bench costs 52 to 58 CPU minutes a corner here, about 16 on the faster machine against the 12 budgeted; the two runs side by side bring its wall time to the fit plus the longer run, 40 to 49 minutes here under CI's load.

### With the settling run's stand-ins

`signoff sim signoff/curlew.toml loop --corner typ --samples 0 --out build/runs/loop_typ` ran once at typ on commit f1281a0, on the schematics, on this machine beside other benches (load 4 to 6 on 8 cores; it ran the step run's 24 ns release run in 132 s). Slow and fast were not run. The design is that of the CI run above, and the fit came out the same, so the settling columns compare the stand-ins with the design's deck.

| Figure | typ, f1281a0 | typ, CI run of 9abc739 | Run |
|---|---|---|---|
| band kept, preset vctrl (V), Kvco there (MHz/V) | 12, 0.6167, 364 | 12, 0.6167, 364 | fit |
| first error (ps, 318 wanted) | 317.97 | | settling |
| wander over the last 20 cycles (ps) | 3.49 | 3.55 | settling; lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | 47.0, feedback slow | 40.8 | settling; lock_8g0: at most 100 |
| static offset (ps), vctrl at the end (V) | -14.79, 0.6158 | -14.6 | settling |
| copy's shift, rising and falling (ps) | 611.8, 625.9 | | settling release run |
| VCO cycles in 45 reference cycles | 1440 | 1440 | step; must be 32 a cycle |
| lag removed and vctrl's move over the 10 cycles after the step | 170 ps, +95.6 mV | 170 ps, +95.6 mV | step; right sign |
| power (mW) | 13.35 | 13.35 | step; power: at most 35 at typ |
| output swing, worst cycle (V ppd) | 0.919 | 0.919 | step; output_swing: at least 0.6 |
| vctrl_error_pct (%) | 21.25 | 21.3 | step and model; model_agreement: at most 20, missed |
| fit CPU (s) | 188 | 254 | |
| settling run: release run, run (wall s) | 54, 546 (48,109 points, 11.3 ms each) | 2666 together | |
| step run: release run, run (wall s) | 132, 871 | 2690 together | |
| both runs' CPU, whole bench cpu_s (s) | 1600, 1788 | 3228, 3482 | |

Every row but model_agreement holds, as before. The bench cost 29.8 CPU minutes here, against 58 in the CI run, and its wall time was the fit and the step run, 20 minutes; the settling run took 10 minutes. Under CI's load the same parts may take half as long again. Against the design's deck run alone on this machine (below), the settling run took 16% fewer points (48,109 against 57,488) at 11.3 ms a point against 14.9: lock_det's stand-in saves mostly the cost of a point, the shorter delay mostly points.

The design's settling deck of the same fit (the deck of the stopped run of 68895e5 in Stand-ins of the settling run) was then run whole on this machine, alone, by the scratch script, and read with the bench's functions. It gives the CI run's figures again, so the differences below are the stand-ins'.

| Settling run at typ, same fit and preset | Design's deck | With the stand-ins (f1281a0 bench run) |
|---|---|---|
| wander (ps) | 3.55 | 3.49 |
| frequency error (ppm) | -40.8 | -47.0 |
| static offset (ps) | -14.58 | -14.79 |
| vctrl at the end (V) | 0.61577 | 0.61579 |
| points, CPU s (this machine) | 57,488, 856 s alone | 48,109, 546 s beside the step run |

Over all 141 comparisons the offsets of the two runs differ by 0.92 ps at most, and the PFD's reference edges by 0.67 ps. The frequency error is read from the feedback edges across the 20-cycle window, 12.5 ppm a picosecond, so its 6.2 ppm is 0.5 ps over 80 ns; the stand-ins read the error larger, never smaller, here, and lock_8g0 keeps 53 ppm of margin. The 1600 s of the earlier settling runs were taken under heavier load: on the same machine the design's deck took 856 s alone, so the stand-ins cut the run by about a third, and the bench's 29.8 CPU minutes would be about 35 with the design's deck at this load.

### Earlier partial runs

No corner had a whole run of this bench before that CI run. Runs of `signoff sim signoff/curlew.toml loop --corner CORNER --samples 0 --out build/runs/loop.CORNER` at slow and fast on commit 80386ce (the nine-point tuning merged) ran side by side on this machine and both passed the bench's 36-minute limit of that commit, which counts the script's CPU time: slow during its step run, fast during its settling run, so neither printed a figure. The 10 ps run at typ (commit 7573c34, three tuning points a band) was stopped after its settling run. The figures below come from the parts that finished: the fit's log, and the settling runs' wave files, read with the bench's own functions (model/measure.py's window_offsets, wander and ppm_error) by a scratch script. All are on the schematics; the settling figures come from the behavioural clock path.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| commit, tuning points a band, settling run's largest step | 7573c34, 3, 10 ps | 80386ce, 9, 40 ps | 80386ce, 9, 40 ps | |
| band kept, div_band | 12, 1 | 15, 0 | 9, 2 | fit |
| preset vctrl (V), Kvco there (MHz/V) | 0.6243, 303 | 0.4680, 335 | 0.6797, 325 | fit |
| first error (ps, 318 wanted) | 318.2 | 318.0 | | settling |
| wander over the last 20 cycles (ps) | 4.88 | 3.30 | not finished | settling; lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | -59.6 | -40.3 | not finished | settling; lock_8g0: at most 100 |
| static offset (ps) | -17.6 | -20.8 | | settling |
| vctrl at the end (V) | 0.6236 | 0.4677 | | settling |
| wander, frequency error after 100 cycles (ps, ppm) | 7.21, -95.1 | 4.72, -63.2 | | settling, read at cycle 100 |
| step run: count, correction, power, swing, vctrl_error_pct | not run | 1440 VCO cycles in 45 (right); lag 309 ps on the stepped edge, 163 ps of it removed and vctrl up 94 mV over 10 cycles (right sign); 10.57 mW; 0.686 V ppd; 23.75% | not run | step (slow: a scratch driver calling TwoRun.run_step and step_figures on the run's parameters.json and preset 0.4680 V, commit d847ee2) |

Both settling runs meet lock and lock_8g0, and the slow step run meets output_swing by 0.086 V; model_agreement misses at slow (23.75% against 20), with 5 to 7 ps and 40 to 60 ppm of margin. After 100 cycles the typ run would be at 95 ppm, so the 140 cycles can't be trimmed.

### Settling run against the whole loop

The two runs start from different presets. The whole loop starts from the vctrl that its short VCO probes give for 8.0 GHz, and those probes read the VCO 0.11 to 0.18% high, so it starts 29 to 41 mV below its lock point, with the VCO slow. The two-run form starts from the fit's settled tuning, at the lock point. The lock figures after 140 cycles depend on that start more than on the clock path. A 0.5 rad lag alone drives the phase through zero to an overshoot of -35 to -45 ps at typ and slow, which the filter's zero (R C1 = 10 kOhm times 33 pF, 330 ns) takes back slowly, so 140 cycles leave 3 to 5 ps of wander and 40 to 60 ppm. Started slow as well, the loop's frequency step pulls the other way and the phase falls to its static value without overshoot: that is the whole loop's 0.7 to 2.7 ps.

The model shows this at every corner. `python3 benches/agree_replay.py settle PARAMETERS --band B --vctrl V` runs `pll.Loop` from vctrl and C1 at V with a 0.5 rad lag for 140 cycles and judges the last 20 as the bench does; PARAMETERS is the parameters.json that the fit wrote in the run named. These are model figures, from the schematics' fit.

| Run | typ | slow | fast |
|---|---|---|---|
| whole transistor loop, CI run of 34f6342, from the probes' preset (0.586, 0.427, 0.651 V): wander, frequency error, static offset | 0.99 ps, +13.6 ppm, +0.6 ps | 2.72 ps, +36.6 ppm, +5.6 ps | 0.68 ps, -8.6 ppm, +0.1 ps |
| model from the same presets | 0.89 ps, +11.8 ppm, +2.7 ps | 2.95 ps, +39.1 ppm, +12.5 ps | 0.47 ps, -6.2 ppm, -1.7 ps |
| model from the fit's preset (0.6243, 0.4680, 0.6797 V) | 3.84 ps, -51.0 ppm, -14.0 ps | 2.86 ps, -37.8 ppm, -14.2 ps | 3.03 ps, -40.3 ppm, -8.8 ps |
| behavioural settling run, 10 ps largest step, from the fit's preset | 4.88 ps, -59.6 ppm, -17.6 ps | | |
| behavioural settling run, 40 ps largest step, from the fit's preset (the bench) | not run | 3.30 ps, -40.3 ppm, -20.8 ps | not finished |
| behavioural settling run with the stand-ins, the bench at f1281a0, from the fit's preset (0.6167 V) | 3.49 ps, -47.0 ppm, -14.8 ps | not run | not run |
| model on the fit of that run, from 0.6167 V and from the whole loop's preset of 33ad017 (0.5723 V) | 2.97 ps, -39.4 ppm, -11.4 ps; 2.24 ps, +29.7 ppm, +7.9 ps | | |
| whole transistor loop, `make lock` on 33ad017, from 0.5723 V | 1.84 ps, +24.8 ppm, +4.1 ps | 4.00 ps, +53.5 ppm, +11.6 ps | 0.17 ps, +2.0 ppm, +2.0 ps |
| the first two-run form, CI run of aa8bffe, first loop's cells, the probes' table and preset | 6.32 ps, -64.9 ppm, -52.0 ps | 6.63 ps, -58.3 ppm, -81.1 ps | 7.16 ps, -83.6 ppm, -37.0 ps |

The model from the whole loop's presets lands within 0.25 ps and 2.5 ppm of the whole loop at every corner, so the model's loop dynamics carry the whole loop's settling, and the two-run form's larger figures come from its start at the lock point. The typ model rows use the fit of the 10 ps run (commit 7573c34, three tuning points a band); the slow and fast rows the fits of the bench runs below (nine points). The 10 ps run is the bench at commit 7573c34 at typ, stopped after its settling run; its figures come from its wave file, read as the bench reads it.

What was looked at in the clock path:

| Suspect | What was found | Change |
|---|---|---|
| the oscillator's tuning | the first form's table came from the short probes, 0.11 to 0.18% high, piecewise linear through five points | the fit's settled tuning, the model's curve tabled every 5 mV, so the behavioural VCO and the model share one curve and the preset sits on it |
| the varactor branch | the first form drove the oscillator from vctrl alone; the fitted branch (Cv 279 fF into Cm 988 fF and Rb 4.8 kOhm at typ) loads vctrl as much as C2 (503 fF) does, and the VCO follows vctrl less the gate's move | the branch in the deck, as in the model |
| the bridges | XSPICE gates and bridges default to 1 ns delays; all are set to 1 ps. The one adc_bridge reads div16's reset, which is still after the release, so its jitter of up to a step touches no edge | none needed |
| the time step | the PFD and pump are transistors in both runs and set their own steps at each edge; between edges the path is quiet | 40 ps in place of 10 ps: see the rows above |

With both the tuning and the branch from the fit, the behavioural run follows the model from the same preset within 1.0 ps and 9 ppm at typ and 0.5 ps and 3 ppm at slow. The rows lock_typ, lock and lock_8g0 therefore judge the harder start, and the whole loop's figures stay the better ones, by 3.9 ps and 46 ppm at typ and 0.6 ps and 4 ppm at slow. The whole loop was not rerun on this commit.

With the stand-ins the typ settling run follows the model on its own fit from the same preset within 0.52 ps, 7.5 ppm and 3.4 ps of static offset, and the model started from the whole loop's preset on that fit comes within 0.4 ps, 4.9 ppm and 3.8 ps of the whole loop at 33ad017. So the gap between the settling run (3.49 ps, 47 ppm) and the whole loop (1.84 ps, 25 ppm) is the start, as before: from the lock point the model itself gives 2.97 ps and 39 ppm. The stand-ins neither open nor close it. These model figures come from `python3 benches/agree_replay.py settle build/runs/loop_typ/spec/loop/typ/parameters.json --band 12 --vctrl V` on the fit of the f1281a0 run; the whole loop was not rerun.


### Run cost

In the CI run of 609067f (Results above) the bench took 1972, 1780 and 1714 CPU seconds at typ, slow and fast: the fit 167 to 208 s, the two runs together 1545 to 1764 s. The whole `.ci/run` took 78 minutes of wall time and 336 CPU minutes here (about 99 on the budget's machine), its benches' CPU times listed in the README (CI time). That CI run shared the machine with the three whole-loop runs, so every CPU time in it reads high: the settling run alone took 546 CPU seconds at typ at a load near 5 (commit f1281a0) and 1263 s of wall time in CI.

The figures below come from the runs before the stand-ins.


These are times of one thread on this machine, which ran the agreement run's 24 ns release run of the whole loop at typ in 179 s (53 s on the machine of the CI run of 34f6342, 3.4 times faster a thread). Here the slow corner's 24 ns step release run took 143 s. The machine carried the other parts' benches throughout (load 8 to 9 on 8 cores).

| Part | typ (7573c34) | slow (80386ce) | fast (80386ce) |
|---|---|---|---|
| fit, loop scope (CPU) | 183 s (tuning run 54 s, three points) | 268 s (tuning run 146 s, nine points) | 325 s (tuning run 165 s) |
| settling release run, 30 ns | 58 s | 73 s | 117 s |
| settling run, 140 cycles (583 ns) | 1608 s, 68,142 steps at 10 ps at most | 1610 s, 49,033 steps at 40 ps at most (11.9 ps on average) | over 2400 s, not finished |
| step release run, 24 ns | | 143 s | |
| step run, 45.5 cycles (203 ns) | | 1230 s (release and run 1400 CPU s) | |
| whole bench | | about 3350 s, from the parts | over 4300 s, from the parts |

The bench is over its budget of 12 CPU minutes a corner on the fast machine (about 41 here): about 3350 s here at slow is about 16.4 minutes there, and fast, whose settling run passed 2400 s unfinished, over 21. The settling run costs as much as the step run. Its steps are set by the transistor blocks' edges, not by its largest step: at 10 ps, 29,000 of its 68,000 steps were at the limit, and at 40 ps almost none were, the mean rose only from 8.6 to 11.9 ps, and each step costs about 24 to 33 ms here, as a step of the whole loop does. The reference and feedback buffers, the fifteen-buffer release delay, the PFD, lock_det and the pump switch on every reference edge, about half of each period. The bench's `minutes` is set to three times fast's estimated time on the fast machine, 66.

### Where the settling run's time went

The settling deck's points, read from its wave file at typ, fall about 8 ps apart for 3.2 ns of every 4 ns period and 25 to 40 ps apart for the rest: before the release, with the PFD and the pump still, each reference edge alone costs about 90 points as it runs down the fifteen-buffer release delay. The period is busy from the source's rising edge through the chain, the PFD, the pump and the feedback buffers, and again from its falling edge through the chain. lock_det's share is larger than its 90 transistors: without it a point cost 12 ms in place of 20.

Each change below was tried on the 45 ns typ deck of the stand-ins' check above, one at a time, one ngspice thread, on this machine under the other benches' load (CPU times differ by about 10% from run to run).

| Change | CPU s | Points | Effect on the offsets | Kept |
|---|---|---|---|---|
| none | 84.8 | 4317 | | |
| `.option klu` | 84.7 | 4319 | up to 0.4 ps | no: no gain |
| chgtol 1e-14 in place of 1e-15 | 27.4 | 1771 | the first error reads 280 ps in place of 318: the edges move by 40 ps | no |
| reltol 5e-3 in place of 2e-3 | 50.1 | 3082 | every offset 1.7 to 4.1 ps lower | no |
| lock_det's stand-in | 49.8 | 4147 | up to 0.65 ps | yes |
| and the halving stages of clk_ctrl and fb_half as their clock load | 54.4 | 4125 | up to 0.45 ps | no: no gain |
| and the filter's and lock_det's MIM capacitors without the kit's 55 mOhm series resistor | 58.4 | 4145 | none | no: the same points |
| and the release delay's middle replaced by the shifted copy | | 11% fewer from the comparison on | up to 0.66 ps | yes |

The run's length was not cut: after 100 cycles the typ settling run was still at 95 ppm (Earlier partial runs), so the 140 cycles stay. With both stand-ins the whole typ settling run took 546 s in place of about 1600 (With the settling run's stand-ins). What is left is the PFD, the pump, the bias, vctrl_mon, the release flop and the reference and feedback buffers; vctrl_mon's comparators, which only load vctrl in the settling run, are the next candidate and were not tried.

## Whole transistor loop

The whole-loop bench (bench `loop_whole` of benches/loop.toml, `make lock CORNER=...`) finds its own band and preset with short VCO probes, closes curlew_analog with every block on its schematic (ilfd_core on its extracted layout from commit 4bb9d12 on) from them with a 0.5 rad reference phase error, and runs it for 140 reference cycles. It prints these figures:

| Figure | Meaning |
|---|---|
| wander_ps | peak to peak of the fb - ref offset at the PFD over the last 20 reference cycles |
| freq_error_ppm | 32 times the feedback frequency over the last 20 cycles, against 8.0 GHz |
| power_mw | supply power over the last 20 cycles |
| swing_vppd | worst VCO cycle's clkp - clkn peak to peak over the last 20 cycles, into 150 fF a side |
| vco_cycles | VCO cycles between the first and last feedback edge of the window; the bench fails unless 640 |
| static_offset_ps, settle_first_error_ps, vctrl_final_v, band, vctrl_preset_v, kvco_mhz_per_v, cpu_s | the run's settings and state |

### How the bench runs

1. It finds the band as the logic will. The search probes band 8 first and keeps a bit while the count over 128 clk_ctrl cycles stays under 256, then counts the bracketing pair again and keeps the nearer. Each probe is a short run (8.5 ns, 40 cycles after 2 ns) of the whole clock path, curlew_clock, with bias_cgm for the V/R currents, cml_buf into 150 fF per side and div16 driving 5 fF. vctrl is held at vmid.
2. It measures that band at vmid minus 0.3, minus 0.15, plus 0.15 and plus 0.3 V (kept 0.2 V inside the rails), finds vctrl for 8.0 GHz by a quadratic through the three nearest points, checks the root with one more probe and fits again. The slope of these points at the preset is the printed Kvco.
3. A 30 ns release run of the loop deck, with an unshifted reference, reads the edges that follow the release. div_rst falls at 14 ns, and div16, fb_half and the PFD start together on the reference edge at 17 ns, after ilfd_buf's output has started at every corner (at slow it starts toggling only after about 9.5 ns). The PFD sees the reference through the release-latency delay of curlew_analog (fourteen kit buffers, one loaded by three buffer inputs, 0.58 to 1.14 ns; see the standby exit note), so the bench reads that delay from the release run and works in the PFD's time.
4. The run proper shifts the reference edges after 18 ns so that the PFD's first compared reference edge comes 0.5 rad (318 ps) before a steady feedback edge. The first falling edge after 18 ns moves by half the shift and every later edge by the whole shift (from minus half a period to one period). No reference pulse may be shorter than a quarter period. A run whose first comparison misses 0.5 rad by more than 0.05 rad (32 ps) fails.
5. The run lasts 140 reference cycles after the first comparison. Every one of the last 21 reference edges must have its feedback edge within half a period, and the VCO must run exactly 640 cycles between the first and last of those feedback edges, or the run fails.

The reference comes through 50 Ohm with 50 ps edges, the logic inputs through 1 kOhm, and clkp and clkn are loaded with 150 fF each. The runs use trap integration with a 4 ps largest step (31 steps a VCO cycle), reltol 2e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-15. The probes use the same settings, so the small frequency shift that the step causes is the same in the probes and in the loop. The decks print time with 12 digits, and the reader merges equal stamps, so steps under 10 fs can't stop a run.

### Results on the extracted ILFD core

`make lock CORNER=...` ran once at every corner with ilfd_core simulated from its extracted layout (Magic's extraction with its parallel fingers merged, the ILFD core layout note), every other block from its schematic: typ and slow on commit 59296d3 (typ through `make lock`, slow by the same `signoff sim benches/loop.toml loop_whole` command, since the three `make lock` runs started together collided in `make extracted`), fast on commit 1e87271, whose bench retries a deck once after a time-step failure (Design failures met). The three ran beside the first CI run of the extracted core (commit 40b47b8), on this machine (load 5 to 16 on 8 cores).

| Figure | typ | slow | fast |
|---|---|---|---|
| band kept, div_band | 12, 1 | 15, 0 | 9, 2 |
| preset vctrl (V), Kvco at the preset (MHz/V) | 0.5762, 352 | 0.4186, 326 | 0.6448, 325 |
| first error (ps, 318 wanted) | 318.3 | 318.3 | 314.9 |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 |
| wander over the last 20 cycles (ps) | 2.12 | 3.87 | 0.08 |
| frequency error over the last 20 cycles (ppm) | +28.1 | +50.6 | -0.7 |
| supply power (mW) | 13.36 | 10.74 | 16.21 |
| output swing, worst cycle (V ppd) | 0.918 | 0.717 | 1.012 |
| static offset, fb - ref at the PFD (ps) | +4.5 | +10.8 | +1.5 |
| vctrl at the end (V) | 0.6228 | 0.4659 | 0.6772 |
| cpu_s (s) | 1847 | 1707 | 1927 |
| wall time (min) | 31 | 28 | 32 |

Every row holds at every corner, within 0.25 ps and 3.3 ppm of the schematic's figures below. At fast the first settling run stopped at 40.8 ns on a time-step failure and its retry with 3.9 ps steps ran through; the figures are the retry's. These runs cost less than half the CPU of the runs on 609067f below (4168, 3902 and 4268 s), which shared the machine with a CI run at a load of 11 to 15 throughout; the two sets were not timed under the same load, so the drawn core's share of the difference is not known.

`make lock CORNER=typ` ran again on commit 2046b68, whose design is that of 59296d3, on this machine at a load of 6 to 9: every figure of the typ column came out the same (wander 2.12 ps, +28.1 ppm, 13.36 mW, 0.918 V ppd, +4.5 ps, vctrl 0.6228 V at the end). The bench printed cpu_s 1721 s; `time` gave 1719 s user and 3 s system, 28 min 43 s of wall time. The bench's cpu_s is its wall time (clock time from its start), which equals its CPU time only while its one ngspice thread has a core to itself. doc/lock_transient.png is drawn from this run.

### Result on the final design at typ

`make lock CORNER=typ` on a clean clone of commit a44c865 (the pump's 2u/2u sinks, icp_trim 3 from the gain table on band 12, lock_det's one-shot delays), beside a whole CI run: wander 2.458 ps over the last 20 cycles, +32.4 ppm, static offset +5.0 ps, 13.361 mW, 0.918 V ppd worst cycle, 640 VCO cycles in the last 20 feedback cycles, vctrl 0.6228 V at the end from a 0.5762 V preset, Kvco 352 MHz/V. It took 1910 CPU seconds here (2944 s of wall time, with CI beside it). Slow and fast were started on commit 3b839f9 and stopped after 12 minutes to give the machine to CI; they have no record on the final design.

### Results on the schematics

`make lock CORNER=...` ran once at every corner on commit 609067f, the design of the CI run above, on the schematics with the ILFD core's estimated wire loads, the three corners side by side and beside that CI run on this machine (load 11 to 15 on 8 cores):

| Figure | typ | slow | fast |
|---|---|---|---|
| band kept, div_band | 12, 1 | 15, 0 | 9, 2 |
| preset vctrl (V), Kvco at the preset (MHz/V) | 0.5721, 351 | 0.4134, 323 | 0.6400, 324 |
| first error (ps, 318 wanted) | 318.3 | 318.3 | 318.3 |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 |
| wander over the last 20 cycles (ps) | 2.03 | 4.09 | 0.23 |
| frequency error over the last 20 cycles (ppm) | +26.3 | +53.5 | +2.6 |
| supply power (mW) | 13.36 | 10.74 | 16.20 |
| output swing, worst cycle (V ppd) | 0.919 | 0.717 | 1.014 |
| static offset, fb - ref at the PFD (ps) | +4.2 | +11.6 | +2.0 |
| vctrl at the end (V) | 0.6181 | 0.4616 | 0.6751 |
| cpu_s (s) | 4168 | 3902 | 4268 |

Every row holds at every corner. Against the two-run form of the same commit the whole loop is better at typ and fast and worse at slow (4.09 against 3.06 ps, 53.5 against 43.7 ppm): it starts from the probes' preset, below its lock point, and the settling run starts on it, as the comparison above explains. So at slow the two-run form is not the more pessimistic of the two, by 1 ps and 10 ppm.

### Results on commit 33ad017

`make lock CORNER=...` ran once at every corner on commit 33ad017, on the schematics with the ILFD core's estimated wire loads, the design of an earlier round with sixteen reference delay buffers in curlew_analog; the design of 609067f has fourteen, one loaded by three buffer inputs (doc/notes/standby_exit.md). The delay moves only the PFD's copy of the reference, which the bench reads from its own release run. The three corners ran side by side on this machine (179 s for the 24 ns release run at typ), beside a whole CI run for their last 80 minutes.

| Figure | typ | slow | fast |
|---|---|---|---|
| band kept, div_band | 12, 1 | 15, 0 | 9, 2 |
| preset vctrl (V), Kvco at the preset (MHz/V) | 0.5723, 350 | 0.4136, 323 | 0.6403, 324 |
| first error (ps, 318 wanted) | 318.3 | 318.3 | 318.3 |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 |
| wander over the last 20 cycles (ps) | 1.84 | 4.00 | 0.17 |
| frequency error over the last 20 cycles (ppm) | +24.8 | +53.5 | +2.0 |
| supply power (mW) | 13.36 | 10.74 | 16.20 |
| output swing, worst cycle (V ppd) | 0.919 | 0.717 | 1.013 |
| static offset, fb - ref at the PFD (ps) | +4.1 | +11.6 | +2.0 |
| vctrl at the end (V) | 0.6177 | 0.4628 | 0.6748 |
| cpu_s (s) | 5931 | 5450 | 6276 |

Every row holds at every corner. Against the two-run form of the CI run above, the whole loop is better at typ and fast and a little worse at slow (4.00 against 3.60 ps, 53.5 against 37.3 ppm); it starts from the probes' preset, 29 to 41 mV below its lock point, as the comparison above explains.

### Results of the first round

These figures come from a whole `.ci/run` on a clean clone of commit d678f37, on the schematics, with the three loop corners beside the other benches: the repaired detector and pump, the ILFD rebiased from its centre tap, the VCO with its amplitude control and centre-tap feed, the output buffer at 110:1, the PFD's reference delayed by the release latency, and the detector's inputs, clk_ctrl and fb_half each on their own buffer. The bench was then the `loop` bench of signoff/curlew.toml; `signoff sim benches/loop.toml loop_whole --corner CORNER` (`make lock CORNER=...`) now runs the same script one corner at a time.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| band kept, div_band | 12, 1 | 15, 0 | 9, 2 | |
| preset vctrl (V) | 0.586 | 0.427 | 0.651 | |
| Kvco at the preset (MHz/V) | 358 | 327 | 326 | |
| feedback edges after the release at 17 ns (ns) | 17.920, 21.949, 25.954 | 18.352, 22.420, 26.424 | 17.641, 21.664, 25.669 | |
| reference shift, first fall's shift (ps) | -283, -142 | -177, -89 | -326, -163 | |
| first error (ps, 318 wanted) | 318.3 | 318.3 | 318.3 | within 32 |
| VCO cycles in the last 20 feedback cycles | 640 | 640 | 640 | must be 640 |
| wander over the last 20 cycles (ps) | 0.99 | 2.72 | 0.68 | lock_typ, lock: at most 10 |
| frequency error over the last 20 cycles (ppm) | +13.6 | +36.6 | -8.6 | lock_8g0: at most 100 |
| supply power (mW) | 13.11 | 10.57 | 15.92 | power: at most 35 at typ |
| output swing, worst cycle (V ppd) | 0.878 | 0.686 | 0.968 | output_swing: at least 0.6 |
| static offset, fb - ref at the PFD (ps) | +0.6 | +5.6 | +0.1 | aim: within 25 |
| vctrl at the end (V) | 0.621 | 0.465 | 0.679 | |

Every row holds at every corner; the tightest are the slow corner's frequency error (63 ppm of margin) and swing (0.086 V). The offset falls from 318 ps to its static value in about 200 ns and then creeps by a few picoseconds a hundred nanoseconds, the filter zero's slow tail, which sets both lock figures. In lock vctrl sits 28 to 38 mV above the preset that the probes found at every corner, so each run also settles a small frequency step.

The static offset, 52 to 117 ps before this round (findings 17 and 18), came from three causes, found one after another with this bench at typ and slow on the working tree: the detector's output stages and the pump's steering (the repaired PFD and pump brought it to -13, -21 and -13 ps, branch pump at ce06b4d), then an edge-rate difference at the detector's inputs once the reference came through the release delay's strong last buffer and the feedback straight from div16's last halving stage (-34 and -46 ps at typ and slow; a buffer on the feedback like the reference's gave -10.5 and -13.6 ps), and last a 6 ps alternation of the feedback edge from fb_half's stage, whose clock load changes with its state (its own buffer brought the wander from 8.2 and 9.1 ps back to 2.2 and 1.4 ps). The CI run adds the VCO's centre-tap feed.

### The bench shown able to miss

`make loop-vmid` runs the loop bench from vctrl at vmid instead of the preset, at slow, with benches loop_vmid and loop_vmid_off of benches/loop.toml. The runs below were made one at a time with `make loop-vmid` on the first loop's cells (the cells of commit ab1f7a0, before this round's repairs), whole transistor loop; they have not been rerun on the repaired cells.

| Run | Band, vmid frequency | Wander (ps) | Frequency error (ppm) | vctrl at the end (V) | CPU |
|---|---|---|---|---|---|
| loop_vmid, kept band | 14, 7.983 GHz | 3.46 | +45.6 | 0.630 | 867 s |
| loop_vmid_off, band below | 13, 7.889 GHz | 278 | -3723 | 1.057 | 882 s |

On the kept band the residual is only 17 MHz (0.21%), so the loop pulls in well within the run and the vmid preset does not miss. From the band below, 111 MHz (1.4%) slow at vmid, the bench misses by far: band 13 reaches only 7.965 GHz at 0.87 V at slow, vctrl runs up to 1.06 V against the 1.14 V supply, the feedback slips cycles against the reference and the run ends 3723 ppm slow. The dividers still count 640 VCO cycles in 20 feedback cycles there, so the miss is the loop's and not the divider's. So the bench can miss, and a search that kept the wrong band would be caught, but a vmid preset with a residual inside the varactor's reach settles here. The two-run form, from the same presets, gave 5.3 ps and +36 ppm on the kept band and 34.7 ps and -474 ppm on the band below.

### Run cost

The whole run holds 595 transistors (curlew_analog at commit d678f37, counted from the netlists: pfd 98, lock_det 90, curlew_clock 134, six tspc_div2 96, cp 57, vctrl_mon 30, bias_cgm 28, loop_filter 6, and the kit cells of the reference and feedback buffers, the release delay and the release flip-flop) and the rppd resistors, with the two coil models.

| Part of a corner | typ | slow | fast |
|---|---|---|---|
| band search, four probes | 31 s | 29 s | 31 s |
| tuning and check probes | 30 s | 30 s | 31 s |
| release run, 30 ns | 59 s | 62 s | 64 s |
| loop run, 140 cycles | 1070 s | 943 s | 1081 s |
| whole bench (cpu_s) | 1190 s (19.8 min) | 1063 s (17.7 min) | 1206 s (20.1 min) |

These are wall times of one ngspice thread in the CI run of d678f37, with the three loop corners running beside the other benches on the 8-core machine. Every corner is within the 25 minutes aimed at. The first loop's CI machine ran the same kind of deck about three times slower per thread, as does the machine of the two-run form's results above (179 s for the agreement run's 24 ns release run at typ, against 53 s on the machine of d678f37).

## The first two-run form

The first two-run form, at commit aa8bffe, ran ten reference cycles of the whole transistor loop, from the same presets and the same 0.5 rad error, which had to count 320 VCO cycles, see the lag shrink and vctrl move the way that speeds the VCO up, and give power and swing. Its settling run closed the same curlew_analog with only the clock path behavioural: an XSPICE `d_osc` at a 32nd of the short probes' tuning points, piecewise linear between them, with an AND gate that holds its output low while div16's reset is high. with no varactor branch and a 10 ps largest step. The form of today replaces it.

The figures below come from a whole `.ci/run` on a clean clone of commit aa8bffe, in which this form was the loop bench, on the first loop's schematics, before this round's repairs; the form has not been rerun on the repaired cells.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| band kept, div_band | 12, 1 | 14, 0 | 9, 2 | probes |
| feedback edges after the divider's release (ns) | 9.87, 13.90, 17.88 | 11.59, 16.09, 20.06 | 9.73, 13.76, 17.74 | transistor release run |
| reference shift, first fall's shift (ps) | 458, 229 | 2617, 1308 | 338, 169 | transistor release run |
| VCO cycles in ten feedback cycles | 320 | 320 | 320 | transistor run |
| lag removed over ten cycles (ps) | 210 | 195 | 196 | transistor run |
| vctrl moved toward the correction (mV) | 126 | 141 | 136 | transistor run |
| supply power (mW) | 13.90 | 10.92 | 17.61 | transistor run |
| output swing, worst cycle (V ppd) | 0.923 | 0.695 | 1.064 | transistor run |
| largest difference from the transistor run over the first ten cycles (ps) | 29.5 | 22.2 | 16.0 | both |
| wander over the last 20 cycles (ps) | 6.32 | 6.63 | 7.16 | settling run |
| frequency error over the last 20 cycles (ppm) | -64.9 | -58.3 | -83.6 | settling run |
| static offset (ps) | -52.0 | -81.1 | -37.0 | settling run |
| whole bench (s) | 473 | 417 | 516 | |

The two runs agree within 16 to 30 ps over the first ten cycles, most of it the reference-rate ripple on vctrl. Over the long run the behavioural path is the more pessimistic: its lock figures are 1.4 to 3.5 ps and 11 to 29 ppm worse than the whole transistor loop's. The two paths differ in the tail: at typ and slow the transistor VCO in the loop needs 12 to 18 mV more vctrl than the probes found, while the behavioural path starts exactly on the probes' curve, and its 10 ps step and piecewise-linear tuning shape the creep differently. The two-run figures are therefore a conservative stand-in for the whole loop's.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The whole loop at fast on the extracted ILFD core (`make lock`, commit 59296d3) stopped at 40.8 ns of its settling run with "Timestep too small" on a node inside the PFD's AND gate | trap integration met a switching instant it could not step past on that step grid; the same deck to 45 ns ran through with a 3.9 ps largest step, with reltol 1e-3, or with gear integration | the bench retries a deck once with its largest step 2.5% shorter after a time-step failure, and fails if the retry fails (commit 1e87271) |
| Bands 0 to 3 read no frequency at typical in the first probe | 7.5 ns held fewer than 56 cycles at 7.15 GHz | probe for 8.5 ns |
| The first loop deck would not start | curlew_analog uses kit cells (sg13g2_inv_2) that no leaf uses, so signoff's netlist lacked them | the deck includes the kit's standard-cell netlist after signoff's |
| A probe at fast stopped at 74 ps with "timestep too small" at vctrl | a 0.2 V tank kick put 63 mA into the coil | kick the tank by 40 mV, as the VCO bench does |
| The probe's operating point failed at fast on band 10 | vctrl was held only through 100 Ohm, with no capacitance | 0.5 pF on vctrl in the probe, standing in for the filter's C2 |
| The first loop missed at slow (17.1 ps, 218 ppm) | the phase step moved the falling reference edge due at 11 ns to 9.12 ns, 70 ps after the rise, and that runt released the dividers and the PFD early, so the first error was 1.07 ns, not 0.32 ns, and vctrl climbed to 0.95 V. The feedback offsets show no 250 ps jump, so the divider did not slip, as the first note said | fold the shift within half a period and move the first edge by half of it; fail a run whose first comparison misses 0.5 rad |
| Two loop runs at slow ended with "time not increasing" after an hour | wrdata printed time with seven digits, so steps under 10 fs printed as equal stamps | print 12 digits; the reader merges equal stamps and still refuses time that runs backwards |
| The loop bench passed with the feedback stopped | wander was taken over whatever offsets matched | every reference edge of a judged window needs its feedback edge |
| A whole transistor corner took 45 to 60 minutes in the first loop's CI | 546 transistors at 31 steps a VCO cycle for 570 ns, on a machine about three times slower per thread than this one | the same run takes 18 to 21 minutes here; the two-run form (about 8 minutes) stays ready as a make target for a slower machine |
| With the release delay in place the static offset grew to -34 ps (typ) and -46 ps (slow) | the detector's reference came from a strong, lightly loaded buffer and its feedback straight from div16's last halving stage, which also clocked fb_half; the slower feedback edge triggered its flip-flop later | the feedback passes a buffer like the reference's, with the same loads |
| The wander rose to 8.2 ps (typ) and 9.1 ps (slow), the offsets alternating by 6 ps from cycle to cycle | fb_half's halving stage loads its clock differently in its two states, and it sat on the detector's feedback; clk_ctrl's did the same to the reference | fb_half and clk_ctrl each have their own buffer |
| The two-run bench gave no figure at slow or fast on the slower machine (commit 80386ce) | its CPU time passed the bench's 36 minutes: the fit of nine tuning points, a settling run of 1610 s or more and the step run come to about 3350 s at slow | `minutes` set to 66 from the parts' times; the bench's cost stays over its 12-minute budget (Run cost above) |
| The first two-run form's lock figures were 3.9 to 6.5 ps and 22 to 75 ppm worse than the whole loop's | it started on the short probes' table at the probes' preset and left out the varactor branch; the main cause, found with the model, is the start: the whole loop starts 29 to 41 mV below its lock point, and that frequency step cancels the phase step's overshoot | the fit's settled tuning and the varactor branch in the behavioural path; the start is kept at the lock point, the harder case |
| The settling run's first shorter release delay put the PFD's reference 18.5 ps early (first error 336.6 ps in place of 318.6) | its shift was timed from ref_dly2 to ref_dly13 of the design, but the copy's own two inverters carry lighter loads than ref_b and ref_buf, which also drive clk_ctrl's inverter, the release flop's clock and the chain | the release run carries the short chain beside the design's and the shift is timed from its output to ref_dly13; the edge then lands within 0.4 ps |
| The settling run cost as much as the step run, 1600 CPU s | lock_det's delay lines and flip-flops and the release delay's fifteen buffers switched on every edge; the run's largest step was not what limited it | the stand-ins of the settling run |
| The loop bench stopped at slow on commit 49e49cc: chain delays spread 1.33 ps, more than 1.00 ps | the design's release delay, fourteen buffers with three loads on ref_dly7, itself moves from edge to edge: its rising edges took 840.4 to 840.6 ps before 13 ns of the release run and 839.2 to 839.9 ps after, as the nodes it loads change state; the 1 ps tolerance had been set from a run at typ alone | the tolerance is 2 ps, which bounds the copy's edge error at 1 ps, a tenth of the lock rows' 10 ps wander; `signoff sim signoff/curlew.toml loop --corner slow` rerun with it |
