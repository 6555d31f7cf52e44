* Curlew analog top

.subckt curlew_analog vdd vss en ref band3 band2 band1 band0 div_band1 div_band0
+ trim2 trim1 trim0 en_vco en_div en_cp en_out div_rst hold
+ clkp clkn fb clk_ctrl fb_half phase_ok vctrl_hi vctrl_lo vctrl

* Bias and V/R reference
xbias vdd vss en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm

* Buffer the reference
xref1 ref_b ref vdd vss sg13g2_inv_1
xref2 ref_buf ref_b vdd vss sg13g2_inv_2

* VCO, output buffer, ILFD and divide-by-16
xclock vdd vss en_vco en_div en_out vctrl band3 band2 band1 band0 div_band1 div_band0
+ div_hold ivr_vco ivr_div ivr_out clkp clkn fb_div curlew_clock

* Release div16, fb_half and the PFD together on a reference edge
* div_rst changes just after a clk_ctrl edge, so it meets the flop's recovery time.
xrst_inv div_run_b div_rst vdd vss sg13g2_inv_1
xrun div_run div_run_n ref_buf vdd div_run_b vdd vss sg13g2_dfrbp_1
xrun_inv div_hold div_run vdd vss sg13g2_inv_1

* Delay the detector's reference by the release latency
* The divider's first edge comes one release (flop, inverter, reset inverter), a wait for
* div_clk and four halving stages after the releasing edge. Fourteen kit buffers, which
* scale with the corner as those gates do, delay the PFD's copy of that edge by the latency
* plus half a div_clk period, so the first feedback edge lands on it at every corner.
* Three more buffer inputs on ref_dly7 add about two thirds of a buffer's delay (26, 37 and
* 50 ps at fast, typ and slow), a step finer than a whole buffer: fifteen buffers with these
* loads put slow's range 82 ps early of the centre and fast's 24 ps late, sixteen without
* them slow's past 0.5 rad. Their outputs drive nothing.
xref_dly1 ref_dly1 ref_buf vdd vss sg13g2_buf_1
xref_dly2 ref_dly2 ref_dly1 vdd vss sg13g2_buf_1
xref_dly3 ref_dly3 ref_dly2 vdd vss sg13g2_buf_1
xref_dly4 ref_dly4 ref_dly3 vdd vss sg13g2_buf_1
xref_dly5 ref_dly5 ref_dly4 vdd vss sg13g2_buf_1
xref_dly6 ref_dly6 ref_dly5 vdd vss sg13g2_buf_1
xref_dly7 ref_dly7 ref_dly6 vdd vss sg13g2_buf_1
* Load ref_dly7 with three buffer inputs
xref_load1 ref_load1 ref_dly7 vdd vss sg13g2_buf_1
xref_load2 ref_load2 ref_dly7 vdd vss sg13g2_buf_1
xref_load3 ref_load3 ref_dly7 vdd vss sg13g2_buf_1
xref_dly8 ref_dly8 ref_dly7 vdd vss sg13g2_buf_1
xref_dly9 ref_dly9 ref_dly8 vdd vss sg13g2_buf_1
xref_dly10 ref_dly10 ref_dly9 vdd vss sg13g2_buf_1
xref_dly11 ref_dly11 ref_dly10 vdd vss sg13g2_buf_1
xref_dly12 ref_dly12 ref_dly11 vdd vss sg13g2_buf_1
xref_dly13 ref_dly13 ref_dly12 vdd vss sg13g2_buf_1
xref_dly14 ref_int ref_dly13 vdd vss sg13g2_buf_2

* Buffer the feedback
* The detector's feedback has a buffer and loads like its reference's, so both flip-flops see
* the same edge rate; a slower feedback edge triggers later and sets a static offset.
xfb_pfd fb_int fb_div vdd vss sg13g2_buf_2
xfb fb fb_div vdd vss sg13g2_buf_1

* Halve the reference and the feedback for the logic
* clk_ctrl's halving stage loads its clock differently in its two states, so it has its own
* buffer: on ref_buf it made the detector's reference periods alternate by 3.9 ps at fast.
* Its TSPC stage is never reset, since the logic runs on clk_ctrl through standby; a weak
* keeper holds the stage's state node while the reference stands low (tspc_div2_kept below).
xref_ctrl ref_ctrl ref_b vdd vss sg13g2_inv_1
xclk_ctrl vdd vss ref_ctrl vss clk_ctrl tspc_div2_kept
* fb_half's stage has its own buffer too: on fb_div it made the detector's feedback periods
* alternate by 6 ps.
xfb_clk fb_clk fb_div vdd vss sg13g2_buf_1
xfb_half vdd vss fb_clk div_hold fb_half tspc_div2

* Detector, pump and filter
xpfd vdd vss ref_int fb_int div_hold up upb dn dnb pfd
xcp vdd vss en_cp up upb dn dnb vctrl ivr_cp nbias pbias trim2 trim1 trim0 cp
xfilter vdd vss vctrl hold loop_filter

* Lock and range monitors
xlock vdd vss ref_int fb_int up dn phase_ok lock_det
xmon vdd vss en nbias vctrl vctrl_hi vctrl_lo vctrl_mon

.ends curlew_analog

* Halving stage with a keeper
* tspc_div2's devices, name for name, and a weak inverter from q back to qb. With clk low qb
* has no driver, and a reference held low left it where leakage put it (0.65 V at slow_cold),
* so the standby operating point had no defined solution. benches/tests/test_curlew_analog.py
* checks that M1 to M16 match the tspc_div2 schematic's netlist.
.subckt tspc_div2_kept vdd vss clk rst q
XM1 rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 rstb rst vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XM3 n1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM4 a clk n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM5 a qb n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 n2 rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM7 a rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM8 b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM9 b a n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM10 n3 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM11 qb b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM12 qb clk n4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM13 n4 b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM14 qb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM15 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM16 q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* Keep qb: narrowest width, 1 um long, a few uA against M11's and M12's hundreds, so the
* stage's edges move little, yet far above the off leakage it holds qb against.
XM17 qb q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XM18 qb q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XC1 clk vss cparasitic C=2f
XC2 q vss cparasitic C=2f
XC3 qb vss cparasitic C=0.5f
.ends tspc_div2_kept
