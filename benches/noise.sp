* lightstepdac in-band output noise: held-phase .noise with sampled terms, read by analysis.noise

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/loop_fixtures.spice

.csparam fclock=3.072e6 fband=20e3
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

* absolute temperature for kT
Btemp TEMPK 0 V = temper + 273.15

* one kit unit capacitor, for the unit value at this corner
* The drawn array is simulated as extracted, whose devices are renumbered, so its own units can't be probed by name.
XCU 0 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.nodeset v(xcore1.vbp)={vdd-1.17} v(xcore1.vbpc)={vdd-1.3} v(xcore1.vbn)=0.72 v(xcore1.vbnc)=1.02
.nodeset v(xcore2.vbp)={vdd-1.17} v(xcore2.vbpc)={vdd-1.3} v(xcore2.vbn)=0.72 v(xcore2.vbnc)=1.02
.nodeset v(xcore1.vcmfb)=0.72 v(xcore2.vcmfb)=0.72
.nodeset v(xcore1.xota.foldp)=0.27 v(xcore1.xota.foldn)=0.27 v(xcore2.xota.foldp)=0.27 v(xcore2.xota.foldn)=0.27
.nodeset v(xcore1.xota.topp)={vdd-0.17} v(xcore1.xota.topn)={vdd-0.17} v(xcore2.xota.topp)={vdd-0.17} v(xcore2.xota.topn)={vdd-0.17}

.control
set noaskquit

* operating point and its sanity
op
let vddv = v(vdd)
let wrong = (v(xcore1.ph1) lt 0.9 * vddv) + (v(xcore1.ph2) gt 0.1 * vddv)
let wrong = wrong + (v(xcore2.ph2) lt 0.9 * vddv) + (v(xcore2.ph1) gt 0.1 * vddv)
let wrong = wrong + (abs(v(outp1) - 0.9) gt 0.05) + (abs(v(outn1) - 0.9) gt 0.05)
let wrong = wrong + (abs(v(outp2) - 0.9) gt 0.05) + (abs(v(outn2) - 0.9) gt 0.05)
let wrong = wrong + (abs(v(xcore1.sump) - 0.4) gt 0.05) + (abs(v(xcore1.sumn) - 0.4) gt 0.05)
let wrong = wrong + (abs(v(xcore2.sump) - 0.4) gt 0.05) + (abs(v(xcore2.sumn) - 0.4) gt 0.05)
foreach k 0 1 2 3
  let wrong = wrong + (v(xcore2.xselect.bit{$k}) lt 0.9 * vddv) + (v(xcore1.xselect.bit{$k}) lt 0.9 * vddv)
end
foreach k 4 5 6 7
  let wrong = wrong + (v(xcore2.xselect.bit{$k}) gt 0.1 * vddv) + (v(xcore1.xselect.bit{$k}) gt 0.1 * vddv)
end
echo op outputs $&v(outp1) $&v(outn1) / $&v(outp2) $&v(outn2)
echo op summing nodes $&v(xcore1.sump) $&v(xcore1.sumn) / $&v(xcore2.sump) $&v(xcore2.sumn)
echo op held bits $&v(xcore2.xselect.bit0) $&v(xcore2.xselect.bit3) $&v(xcore2.xselect.bit4) $&v(xcore2.xselect.bit7)
set opok = 0
if wrong eq 0
  set opok = 1
end
if $opok = 0
  echo error: operating point out of range
  quit 1
end
let kt = 1.380649e-23 * v(tempk)

