VCO bench: band coverage, overlap and gain

* split the supplies to read each block's current
vddv vdd_vco 0 {vdd}
vddb vdd_buf 0 {vdd}
vddi vdd_bias 0 {vdd}

* stand in for the bias_cgm outputs ivr_vco and ivr_out
ivco vdd_bias ivr_vco dc 50u
ibuf vdd_bias ivr_buf dc 50u

* drive enable, band bits and vctrl through source resistors
ven en_s 0 {vdd}
ren en_s en 1k
vb3 b3_s 0 0
rb3 b3_s band3 1k
vb2 b2_s 0 0
rb2 b2_s band2 1k
vb1 b1_s 0 0
rb1 b1_s band1 1k
vb0 b0_s 0 0
rb0 b0_s band0 1k
vctl vctrl_s 0 0.3
rctl vctrl_s vctrl 1k
* stand in for the loop filter's C2
cctl vctrl 0 0.5p

* load the oscillator with the output buffer, 150 fF a side
xvco vdd_vco 0 en vctrl band3 band2 band1 band0 outp outn ivr_vco vco_core
xl outp outn vdd_vco coil_vco
xbuf vdd_buf 0 en outp outn clkp clkn ivr_buf cml_buf
cclkp clkp 0 150f
cclkn clkn 0 150f

* load the tank with the divider and its buffer, as in the loop
vddd vdd_div 0 {vdd}
* stand in for the bias_cgm output ivr_div
idiv ivr_div 0 dc 50u
vd1 d1_s 0 0
rd1 d1_s div_band1 1k
vd0 d0_s 0 0
rd0 d0_s div_band0 1k
xdiv vdd_div 0 en outp outn div_p div_n div_ct div_band1 div_band0 ivr_div ilfd_core
xldiv div_p div_n div_ct coil_ilfd
xdivbuf vdd_div 0 en div_p div_n div_clk ilfd_buf
* stand in for the clock input of div16
cdivclk div_clk 0 11f

* kick the tank: 40 mV across the coil starts about 13 mA in it
.ic v(outp)={vdd+0.02} v(outn)={vdd-0.02}

.option method=trap
.csparam vsup={vdd}
.control
set num_threads=1

* read the supply for this corner
let vmid = 0.5*vsup

* set the run: 1.5 ns start-up, then 40 cycles, 2 ps steps
let tstart = 1.5n
let tstop = 7.7n
let cycles = 40
let vlist = vector(3)
let vlist[0] = 0.3
let vlist[1] = 0.6
let vlist[2] = 0.9
let freq = vector(48)*0
let side = vector(48)*0
let bufpp = vector(48)*0
let ok = vector(1) + 1
let kf = vector(2)*0
let ivco = vector(1)*0
let ibuf = vector(1)*0
let flo = vector(16)*0
let fhi = vector(16)*0
let overlap = vector(15)*0

* sweep bands 0 to 15 at each vctrl
let b = 0
while b < 16
  let bit3 = floor(b/8)
  let bit2 = floor(b/4) - 2*floor(b/8)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit0 = b - 2*floor(b/2)
  let j = 0
  while j < 3
    let k = 3*b + j
    let vc = vlist[j]
    let v3 = bit3*vsup
    let v2 = bit2*vsup
    let v1 = bit1*vsup
    let v0 = bit0*vsup
    alter vctl dc = $&vc
    alter vb3 dc = $&v3
    alter vb2 dc = $&v2
    alter vb1 dc = $&v1
    alter vb0 dc = $&v0
    * set the divider code from the map() reset table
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
    tran 1p $&tstop 0 2p
    let vd = v(outp)-v(outn)
    let vb = v(clkp)-v(clkn)
    * mark the crossings missing until measured
    let m_t1 = -1
    let m_t2 = -1
    meas tran m_t1 when vd=0 rise=1 td=$&tstart
    meas tran m_t2 when vd=0 rise=41 td=$&tstart
    set bandname = "$&b"
    if m_t1 > 0
      if m_t2 > m_t1
        meas tran m_dtop max vd from=$&m_t1 to=$&m_t2
        meas tran m_dbottom min vd from=$&m_t1 to=$&m_t2
        meas tran m_ptop max v(outp) from=$&m_t1 to=$&m_t2
        meas tran m_pbottom min v(outp) from=$&m_t1 to=$&m_t2
        meas tran m_btop max vb from=$&m_t1 to=$&m_t2
        meas tran m_bbottom min vb from=$&m_t1 to=$&m_t2
        let swing = m_dtop - m_dbottom
        let freq[k] = cycles/(m_t2 - m_t1)/1e9
        let side[k] = 0.5*(m_ptop - m_pbottom)
        let bufpp[k] = m_btop - m_bbottom
        * require a full-size oscillation, not a decaying kick
        if swing < 0.3
          let ok[0] = 0
          echo "error: band {$bandname} did not oscillate, $&swing V peak to peak"
        end
        * read supply currents on the middle band at vmid
        if k = 25
          meas tran m_ivco avg i(vddv) from=$&m_t1 to=$&m_t2
          meas tran m_ibuf avg i(vddb) from=$&m_t1 to=$&m_t2
          let ivco[0] = -1000*m_ivco
          let ibuf[0] = -1000*m_ibuf
        end
      else
        let ok[0] = 0
        echo "error: band {$bandname} did not oscillate, too few crossings"
      end
    else
      let ok[0] = 0
      echo "error: band {$bandname} did not oscillate, no crossing"
    end
    let j = j + 1
  end
  let b = b + 1
