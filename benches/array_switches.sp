array_switches: switch resistance, top-plate kick and latch timing of dac_array

.param tclk = {1/3.072e6}
.param tbit = {tclk/2 + 5n + 20n}

* supply, clock and clock generator
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
XCG vdd 0 clk ph1 ph1e ph1d ph2 ph2e ph2d clkd clock_generator

* estimated loads of the other blocks: Cd switches, bootstrap clocks
CE1 ph1e 0 0.13p
CE2 ph2e 0 0.13p
CM1 ph1 0 1.2p
CD1 ph1d 0 1.2p
CD2 ph2d 0 1.2p
CM2 ph2 0 1.3p
CK clkd 0 20f

* phase pins through ammeters, for the input charge of each
VA1 ph1 a_ph1 0
VA2 ph1e a_ph1e 0
VA3 ph1d a_ph1d 0
VA4 ph2e a_ph2e 0
VA5 ph2d a_ph2d 0

* references and input common mode through 50 Ohm, decoupled
VRP vrefp_src 0 1.35
RRP vrefp_src vrefp 50
CRP vrefp 0 10n
VRN vrefn_src 0 0.45
RRN vrefn_src vrefn 50
CRN vrefn 0 10n
VCI vcmi_src 0 0.4
RCI vcmi_src vcmi 50
CCI vcmi 0 10n

* summing nodes held at VCMI
VSP sump_src 0 0.4
RSP sump_src sump 10
VSN sumn_src 0 0.4
RSN sumn_src sumn 10

* element bits, changing 20 ns after CLK falls, through kit buffers
.subckt bench_buffer in out vdd
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_buffer
VB0 b0 0 PULSE(0 {vdd} {tbit} 1n 1n {tclk-1n} {2*tclk})
VB1 b1 0 PULSE({vdd} 0 {tbit} 1n 1n {tclk-1n} {2*tclk})
VB2 b2 0 PULSE(0 {vdd} {tbit} 1n 1n {2*tclk-1n} {4*tclk})
VB3 b3 0 PULSE({vdd} 0 {tbit} 1n 1n {2*tclk-1n} {4*tclk})
VB4 b4 0 {vdd}
VB5 b5 0 0
VB6 b6 0 PULSE(0 {vdd} {tbit+tclk} 1n 1n {tclk-1n} {3*tclk})
VB7 b7 0 PULSE({vdd} 0 {tbit+tclk} 1n 1n {tclk-1n} {3*tclk})
XBF0 b0 e0 vdd bench_buffer
XBF1 b1 e1 vdd bench_buffer
XBF2 b2 e2 vdd bench_buffer
XBF3 b3 e3 vdd bench_buffer
XBF4 b4 e4 vdd bench_buffer
XBF5 b5 e5 vdd bench_buffer
XBF6 b6 e6 vdd bench_buffer
XBF7 b7 e7 vdd bench_buffer

XSEL vdd 0 e0 e1 e2 e3 e4 e5 e6 e7 a_ph1 a_ph1d a_ph2d
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 selp7 selpb7 seln7 selnb7 plate_select
XARR vdd 0
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 selp7 selpb7 seln7 selnb7
+ a_ph1e a_ph2e vrefp vrefn vcmi sump sumn dac_array

* static copies for on-resistance: phase 1 with element 0 high, and phase 2 at the kicked summing node
VS1H s1h 0 {vdd}
VS1L s1l 0 0
XSB1 s1h s1e vdd bench_buffer
XSB2 s1l s0e vdd bench_buffer
VSK1 sk1 0 dc 0.71 ac 1
VSK2 sk2 0 0.71
VSK3 sk3 0 dc 0.4 ac 1
VSK4 sk4 0 0.4
XSS1 vdd 0 s1e s0e s0e s0e s0e s0e s0e s0e s1h s1h s1l
+ s1selp0 s1selpb0 s1seln0 s1selnb0 s1selp1 s1selpb1 s1seln1 s1selnb1 s1selp2 s1selpb2 s1seln2 s1selnb2 s1selp3 s1selpb3 s1seln3 s1selnb3
+ s1selp4 s1selpb4 s1seln4 s1selnb4 s1selp5 s1selpb5 s1seln5 s1selnb5 s1selp6 s1selpb6 s1seln6 s1selnb6 s1selp7 s1selpb7 s1seln7 s1selnb7 plate_select
XS1 vdd 0
+ s1selp0 s1selpb0 s1seln0 s1selnb0 s1selp1 s1selpb1 s1seln1 s1selnb1 s1selp2 s1selpb2 s1seln2 s1selnb2 s1selp3 s1selpb3 s1seln3 s1selnb3
+ s1selp4 s1selpb4 s1seln4 s1selnb4 s1selp5 s1selpb5 s1seln5 s1selnb5 s1selp6 s1selpb6 s1seln6 s1selnb6 s1selp7 s1selpb7 s1seln7 s1selnb7
+ s1h s1l vrefp vrefn vcmi sk3 sk4 dac_array

