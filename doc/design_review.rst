Design review
=============

This table keeps each finding of the design reviews, its fix and the test or run that covers it.
Cases 1 to 16 come from readings of the plan against the specification and its limits, which
worked concrete cases through it with arithmetic and short scripts and simulated no circuit.
Cases 17 to 30 come from the review of the first closed loop, which read its schematics, benches,
notes and sign-off files and the waveforms of a CI run at each corner. Cases 31 to 36 come from the
review of the logic, the model and the corners, which ran the model bench at two crossings of the
specification's ranges, read the VCO and ILFD schematics, the SPICE levels, the logic, the model, its
fit and their benches, made short transistor runs of the clock path and the divider at slow and fast,
and ran a whole CI on a clean clone.
Case 46 comes from a reading of the model bench's references against the gain table's ranges.
"Now" means the run exists in this tree. "Later" means it waits for a part
that is still on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - When
   * - 1
     - A count lock detector read "within one in 16", so a loop railed 0.33% slow, slipping a cycle every
       1.2 us, showed lock, and an unlocked ILFD inside its range looked the same.
     - high
     - Lock needs phase_ok from lock_det, the slip monitor on the free-running counts and vctrl inside
       vctrl_mon's window.
     - lock_det and vctrl_mon cells and their benches; the logic bench (tb/logic.py, doc/notes/logic_bench.md)
       closes curlew_ctrl around the model with the VCO held 0.3%, 1%, 3% and 6% off, vctrl railed low and
       high and the ILFD out of lock.
     - now
   * - 2
     - "Keep the nearer of the last two codes" never kept bands 0, 4, 8 or 12 and could leave 1.7 band steps.
     - high
     - The search ends on the bracketing pair k and k + 1, both counted again, and the nearer count wins.
       Both fb_half edges are counted (0.39% a count).
     - benches/tests/test_loop.py runs the loop bench's copy of the search with targets on bands 0, 4, 8,
       12 and 15, rising and falling banks. The logic bench repeats this on the RTL, half a count either
       side too, at 240, 245 and 250 MHz, and the model bench's search keeps every band the model's
       kept_bands allows.
     - now
   * - 3
     - After cal_fail the pump kept running and railed vctrl, and a bank 8% slow ended on band 1,
       which was never judged.
     - high
     - cal_fail is judged on the kept code's own count at both ends; hold stays on and the pump off.
     - Logic bench with both tanks shifted 8% slow (at 250 MHz) and 8% fast (at 240 MHz).
     - now
   * - 4
     - A stopped feedback clock hung the count handshake, and standby during the search kept a trial code.
     - high
     - Free-running Gray counters sampled in clk_ctrl; cal_done cleared when standby or en falls during
       the search; fb_half held in reset in standby.
     - curlew_analog holds fb_half in reset with div16. Logic bench with fb_half stopped from enable and
       once locked, standby at 20 points of the search and inside a count window; the Icarus reset test
       counts outputs left unknown.
     - now
   * - 5
     - Relock from vmid with a random divider phase took 1.25 to 1.9 us.
     - high
     - In standby the PFD is held in reset, so the pump's currents go to its dump node, and hold stays
       open so C1 keeps vctrl. The dividers and the PFD are released together on a retimed reference
       edge, with the PFD's reference delayed by the release latency (finding 22).
     - The release flip-flop and delay in curlew_analog and the standby bench; the model bench's relock
       over 16 release phases and both standby paths (99 us on C1 with the fitted leakage, and past a
       1 us standby limit from vmid), from the first-edge bounds that its own release run measures at
       that corner (doc/notes/model_bench.md).
     - now
   * - 6
     - The bandwidth window allows only a 1.5 to 1 spread of Kvco, and the first allowance was taken at
       the wrong vctrl.
     - high
     - R 10 kOhm, C1 33 pF, C2 0.5 pF and Icp x R = 2.05 V from the V/R reference; Kvco specified at the
       lock point; distributed-bias varactor.
     - The vco bench prints Kvco near vmid; the model bench's bandwidth and peaking rows, from each kept
       band's settled tuning; the planted fault filter_resistor (R halved) fails the bandwidth row.
     - now
   * - 7
     - An 8% ILFD range leaves 0.3% margin on the outer bands of a four-band group.
     - high
     - ILFD range at least 10% at every corner (12% nominal), a 75 MHz band step and map() set from the
       ILFD bench.
     - The ILFD sweep at the VCO's own swing (make ilfd-codes); the vcodiv bench's divider_margin over
       every band that the search can keep.
     - now
   * - 8
     - Tails from the constant-gm bias move by two over temperature; the output swing fell to 0.49 V at
       the slow-and-cold crossing.
     - high
     - The VCO, ILFD, pump and output buffer tails take the V/R reference.
     - bias_cgm with its V/R outputs; output_swing at every corner from the loop bench
       (doc/notes/cml_buf.md).
     - now
   * - 9
     - The loop bench did not settle in 0.7 us from vmid presets.
     - medium
     - The loop bench presets vctrl for the target from a short VCO run, so only the 0.5 rad step settles,
       and runs 140 reference cycles of the whole transistor loop (about 20 minutes a corner here). Its
       two-run form, with a behavioural clock path, is a make target for a slower machine.
     - The loop bench from a vmid preset at slow (make loop-vmid, doc/notes/loop.md): 3.5 ps on the kept
       band, 17 MHz from 8.0 GHz at vmid, and 278 ps and -3723 ppm from the band below, which can't reach
       8.0 GHz at slow.
     - now
   * - 10
     - A PFD of kit flip-flops resets in 0.45 to 0.7 ns, not 150 ps.
     - medium
     - Spur and static phase error budgeted at 0.5 ns.
     - PFD bench reset width (doc/notes/pfd.md); the pump bench rows ref_spur, ref_spur_mismatch and
       static_phase_error.
     - now
   * - 11
     - The pump has no headroom at vctrl 0.9 V at the slow corner.
     - medium
     - Pump matched over vmid plus or minus 0.25 V; the search residual keeps the lock point inside.
     - make pump-bench (doc/notes/cp.md).
     - now
   * - 12
     - One MIM device can't hold C1.
     - low
     - C1 built of at least six devices.
     - xschem/loop_filter.sch.
     - now
   * - 13
     - On standby exit the PFD, still in reset at the releasing reference edge, saw the divider's
       first ripple edge first and read a 3.5 ns lead for a 0.5 ns lag.
     - high
     - The PFD is released with the dividers and sees the reference through a delay that matches the
       release latency, so its first comparison pairs the releasing reference edge with the divider's
       first edge (finding 22).
     - The standby bench prints the first edge over every VCO phase at every corner; the loop bench
       releases the same way in every run. The model bench's relock starts from the first-edge bounds
       that its own release run of curlew_analog measures at the corner.
     - now
   * - 14
     - The lock window (0.19 vdd either side of vmid) leaves no room for temperature drift after a search
       residual of 0.9 band step, so lock can drop on a warm die.
     - medium
     - A locked loop keeps its band when vctrl reaches a window edge and flags it in status bit 3; the band
       is searched again only after lock is lost or at the next standby exit. vctrl_mon's low threshold
       moved to 0.323 vdd to leave the cold drift room at slow. The whole -40 to 125 C from calibration at
       any temperature is held only at fast (lock_window on signoff/pending).
     - The drift bench (benches/drift.py) at every corner and its row lock_temperature_span (at least
       50 C either way); the logic bench's drift and standby-exit cases; directed tests of status bit 3
       (doc/notes/lock_window.md).
     - now
   * - 15
     - The bandwidth row sampled two lock points and could miss the worst Kvco (2.7 MHz at a 245 MHz
       reference between bands).
     - high
     - Report the worst bandwidth and peaking over 240 to 250 MHz references and every band the search
       can keep, with Kvco at the resulting vctrl.
     - The model bench (benches/model_bench.py) prints the narrowest and the widest bandwidth and the
       largest peaking over references of 240 to 250 MHz in 1 MHz steps and every band that the search
       can keep there with a count one off, each at the Kvco of the settled tuning at its lock point.
     - now
   * - 16
     - The fallback gain calibration by two counts at vmid plus and minus 0.15 V can't resolve Kvco in
       the cold-lock time, and hold offers only vmid.
     - medium
     - icp_trim comes from a fixed table by reference range (register 12, written by the user) and kept
       band, chosen by model/gain_table.py from the fits at typ, slow, fast and the fast-and-hot crossing
       (finding 36).
     - The model bench with the table at every corner and at the crossings (signoff/cross.toml); directed
       tests of the table in the logic.
     - now
   * - 17
     - In lock the feedback sat 65 to 115 ps ahead of the reference (175 to 236 ps at slow), with
       reference-rate spikes on vctrl. The PFD's output stages drive far more gate than they were sized
       for, through unlike paths to the two switches on vctrl.
     - medium
     - Four driver chains in the PFD, each four inversions from the flip-flop's latch, sized for the
       pump's switch gates and skewed so each switch pair makes before it breaks; the reset delay buffer
       removed. The PFD bench is loaded with the real pump (doc/notes/pfd.md).
     - The loop bench's static_offset_ps at every corner (aim within 25 ps); the pump bench's rows
       ref_spur (every corner), ref_spur_mismatch (10 samples) and static_phase_error; the pfd bench.
     - now
   * - 18
     - Charge sharing on the pump's steering nodes gives about 7 fC a cycle into vctrl.
     - medium
     - The dump follower is faster (80 uA tails, 1 pF hold capacitor), so each pulse's charge is
       returned within the reference period; the steering nodes swing 74 to 148 mV a change-over
       against 293 to 320 mV before. They are not cascoded: at slow only 0.32 V is left for the
       source and its switch.
     - The pump bench's net charge per cycle against the offset, its steering-node swing and the
       dump node's return before each reference edge (doc/notes/pump_bench.md); pump_iv's dump-node
       offset over vmid plus or minus 0.25 V (dump_buffer_offset on signoff/pending).
     - now
   * - 19
     - The divider's margin at slow was measured with an ideal bias and drive.
     - high
     - The ILFD's cross pair, tail (20 times ivr) and injection device (20 um) sized for bias_cgm's
       current and the VCO's own swing at every corner (doc/notes/ilfd_core.md).
     - The vcodiv bench's divider_margin at every corner, on every band the search can keep, with
       bias_cgm and the VCO's measured swing. The loop bench at every corner from its 40 mV kick; it
       counts 640 VCO cycles in its last 20 feedback cycles and fails on a slip.
     - now
   * - 20
     - The injection bias replica is in triode, so vbi follows vdd and not the tank's common mode.
     - medium
     - The replica is replaced by a diode whose source is the coil's centre tap, fed at ivr/8, so
       the injection bias follows the tank's common mode; off bank switches park at the centre tap.
     - The ILFD notes (bias and range at every corner) and divider_margin. With the tank at rest at
       slow the bias feed has 0.141 V across it against its 0.190 V saturation voltage, but that state
       does not last in use: after a standby vbi charges from 0 V with the feed saturated throughout,
       and the extracted core locks 68 ns after the enables at slow, inside the logic's 112 ns wait
       (ILFD core and buffer note, The bias feed on the extracted core).
     - now
   * - 21
     - Tank nodes, cml_buf gates, varactor gates and off bank switches pass 1.6 V at fast.
     - high
     - The VCO's swing is held by an amplitude control, and its coil's centre tap is fed through
       about 33 Ohm, so the tank's common mode falls as the tail current rises at a start; cml_buf's
       gates are biased at 0.9 vdd; the ILFD's off bank switches sit at the centre tap.
     - Row stress from the vcodiv bench, which reads every device of vco_core, cml_buf, ilfd_core and
       ilfd_buf from the waveforms (model/stress.py), and the vco bench's own reading.
     - now
   * - 22
     - The first feedback edge after the release lands 1.0 to 1.9 rad late, and the pump starts unsettled.
     - high
     - div16, fb_half and the PFD are released together on a reference edge, and the PFD sees the
       reference through fifteen kit buffers whose delay tracks the release latency over the corners
       (a fixed early release can't: the latency spreads 495 ps over the corners and the free-running
       VCO adds 250 ps). The pump stays enabled through standby with both currents dumped.
     - The standby bench (benches/standby_exit.py) at every corner: the first edge over every VCO
       phase within 0.5 rad (doc/notes/standby_exit.md). The model bench's relock starts from the bounds
       of the fit's own release run, four releases a quarter div_clk period apart as in the standby
       bench; its first-edge latencies agree with the standby bench's within 10 ps (doc/notes/fit.md).
       At the slow-and-cold crossing the standby bench refuses its run (crossings on signoff/pending).
     - now
   * - 23
     - The vco bench feeds its tails from ideal sources and loads the divider clock with 11 fF; ILFD
       ranges were quoted at twice the VCO's smallest swing.
     - high
     - The vco bench runs the whole clock path (bias_cgm, curlew_clock with the ILFD, ilfd_buf and
       div16); the ILFD's ranges are quoted at the VCO's own swing.
     - The VCO rows at every corner; the ILFD sweep's ilfd_codes bench and vcodiv.
     - now
   * - 24
     - The loop bench passed with the feedback stopped over the last 15 cycles, and never checked the
       preset phase error.
     - high
     - Every reference edge of a judged window needs its feedback edge, and a run whose first comparison
       misses 0.5 rad by more than 0.05 rad (32 ps) fails.
     - model/tests (window_offsets with a stopped feedback and a single missing edge) and
       benches/tests (check_preset with a 1.07 ns first error); the loop bench applies both.
     - now
   * - 25
     - Figures in the README and notes named no run, or came from runs outside the tree.
     - medium
     - Each figure names its bench, corner, command and the commit of the run. The crossing runs quoted
       in the bias and monitor notes now come from benches/crossings.toml (`make crossings`); figures
       from runs outside the tree were dropped.
     - Reading the README and notes against the runs named in them.
     - now
   * - 26
     - The output swing was the mean cycle's, and the VCO rows were computed in deck control code.
     - medium
     - The worst cycle's swing; the VCO rows computed by benches/vco_post.py, the vco bench's post
       script.
     - model/tests: one low cycle near either end of the window; benches/tests/test_vco_post.py:
       known coverage and overlap, swapped columns, a falling band, a dead band, a garbled table.
     - now
   * - 27
     - Every leaf is a grid of devices joined by labels.
     - medium
     - Draw each leaf with signal flow, supplies and wires, netlists equal before and after. Every
       leaf is redrawn; the pump's sheet is written by xschem/draw_cp.py.
     - Netlist comparison for each redrawn leaf, by netgen with the kit's setup file and by sorted
       device lines (which also hold the estimated wire loads that netgen drops), in each leaf's note.
     - now
   * - 28
     - The output buffer's 124:1 tail buys swing with current while its output pole limits it.
     - low
     - Tail 110:1 with about 180 Ohm loads, gates biased at 0.9 vdd (doc/notes/cml_buf.md). It still
       draws 5.5 mA at typ against the 4 mA budget.
     - output_swing at every corner in the loop bench, and power.
     - now
   * - 29
     - The loop bench's phase step made a 70 ps reference pulse at slow, which released the dividers and
       the PFD early, so the first error was 1.07 ns and the run never settled.
     - high
     - The cause underneath was the divider's first edge after its release at 9 ns, before ilfd_buf's
       output had started at slow. The bench now releases at 17 ns, compares on a steady feedback edge,
       and refuses any reference pulse shorter than a quarter period and any first comparison that
       misses 0.5 rad.
     - benches/tests: shifts of each sign and size keep every pulse at least 1 ns wide, a late first
       edge is skipped, a runt is refused; the loop bench at slow in CI.
     - now
   * - 30
     - Two loop runs ended with "time not increasing": wrdata's time stamps repeated where ngspice took
       steps under 10 fs.
     - high
     - The decks print 12 digits, and the reader merges equal stamps but still refuses time that runs
       backwards.
     - model/tests: a file with repeated stamps is read, one with a backward step fails.
     - now
   * - 31
     - The model's tuning curve joined three points 0.25 V apart, so at slow on band 15 it read 0.077% fast
       at 0.45 V, put the lock point about 20 mV low and gave Kvco 10 to 15% off.
     - high
     - Each band is tuned at nine points 62.5 mV apart over vmid plus or minus 0.25 V in one settled run,
       and Kvco is the local slope (doc/notes/fit.md). The model's tuning on band 15 at slow at 0.45 V lies
       18 ppm from the transistors'. The agreement at slow improved from 28.6 to 23.75% and still misses.
     - The tuning_check bench (benches/model.toml) against 0.02%; model_agreement and bandwidth at every
       corner.
     - now
   * - 32
     - vcodiv measured the divider's lock edges at the VCO's swing before its amplitude control had
       settled, 0.259 against 0.221 V at slow.
     - medium
     - vcodiv presets each kept band's amplitude control where its probe left it, rings the tank and reads
       the settled swing in the same run; the ILFD sweep measures its drive from the VCO and types none in.
       divider_margin at slow is 3.52% at the settled 0.230 V, above the 3% that would call for a wider
       range.
     - divider_margin at every corner (doc/notes/vcodiv.md).
     - now
   * - 33
     - Stress was read only on the bands that the search can keep; from a full-tail start at fast band 15
       peaked at 1.62 V.
     - medium
     - vcodiv reads stress on all 16 bands from a full-tail start at vmid plus 0.25 V. The VCO's centre-tap
       feed resistor is longer (10u x 1.3u of rppd), which caps the start swing: band 15 at fast peaks at
       1.594 V, the varactor's gate to bulk.
     - Row stress over all 16 bands at every corner.
     - now
   * - 34
     - The standby exit had no row, so CI would not see a change push the first feedback edge out.
     - medium
     - The standby bench runs in signoff/curlew.toml for the locked row standby_exit, and releases four
       times a quarter div_clk period apart, so it bounds the capture threshold more tightly. The release
       delay is fourteen kit buffers with three more buffer inputs on the seventh, a step of about two
       thirds of a buffer: the CI run of 609067f gave 0.366, 0.326 and 0.388 rad at typ, slow and fast
       (doc/notes/standby_exit.md). Every ILFD, VCO and filter node and clk_ctrl's stage now sit at a rail
       or are kept in standby.
     - Row standby_exit at every corner; the standby operating-point bench (benches/standby_op.toml).
     - now
   * - 35
     - CI failed on a machine three times slower a thread and was over its CPU budget on a fast one; each
       loop corner ran twice, in the loop and the agreement benches.
     - high
     - The loop bench takes the two-run form: the fit, the settling run on a behavioural clock path tuned
       by the fit, and one transistor run started in lock through a 0.5 rad step, the last two side by
       side; the agreement bench is gone, and the whole loop is `make lock`. Each bench's minutes are three
       times its time on the fast machine, with patience for a slower one. The settling run keeps lock_det's
       input gates and a shifted copy of the reference in place of the release delay's middle; the pump
       bench probes fewer, shorter VCO runs; vcodiv cuts div16 after its first stage and stops once a side
       misses. A whole CI on a clean clone of 609067f took 78 minutes and 336 CPU minutes on an 8-core
       machine 2.5 to 3.4 times slower a thread than the budget's, with three whole-loop runs beside it:
       about 99 CPU minutes on the budget's machine, against 150.
     - A whole CI on a clean clone with each bench's CPU time and the machine's speed in the notes.
     - now
   * - 36
     - At the fast-and-hot crossing at 1.14 V the loop read 2.81 MHz and 1.54 dB, and at the slow-and-cold
       crossing the standby operating point of curlew_analog did not converge.
     - high
     - The search counts its final pair over 256 cycles and weighs a count under the target three times,
       so a kept lock point stays inside the pump's matched range where the cold varactor flattens above
       vmid; the gain table, chosen again from the fits of typ, slow, fast and both crossings with that
       search, sets icp_trim by reference range and kept band. The CI run of 609067f gave 3.48 to 4.05 MHz
       and 0.93 dB at the slow-and-cold crossing and 3.39 to 4.49 MHz and 1.33 dB at the fast-and-hot one
       (doc/notes/model_bench.md). The ILFD, its buffer, the VCO's amplitude control, clk_ctrl's stage and
       the filter's vmid divider are defined in standby, and the fit solves its standby and release points
       by gmin stepping.
     - Rows bandwidth_cross, peaking_cross, cold_lock_cross and relock_cross in signoff/cross.toml.
     - now
   * - 46
     - Judged on whole megahertz, range edges and band switches read 2.50 MHz and 1.70 dB.
     - high
     - Trim by 156.25 kHz range and band; R1 12 kOhm, C1 27.5 pF.
     - Bandwidth, peaking at every corner and crossing.
     - now
