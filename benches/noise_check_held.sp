* lightstepdac noise check: held-phase .noise with a known generator in each OTA

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/loop_fixtures.spice

.param gx=0.5m rx=1Meg
.csparam gx={gx} rx={rx}
.options sparse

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
Xcore1 VDD 0 CLK1 IBIAS1 VREFP1 VREFN1 VCM1 VCMI1 E10 E11 E12 E13 E14 E15 E16 E17 OUTP1 OUTN1 CLKD1 dac_core
Cload_p1 OUTP1 LOAD1 5p
Cload_n1 OUTN1 LOAD1 5p
Vload1 LOAD1 0 dc 0 ac 1
Xpaths1 VDD OUTP1 OUTN1 xcore1.sump xcore1.sumn xcore1.vcmfb xcore1.vbcm VCM1 VCMI1
+ xcore1.xfeedback.xsap1.ct OUTP1 xcore1.xfeedback.xsan1.ct OUTN1
+ xcore1.xcmfb.xsxp1.ct VCM1 xcore1.xcmfb.xsxn1.ct VCM1 0 0 held_dc_paths

* phase 2 copy
Xref2 VDD 0 VREFP2 VREFN2 VCM2 VCMI2 IBIAS2 bench_references
Xel2 VBENCH 0 E20 E21 E22 E23 E24 E25 E26 E27 held_elements
Xcore2 VDD 0 CLK2 IBIAS2 VREFP2 VREFN2 VCM2 VCMI2 E20 E21 E22 E23 E24 E25 E26 E27 OUTP2 OUTN2 CLKD2 dac_core
Cload_p2 OUTP2 LOAD2 5p
Cload_n2 OUTN2 LOAD2 5p
Vload2 LOAD2 0 dc 0 ac 1
Xpaths2 VDD OUTP2 OUTN2 xcore2.sump xcore2.sumn xcore2.vcmfb xcore2.vbcm VCM2 VCMI2
+ xcore2.xfeedback.xsap2.ct VCM2 xcore2.xfeedback.xsan2.ct VCM2
+ xcore2.xcmfb.xsxp2.ct OUTP2 xcore2.xcmfb.xsxn2.ct OUTN2 0 0 held_dc_paths
Xlatch2 VDD 0 xcore2.xselect.elem0_x xcore2.xselect.elem1_x xcore2.xselect.elem2_x xcore2.xselect.elem3_x
+ xcore2.xselect.elem4_x xcore2.xselect.elem5_x xcore2.xselect.elem6_x xcore2.xselect.elem7_x held_latches

* generators: differential current between the folding nodes, driven by the thermal noise of Rx
* The transient deck drives the same transconductance from a seeded trrandom source in place of Rx.
Gx1 xcore1.xota.foldp xcore1.xota.foldn X1 0 {gx}
Rx1 X1 0 {rx}
Gx2 xcore2.xota.foldp xcore2.xota.foldn X2 0 {gx}
Rx2 X2 0 {rx}

* charge of CI in phase 1, the quantity that the transient samples (CI joins SUMP to OUTN)
Bstate1 STATE1 0 V = v(OUTP1) - v(OUTN1) + v(xcore1.sump) - v(xcore1.sumn)
Rstate1 STATE1 0 1G noisy=0

Btemp TEMPK 0 V = temper + 273.15
XCU 0 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.nodeset v(xcore1.vbp)={vdd-1.17} v(xcore1.vbpc)={vdd-1.3} v(xcore1.vbn)=0.72 v(xcore1.vbnc)=1.02
.nodeset v(xcore2.vbp)={vdd-1.17} v(xcore2.vbpc)={vdd-1.3} v(xcore2.vbn)=0.72 v(xcore2.vbnc)=1.02
.nodeset v(xcore1.vcmfb)=0.72 v(xcore2.vcmfb)=0.72
.nodeset v(xcore1.xota.foldp)=0.27 v(xcore1.xota.foldn)=0.27 v(xcore2.xota.foldp)=0.27 v(xcore2.xota.foldn)=0.27
.nodeset v(xcore1.xota.topp)={vdd-0.17} v(xcore1.xota.topn)={vdd-0.17} v(xcore2.xota.topp)={vdd-0.17} v(xcore2.xota.topn)={vdd-0.17}

.control
set noaskquit

