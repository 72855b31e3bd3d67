Common-mode feedback response

.include circuits/cmfb.spice

.param period=325.52n half={period/2}
.param t0=100n
.param tstep={t0+40*period+80n}

* two-inverter clock buffer
.subckt benchbuf VDD VSS A Y
XN1 AB A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 AB A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends benchbuf

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* phases with 2 ns non-overlap
V1 r1 0 PULSE(0 {vdd} {t0} 1n 1n {half-3n} {period})
V2 r2 0 PULSE(0 {vdd} {t0+half+2n} 1n 1n {half-5n} {period})
XB1 vdd vss r1 ph1 benchbuf
XB2 vdd vss r2 ph2 benchbuf

* references
VCM vcms 0 0.9
RCM vcms vcm 50
CCM vcm 0 100p
VBCM vbcm 0 0.6

* outputs step 0.9 to 1.0 V in phase 1 of cycle 40
VOP outps 0 PWL(0 0.9 {tstep} 0.9 {tstep+5n} 1.0)
ROP outps outp 50
VON outns 0 PWL(0 0.9 {tstep} 0.9 {tstep+5n} 1.0)
RON outns outn 50

* next stage: the OTA's two common-mode sinks as drawn, drains at the folding-node voltage
Vfold fold 0 0.27
XMSCP fold vcmfb vss vss sky130_fd_pr__nfet_01v8 w=182 l=4 nf=52 ad=27.405 as=27.405 pd=204.66 ps=204.66
XMSCN fold vcmfb vss vss sky130_fd_pr__nfet_01v8 w=182 l=4 nf=52 ad=27.405 as=27.405 pd=204.66 ps=204.66

XDUT vdd vss ph1 ph2 outp outn vcm vbcm vcmfb cmfb

.control
set num_threads=1
save v(vcmfb) v(outp) v(outn)
echo "running 40 cycles at 0.9 V and 40 after the step"
tran 0.2n 26.2u
let period = 325.52e-9
let t0 = 100e-9
let tstep = t0 + 40*period + 80e-9

* sample VCMFB late in phase 1 of each cycle
let ta = t0 + 39*period + 150e-9
meas tran vbefore find v(vcmfb) at=$&ta
let ta = t0 + 79*period + 150e-9
meas tran vafter find v(vcmfb) at=$&ta
let vcmfb_settled_v = vbefore
let cmfb_gain = (vafter - vbefore) / 0.1

* count cycles until within 1 % of the step
let cycles_to_settle = -1
let k = 40
let tol = 0.01 * abs(vafter - vbefore)
while k < 80
  let ta = t0 + k*period + 150e-9
  meas tran vk find v(vcmfb) at=$&ta
  if abs(vk - vafter) < tol
    if cycles_to_settle < 0
      let cycles_to_settle = k - 40
    end
  else
    let cycles_to_settle = -1
  end
  let k = k + 1
end

* common-mode excursion of VCMFB: ripple over the last settled cycle and overshoot past the final value
let ta = t0 + 38*period
let tb = t0 + 39*period
meas tran vmax_before max v(vcmfb) from=$&ta to=$&tb
meas tran vmin_before min v(vcmfb) from=$&ta to=$&tb
let ta = tstep
let tb = t0 + 80*period
meas tran vmax_after max v(vcmfb) from=$&ta to=$&tb
let vcmfb_ripple_mv = (vmax_before - vmin_before) * 1000
let vcmfb_overshoot_mv = (vmax_after - vafter) * 1000
print vcmfb_settled_v cmfb_gain cycles_to_settle vcmfb_ripple_mv vcmfb_overshoot_mv
.endc

.end
