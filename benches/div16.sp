* Divide-by-16 bench
.include ../spice/div16.spice

.param fclk=4.2e9
.param tedge={min(30e-12, 0.25/fclk)}
.param tper={1/fclk}
.param tdel=100e-12
.param trel={tdel + 8.5*tper}
.param tstop={trel + 52*tper}

* Supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* Clock from the ilfd_buf stand-in: 150 Ohm source, 30 ps edges
vclk clks 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clks clk 150

* Reset released on a falling clock edge
vrst rsts 0 pwl(0 {vdd} {trel-25e-12} {vdd} {trel+25e-12} 0)
rrst rsts rst 1k

xdut vdd vss clk rst q div16

* Load q with the fb_half stage and one PFD flip-flop clock
vload vddl 0 {vdd}
xhalf vddl vss q rst fbhalf tspc_div2
xpfd pq pqn q vddl vddl vddl vss sg13g2_dfrbp_1
cwire q 0 3f

.option method=trap
.tran {tper/50} {tstop}

.control
set num_threads=1
run
let vh = 0.5*@vsup[dc]
let tp = 1/4.2e9
set vhs = "$&vh"
* Check the reset hold
meas tran q_rst_max max v(q) from=0.2n to=2.0n
let reset_holds = q_rst_max lt 0.2*vh
echo "q_reset_max_v = $&q_rst_max"
echo "reset_holds = $&reset_holds"
* Count clock edges from release to the first q1 edge
meas tran t_q1first when v(xdut.q1)=vh rise=1
let t_edge1 = 100e-12 + 9*tp + 15e-12
let release_edges = 1 + floor((t_q1first - t_edge1)/tp)
echo "release_edges = $&release_edges"
* Measure output period over two cycles
meas tran t_q2 when v(q)=vh rise=2
meas tran t_q4 when v(q)=vh rise=4
let ratio = (t_q4 - t_q2)/2/tp
echo "ratio = $&ratio"
* Measure stage delays in steady state
meas tran d1 trig v(clk) val=vh rise=42 targ v(xdut.q1) val=vh rise=17
meas tran d2 trig v(xdut.q1) val=vh rise=17 targ v(xdut.q2) val=vh rise=9
meas tran d3 trig v(xdut.q2) val=vh rise=9 targ v(xdut.q3) val=vh rise=5
meas tran d4 trig v(xdut.q3) val=vh rise=5 targ v(q) val=vh rise=3
let stage1_ps = d1*1e12
let stage2_ps = d2*1e12
let stage3_ps = d3*1e12
let stage4_ps = d4*1e12
let clk_to_q_ps = (d1 + d2 + d3 + d4)*1e12
echo "stage1_ps = $&stage1_ps"
echo "stage2_ps = $&stage2_ps"
echo "stage3_ps = $&stage3_ps"
echo "stage4_ps = $&stage4_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
* Measure the clock input charge per rising edge
let tq0 = 100e-12 + 41*tp
let tq1 = tq0 + 0.5*tp
meas tran qclk integ i(vclk) from=$&tq0 to=$&tq1
let clk_cin_ff = -qclk/(2*vh)*1e15
echo "clk_cin_ff = $&clk_cin_ff"
* Sweep the clock until the ratio fails
set fmax = 0
set failed = 0
foreach f 4.0e9 4.2e9 4.6e9 5.0e9 5.5e9 6.0e9 6.5e9 7.0e9 7.5e9 8.0e9 9.0e9 10e9
  if $failed eq 1
    break
  end
  alterparam fclk = $f
  reset
  let tstep = 1/$f/50
  let tend = 100e-12 + 60.5/$f
  echo "sweep: clock $f Hz"
  tran $&tstep $&tend
  let fv = $f
  let t2s = -1
  let t4s = -1
  meas tran t2s when v(q)=$vhs rise=2
  meas tran t4s when v(q)=$vhs rise=4
  let rs = (t4s - t2s)*fv/2
  echo "sweep: ratio $&rs"
  if abs(rs - 16) lt 0.05
    if $failed eq 0
      set fmax = $f
    end
  else
    set failed = 1
  end
  if fv eq 4.0e9
    meas tran idd_avg avg i(vsup) from=$&t2s to=$&t4s
    let idd_4g0_ma = -idd_avg*1e3
    echo "idd_4g0_ma = $&idd_4g0_ma"
  end
end
let fmax_ghz = $fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
