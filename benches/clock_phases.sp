clock_phases: non-overlap clock generator timing

.param tclk = {1/3.072e6}
.param vhalf = {vdd/2}

* supply and clock source
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50

XCG vdd 0 clk ph1 ph1e ph1d ph2 ph2e ph2d clkd clock_generator

* bench levels for the switch sources and drains
VCMI vcmi 0 0.4
VCM vcm 0 0.9

* wire estimate of dac_core on every phase net
CW1 ph1 0 60f
CW1E ph1e 0 60f
CW1D ph1d 0 60f
CW2 ph2 0 60f
CW2E ph2e 0 60f
CW2D ph2d 0 60f

* PH1: bit-latch clocks of the array, CMFB phase inverter and plate-Y switches, CMFB plate-X bootstraps
XL1CP ph1_lb ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1CN ph1_lb ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL1IN 0 ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL1FP vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL1IP ph1_cb ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1IN2 ph1_cb ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL1Y vcm ph1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1XP vdd 0 ph1 vcm ph1_xp bootstrap_switch wsw=1 wcb=8
XL1XN vdd 0 ph1 vcm ph1_xn bootstrap_switch wsw=1 wcb=8
CL1XP ph1_xp 0 0.3p
CL1XN ph1_xn 0 0.3p

* PH1E: top-plate switches of the array to VCMI, plate-B switches of Cd
XL1EA vcmi ph1e vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL1EB vcmi ph1e vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 m=2 ad=1.16 as=2.32 pd=9.16 ps=10.32

* PH1D: plate-select decode of the array, phase-1 Cd bootstraps
XL1DP vdd ph1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1DN 0 ph1d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1DS1 vdd 0 ph1d vcm ph1d_sp bootstrap_switch wsw=1 lsw=0.3 wcb=11
XL1DS2 vdd 0 ph1d vcm ph1d_sn bootstrap_switch wsw=1 lsw=0.3 wcb=11
CL1DS1 ph1d_sp 0 0.5p
CL1DS2 ph1d_sn 0 0.5p

* PH2: CMFB phase inverter and plate-Y switches, CMFB plate-X bootstraps
XL2IP ph2_cb ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2IN ph2_cb ph2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL2Y vcm ph2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2XP vdd 0 ph2 vcm ph2_xp bootstrap_switch wsw=1 wcb=8
XL2XN vdd 0 ph2 vcm ph2_xn bootstrap_switch wsw=1 wcb=8
CL2XP ph2_xp 0 0.3p
CL2XN ph2_xn 0 0.3p

* PH2E: top-plate switches of the array to the summing nodes, plate-B switches of Cd
XL2EA vcmi ph2e vcmi 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL2EB vcmi ph2e vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 m=2 ad=1.16 as=2.32 pd=9.16 ps=10.32

* PH2D: plate-select decode of the array, phase-2 Cd bootstraps
XL2DP vdd ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2DN 0 ph2d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2DS1 vdd 0 ph2d vcm ph2d_sp bootstrap_switch wsw=6 wcb=11
XL2DS2 vdd 0 ph2d vcm ph2d_sn bootstrap_switch wsw=6 wcb=11
CL2DS1 ph2d_sp 0 0.5p
CL2DS2 ph2d_sn 0 0.5p

* selector clock through the bench buffer of the whole-core decks
XKP clkd_b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN clkd_b clkd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CK clkd 0 20f

.tran 0.02n {3*tclk+20n}
.save v(vdd) v(clk) v(ph1) v(ph1e) v(ph1d) v(ph2) v(ph2e) v(ph2d) v(clkd)
.save v(xcg.clk_b) v(xcg.clk_r) v(xcg.clk_s)
.save v(xcg.g1_s) v(xcg.a1) v(xcg.e1_b) v(xcg.m1) v(xcg.m1_b) v(xcg.d1) v(xcg.d1_b) v(xcg.f1)
.save v(xcg.g2_s) v(xcg.a2) v(xcg.e2_b) v(xcg.m2) v(xcg.m2_b) v(xcg.d2) v(xcg.d2_b) v(xcg.f2)

.control
run
let vh = 0.5*maximum(v(ph1))
let t0 = 325.52e-9
let missing = 0

echo measuring the second cycle from $&t0 s
* phase 2 to phase 1, at the rising edge of CLK
let a1 = -1
let a2 = -1
let a3 = -1
let b1 = -1
let b2 = -1
let b3 = -1
meas tran a1 when v(ph2e)=$&vh fall=1 td=$&t0
meas tran a2 when v(ph2)=$&vh fall=1 td=$&t0
meas tran a3 when v(ph2d)=$&vh fall=1 td=$&t0
meas tran b1 when v(ph1e)=$&vh rise=1 td=$&t0
meas tran b2 when v(ph1)=$&vh rise=1 td=$&t0
meas tran b3 when v(ph1d)=$&vh rise=1 td=$&t0