end

* measure the gain on band 8 at vmid +- 0.1 V
let j = 0
while j < 2
  let vc = vmid - 0.1 + 0.2*j
  alter vctl dc = $&vc
  alter vb3 dc = $&vsup
  alter vb2 dc = 0
  alter vb1 dc = 0
  alter vb0 dc = 0
  alter vd1 dc = $&vsup
  alter vd0 dc = 0
  tran 1p $&tstop 0 2p
  let vd = v(outp)-v(outn)
  let m_t1 = -1
  let m_t2 = -1
  meas tran m_t1 when vd=0 rise=1 td=$&tstart
  meas tran m_t2 when vd=0 rise=41 td=$&tstart
  if m_t1 > 0
    if m_t2 > m_t1
      meas tran m_dtop max vd from=$&m_t1 to=$&m_t2
      meas tran m_dbottom min vd from=$&m_t1 to=$&m_t2
      let swing = m_dtop - m_dbottom
      if swing < 0.3
        let ok[0] = 0
        echo "error: band 8 did not oscillate at vmid"
      end
      let kf[j] = cycles/(m_t2 - m_t1)/1e9
    else
      let ok[0] = 0
      echo "error: band 8 did not oscillate at vmid, too few crossings"
    end
  else
    let ok[0] = 0
    echo "error: band 8 did not oscillate at vmid, no crossing"
  end
  let j = j + 1
end

* collect the figures
let b = 0
while b < 16
  let flo[b] = freq[3*b]
  let fhi[b] = freq[3*b + 2]
  let b = b + 1
end
let b = 0
while b < 15
  let step = 0.5*(flo[b + 1] - flo[b] + fhi[b + 1] - fhi[b])
  let overlap[b] = 100*(fhi[b] - flo[b + 1])/step
  * a band that does not step up has no overlap to claim
  if step <= 0
    let overlap[b] = -100
  end
  let b = b + 1
end
let f_low = vecmin(freq)
let f_high = vecmax(freq)
let overlap_min = vecmin(overlap)
let kvco = 1000*(kf[1] - kf[0])/0.2
let side_max = vecmax(side)
let side_min = vecmin(side)
let buf_min = vecmin(bufpp)
let stepsum = 0
let b = 0
while b < 15
  let stepsum = stepsum + 0.5*(flo[b + 1] - flo[b] + fhi[b + 1] - fhi[b])
  let b = b + 1
end
let step_mean = 1000*stepsum/15
let span_mean = 1000*mean(fhi - flo)

* print the figures only when every run oscillated
if ok = 1
  let b = 0
  while b < 16
    set bandname = "$&b"
    let x = freq[3*b]
    echo "f_b{$bandname}_lo_ghz = $&x"
    let x = freq[3*b + 1]
    echo "f_b{$bandname}_mid_ghz = $&x"
    let x = freq[3*b + 2]
    echo "f_b{$bandname}_hi_ghz = $&x"
    let b = b + 1
  end
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
  echo "overlap_min_pct = $&overlap_min"
  echo "band_step_mean_mhz = $&step_mean"
  echo "tuning_span_mean_mhz = $&span_mean"
  echo "kvco_mid_mhz_per_v = $&kvco"
  echo "swing_side_max_v = $&side_max"
  echo "swing_side_min_v = $&side_min"
  echo "buf_swing_min_vppd = $&buf_min"
  echo "vco_current_ma = $&ivco"
  echo "buf_current_ma = $&ibuf"
else
  echo "error: the oscillator failed to start, no figures printed"
end
.endc
.end
