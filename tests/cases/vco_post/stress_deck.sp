stress test deck
xclock vdd 0 en_clk ivr_vco
+ clkp clkn curlew_clock
.end
