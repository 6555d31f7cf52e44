Pump currents settling from enable

* Feed supplies
vsupply vdd 0 {vdd}
vloads loadsupply 0 {vdd}

* Hold vctrl at vmid through 10 Ohm
vmid mid 0 {vdd/2}
vsense_up mid up_side 0
rhold_up up_side vctrl_up 10
vsense_dn mid dn_side 0
rhold_dn dn_side vctrl_dn 10

* Drive logic levels and the pump enable through 100 Ohm
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 100
rlow low_source low 100
venable enable_source 0 pulse(0 {vdd} 20n 50p 50p 1 2)
renable enable_source en 100

* Hold up high, bias already running
xbias_up vdd 0 high nbias_up pbias_up vco_up div_up cp_up out_up bias_cgm
xcp_up vdd 0 en high low low high vctrl_up cp_up nbias_up pbias_up high low low cp

* Hold dn high, bias already running
xbias_dn vdd 0 high nbias_dn pbias_dn vco_dn div_dn cp_dn out_dn bias_cgm
xcp_dn vdd 0 en low high high low vctrl_dn cp_dn nbias_dn pbias_dn high low low cp

* Leave up and dn low, as the detector does in standby; en rises with the others
vsense_idle mid idle_side 0
rhold_idle idle_side vctrl_idle 10
xbias_idle vdd 0 high nbias_idle pbias_idle vco_idle div_idle cp_idle out_idle bias_cgm
xcp_idle vdd 0 en low high low high vctrl_idle cp_idle nbias_idle pbias_idle high low low cp
xvco_idle vco_idle vco_idle 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout_idle out_idle out_idle 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv_idle div_idle div_idle loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1

* Load the other V/R outputs with their receiving diodes
xvco_up vco_up vco_up 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout_up out_up out_up 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv_up div_up div_up loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1
xvco_dn vco_dn vco_dn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout_dn out_dn out_dn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv_dn div_dn div_dn loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1

.option method=trap
.control
set num_threads=1
tran 20p 400n 0 0.1n

* Read leakage while disabled and settled currents
let n = length(time) - 1
meas tran off_up_a find i(vsense_up) at=15n
meas tran off_dn_a find i(vsense_dn) at=15n
let off_na = (abs(off_up_a) + abs(off_dn_a)) * 1e9
let up_final = -i(vsense_up)[n]
let dn_final = i(vsense_dn)[n]
let up_ua = up_final * 1e6
let dn_ua = dn_final * 1e6
meas tran off_idle_a find i(vsense_idle) at=15n
let standby_na = abs(off_idle_a) * 1e9
echo "disabled_leak_na = $&off_na"
echo "standby_leak_na = $&standby_na"

* Read leakage enabled with both currents dumped, as in standby with the pump running
meas tran dumped_a find i(vsense_idle) at=395n
let dumped_na = abs(dumped_a) * 1e9
echo "dumped_leak_na = $&dumped_na"
echo "enabled_up_ua = $&up_ua"
echo "enabled_dn_ua = $&dn_ua"

* Find the last time either current is 2% off its final value
let late = (abs(-i(vsense_up) - up_final) gt 0.02 * up_final) + (abs(i(vsense_dn) - dn_final) gt 0.02 * dn_final)
let marked = time * (late gt 0)
let settle = (vecmax(marked) - 20e-9) * 1e9
echo "enable_settle_ns = $&settle"
.endc
.end
