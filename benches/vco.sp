VCO bench: bands, gain, swing and device voltages

* Take the clock path as the loop has it: VCO, output buffer, ILFD, its buffer and div16
.include $ROOT/spice/div16.spice
.include $ROOT/spice/curlew_clock.spice

* Feed the supply and the V/R bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en nbias pbias ivr_vco ivr_div ivr_cp ivr_out bias_cgm

* Enable the clock path apart from the bias, for the start-up run
ven_clk en_clk_s 0 pwl(0 {vdd} 1u {vdd})
ren_clk en_clk_s en_clk 1k

* Drive the band bits and the divider code through 1 kOhm, as the logic does
vb3 b3_s 0 0
rb3 b3_s band3 1k
vb2 b2_s 0 0
rb2 b2_s band2 1k
vb1 b1_s 0 0
rb1 b1_s band1 1k
vb0 b0_s 0 0
rb0 b0_s band0 1k
vd1 d1_s 0 0
rd1 d1_s div_band1 1k
vd0 d0_s 0 0
rd0 d0_s div_band0 1k

* Drive vctrl through 100 Ohm; 0.5 pF stands in for the loop filter's C2
vctl vctrl_s 0 pwl(0 0.3 1u 0.3)
rctl vctrl_s vctrl 100
cctl vctrl 0 0.5p

* Load the outputs as the loop does: 150 fF a side, div16 driving 5 fF
* Hold div16 in reset, as the fit's and the pump's probes do: its stages still load ilfd_buf,
* and each run costs about a third less
xclock vdd 0 en_clk en_clk en_clk vctrl band3 band2 band1 band0 div_band1 div_band0 vdd
+ ivr_vco ivr_div ivr_out clkp clkn fb curlew_clock
cclkp clkp 0 150f
cclkn clkn 0 150f
cfb fb 0 5f

