# Logic bench

The logic bench closes curlew_ctrl (rtl/curlew_ctrl.sv, in Icarus under cocotb) around the edge-by-edge loop model (model/pll.py, class Plant) and counts the checks that fail. It is bench `logic` of signoff/curlew.toml (`python3 tb/logic.py`, no corners), with the rows logic_bench (failed checks) and logic_reset (outputs left unknown by the Icarus reset test).

## How the loop is closed

tb/harness.py steps the Plant one reference period at a time. At each rising reference edge it reads the logic's outputs (band, div_band, icp_trim, the enables, div_rst, hold), hands them to the Plant, and drives the events that the Plant returns for that period onto the logic's inputs at their own times, to the picosecond: clk_ctrl (toggled on every rising reference edge), fb_half, phase_ok, vctrl_hi and vctrl_lo. An output that is X or Z where the Plant reads it ends the case as a crash, which counts as a failed check. en, standby and the register port are driven by the cases.

The logic bench runs the Plant on plan values (model/plan.py: the Curlew architecture's Blocks and Loop budget), since no analog corner bears on the RTL. The model bench runs the same harness on each corner's fitted values for the rows cold_lock and relock (doc/notes/model_bench.md).

## Cases

tb/around_model.py holds the cases; each writes PASS or FAIL lines, and tb/closed_loop.py counts them and the cases that crashed.

| Case | Plant | Checks |
|---|---|---|
| cold_240, cold_245, cold_250 | reference 240, 245, 250 MHz | lock within 12 us of en, phase error within 20 ps from then on; kept band the nearest or the next to the target; no cal_fail |
| target_band{0,4,8,12,15}_{low,on,high} | target on the band's vmid frequency and half a count either side | as cold lock |
| search_weighted | target 0.45 of a step above band 8 | as cold lock, with band 9 kept (band 8 is nearer in frequency) and vctrl below vmid at lock |
| bank_slow, bank_fast | both tanks 8% slow at 250 MHz, 8% fast at 240 MHz | cal_fail set; hold high and the pump off from then on; lock never high; band 15 or 0 kept |
| fb_stopped_from_enable | no feedback from the start | the search ends (cal_fail) within 9 us; lock never high |
| fb_stopped_locked | feedback stops once locked | lock falls within 1.5 us and stays low; cal_fail after the restarted search, so nothing hangs |
| standby_search_00 to 19, standby_in_window | 1 us of standby at 20 points of the search (7.6 us from its start), and in the middle of the first count window | the exit searches again (hold high with the VCO on), locks within 12 us, keeps the nearest or the next band |
| vco_held_0p3_slow, 1_fast, 3_slow, 6_fast | the VCO held that far from 32 times the reference once locked | lock falls within 3 us and stays low; the logic acts (band step, search or cal_fail) |
| vctrl_railed_low, vctrl_railed_high | vctrl forced to 0 V or vdd once locked | lock falls within 0.5 us; one band step toward the window within 2.5 us |
| divider_out_of_lock | the ILFD runs free once locked, at 250 MHz | lock falls within 3 us and stays low |
| standby_short, standby_long | 5 us of standby; 4 us with the standby limit written to 2 us | band kept; relock within 1.5 us; hold closes in the long one |
| drift_after_lock_high, drift_after_lock_low | the band 0.19% slower (249.0 MHz, lock at 0.652 V) or faster (249.5 MHz, lock at 0.453 V) over 200 us after lock: the largest drift over 50 C that the drift bench measured | lock high and band kept throughout; status bit 3 set exactly when vctrl passed a threshold |
| drift_to_the_edge | 0.7% slower over 200 us, vctrl past the high threshold | the same, and vctrl reaches the threshold |
| exit_after_edge | 0.7% slower over 20 us (bit 3 set), then 0.3% more in a 2 us standby | the exit searches; lock within 12 us of the exit on the nearest or next band of the moved table, vctrl inside the window |
| exit_moved_in_standby | 1.0% slower in a 2 us standby, bit 3 clear | lock within 12 us of the exit on a fitting band |

At 245 MHz the plan's divider code 2 runs free at exactly 32 times the reference, so the divider case runs at 250 MHz, where its free-running feedback is 2% off. The drift cases move the Plant's bank scale from the bench side in 200 equal steps, which moves the band and the ILFD's ranges together. With the weighted search the plan's lock points lie within 0.40 to 0.70 V, and within 0.45 to 0.65 V where every count reading keeps the same band (`pll.kept_bands` on the plan's values in steps of 125 kHz or finer from 240 to 250 MHz, a scratch call), well inside its thresholds (0.39 and 0.83 V), so the measured drift alone never reaches a threshold there; drift_to_the_edge and the exit cases take larger moves to reach it (the lock window note). The bank shifts move both tanks, as a shift of the MIM capacitance or the coils would, and each is taken at the end of the reference range that it pushes past: at 245 MHz the plan's bank 8% fast can still reach the target from band 0.

## Planted fault

tests/faults/search_direction.patch makes each binary step keep its bit when the VCO counts fast, and takes the LSB trial's neighbour on the trial's own side of the target. On a copy with it, the bench counted 95 failed checks of 137 (tb/logic.py run by hand on the working tree of commit 46be75f); signoff's faults check runs it as fault search_direction. With the weighted search, on a copy of commit f28c6f0's tree outside the repository with the patch applied, `python3 tb/logic.py` counted 103 failed checks of 146, unknown_outputs 0, in 64.8 CPU seconds here.

## Results

| Run | unknown_outputs | failed checks | passed | CPU |
|---|---|---|---|---|
| `python3 tb/logic.py build/runs/logic1`, working tree of commit 46be75f | 0 | 0 | 163 | 27 s |
| bench `logic` in the CI runs of commits 749b1a8 and 34f6342 | 0 | 0 | 163 | |
| `signoff sim signoff/curlew.toml logic`, working tree of commit 2582c34 with the plant drifted by 0.19% (committed as 3b606a0) | 0 | 0 | 184 | 236 s of user time here for the whole signoff run, where the agreement bench's 24 ns release run at typ took 179 s; 69 s on the reference machine |
| fault search_direction in the same CI runs | 0 | 95 | | |
| `python3 tb/logic.py build/runs/logic_search2`, commit f28c6f0, the weighted search | 0 | 0 | 188 | 119.5 s here, where the agreement bench's 24 ns release run at typ took 179 s; about 35 s on the reference machine |
| fault search_direction by hand on a copy of commit f28c6f0 | 0 | 103 | 43 | 64.8 s here |
