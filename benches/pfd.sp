* Phase-frequency detector bench
.param offset=0
.param tref=4e-9
.param tedge=40e-12
.param t0=1e-9

* Supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* Reference and feedback at 250 MHz through the buffers' output resistance
vref refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {0.5*tref-tedge} {tref})
rref refs ref 1k
vfb fbs 0 pulse(0 {vdd} {t0+offset} {tedge} {tedge} {0.5*tref-tedge} {tref})
rfb fbs fb 1k

* Reset held over the first edges, then released
vrst rsts 0 pwl(0 {vdd} 3.0n {vdd} 3.05n 0)
rrst rsts rst 1k

xdut vdd vss ref fb rst up upb dn dnb pfd

* Load with lock_det on its own supply
vsupl vddl 0 {vdd}
xlock vddl vss ref fb up dn phase_ok lock_det

* Load with the pump on its own supply, vctrl held at vmid
vsupp vddp 0 {vdd}
xbias vddp vss vddp nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm
xcp vddp vss vddp up upb dn dnb vctrl ivr_cp nbias pbias vddp vss vss cp
vmid mid 0 {vdd/2}
rmid mid vctrl 10
xvco ivr_vco ivr_vco vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
xout ivr_out ivr_out vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
xdiv ivr_div ivr_div vddp vddp sg13_lv_pmos w=16u l=1u ng=1 m=1

.option method=trap
.tran 3p 16.5n

.control
set num_threads=1
set worst = 0
foreach off 0 20 -20 200 -200 1000 -1000
  alterparam offset = $off*1e-12
  reset
  echo "offset: $off ps"
  tran 3p 16.5n
  let vh = 0.5*@vsup[dc]
  let offv = $off
  let alab = abs(offv)
  if offv lt 0
    set lab = "m$&alab"
  else
    set lab = "p$&alab"
  end
  * Check both outputs held low in reset
  meas tran up_rst max v(up) from=0.5n to=2.9n
  meas tran dn_rst max v(dn) from=0.5n to=2.9n
  let held = (up_rst lt 0.1*2*vh) * (dn_rst lt 0.1*2*vh)
  echo "held_$lab = $&held"
  * Measure pulses of the fourth cycle on the two vctrl switch gates, upb and dn
  meas tran upw trig v(upb) val=vh fall=1 td=12n targ v(upb) val=vh rise=1 td=12n
  meas tran dnw trig v(dn) val=vh rise=1 td=12n targ v(dn) val=vh fall=1 td=12n
  meas tran rstw trig v(xdut.rstn) val=vh fall=1 td=12n targ v(xdut.rstn) val=vh rise=1 td=12n
  let up_ps = upw*1e12
  let dn_ps = dnw*1e12
  let diff_ps = up_ps - dn_ps
  let err_ps = abs(diff_ps - offv)
  echo "up_ps_$lab = $&up_ps"
  echo "dn_ps_$lab = $&dn_ps"
  echo "diff_ps_$lab = $&diff_ps"
  if err_ps gt $worst
    set worst = "$&err_ps"
  end
  if offv eq 0
    * Reset pulse: both outputs high, and the RESET_B low time
    let reset_ns = 0.5*(upw + dnw)*1e9
    let rstn_low_ns = rstw*1e9
    echo "reset_ns = $&reset_ns"
    echo "rstn_low_ns = $&rstn_low_ns"
    * Skew between true and complement crossings
    meas tran tupr when v(up)=vh rise=1 td=12n
    meas tran tupbf when v(upb)=vh fall=1 td=12n
    meas tran tdnr when v(dn)=vh rise=1 td=12n
    meas tran tdnbf when v(dnb)=vh fall=1 td=12n
    let skew_up_ps = (tupbf - tupr)*1e12
    let skew_dn_ps = (tdnbf - tdnr)*1e12
    echo "skew_up_ps = $&skew_up_ps"
    echo "skew_dn_ps = $&skew_dn_ps"
    * Skew between the two vctrl switch gates, turning on and turning off
    meas tran tupbr when v(upb)=vh rise=1 td=12n
    meas tran tdnf when v(dn)=vh fall=1 td=12n
    let vctrl_on_skew_ps = (tdnr - tupbf)*1e12
    let vctrl_off_skew_ps = (tdnf - tupbr)*1e12
    echo "vctrl_on_skew_ps = $&vctrl_on_skew_ps"
    echo "vctrl_off_skew_ps = $&vctrl_off_skew_ps"
    * Split the reset path
    meas tran tq when v(xdut.qd)=vh rise=1 td=12n
    meas tran tand when v(xdut.both)=vh rise=1 td=12n
    meas tran tnor when v(xdut.rstn)=vh fall=1 td=12n
    meas tran tclr when v(xdut.qd)=vh fall=1 td=12n
    let and_ps = (tand - tq)*1e12
    let nor_ps = (tnor - tand)*1e12
    let clear_ps = (tclr - tnor)*1e12
    echo "and_ps = $&and_ps"
    echo "nor_ps = $&nor_ps"
    echo "clear_ps = $&clear_ps"
    * Measure supply currents over two cycles
    meas tran ipfd avg i(vsup) from=8.5n to=16.5n
    meas tran ilock avg i(vsupl) from=8.5n to=16.5n
    let pfd_ua = -ipfd*1e6
    let lock_det_ua = -ilock*1e6
    echo "pfd_ua = $&pfd_ua"
    echo "lock_det_ua = $&lock_det_ua"
  end
  meas tran ok_level find v(phase_ok) at=14.9n
  echo "phase_ok_v_$lab = $&ok_level"
end
echo "offset_error_max_ps = $worst"
.endc
.end
