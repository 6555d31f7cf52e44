* Curlew clock path

.subckt curlew_clock vdd vss en_vco en_div en_out vctrl band3 band2 band1 band0 div_band1 div_band0
+ rst ivr_vco ivr_div ivr_out clkp clkn fb

* VCO, coil and output buffer
xvco vdd vss en_vco vctrl band3 band2 band1 band0 vco_p vco_n ivr_vco vco_ct vco_core
xcoil_vco vco_p vco_n vco_ct coil_vco
xout vdd vss en_out vco_p vco_n clkp clkn ivr_out cml_buf

* Injection-locked divide-by-2
xilfd vdd vss en_div vco_p vco_n ilfd_p ilfd_n ilfd_ct div_band1 div_band0 ivr_div ilfd_core
xcoil_ilfd ilfd_p ilfd_n ilfd_ct coil_ilfd
xilfd_buf vdd vss en_div ilfd_p ilfd_n div_clk ilfd_buf

* Divide by 16
xdiv16 vdd vss div_clk rst fb div16

.ends curlew_clock
