* clock path for the stress test
.subckt curlew_clock vdd vss en ivr_vco
+ clkp clkn
xvco vdd vss vco_p vco_n ivr_vco vco_core
xout vdd vss vco_p vco_n clkp clkn cml_buf
.ends curlew_clock
