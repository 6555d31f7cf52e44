* Two levels for the supply split

.subckt curlew_clock vdd vss en vctrl
+ clkp clkn fb
xvco vdd vss en vctrl vco_p vco_n vco_core
xcoil_vco vco_p vco_n vco_ct coil_vco
xout vdd vss en vco_p vco_n clkp clkn cml_buf
xilfd vdd vss en vco_p vco_n ilfd_p ilfd_n ilfd_core
xilfd_buf vdd vss en ilfd_p ilfd_n div_clk ilfd_buf
xdiv16 vdd vss div_clk rst fb div16
.ends curlew_clock

.subckt curlew_analog vdd vss en ref vctrl clkp clkn fb
xbias vdd vss en nbias bias_cgm
xref1 ref_b ref vdd vss sg13g2_inv_1
xref2 ref_buf ref_b vdd vss sg13g2_inv_2
xclock vdd vss en vctrl clkp clkn fb_div curlew_clock
xrst_inv div_run_b div_rst vdd vss sg13g2_inv_1
xrun div_run div_run_n ref_buf vdd div_run_b vdd vss sg13g2_dfrbp_1
xrun_inv div_hold div_run vdd vss sg13g2_inv_1
xref_dly1 ref_int ref_buf vdd vss sg13g2_buf_1
xref_load1 ref_load1 ref_int vdd vss sg13g2_buf_1
xfb_pfd fb_int fb_div vdd vss sg13g2_buf_2
xfb fb fb_div vdd vss sg13g2_buf_1
xref_ctrl ref_ctrl ref_b vdd vss sg13g2_inv_1
xclk_ctrl vdd vss ref_ctrl vss clk_ctrl tspc_div2
xfb_clk fb_clk fb_div vdd vss sg13g2_buf_1
xfb_half vdd vss fb_clk div_hold fb_half tspc_div2
xpfd vdd vss ref_int fb_int div_hold up upb dn dnb pfd
xcp vdd vss en up upb dn dnb vctrl nbias cp
xfilter vdd vss vctrl hold loop_filter
xlock vdd vss ref_int fb_int up dn phase_ok lock_det
xmon vdd vss en nbias vctrl vctrl_hi vctrl_lo vctrl_mon
.ends curlew_analog