* check the held operating point
op
let vddv = v(vdd)
let wrong = (v(xcore1.ph1) lt 0.9 * vddv) + (v(xcore1.ph2) gt 0.1 * vddv)
let wrong = wrong + (v(xcore2.ph2) lt 0.9 * vddv) + (v(xcore2.ph1) gt 0.1 * vddv)
let wrong = wrong + (abs(v(outp1) - 0.9) gt 0.05) + (abs(v(outn1) - 0.9) gt 0.05)
let wrong = wrong + (abs(v(outp2) - 0.9) gt 0.05) + (abs(v(outn2) - 0.9) gt 0.05)
let wrong = wrong + (abs(v(xcore1.sump) - 0.4) gt 0.05) + (abs(v(xcore1.sumn) - 0.4) gt 0.05)
let wrong = wrong + (abs(v(xcore2.sump) - 0.4) gt 0.05) + (abs(v(xcore2.sumn) - 0.4) gt 0.05)
let wrong = wrong + (abs(v(x1)) gt 1e-6) + (abs(v(x2)) gt 1e-6)
foreach k 0 1 2 3
  let wrong = wrong + (v(xcore2.xselect.bit{$k}) lt 0.9 * vddv) + (v(xcore1.xselect.bit{$k}) lt 0.9 * vddv)
end
foreach k 4 5 6 7
  let wrong = wrong + (v(xcore2.xselect.bit{$k}) gt 0.1 * vddv) + (v(xcore1.xselect.bit{$k}) gt 0.1 * vddv)
end
echo op outputs $&v(outp1) $&v(outn1) / $&v(outp2) $&v(outn2)
if wrong ne 0
  echo error: operating point out of range
  quit 1
end
let kt = 1.380649e-23 * v(tempk)

* record device voltages of both OTAs, checked again after each analysis
set held_probes = ( m.xcore1.xota.xmsbp.msky130_fd_pr__nfet_01v8[vds] m.xcore1.xota.xmsbn.msky130_fd_pr__nfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore1.xota.xmcnp.msky130_fd_pr__nfet_01v8[vgs] m.xcore1.xota.xmcnn.msky130_fd_pr__nfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore1.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vgs] m.xcore1.xota.xmtail.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xota.xmsbp.msky130_fd_pr__nfet_01v8[vds] m.xcore2.xota.xmsbn.msky130_fd_pr__nfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xota.xmcnp.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xota.xmcnn.msky130_fd_pr__nfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore2.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vgs] m.xcore2.xota.xmtail.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xselect.xml0bn.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xselect.xml7bn.msky130_fd_pr__nfet_01v8[vgs] )
set held_ref = ( )
foreach probe $held_probes
  let q = @{$probe}
  set held_ref = ( $held_ref "$&q" )
end

* measure the switched capacitances as built
let cu_sum = 16 * @c.xcu.c1[capacitance]
let cd_sum = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let cd_sum = cd_sum + @c.xcore1.xfeedback.xcdp{$k}.c1[capacitance] + @c.xcore1.xfeedback.xcdn{$k}.c1[capacitance]
end
let ci_sum = @c.xcore1.xfeedback.xcipt.c1[capacitance] + @c.xcore1.xfeedback.xcint.c1[capacitance]
let k = 1
while k le 97
  set unit = "$&k"
  let ci_sum = ci_sum + @c.xcore1.xfeedback.xcip{$unit}.c1[capacitance] + @c.xcore1.xfeedback.xcin{$unit}.c1[capacitance]
  let k = k + 1
end
let cu = cu_sum / 16
let cd = cd_sum / 2
let ci = ci_sum / 2
set constants = ( "$&kt" "$&cu" "$&cd" "$&ci" )
setplot const
let kt = $constants[1]
let cu = $constants[2]
let cd = $constants[3]
let ci = $constants[4]
print kt cu cd ci gx rx > noise_check_constants.txt

* run held noise to 1 GHz where a switch opens, and at the state and output that the transient samples
* Each summary is written with the generator's spectrum, so that the hold of the transient source can be
* weighted in.
set noise_outputs = ( "v(xcore2.sump,xcore2.sumn)" "v(xcore1.xfeedback.dap,xcore1.xfeedback.dan)" "v(state1)" )
set noise_outputs = ( $noise_outputs "v(outp1,outn1)" )
set noise_sources = ( vload2 vload1 vload1 vload1 )
set noise_generators = ( rx2 rx1 rx1 rx1 )
set noise_files = ( sum_ph2 cd_ph1 state_ph1 out_ph1 )
foreach k 1 2 3 4
  noise $noise_outputs[$k] $noise_sources[$k] dec 20 10 1g 1
  if onoise_total le 0
    echo error: .noise of $noise_outputs[$k] found no noise
    quit 1
  end
  print all > noise_check_{$noise_files[$k]}.txt
  setplot previous
  wrdata noise_check_{$noise_files[$k]}_spectrum.txt onoise_{$noise_generators[$k]} onoise_spectrum
  setplot next

  * compare this analysis's operating point with the checked one
  let n = 0
  let moved = 0
  foreach probe $held_probes
    let n = n + 1
    set j = "$&n"
    let q = @{$probe}
    let moved = moved + (abs(q - $held_ref[$j]) gt 0.01)
  end
  if moved ne 0
    echo error: noise of $noise_outputs[$k] solved another operating point, $&moved device voltages moved
    quit 1
  end
  echo noise of $noise_outputs[$k]: $&onoise_total V
end
.endc
.end
