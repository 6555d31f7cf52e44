* Curlew analog top

.subckt curlew_analog vdd vss en ref band3 band2 band1 band0 div_band1 div_band0
+ trim2 trim1 trim0 en_vco en_div en_cp en_out div_rst hold
+ clkp clkn fb clk_ctrl fb_half phase_ok vctrl_hi vctrl_lo vctrl

* Bias and V/R reference
xbias vdd vss en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm

* Buffer the reference
xref1 ref_b ref vdd vss sg13g2_inv_1
xref2 ref_int ref_b vdd vss sg13g2_inv_2

* VCO, output buffer, ILFD and divide-by-16
xclock vdd vss en_vco en_div en_out vctrl band3 band2 band1 band0 div_band1 div_band0
+ div_hold ivr_vco ivr_div ivr_out clkp clkn fb_int curlew_clock

* Release the dividers on a reference edge
xrst_inv div_run_b div_rst vdd vss sg13g2_inv_1
xrun div_run div_run_n ref_int vdd div_run_b vdd vss sg13g2_dfrbp_1
xrun_inv div_hold div_run vdd vss sg13g2_inv_1

* Release the PFD on the next falling reference edge
* The PFD must not see the divider's first ripple edge ahead of a reference edge.
xpfd_run pfd_run pfd_run_n ref_b div_run div_run_b vdd vss sg13g2_dfrbp_1
xpfd_inv pfd_hold pfd_run vdd vss sg13g2_inv_1

* Buffer the feedback
xfb fb fb_int vdd vss sg13g2_buf_1

* Halve the reference and the feedback for the logic
xclk_ctrl vdd vss ref_int vss clk_ctrl tspc_div2
xfb_half vdd vss fb_int div_hold fb_half tspc_div2

* Detector, pump and filter
xpfd vdd vss ref_int fb_int pfd_hold up upb dn dnb pfd
xcp vdd vss en_cp up upb dn dnb vctrl ivr_cp nbias pbias trim2 trim1 trim0 cp
xfilter vdd vss vctrl hold loop_filter

* Lock and range monitors
xlock vdd vss ref_int fb_int up dn phase_ok lock_det
xmon vdd vss en nbias vctrl vctrl_hi vctrl_lo vctrl_mon

.ends curlew_analog
