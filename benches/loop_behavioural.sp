* Curlew loop, behavioural oscillator and dividers

* Supply and logic levels
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vtrim2 trim2_drive 0 {vdd}
rtrim2 trim2_drive trim2 1k
vhold hold_drive 0 0
rhold hold_drive hold 1k
vrst rst_drive 0 pwl(0 {vdd} 10.5n {vdd} 10.55n 0)
rrst rst_drive rst 1k

* Reference with a 0.5 rad lead over the feedback
vref ref_drive 0 pulse(0 {vdd} 0.682n 50p 50p 1.95n 4n)
rref ref_drive ref 50

* Behavioural VCO: Kvco 300 MHz/V through 8.0 GHz at vmid
avco vctrl vco_d oscillator
.model oscillator d_osc(cntl_array=[0 1.2] freq_array=[7.82e9 8.18e9] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)

* Behavioural divide by 32
adivide vco_d fb_d divider
.model divider d_fdiv(div_factor=32 high_cycles=16 rise_delay=1e-12 fall_delay=1e-12)
abridge [fb_d] [fb_ideal] bridge
.model bridge dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
rfb fb_ideal fb 200

* Detector, pump and filter on transistors
xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
xpfd vdd 0 ref fb rst up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb vctrl ivr_cp nbias pbias trim2 0 0 cp
xfilter vdd 0 vctrl hold loop_filter
.ic v(vctrl)=0.6 v(xfilter.zero)=0.6

.control
set num_threads=1
tran 1p 600n 0 10p
meas tran vctrl_start find v(vctrl) at=20n
meas tran vctrl_end avg v(vctrl) from=520n to=600n
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
echo "vctrl_end = $&vctrl_end"
.endc
.end
