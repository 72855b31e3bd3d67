* lightstepdac loop stability: differential and common-mode loops held in each phase

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/loop_fixtures.spice

* supplies and held clocks: copy 1 in phase 1 (CLK high), copy 2 in phase 2 (CLK low)
VDD VDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
Vclk1 CLK_SOURCE1 0 {vdd}
Rclk1 CLK_SOURCE1 CLK1 50
Vclk2 CLK_SOURCE2 0 0
Rclk2 CLK_SOURCE2 CLK2 50

* phase 1 copy
Xref1 VDD 0 VREFP1 VREFN1 VCM1 VCMI1 IBIAS1 bench_references
Xel1 VBENCH 0 E10 E11 E12 E13 E14 E15 E16 E17 held_elements
Xcore1 VDD 0 CLK1 IBIAS1 VREFP1 VREFN1 VCM1 VCMI1 E10 E11 E12 E13 E14 E15 E16 E17 OUTP1 OUTN1 CLKD1
+ OTAP1 OTAN1 dac_core_probed
Cload_p1 OUTP1 0 5p
Cload_n1 OUTN1 0 5p
Xpaths1 VDD OUTP1 OUTN1 xcore1.sump xcore1.sumn xcore1.vcmfb xcore1.vbcm VCM1 VCMI1
+ xcore1.xfeedback.xsap1.ct OUTP1 xcore1.xfeedback.xsan1.ct OUTN1
+ xcore1.xcmfb.xsxp1.ct VCM1 xcore1.xcmfb.xsxn1.ct VCM1 held_dc_paths

* phase 2 copy
Xref2 VDD 0 VREFP2 VREFN2 VCM2 VCMI2 IBIAS2 bench_references
Xel2 VBENCH 0 E20 E21 E22 E23 E24 E25 E26 E27 held_elements
Xcore2 VDD 0 CLK2 IBIAS2 VREFP2 VREFN2 VCM2 VCMI2 E20 E21 E22 E23 E24 E25 E26 E27 OUTP2 OUTN2 CLKD2
+ OTAP2 OTAN2 dac_core_probed
Cload_p2 OUTP2 0 5p
Cload_n2 OUTN2 0 5p
Xpaths2 VDD OUTP2 OUTN2 xcore2.sump xcore2.sumn xcore2.vcmfb xcore2.vbcm VCM2 VCMI2
+ xcore2.xfeedback.xsap2.ct VCM2 xcore2.xfeedback.xsan2.ct VCM2
+ xcore2.xcmfb.xsxp2.ct OUTP2 xcore2.xcmfb.xsxn2.ct OUTN2 held_dc_paths