* phase 1 to phase 2, at the falling edge of CLK
let c1 = -1
let c2 = -1
let c3 = -1
let d1 = -1
let d2 = -1
let d3 = -1
meas tran c1 when v(ph1e)=$&vh fall=1 td=$&t0
meas tran c2 when v(ph1)=$&vh fall=1 td=$&t0
meas tran c3 when v(ph1d)=$&vh fall=1 td=$&t0
meas tran d1 when v(ph2e)=$&vh rise=1 td=$&t0
meas tran d2 when v(ph2)=$&vh rise=1 td=$&t0
meas tran d3 when v(ph2d)=$&vh rise=1 td=$&t0

* output edges, 10 to 90 percent
let vlo = 0.1*maximum(v(ph1))
let vhi = 0.9*maximum(v(ph1))
let edges = vector(12)
let idx = 0
foreach node ph1e ph1 ph1d ph2e ph2 ph2d
  meas tran r0 when v($node)=$&vlo rise=1 td=$&t0
  meas tran r1 when v($node)=$&vhi rise=1 td=$&t0
  meas tran f0 when v($node)=$&vhi fall=1 td=$&t0
  meas tran f1 when v($node)=$&vlo fall=1 td=$&t0
  let edges[idx] = 1e9*(r1 - r0)
  let edges[idx+1] = 1e9*(f1 - f0)
  let idx = idx + 2
end

* end of the following phase 2 and the selector clock
let e2 = -1
let k1 = -1
meas tran e2 when v(ph2)=$&vh fall=2 td=$&t0
meas tran k1 when v(clkd)=$&vh rise=1 td=$&d2

* stop on any event not found
foreach name a1 a2 a3 b1 b2 b3 c1 c2 c3 d1 d2 d3 e2 k1
  if $name < 0
    echo ERROR: measure $name found no event
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* order at each change: early, main, delayed
let wrong = 0
if a1 > a2 | a2 > a3 | b1 > b2 | b2 > b3
  let wrong = 1
end
if c1 > c2 | c2 > c3 | d1 > d2 | d2 > d3
  let wrong = 1
end
if wrong > 0
  echo ERROR: phase order wrong
  quit 1
end

* figures
let nonoverlap_ns = 1e9*(b1 - a3)
if d1 - c3 < b1 - a3
  let nonoverlap_ns = 1e9*(d1 - c3)
end
let leads = vector(4)
let leads[0] = 1e9*(a2 - a1)
let leads[1] = 1e9*(b2 - b1)
let leads[2] = 1e9*(c2 - c1)
let leads[3] = 1e9*(d2 - d1)
let lags = vector(4)
let lags[0] = 1e9*(a3 - a2)
let lags[1] = 1e9*(b3 - b2)
let lags[2] = 1e9*(c3 - c2)
let lags[3] = 1e9*(d3 - d2)
let early_lead_ns = minimum(leads)
let delayed_lag_ns = minimum(lags)
let ph2_width_ns = 1e9*(e2 - d2)
let ph1_width_ns = 1e9*(c2 - b2)
let clkd_delay_ns = 1e9*(k1 - d2)
let gaps = vector(2)
let gaps[0] = 1e9*(b1 - a3)
let gaps[1] = 1e9*(d1 - c3)

echo gaps at the rising and falling CLK edge, ns: $&gaps
echo leads at PH2 fall, PH1 rise, PH1 fall, PH2 rise, ns: $&leads
echo lags at the same edges, ns: $&lags
print nonoverlap_ns
print early_lead_ns
print delayed_lag_ns
print ph2_width_ns
print ph1_width_ns
let edge_max_ns = maximum(edges)
echo rise and fall times of ph1e ph1 ph1d ph2e ph2 ph2d, ns: $&edges
print edge_max_ns
print clkd_delay_ns

* largest excursion beyond either rail after the first cycle
let rail = maximum(v(vdd))
let phase_excursion_mv = 0
foreach node ph1 ph1e ph1d ph2 ph2e ph2d clkd
  meas tran top max v($node) from=$&t0
  meas tran bottom min v($node) from=$&t0
  if 1e3*(top - rail) > phase_excursion_mv
    let phase_excursion_mv = 1e3*(top - rail)
  end
  if -1e3*bottom > phase_excursion_mv
    let phase_excursion_mv = -1e3*bottom
  end
end
let inner_excursion_mv = 0
set worst = none
foreach node clk_b clk_r clk_s g1_s a1 e1_b m1 m1_b d1 d1_b f1 g2_s a2 e2_b m2 m2_b d2 d2_b f2
  meas tran top max v(xcg.$node) from=$&t0
  meas tran bottom min v(xcg.$node) from=$&t0
  let before = inner_excursion_mv
  if 1e3*(top - rail) > inner_excursion_mv
    let inner_excursion_mv = 1e3*(top - rail)
  end
  if -1e3*bottom > inner_excursion_mv
    let inner_excursion_mv = -1e3*bottom
  end
  if inner_excursion_mv > before
    set worst = $node
  end
end
echo largest inner excursion at node $worst
print phase_excursion_mv
print inner_excursion_mv
.endc
.end
