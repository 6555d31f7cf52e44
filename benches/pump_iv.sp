Pump up and down currents against vctrl

* Feed supplies
vsupply vdd 0 {vdd}
vloads loadsupply 0 {vdd}

* Hold vctrl at vmid plus the sweep, through 10 Ohm
vmid mid 0 {vdd/2}
vsweep held mid dc 0
vsense_up held up_side 0
rhold_up up_side vctrl_up 10
vsense_dn held dn_side 0
rhold_dn dn_side vctrl_dn 10

* Drive logic levels through 100 Ohm
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 100
rlow low_source low 100

* Hold up high
xbias_up vdd 0 high nbias_up pbias_up vco_up div_up cp_up out_up bias_cgm
xcp_up vdd 0 high high low low high vctrl_up cp_up nbias_up pbias_up high low low cp

* Hold dn high
xbias_dn vdd 0 high nbias_dn pbias_dn vco_dn div_dn cp_dn out_dn bias_cgm
xcp_dn vdd 0 high low high high low vctrl_dn cp_dn nbias_dn pbias_dn high low low cp

* Leave up and dn low, both currents dumped, as in lock between pulses and in standby
vsense_idle held idle_side 0
rhold_idle idle_side vctrl_idle 10
xbias_idle vdd 0 high nbias_idle pbias_idle vco_idle div_idle cp_idle out_idle bias_cgm
xcp_idle vdd 0 high low high low high vctrl_idle cp_idle nbias_idle pbias_idle high low low cp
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

* Probe one loop filter, hold another at vmid
vprobe probe_source 0 dc {vdd/2} ac 1
vfilter probe_source filter_node 0
xfilter vdd 0 filter_node low loop_filter
xheld vdd 0 held_node high loop_filter
cheld held_node 0 10f

.control
set num_threads=1

* Sweep vctrl over vmid +- 0.25 V
dc vsweep -0.25 0.25 0.05
let offset = v(held) - v(mid)
let up_ua = -i(vsense_up) * 1e6
let dn_ua = i(vsense_dn) * 1e6
let mismatch = 200 * abs(up_ua - dn_ua) / (up_ua + dn_ua)
print offset v(held) up_ua dn_ua mismatch

* Report mismatch and Icp at vmid
let worst = vecmax(mismatch)
let middle = length(offset) / 2 - 0.5
let icp = (up_ua[middle] + dn_ua[middle]) / 2
let icp_up = up_ua[middle]
let icp_dn = dn_ua[middle]
echo "mismatch_pct = $&worst"
echo "icp_ua = $&icp"
echo "icp_up_ua = $&icp_up"
echo "icp_dn_ua = $&icp_dn"

* Report the dump buffer's offset from vctrl with both currents dumped
let dump_mv = (v(xcp_idle.dump) - v(vctrl_idle)) * 1e3
print offset dump_mv
let dump_low = dump_mv[0]
let dump_mid = dump_mv[middle]
let dump_high = dump_mv[length(offset) - 1]
let dump_worst = vecmax(abs(dump_mv))
echo "dump_low_mv = $&dump_low"
echo "dump_mid_mv = $&dump_mid"
echo "dump_high_mv = $&dump_high"
echo "dump_offset_mv = $&dump_worst"

* Compare the held vctrl with vmid
op
let hold_error = (v(held_node) - v(vdd) / 2) * 1e3
echo "hold_error_mv = $&hold_error"

* Take R at 100 MHz, C1 + C2 at 10 kHz
ac lin 1 100meg 100meg
let r_filter = 1 / real(i(vfilter))
let c2_filter = imag(i(vfilter)) / (2 * pi * 1e8) * 1e12
ac lin 1 10k 10k
let c_total = imag(i(vfilter)) / (2 * pi * 1e4) * 1e12
let icp_r = dc1.icp * 1e-6 * ac1.r_filter
let r_kohm = ac1.r_filter / 1e3
echo "filter_r_kohm = $&r_kohm"
echo "filter_c_total_pf = $&c_total"
echo "filter_c2_pf = $&ac1.c2_filter"
echo "icp_r_v = $&icp_r"
.endc
.end