* loop probes in series with each OTA output (Tian's method)
* V(OUTx) - V(OTAx) is the injected voltage; the current source injects into the network side.
Vprobe_p1 OUTP1 OTAP1 dc 0 ac 0
Iprobe_p1 0 OUTP1 dc 0 ac 0
Vprobe_n1 OUTN1 OTAN1 dc 0 ac 0
Iprobe_n1 0 OUTN1 dc 0 ac 0
Vprobe_p2 OUTP2 OTAP2 dc 0 ac 0
Iprobe_p2 0 OUTP2 dc 0 ac 0
Vprobe_n2 OUTN2 OTAN2 dc 0 ac 0
Iprobe_n2 0 OUTN2 dc 0 ac 0

* latched bits of the phase 2 copy, which holds them without an input
.nodeset v(xcore2.xselect.bit0)={vdd} v(xcore2.xselect.bit1)={vdd} v(xcore2.xselect.bit2)={vdd} v(xcore2.xselect.bit3)={vdd}
.nodeset v(xcore2.xselect.bit4)=0 v(xcore2.xselect.bit5)=0 v(xcore2.xselect.bit6)=0 v(xcore2.xselect.bit7)=0
.nodeset v(outp1)=0.9 v(outn1)=0.9 v(outp2)=0.9 v(outn2)=0.9

.control
set noaskquit

* operating point and its sanity
op
let vddv = v(vdd)
let wrong = (v(xcore1.ph1) lt 0.9 * vddv) + (v(xcore1.ph2) gt 0.1 * vddv)
let wrong = wrong + (v(xcore2.ph2) lt 0.9 * vddv) + (v(xcore2.ph1) gt 0.1 * vddv)
let wrong = wrong + (abs(v(outp1) - 0.9) gt 0.05) + (abs(v(outn1) - 0.9) gt 0.05)
let wrong = wrong + (abs(v(outp2) - 0.9) gt 0.05) + (abs(v(outn2) - 0.9) gt 0.05)
let wrong = wrong + (abs(v(xcore1.sump) - 0.4) gt 0.02) + (abs(v(xcore1.sumn) - 0.4) gt 0.02)
let wrong = wrong + (abs(v(xcore2.sump) - 0.4) gt 0.02) + (abs(v(xcore2.sumn) - 0.4) gt 0.02)
echo op outputs $&v(outp1) $&v(outn1) / $&v(outp2) $&v(outn2)
echo op summing nodes $&v(xcore1.sump) $&v(xcore1.sumn) / $&v(xcore2.sump) $&v(xcore2.sumn)
echo op vcmfb $&v(xcore1.vcmfb) / $&v(xcore2.vcmfb), vbcm $&v(xcore1.vbcm) / $&v(xcore2.vbcm)
echo op boosted gates $&v(xcore1.xfeedback.xsap1.g) $&v(xcore2.xcmfb.xsxp2.g)
set opok = 0
if wrong eq 0
  set opok = 1
end
if $opok = 0
  echo error: operating point out of range
  quit 1
end

* differential injection: voltage, then current
alter @vprobe_p1[acmag] = 1
alter @vprobe_n1[acmag] = 1
alter @vprobe_n1[acphase] = 180
alter @vprobe_p2[acmag] = 1
alter @vprobe_n2[acmag] = 1
alter @vprobe_n2[acphase] = 180
ac dec 20 1 1g
alter @vprobe_p1[acmag] = 0
alter @vprobe_n1[acmag] = 0
alter @vprobe_p2[acmag] = 0
alter @vprobe_n2[acmag] = 0
alter @iprobe_p1[acmag] = 1
alter @iprobe_n1[acmag] = 1
alter @iprobe_n1[acphase] = 180
alter @iprobe_p2[acmag] = 1
alter @iprobe_n2[acmag] = 1
alter @iprobe_n2[acphase] = 180
ac dec 20 1 1g

* common-mode injection: voltage, then current
alter @iprobe_p1[acmag] = 0
alter @iprobe_n1[acmag] = 0
alter @iprobe_p2[acmag] = 0
alter @iprobe_n2[acmag] = 0
alter @vprobe_p1[acmag] = 1
alter @vprobe_n1[acmag] = 1
alter @vprobe_n1[acphase] = 0
alter @vprobe_p2[acmag] = 1
alter @vprobe_n2[acmag] = 1
alter @vprobe_n2[acphase] = 0
ac dec 20 1 1g
alter @vprobe_p1[acmag] = 0
alter @vprobe_n1[acmag] = 0
alter @vprobe_p2[acmag] = 0
alter @vprobe_n2[acmag] = 0
alter @iprobe_p1[acmag] = 1
alter @iprobe_n1[acmag] = 1
alter @iprobe_n1[acphase] = 0
alter @iprobe_p2[acmag] = 1
alter @iprobe_n2[acmag] = 1
alter @iprobe_n2[acphase] = 0
ac dec 20 1 1g

* return ratio from the two injections: T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
* v and i are half-circuit values: half the difference of the sides, or their mean.
let vd1 = (ac1.v(outp1) - ac1.v(outn1)) / 2
let id1 = (ac1.i(vprobe_p1) - ac1.i(vprobe_n1)) / 2
let vd2 = (ac2.v(outp1) - ac2.v(outn1)) / 2
let id2 = (ac2.i(vprobe_p1) - ac2.i(vprobe_n1)) / 2
let t_diff_ph1 = -1 / (1 - 1 / (2 * (id1 * vd2 - vd1 * id2) + vd1 + id2))
let vd1 = (ac1.v(outp2) - ac1.v(outn2)) / 2
let id1 = (ac1.i(vprobe_p2) - ac1.i(vprobe_n2)) / 2
let vd2 = (ac2.v(outp2) - ac2.v(outn2)) / 2
let id2 = (ac2.i(vprobe_p2) - ac2.i(vprobe_n2)) / 2
let t_diff_ph2 = -1 / (1 - 1 / (2 * (id1 * vd2 - vd1 * id2) + vd1 + id2))
let vc1 = (ac3.v(outp1) + ac3.v(outn1)) / 2
let ic1 = (ac3.i(vprobe_p1) + ac3.i(vprobe_n1)) / 2
let vc2 = (ac4.v(outp1) + ac4.v(outn1)) / 2
let ic2 = (ac4.i(vprobe_p1) + ac4.i(vprobe_n1)) / 2
let t_cm_ph1 = -1 / (1 - 1 / (2 * (ic1 * vc2 - vc1 * ic2) + vc1 + ic2))
let vc1 = (ac3.v(outp2) + ac3.v(outn2)) / 2
let ic1 = (ac3.i(vprobe_p2) + ac3.i(vprobe_n2)) / 2
let vc2 = (ac4.v(outp2) + ac4.v(outn2)) / 2
let ic2 = (ac4.i(vprobe_p2) + ac4.i(vprobe_n2)) / 2
let t_cm_ph2 = -1 / (1 - 1 / (2 * (ic1 * vc2 - vc1 * ic2) + vc1 + ic2))

* gain and unwrapped phase of each loop
let tdb_diff_ph1 = db(t_diff_ph1)
let tph_diff_ph1 = 180 / pi * cph(t_diff_ph1)
let tdb_diff_ph2 = db(t_diff_ph2)
let tph_diff_ph2 = 180 / pi * cph(t_diff_ph2)
let tdb_cm_ph1 = db(t_cm_ph1)
let tph_cm_ph1 = 180 / pi * cph(t_cm_ph1)
let tdb_cm_ph2 = db(t_cm_ph2)
let tph_cm_ph2 = 180 / pi * cph(t_cm_ph2)
wrdata loops.txt tdb_diff_ph1 tph_diff_ph1 tdb_diff_ph2 tph_diff_ph2 tdb_cm_ph1 tph_cm_ph1 tdb_cm_ph2 tph_cm_ph2

* last 0 dB crossing of each loop; a loop that never crosses keeps -1 and fails
let fx_diff_ph1 = -1
let fx_diff_ph2 = -1
let fx_cm_ph1 = -1
let fx_cm_ph2 = -1
meas ac fx_diff_ph1 when tdb_diff_ph1=0 fall=last
meas ac fx_diff_ph2 when tdb_diff_ph2=0 fall=last
meas ac fx_cm_ph1 when tdb_cm_ph1=0 fall=last
meas ac fx_cm_ph2 when tdb_cm_ph2=0 fall=last
set crossed = 1
if fx_diff_ph1 le 0
  echo error: differential loop in phase 1 never crosses 0 dB
  set crossed = 0
end
if fx_diff_ph2 le 0
  echo error: differential loop in phase 2 never crosses 0 dB
  set crossed = 0
end
if fx_cm_ph1 le 0
  echo error: common-mode loop in phase 1 never crosses 0 dB
  set crossed = 0
end
if fx_cm_ph2 le 0
  echo error: common-mode loop in phase 2 never crosses 0 dB
  set crossed = 0
end
if $crossed = 0
  quit 1
end

* phase at each crossing
meas ac px_diff_ph1 find tph_diff_ph1 at=fx_diff_ph1
meas ac px_diff_ph2 find tph_diff_ph2 at=fx_diff_ph2
meas ac px_cm_ph1 find tph_cm_ph1 at=fx_cm_ph1
meas ac px_cm_ph2 find tph_cm_ph2 at=fx_cm_ph2
let pm_diff_ph1 = 180 + px_diff_ph1
let pm_diff_ph2 = 180 + px_diff_ph2
let pm_cm_ph1 = 180 + px_cm_ph1
let pm_cm_ph2 = 180 + px_cm_ph2

* worse phase of each loop
let pm_diff = pm_diff_ph1
let ugf_diff = fx_diff_ph1 / 1e6
if pm_diff_ph2 lt pm_diff_ph1
  let pm_diff = pm_diff_ph2
  let ugf_diff = fx_diff_ph2 / 1e6
end
let pm_cm = pm_cm_ph1
let ugf_cm = fx_cm_ph1 / 1e6
if pm_cm_ph2 lt pm_cm_ph1
  let pm_cm = pm_cm_ph2
  let ugf_cm = fx_cm_ph2 / 1e6
end

* loop gain at the bottom of the sweep (1 Hz), lower phase
let gain_diff = tdb_diff_ph1[0]
if tdb_diff_ph2[0] lt gain_diff
  let gain_diff = tdb_diff_ph2[0]
end
let gain_cm = tdb_cm_ph1[0]
if tdb_cm_ph2[0] lt gain_cm
  let gain_cm = tdb_cm_ph2[0]
end

let ugf_diff_ph1 = fx_diff_ph1 / 1e6
let ugf_diff_ph2 = fx_diff_ph2 / 1e6
let ugf_cm_ph1 = fx_cm_ph1 / 1e6
let ugf_cm_ph2 = fx_cm_ph2 / 1e6
echo pm_diff_ph1_deg = $&pm_diff_ph1
echo pm_diff_ph2_deg = $&pm_diff_ph2
echo pm_cm_ph1_deg = $&pm_cm_ph1
echo pm_cm_ph2_deg = $&pm_cm_ph2
echo ugf_diff_ph1_mhz = $&ugf_diff_ph1
echo ugf_diff_ph2_mhz = $&ugf_diff_ph2
echo ugf_cm_ph1_mhz = $&ugf_cm_ph1
echo ugf_cm_ph2_mhz = $&ugf_cm_ph2
echo loop_gain_diff_db = $&gain_diff
echo loop_gain_cm_db = $&gain_cm
echo ugf_diff_mhz = $&ugf_diff
echo ugf_cm_mhz = $&ugf_cm
echo pm_diff_deg = $&pm_diff
echo pm_cm_deg = $&pm_cm
.endc
.end