* Ring the tank as the loop bench does: 40 mV across the coil starts about 13 mA in it
* Preset the tail gate near its regulated value (a line through the three corners' settled values),
* so that the first nanoseconds hold no start from full tail current; the start-up run covers the start from rest
.ic v(xclock.vco_p)={vdd+0.02} v(xclock.vco_n)={vdd-0.02} v(xclock.xvco.tg)={1.675-0.917*vdd}

* The varactor gates need source stepping for the operating point; gmin stepping only fails first,
* except with both ILFD bank bits set (below)
.option klu gminsteps=0 method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15
.csparam vsup={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Set the run: 2.5 ps steps (50 a cycle at 8 GHz), 40 cycles a point after 2.5 ns
let step = 2.5e-12
let cycles = 40
let settle = 2.5n
let vmid = 0.5*vsup
let ok = 1
let f_prev = vector(2)
let f_prev[0] = 6.4e9
let f_prev[1] = 6.4e9
let swing_best = 0
let best_band = 15
let best_vctrl = 0.9
echo "# vco bench: one row a point; times in s, voltages in V, frequency in GHz" > vco_table.txt
echo "# band point vctrl freq_ghz t_first t_last vp_max vp_min vn_max vn_min buf_min_vppd" >> vco_table.txt

* Sweep bands 0 to 15 at 0.3 and 0.9 V, and band 8 also at vmid -+ 0.1 V, each point from its operating point
let b = 0
while b < 16
  let npoints = 2
  if b = 8
    let npoints = 4
  end
  let vlist = vector(4)
  let vlist[0] = 0.3
  let vlist[1] = 0.9
  let vlist[2] = vmid - 0.1
  let vlist[3] = vmid + 0.1
  let p = 0
  while p < npoints
    let bit3 = floor(b/8)
    let bit2 = floor(b/4) - 2*floor(b/8)
    let bit1 = floor(b/2) - 2*floor(b/4)
    let bit0 = b - 2*floor(b/2)
    let v3 = bit3*vsup
    let v2 = bit2*vsup
    let v1 = bit1*vsup
    let v0 = bit0*vsup
    alter vb3 dc = $&v3
    alter vb2 dc = $&v2
    alter vb1 dc = $&v1
    alter vb0 dc = $&v0
    * set the divider code from the logic's reset map
    let dcode = 0
    if b < 13
      let dcode = 1
    end
    if b < 10
      let dcode = 2
    end
    if b < 6
      let dcode = 3
    end
    let d1 = floor(dcode/2)*vsup
    let d0 = (dcode - 2*floor(dcode/2))*vsup
    alter vd1 dc = $&d1
    alter vd0 dc = $&d0
    * Take dynamic gmin stepping with both ILFD bank bits set: at the slow-and-cold crossing
    * source stepping alone finds no operating point there
    if dcode = 3
      option gminsteps=1
    else
      option gminsteps=0
    end
    let vc = vlist[p]
    alter @vctl[pwl] = [ 0 $&vc 1u $&vc ]
    * run 41.5 cycles past the settling at 95% of the band below
    let guess = f_prev[0]
    if p = 1
      let guess = f_prev[1]
    end
    let tstop = settle + (cycles + 1.5)/(0.95*guess)
    tran $&step $&tstop 0 $&step
    let vd = v(xclock.vco_p) - v(xclock.vco_n)
    let vbuf = v(clkp) - v(clkn)
    set bandname = "$&b"
    set pointname = "$&p"
    let m_t1 = -1
    let m_t2 = -1
    meas tran m_t1 when vd=0 rise=1 td=$&settle
    meas tran m_t2 when vd=0 rise=41 td=$&settle
    let good = 0
    if m_t1 > 0
      if m_t2 > m_t1
        let good = 1
      end
    end
    if good = 1
      meas tran m_pmax max v(xclock.vco_p) from=$&m_t1 to=$&m_t2
      meas tran m_pmin min v(xclock.vco_p) from=$&m_t1 to=$&m_t2
      meas tran m_nmax max v(xclock.vco_n) from=$&m_t1 to=$&m_t2
      meas tran m_nmin min v(xclock.vco_n) from=$&m_t1 to=$&m_t2
      let f = cycles/(m_t2 - m_t1)/1e9
      * take the buffer's worst cycle
      let buf_min = 10
      let c = 1
      let c_start = m_t1
      while c <= cycles
        let c_rise = c + 1
        meas tran c_stop when vd=0 rise=$&c_rise td=$&settle
        meas tran c_top max vbuf from=$&c_start to=$&c_stop
        meas tran c_bottom min vbuf from=$&c_start to=$&c_stop
        if c_top - c_bottom < buf_min
          let buf_min = c_top - c_bottom
        end
        let c_start = c_stop
        let c = c + 1
      end
      echo "$&b $&p $&vc $&f $&m_t1 $&m_t2 $&m_pmax $&m_pmin $&m_nmax $&m_nmin $&buf_min" >> vco_table.txt
      * keep the guess for the next band, and the point with the most swing
      if p < 2
        let f_prev[p] = f*1e9
      end
      let swing = 0.5*(m_pmax - m_pmin)
      if swing > swing_best
        let swing_best = swing
        let best_band = b
        let best_vctrl = vc
      end
    else
      let ok = 0
      echo "error: band {$bandname} at vctrl $&vc V gave too few crossings"
    end
    * keep the terminal voltages of every VCO and buffer device for the post script
    wrdata nodes_b{$bandname}_p{$pointname}.txt v(vdd) v(vctrl) v(band3) v(band2) v(band1) v(band0) v(en_clk) v(ivr_vco) v(ivr_out) v(clkp) v(clkn) v(xclock.vco_p) v(xclock.vco_n) v(xclock.xvco.tail) v(xclock.xvco.tg) v(xclock.xvco.enb) v(xclock.xvco.pk) v(xclock.xvco.pkl) v(xclock.xvco.ref) v(xclock.xvco.cs) v(xclock.xvco.rg) v(xclock.xvco.bp0) v(xclock.xvco.bn0) v(xclock.xvco.bp1) v(xclock.xvco.bn1) v(xclock.xvco.bp2) v(xclock.xvco.bn2) v(xclock.xvco.bp3) v(xclock.xvco.bn3) v(xclock.xvco.bandb0) v(xclock.xvco.bandb1) v(xclock.xvco.bandb2) v(xclock.xvco.bandb3) v(xclock.xvco.gp0) v(xclock.xvco.gn0) v(xclock.xvco.gp1) v(xclock.xvco.gn1) v(xclock.xvco.gp2) v(xclock.xvco.gn2) v(xclock.xvco.vb1) v(xclock.xvco.vb2) v(xclock.xvco.lad) v(xclock.xout.gp) v(xclock.xout.gn) v(xclock.xout.tail) v(xclock.xout.enb) v(xclock.xout.vbg)
    * start the next operating point afresh: source stepping from this run's last state can fail
    destroy all
    reset
    let p = p + 1
  end
  let b = b + 1
end

* Start the clock path from rest at the point with the most swing
set bandname = "$&best_band"
echo "# start-up: band {$bandname} at vctrl $&best_vctrl V, clock path enabled at 3 ns, after the preset tail gate has discharged" >> vco_table.txt
let b = best_band
let v3 = floor(b/8)*vsup
let v2 = (floor(b/4) - 2*floor(b/8))*vsup
let v1 = (floor(b/2) - 2*floor(b/4))*vsup
let v0 = (b - 2*floor(b/2))*vsup
alter vb3 dc = $&v3
alter vb2 dc = $&v2
alter vb1 dc = $&v1
alter vb0 dc = $&v0
let dcode = 0
if b < 13
  let dcode = 1
end
if b < 10
  let dcode = 2
end
if b < 6
  let dcode = 3
end
let d1 = floor(dcode/2)*vsup
let d0 = (dcode - 2*floor(dcode/2))*vsup
alter vd1 dc = $&d1
alter vd0 dc = $&d0
if dcode = 3
  option gminsteps=1
else
  option gminsteps=0
end
alter @vctl[pwl] = [ 0 $&best_vctrl 1u $&best_vctrl ]
alter @ven_clk[pwl] = [ 0 0 3n 0 3.05n $&vsup 1u $&vsup ]
* The tail starts from off in standby and follows the soft start, so the tank first grows some
* 19 ns after enable at typ; 45 ns covers its first peak and its settling.
let t_startup = 45n
tran $&step $&t_startup 0 $&step
meas tran s_peak max v(xclock.vco_p)
echo "startup $&b $&best_vctrl $&s_peak" >> vco_table.txt
wrdata nodes_startup.txt v(vdd) v(vctrl) v(band3) v(band2) v(band1) v(band0) v(en_clk) v(ivr_vco) v(ivr_out) v(clkp) v(clkn) v(xclock.vco_p) v(xclock.vco_n) v(xclock.xvco.tail) v(xclock.xvco.tg) v(xclock.xvco.enb) v(xclock.xvco.pk) v(xclock.xvco.pkl) v(xclock.xvco.ref) v(xclock.xvco.cs) v(xclock.xvco.rg) v(xclock.xvco.bp0) v(xclock.xvco.bn0) v(xclock.xvco.bp1) v(xclock.xvco.bn1) v(xclock.xvco.bp2) v(xclock.xvco.bn2) v(xclock.xvco.bp3) v(xclock.xvco.bn3) v(xclock.xvco.bandb0) v(xclock.xvco.bandb1) v(xclock.xvco.bandb2) v(xclock.xvco.bandb3) v(xclock.xvco.gp0) v(xclock.xvco.gn0) v(xclock.xvco.gp1) v(xclock.xvco.gn1) v(xclock.xvco.gp2) v(xclock.xvco.gn2) v(xclock.xvco.vb1) v(xclock.xvco.vb2) v(xclock.xvco.lad) v(xclock.xout.gp) v(xclock.xout.gn) v(xclock.xout.tail) v(xclock.xout.enb) v(xclock.xout.vbg)

* Mark the table complete only when every point oscillated
if ok = 1
  echo "# end" >> vco_table.txt
else
  echo "error: some points gave too few crossings; the table is incomplete"
end
rusage totalcputime
.endc
.end