* one unit capacitor alone, for its value at this corner
VCU cu_top 0 dc 0 ac 1
XCU cu_top 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XSS2 vdd 0 s1e s0e s0e s0e s0e s0e s0e s0e s1h s1l s1h
+ s2selp0 s2selpb0 s2seln0 s2selnb0 s2selp1 s2selpb1 s2seln1 s2selnb1 s2selp2 s2selpb2 s2seln2 s2selnb2 s2selp3 s2selpb3 s2seln3 s2selnb3
+ s2selp4 s2selpb4 s2seln4 s2selnb4 s2selp5 s2selpb5 s2seln5 s2selnb5 s2selp6 s2selpb6 s2seln6 s2selnb6 s2selp7 s2selpb7 s2seln7 s2selnb7 plate_select
XS2 vdd 0
+ s2selp0 s2selpb0 s2seln0 s2selnb0 s2selp1 s2selpb1 s2seln1 s2selnb1 s2selp2 s2selpb2 s2seln2 s2selnb2 s2selp3 s2selpb3 s2seln3 s2selnb3
+ s2selp4 s2selpb4 s2seln4 s2selnb4 s2selp5 s2selpb5 s2seln5 s2selnb5 s2selp6 s2selpb6 s2seln6 s2selnb6 s2selp7 s2selpb7 s2seln7 s2selnb7
+ s1l s1h vrefp vrefn vcmi sk1 sk2 dac_array

* single kit switches of the array's sizes, on at their nodes' voltages, for on-resistance
* The drawn array is extracted flat with renumbered devices, so its own switches cannot be probed by name.
VGON gon 0 {vdd}
VGOFF goff 0 0
VNTOP ntop 0 0.4
XMRTOP ntop gon ntop 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
VNREFP nrefp 0 1.35
XMRREFP nrefp goff nrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VNREFN nrefn 0 0.45
XMRREFN nrefn gon nrefn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
VNSUM nsum 0 0.71
XMRSUM nsum gon nsum 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.tran 0.1n {5*tclk}
.save v(ph1) v(ph1e) v(ph1d) v(ph2) v(ph2e) v(ph2d) i(va1) i(va2) i(va3) i(va4) i(va5)
+ v(xarr.top_p0) v(xarr.top_n0) v(xarr.top_p1) v(xarr.top_n1) v(xarr.top_p2) v(xarr.top_n2)
+ v(xarr.top_p3) v(xarr.top_n3) v(xarr.top_p4) v(xarr.top_n4) v(xarr.top_p5) v(xarr.top_n5)
+ v(xarr.top_p6) v(xarr.top_n6) v(xarr.top_p7) v(xarr.top_n7)
+ i(vcu) i(vsk1) i(vsk3) v(xsel.bit0) v(xsel.bit1)

.control
* summing-node capacitance of the array in each phase, less the eight unit capacitors in phase 2
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cunit_ff = 1e15*imag(i(vcu))/w
let csum_ph2_ff = 1e15*imag(i(vsk1))/w
let cpar_sum_ph1_ff = 1e15*imag(i(vsk3))/w
let cpar_sum_ph2_ff = csum_ph2_ff - 8*cunit_ff
let cunit_ff = abs(cunit_ff)
let cpar_sum_ph1_ff = abs(cpar_sum_ph1_ff)
let cpar_sum_ph2_ff = abs(csum_ph2_ff) - 8*cunit_ff
print cunit_ff cpar_sum_ph1_ff cpar_sum_ph2_ff