* device voltages that pin down the held state: both OTAs, their bias ends and the phase-2 copy's latches
* Each noise analysis solves the operating point again, so each one is checked against this one.
set held_probes = ( m.xcore1.xota.xmsbp.msky130_fd_pr__nfet_01v8[vds] m.xcore1.xota.xmsbn.msky130_fd_pr__nfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore1.xota.xmcnp.msky130_fd_pr__nfet_01v8[vds] m.xcore1.xota.xmcnn.msky130_fd_pr__nfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore1.xota.xmcnp.msky130_fd_pr__nfet_01v8[vgs] m.xcore1.xota.xmcnn.msky130_fd_pr__nfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore1.xota.xmcpp.msky130_fd_pr__pfet_01v8[vgs] m.xcore1.xota.xmcpn.msky130_fd_pr__pfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore1.xota.xmtopp.msky130_fd_pr__pfet_01v8[vds] m.xcore1.xota.xmtopn.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore1.xota.xmscp.msky130_fd_pr__nfet_01v8[vgs] m.xcore1.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vgs] )
set held_probes = ( $held_probes m.xcore1.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[vgs] m.xcore1.xota.xmtail.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore1.xbias.xmbcms.msky130_fd_pr__nfet_01v8[vgs] m.xcore1.xbias.xmps.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xota.xmsbp.msky130_fd_pr__nfet_01v8[vds] m.xcore2.xota.xmsbn.msky130_fd_pr__nfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xota.xmcnp.msky130_fd_pr__nfet_01v8[vds] m.xcore2.xota.xmcnn.msky130_fd_pr__nfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xota.xmcnp.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xota.xmcnn.msky130_fd_pr__nfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore2.xota.xmcpp.msky130_fd_pr__pfet_01v8[vgs] m.xcore2.xota.xmcpn.msky130_fd_pr__pfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore2.xota.xmtopp.msky130_fd_pr__pfet_01v8[vds] m.xcore2.xota.xmtopn.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xota.xmscp.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vgs] )
set held_probes = ( $held_probes m.xcore2.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[vgs] m.xcore2.xota.xmtail.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xbias.xmbcms.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xbias.xmps.msky130_fd_pr__pfet_01v8[vds] )
set held_probes = ( $held_probes m.xcore2.xselect.xml0bn.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xselect.xml1bn.msky130_fd_pr__nfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore2.xselect.xml2bn.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xselect.xml3bn.msky130_fd_pr__nfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore2.xselect.xml4bn.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xselect.xml5bn.msky130_fd_pr__nfet_01v8[vgs] )
set held_probes = ( $held_probes m.xcore2.xselect.xml6bn.msky130_fd_pr__nfet_01v8[vgs] m.xcore2.xselect.xml7bn.msky130_fd_pr__nfet_01v8[vgs] )
set held_ref = ( )
foreach probe $held_probes
  let q = @{$probe}
  set held_ref = ( $held_ref "$&q" )
end

* switched capacitances as built: unit elements, Cd and CI of each side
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
echo unit $&cu Cd $&cd CI $&ci

* capacitances and temperature for the estimate
* Cpar counts the input pair's gate and the summing-node wire. Other summing-node parasitics would only lower
* the held gain and with it the scale of the held low-frequency part, so leaving them out errs high.
let cpar = @m.xcore2.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[cgg] + 20f
set constants = ( "$&kt" "$&cu" "$&cd" "$&ci" "$&cpar" )
setplot const
let kt = $constants[1]
let cu = $constants[2]
let cd = $constants[3]
let ci = $constants[4]
let cpar = $constants[5]
print kt cu cd ci cpar fclock fband > noise_capacitors.txt


* held noise with each device's share: output in band, and to 1 GHz where a switch opens
* phase 2: output in band, and the summing nodes that the elements and Cd leave when PH2E opens
* phase 1: output in band, and the plates of Cd when PH1D opens
set noise_outputs = ( "v(outp2,outn2)" "v(xcore2.sump,xcore2.sumn)" "v(outp1,outn1)" )
set noise_outputs = ( $noise_outputs "v(xcore1.xfeedback.dap,xcore1.xfeedback.dan)" )
set noise_sources = ( vload2 vload2 vload1 vload1 )
set noise_stops = ( 20k 1g 20k 1g )
set noise_files = ( noise_band_ph2.txt noise_sum_ph2.txt noise_band_ph1.txt noise_cd_ph1.txt )
foreach k 1 2 3 4
  noise $noise_outputs[$k] $noise_sources[$k] dec 20 10 $noise_stops[$k] 1
  if onoise_total le 0
    echo error: .noise of $noise_outputs[$k] found no noise
    quit 1
  end
  print all > $noise_files[$k]

  * operating point of this analysis against the checked one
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
  echo noise of $noise_outputs[$k]: $&onoise_total V, $&n device voltages as checked
end
.endc
.end
