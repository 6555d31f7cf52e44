Known-answer waveforms for the wrdata reader
* Run here with ngspice -b wrdata_sine.sp to remake wrdata_sine.txt
* 1 GHz tank pair of 0.3 V amplitude a side on 0.6 V, so 1.2 V differential peak to peak
vp p 0 sin(0.6 0.3 1e9 0 0 0)
vn n 0 sin(0.6 0.3 1e9 0 0 180)
* 1 kOhm load on a 1.2 V supply, so 1.2 mA and 1.44 mW
vdd vdd 0 1.2
rload vdd 0 1k
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 5n 0 10p
wrdata wrdata_sine.txt v(p) v(n) i(vdd)
.endc
.end