* switch on-resistance at each node's voltage, 1/gds with the switch on and no drain-source voltage
op
let ron_top_ohm = 1/@m.xmrtop.msky130_fd_pr__nfet_01v8[gds]
let ron_refp_ohm = 1/@m.xmrrefp.msky130_fd_pr__pfet_01v8[gds]
let ron_refn_ohm = 1/@m.xmrrefn.msky130_fd_pr__nfet_01v8[gds]
let ron_sum_ohm = 1/@m.xmrsum.msky130_fd_pr__nfet_01v8[gds]

let cu = 1e-15*ac1.cunit_ff
let ron_ref = ron_refp_ohm
if ron_refn_ohm > ron_refp_ohm
  let ron_ref = ron_refn_ohm
end
let tau_transfer_ns = 1e9*cu*(ron_ref + ron_sum_ohm)
let tau_sample_ns = 1e9*cu*(ron_ref + ron_top_ohm)
print ron_top_ohm ron_sum_ohm ron_refp_ohm ron_refn_ohm
print tau_transfer_ns tau_sample_ns

echo running the switching transient
run
let t0 = 325.52e-9
let vh = 0.5*maximum(v(ph1))
let missing = 0

* lowest top plate over the phase changes after the first cycle
let vmin = vector(16)
let idx = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran tpmin min v(xarr.top_p$k) from=$&t0
  meas tran tnmin min v(xarr.top_n$k) from=$&t0
  let vmin[idx] = tpmin
  let vmin[idx+1] = tnmin
  let idx = idx + 2
end
let top_plate_min_v = minimum(vmin)

* latch output changes against the nearest reference-switch edge
let gaps = vector(6)
let idx = 0
foreach k 0 1
  foreach n 1 2 3
    let tl = -1
    let tr = -1
    let tf = -1
    meas tran tl when v(xsel.bit$k)=$&vh cross=$n td=$&t0
    if tl < 0
      echo ERROR: latch $k made no change $n
      let missing = missing + 1
    end
    meas tran tr when v(ph1d)=$&vh rise=1 td=$&tl
    let tback = tl - 40e-9
    meas tran tf when v(ph2d)=$&vh fall=1 td=$&tback
    if tr < 0 | tf < 0 | tf > tl
      echo ERROR: no reference-switch edge found near latch change $n of element $k
      let missing = missing + 1
    end
    let d1 = tr - tl
    let d2 = tl - tf
    let gaps[idx] = 1e9*d1
    if d2 < d1
      let gaps[idx] = 1e9*d2
    end
    let idx = idx + 1
  end
end
let latch_to_switch_ns = minimum(gaps)

* input charge per rising edge of each phase pin, as an equivalent capacitance
let vsup = maximum(v(ph1))
meas tran te1 when v(ph1)=$&vh rise=1 td=$&t0
meas tran te2 when v(ph1e)=$&vh rise=1 td=$&t0
meas tran te3 when v(ph1d)=$&vh rise=1 td=$&t0
meas tran te4 when v(ph2e)=$&vh rise=1 td=$&t0
meas tran te5 when v(ph2d)=$&vh rise=1 td=$&t0
let ta1 = te1 - 3e-9
let tb1 = te1 + 6e-9
let ta2 = te2 - 3e-9
let tb2 = te2 + 6e-9
let ta3 = te3 - 3e-9
let tb3 = te3 + 6e-9
let ta4 = te4 - 3e-9
let tb4 = te4 + 6e-9
let ta5 = te5 - 3e-9
let tb5 = te5 + 6e-9
meas tran q1 integ i(va1) from=$&ta1 to=$&tb1
meas tran q2 integ i(va2) from=$&ta2 to=$&tb2
meas tran q3 integ i(va3) from=$&ta3 to=$&tb3
meas tran q4 integ i(va4) from=$&ta4 to=$&tb4
meas tran q5 integ i(va5) from=$&ta5 to=$&tb5
let cin_ph1_ff = 1e15*q1/vsup
let cin_ph1e_ff = 1e15*q2/vsup
let cin_ph1d_ff = 1e15*q3/vsup
let cin_ph2e_ff = 1e15*q4/vsup
let cin_ph2d_ff = 1e15*q5/vsup

if missing > 0
  quit 1
end
echo latch to nearest PH1D rise or PH2D fall, ns: $&gaps
print top_plate_min_v latch_to_switch_ns
print cin_ph1_ff cin_ph1e_ff cin_ph1d_ff cin_ph2e_ff cin_ph2d_ff
.endc
.end
