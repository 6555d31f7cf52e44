Bias start-up and V/R currents

* Feed supplies and enable
vsupply vdd 0 {vdd}
vloads loadsupply 0 {vdd}
vhalf half 0 {vdd/2}
venable enable_source 0 pulse(0 {vdd} 20n 50p 50p 1 2)
renable enable_source en 1k

* Place the bias
xbias vdd 0 en nbias pbias vco_node div_node cp_node out_node bias_cgm

* Load each V/R output with its receiving diode
vvco vco_node vco_diode 0
xvco vco_diode vco_diode 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
vcp cp_node cp_diode 0
xcp cp_diode cp_diode 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
vout out_node out_diode 0
xout out_diode out_diode 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
vdiv div_diode div_node 0
xdiv div_diode div_diode loadsupply loadsupply sg13_lv_pmos w=16u l=1u ng=1 m=1

* Load nbias and pbias like the amplifiers, drains at mid-rail
xnload nload nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=6
vnload half nload 0
xpload pload pbias loadsupply loadsupply sg13_lv_pmos w=4u l=1u ng=1 m=2
vpload pload half 0

.option method=trap
.control
set num_threads=1
tran 20p 400n 0 0.1n

* Read settled values
let n = length(time) - 1
let ivco = i(vvco)[n] * 1e6
let icp = i(vcp)[n] * 1e6
let iout = i(vout)[n] * 1e6
let idiv = i(vdiv)[n] * 1e6
let inb = i(vnload)[n] * 1e6 / 6
let ipb = i(vpload)[n] * 1e6 / 2
let pwr = -i(vsupply)[n] * v(vdd)[n] * 1e3
echo "ivr_vco_ua = $&ivco"
echo "ivr_cp_ua = $&icp"
echo "ivr_out_ua = $&iout"
echo "ivr_div_ua = $&idiv"
echo "nbias_ua = $&inb"
echo "pbias_ua = $&ipb"
echo "power_mw = $&pwr"

* Read supply current before en
meas tran disabled_a find i(vsupply) at=15n
let disabled_na = -disabled_a * 1e9
echo "disabled_na = $&disabled_na"

* Find the last time any current is 2% off its final value
let final_cp = i(vcp)[n]
let final_div = i(vdiv)[n]
let final_nb = i(vnload)[n]
let late = (abs(i(vcp) - final_cp) gt 0.02 * final_cp) + (abs(i(vdiv) - final_div) gt 0.02 * final_div) + (abs(i(vnload) - final_nb) gt 0.02 * final_nb)
let marked = time * (late gt 0)
let settle = (vecmax(marked) - 20e-9) * 1e9
echo "startup_ns = $&settle"
.endc
.end
