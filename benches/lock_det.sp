* Lock detector bench
.param offset=0
.param tref=4e-9
.param tedge=40e-12
* First reference edge; fb's, up to 1.5 ns earlier, still comes after the start. With fb high at
* the operating point the detector's one-shot has two states, and at slow_cold none is found
.param t0=2e-9
* Reference high time as a share of its period; the detector's one-shots do not depend on it
.param duty=0.5

* Supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* Reference and feedback at 250 MHz through the buffers' output resistance
vref refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {duty*tref-tedge} {tref})
rref refs ref 1k
vfb fbs 0 pulse(0 {vdd} {t0+offset} {tedge} {tedge} {0.5*tref-tedge} {tref})
rfb fbs fb 1k
vrst rst 0 0

* Detector makes up and dn; pump gates as a 4 fF stand-in
xpfd vdd vss ref fb rst up upb dn dnb pfd
cup up 0 4f
cupb upb 0 4f
cdn dn 0 4f
cdnb dnb 0 4f

xdut vdd vss ref fb up dn phase_ok lock_det
* Load phase_ok with a synchroniser flip-flop
xsync sq sqn clkc phase_ok vdd vdd vss sg13g2_dfrbp_1
vclkc clkc 0 0
* Start its held latch from a known state: at the slow-and-cold crossing no operating point is found otherwise
.nodeset v(sq)=0 v(sqn)={vdd}

.option method=trap
.tran 5p 19n

.control
set num_threads=1
set lead_ok = 0
set lag_ok = 0
foreach off 500 -500 750 -750 1000 -1000 1250 -1250 1500 -1500
  alterparam offset = $off*1e-12
  reset
  echo "offset: $off ps"
  tran 5p 19n
  let vh = 0.5*@vsup[dc]
  let offv = $off
  let alab = abs(offv)
  if offv lt 0
    set lab = "m$&alab"
  else
    set lab = "p$&alab"
  end
  * Read phase_ok after four cycles, low and high through the last cycle
  meas tran ok_min min v(phase_ok) from=14n to=19n
  meas tran ok_max max v(phase_ok) from=14n to=19n
  let ok = ok_min gt vh
  let low = ok_max lt vh
  echo "phase_ok_$lab = $&ok"
  echo "phase_ok_v_$lab = $&ok_min"
  echo "phase_low_$lab = $&low"
  if offv eq 500
    * Measure the sampling delays; a delayed clock that never rises reads -1 ns
    let dref = -1e-9
    let dfb = -1e-9
    meas tran dref trig v(ref) val=vh rise=1 td=12.5n targ v(xdut.refd) val=vh rise=1 td=12.5n
    meas tran dfb trig v(fb) val=vh rise=1 td=12.5n targ v(xdut.fbd) val=vh rise=1 td=12.5n
    let delay_ref_ns = dref*1e9
    let delay_fb_ns = dfb*1e9
    echo "delay_ref_ns = $&delay_ref_ns"
    echo "delay_fb_ns = $&delay_fb_ns"
    * Check the one-shot is over, its RC node back above mid-rail, before the next reference edge
    * A node that never crosses or never returns reads -1 ns
    let tcross = -1
    let treturn = -1
    * Start half a nanosecond before ref rises at 14 ns, after the last cycle's one-shot has ended
    meas tran tcross when v(xdut.refr)=vh fall=1 td=13.5n
    meas tran treturn when v(xdut.refr)=vh rise=1 td=13.5n
    meas tran tfall when v(ref)=vh fall=1 td=12.5n
    meas tran tnext when v(ref)=vh rise=2 td=12.5n
    let rc_margin_ns = -1
    if tcross > 0
      if treturn > tcross
        let rc_margin_ns = (tnext - treturn)*1e9
      end
    end
    echo "rc_margin_ns = $&rc_margin_ns"
    * Check the reference's duty where the detector sees it
    meas tran tref_rise when v(ref)=vh rise=1 td=12.5n
    let ref_duty_pct = 100*(tfall - tref_rise)/(tnext - tref_rise)
    echo "ref_duty_pct = $&ref_duty_pct"
  end
end
.endc
.end
