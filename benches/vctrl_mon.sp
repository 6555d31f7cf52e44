Monitor thresholds from a slow vctrl ramp

* Feed supplies and enable
vsupply vdd 0 {vdd}
vloads loadsupply 0 {vdd}
vmonitor monitor_supply 0 {vdd}
vhalf half 0 {vdd/2}
venable enable_source 0 {vdd}
renable enable_source en 1k

* Bias the comparators
xbias vdd 0 en nbias pbias vco_node div_node cp_node out_node bias_cgm
xvco vco_node vco_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xcp cp_node cp_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xout out_node out_node 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv div_node div_node loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1

* Ramp vctrl from 0.1 to 0.95 vdd and back, 0.1 V/us
vramp ramp_source 0 pwl(0 {0.1*vdd} 1u {0.1*vdd} {1u+8.5*vdd*1u} {0.95*vdd} {1u+17*vdd*1u} {0.1*vdd})
rramp ramp_source vctrl 1k

* Load the outputs like a logic input
xmonitor monitor_supply 0 en nbias vctrl hi lo vctrl_mon
chi hi 0 5f
clo lo 0 5f

* Place a disabled monitor on the same ramp
vdisabled disabled_supply 0 {vdd}
xdisabled disabled_supply 0 0 nbias vctrl hi_off lo_off vctrl_mon
chi_off hi_off 0 5f
clo_off lo_off 0 5f

.option method=trap
.control
set num_threads=1
tran 1n 22.5u 0 2n

* Read crossings as a share of vdd
let supply = v(vdd)[0]
meas tran hi_rise_v find v(vctrl) when v(hi)=v(half) rise=1
meas tran hi_fall_v find v(vctrl) when v(hi)=v(half) fall=1
meas tran lo_fall_v find v(vctrl) when v(lo)=v(half) fall=1
meas tran lo_rise_v find v(vctrl) when v(lo)=v(half) rise=1
let hi_up = hi_rise_v / supply
let hi_down = hi_fall_v / supply
let lo_up = lo_fall_v / supply
let lo_down = lo_rise_v / supply
echo "hi_set_frac = $&hi_up"
echo "hi_clear_frac = $&hi_down"
echo "lo_clear_frac = $&lo_up"
echo "lo_set_frac = $&lo_down"

* Measure supply current, ladder included
meas tran monitor_current_a avg i(vmonitor) from=1u to=22.5u
let monitor_ua = -monitor_current_a * 1e6
echo "monitor_ua = $&monitor_ua"

* Check the disabled monitor
meas tran disabled_current_a avg i(vdisabled) from=1u to=22.5u
meas tran hi_off_v max v(hi_off) from=1u to=22.5u
meas tran lo_off_v max v(lo_off) from=1u to=22.5u
let disabled_na = -disabled_current_a * 1e9
let outputs_off_mv = max(hi_off_v, lo_off_v) * 1e3
echo "disabled_na = $&disabled_na"
echo "disabled_outputs_mv = $&outputs_off_mv"
.endc
.end
