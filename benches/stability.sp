* lightstepdac loop stability: main and booster loops held in each phase

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/loop_fixtures.spice

* held output difference and summing-node common-mode offset, set per operating point
Vodset VOD 0 0
Vsumset VSUM 0 0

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
Cload_p1 OUTP1 0 5p
Cload_n1 OUTN1 0 5p
Xpaths1 VDD OUTP1 OUTN1 xcore1.sump xcore1.sumn xcore1.vcmfb xcore1.vbcm VCM1 VCMI1
+ xcore1.xfeedback.xsap1.ct OUTP1 xcore1.xfeedback.xsan1.ct OUTN1
+ xcore1.xcmfb.xsxp1.ct VCM1 xcore1.xcmfb.xsxn1.ct VCM1 VOD VSUM held_dc_paths
Xstacks1 VDD 0 xcore1.xclock.g2_s xcore1.xselect.li0p xcore1.xselect.li1p xcore1.xselect.li2p
+ xcore1.xselect.li3p xcore1.xselect.li4n xcore1.xselect.li5n xcore1.xselect.li6n xcore1.xselect.li7n
+ xcore1.xselect.ma0p_0 xcore1.xselect.ma1p_1 xcore1.xselect.ma2p_2 xcore1.xselect.ma3p_3
+ xcore1.xselect.ma4n_4 xcore1.xselect.ma5n_5 xcore1.xselect.ma6n_6 xcore1.xselect.ma7n_7 held_stacks_ph1

* phase 2 copy
Xref2 VDD 0 VREFP2 VREFN2 VCM2 VCMI2 IBIAS2 bench_references
Xel2 VBENCH 0 E20 E21 E22 E23 E24 E25 E26 E27 held_elements
Xcore2 VDD 0 CLK2 IBIAS2 VREFP2 VREFN2 VCM2 VCMI2 E20 E21 E22 E23 E24 E25 E26 E27 OUTP2 OUTN2 CLKD2 dac_core
Cload_p2 OUTP2 0 5p
Cload_n2 OUTN2 0 5p
Xpaths2 VDD OUTP2 OUTN2 xcore2.sump xcore2.sumn xcore2.vcmfb xcore2.vbcm VCM2 VCMI2
+ xcore2.xfeedback.xsap2.ct VCM2 xcore2.xfeedback.xsan2.ct VCM2
+ xcore2.xcmfb.xsxp2.ct OUTP2 xcore2.xcmfb.xsxn2.ct OUTN2 VOD VSUM held_dc_paths
Xlatch2 VDD 0 xcore2.xselect.elem0_x xcore2.xselect.elem1_x xcore2.xselect.elem2_x xcore2.xselect.elem3_x
+ xcore2.xselect.elem4_x xcore2.xselect.elem5_x xcore2.xselect.elem6_x xcore2.xselect.elem7_x held_latches
Xstacks2 VDD 0 xcore2.xclock.g1_s held_stacks_ph2

* current injection beside each break source of dac_core and of the OTA's boosters (Tian's method)
* Each source pushes current into the node on the load side of its break.
Iprobe_p1 0 OUTP1 dc 0 ac 0
Iprobe_n1 0 OUTN1 dc 0 ac 0
Iprobe_p2 0 OUTP2 dc 0 ac 0
Iprobe_n2 0 OUTN2 dc 0 ac 0
Ibn_p1 0 xcore1.xota.gbp dc 0 ac 0
Ibn_n1 0 xcore1.xota.gbn dc 0 ac 0
Ibn_p2 0 xcore2.xota.gbp dc 0 ac 0
Ibn_n2 0 xcore2.xota.gbn dc 0 ac 0
Ibp_p1 0 xcore1.xota.gcp dc 0 ac 0
Ibp_n1 0 xcore1.xota.gcn dc 0 ac 0
Ibp_p2 0 xcore2.xota.gcp dc 0 ac 0
Ibp_n2 0 xcore2.xota.gcn dc 0 ac 0

* guesses for the bias, VCMFB and OTA internals
* Outputs and summing nodes get no guess, because they move with the operating point.
.nodeset v(xcore1.vbp)={vdd-1.17} v(xcore1.vbpc)={vdd-1.3} v(xcore1.vbn)=0.72 v(xcore1.vbnc)=1.02
.nodeset v(xcore2.vbp)={vdd-1.17} v(xcore2.vbpc)={vdd-1.3} v(xcore2.vbn)=0.72 v(xcore2.vbnc)=1.02
.nodeset v(xcore1.vcmfb)=0.72 v(xcore2.vcmfb)=0.72
.nodeset v(xcore1.xota.foldp)=0.27 v(xcore1.xota.foldn)=0.27 v(xcore2.xota.foldp)=0.27 v(xcore2.xota.foldn)=0.27
.nodeset v(xcore1.xota.topp)={vdd-0.17} v(xcore1.xota.topn)={vdd-0.17} v(xcore2.xota.topp)={vdd-0.17} v(xcore2.xota.topn)={vdd-0.17}
.nodeset v(xcore1.xota.gbp)=1 v(xcore1.xota.gbn)=1 v(xcore2.xota.gbp)=1 v(xcore2.xota.gbn)=1
* The PMOS-cascode gates sit at VBPC. A guess of 0.6 V, 0.32 V above them at ss_cold, sent both copies into
* the state with the outputs near VDD, and no stepping came back from it.
.nodeset v(xcore1.xota.gcp)={vdd-1.3} v(xcore1.xota.gcn)={vdd-1.3} v(xcore2.xota.gcp)={vdd-1.3} v(xcore2.xota.gcn)={vdd-1.3}
* NMOS-cascode booster internals, needed by the kicked point at ss_cold
.nodeset v(xcore1.xota.bap)=0.25 v(xcore1.xota.ban)=0.25 v(xcore2.xota.bap)=0.25 v(xcore2.xota.ban)=0.25
.nodeset v(xcore1.xota.bbp)=0.25 v(xcore1.xota.bbn)=0.25 v(xcore2.xota.bbp)=0.25 v(xcore2.xota.bbn)=0.25
.nodeset v(xcore1.xota.bmp)={vdd-0.76} v(xcore1.xota.bmn)={vdd-0.76} v(xcore2.xota.bmp)={vdd-0.76} v(xcore2.xota.bmn)={vdd-0.76}
.nodeset v(xcore1.xota.btp)={vdd-0.6} v(xcore1.xota.btn)={vdd-0.6} v(xcore2.xota.btp)={vdd-0.6} v(xcore2.xota.btn)={vdd-0.6}

.control
set noaskquit

* loops: main outputs, NMOS-cascode boosters, PMOS-cascode boosters
set groups = ( main nbst pbst )
set vsrc_p1 = ( v.xcore1.votap v.xcore1.xota.vbstp v.xcore1.xota.vbstqp )
set vsrc_n1 = ( v.xcore1.votan v.xcore1.xota.vbstn v.xcore1.xota.vbstqn )
set vsrc_p2 = ( v.xcore2.votap v.xcore2.xota.vbstp v.xcore2.xota.vbstqp )
set vsrc_n2 = ( v.xcore2.votan v.xcore2.xota.vbstn v.xcore2.xota.vbstqn )
set isrc_p1 = ( iprobe_p1 ibn_p1 ibp_p1 )
set isrc_n1 = ( iprobe_n1 ibn_n1 ibp_n1 )
set isrc_p2 = ( iprobe_p2 ibn_p2 ibp_p2 )
set isrc_n2 = ( iprobe_n2 ibn_n2 ibp_n2 )
set node_p1 = ( outp1 xcore1.xota.gbp xcore1.xota.gcp )
set node_n1 = ( outn1 xcore1.xota.gbn xcore1.xota.gcn )
set node_p2 = ( outp2 xcore2.xota.gbp xcore2.xota.gcp )
set node_n2 = ( outn2 xcore2.xota.gbn xcore2.xota.gcn )

* device voltages that pin down the held state: both OTAs, their bias ends and the phase-2 copy's latches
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

* operating points: common mode, outputs at +0.4 V a side, and +0.4 V a side with the summing nodes at the
* common mode of a full-scale phase-2 kick (one node 0.31 V up)
* Outputs at -0.4 V a side are the mirror image of +0.4 V, since this bench has no mismatch. That point gave
* the margins and crossovers of +0.4 V to within 0.0001 deg and 0.01 kHz at every corner, so it is not run.
set points = ( cm p400 kick )
set vods = ( 0 0.8 0.8 )
set vsums = ( 0 0 0.155 )

set pm_diff_low = 1000
set pm_cm_low = 1000
set low_diff_loop = none
set low_cm_loop = none
set modes = ( diff cm )
set failed = 0

* Vectors live in the current plot, which every analysis replaces, so the counters are variables.
foreach pt 1 2 3
  set point = $points[$pt]
  set vod = $vods[$pt]
  set vsum = $vsums[$pt]
  alter vodset dc = $vod
  alter vsumset dc = $vsum
  destroy all

  * operating point and its sanity, solved by Sparse 1.3 and, where that fails, by KLU
  * The two solvers pivot differently, so their gmin and source stepping end in different places. In
  * op-only decks Sparse lost the common-mode point at ss_cold (its transient fallback stopped with the
  * outputs at 1.55 V), where KLU solved every point; KLU lost the points off the common mode at
  * ss_hot, where Sparse solves them. Whichever solves a point is used for its ac runs, and each ac is
  * checked against the checked point by its devices below.
  set solved = 0
  foreach solver sparse klu
    if $solved = 0
      option $solver
      destroy all
      * wrong starts at 1 in the constant plot, which every plot sees, so an op that gives no plot fails
      let wrong = 1
      op
      let vddv = v(vdd)
      let vhalf = $vod / 2
      let wrong = (v(xcore1.ph1) lt 0.9 * vddv) + (v(xcore1.ph2) gt 0.1 * vddv)
      let wrong = wrong + (v(xcore2.ph2) lt 0.9 * vddv) + (v(xcore2.ph1) gt 0.1 * vddv)
      let wrong = wrong + (abs(v(outp1) - 0.9 - vhalf) gt 0.05) + (abs(v(outn1) - 0.9 + vhalf) gt 0.05)
      let wrong = wrong + (abs(v(outp2) - 0.9 - vhalf) gt 0.05) + (abs(v(outn2) - 0.9 + vhalf) gt 0.05)
      let vsumcm = 0.4 + $vsum
      let wrong = wrong + (abs((v(xcore1.sump) + v(xcore1.sumn)) / 2 - vsumcm) gt 0.02)
      let wrong = wrong + (abs((v(xcore2.sump) + v(xcore2.sumn)) / 2 - vsumcm) gt 0.02)
      foreach k 0 1 2 3
        let wrong = wrong + (v(xcore2.xselect.bit{$k}) lt 0.9 * vddv) + (v(xcore1.xselect.bit{$k}) lt 0.9 * vddv)
      end
      foreach k 4 5 6 7
        let wrong = wrong + (v(xcore2.xselect.bit{$k}) gt 0.1 * vddv) + (v(xcore1.xselect.bit{$k}) gt 0.1 * vddv)
      end
      if wrong eq 0
        set solved = 1
      else
        echo point $point: the operating point by $solver is out of range
      end
    end
  end
  echo point $point: outputs $&v(outp1) $&v(outn1) / $&v(outp2) $&v(outn2)
  echo point $point: summing nodes $&v(xcore1.sump) $&v(xcore1.sumn) / $&v(xcore2.sump) $&v(xcore2.sumn)
  echo point $point: vcmfb $&v(xcore1.vcmfb) / $&v(xcore2.vcmfb), vbcm $&v(xcore1.vbcm) / $&v(xcore2.vbcm)
  echo point $point: fold $&v(xcore1.xota.foldp) $&v(xcore1.xota.foldn), top $&v(xcore1.xota.topp) $&v(xcore1.xota.topn)
  echo point $point: held bits $&v(xcore2.xselect.bit0) $&v(xcore2.xselect.bit3) $&v(xcore2.xselect.bit4) $&v(xcore2.xselect.bit7)
  if wrong ne 0
    echo error: operating point $point out of range
    quit 1
  end

  * Every ac solves the operating point again, so each one is checked against this one by its devices.
  set held_ref = ( )
  foreach probe $held_probes
    let q = @{$probe}
    set held_ref = ( $held_ref "$&q" )
  end

  foreach g 1 2 3
    set group = $groups[$g]
    set vp1 = $vsrc_p1[$g]
    set vn1 = $vsrc_n1[$g]
    set vp2 = $vsrc_p2[$g]
    set vn2 = $vsrc_n2[$g]
    set ip1 = $isrc_p1[$g]
    set in1 = $isrc_n1[$g]
    set ip2 = $isrc_p2[$g]
    set in2 = $isrc_n2[$g]
    set np1 = $node_p1[$g]
    set nn1 = $node_n1[$g]
    set np2 = $node_p2[$g]
    set nn2 = $node_n2[$g]

    * differential then common-mode injection, each by voltage and then by current
    set acruns = ( )
    foreach nphase 180 0
      foreach kind 1 2
        if $kind = 1
          set sp1 = $vp1
          set sn1 = $vn1
          set sp2 = $vp2
          set sn2 = $vn2
        else
          set sp1 = $ip1
          set sn1 = $in1
          set sp2 = $ip2
          set sn2 = $in2
        end
        alter @{$sp1}[acmag] = 1
        alter @{$sn1}[acmag] = 1
        alter @{$sn1}[acphase] = $nphase
        alter @{$sp2}[acmag] = 1
        alter @{$sn2}[acmag] = 1
        alter @{$sn2}[acphase] = $nphase
        ac dec 20 1 1g
        set acruns = ( $acruns $curplot )
        alter @{$sp1}[acmag] = 0
        alter @{$sn1}[acmag] = 0
        alter @{$sp2}[acmag] = 0
        alter @{$sn2}[acmag] = 0

        * operating point of this ac against the checked one
        let n = 0
        let moved = 0
        foreach probe $held_probes
          let n = n + 1
          set j = "$&n"
          let q = @{$probe}
          let moved = moved + (abs(q - $held_ref[$j]) gt 0.01)
        end
        if moved ne 0
          echo error: ac at point $point solved another operating point, $&moved device voltages moved
          quit 1
        end
      end
    end
    echo point $point: every ac of the $group loops found the checked operating point
    set pdv = $acruns[1]
    set pdi = $acruns[2]
    set pcv = $acruns[3]
    set pci = $acruns[4]

    * return ratio from the two injections: T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
    * v and i are half-circuit values: half the difference of the sides, or their mean.
    foreach md 1 2
      set mode = $modes[$md]
      foreach copy 1 2
        if $copy = 1
          set np = $np1
          set nn = $nn1
          set vp = $vp1
          set vn = $vn1
          set phase = ph1
        else
          set np = $np2
          set nn = $nn2
          set vp = $vp2
          set vn = $vn2
          set phase = ph2
        end
        if $md = 1
          let v1 = ({$pdv}.v({$np}) - {$pdv}.v({$nn})) / 2
          let i1 = ({$pdv}.i({$vp}) - {$pdv}.i({$vn})) / 2
          let v2 = ({$pdi}.v({$np}) - {$pdi}.v({$nn})) / 2
          let i2 = ({$pdi}.i({$vp}) - {$pdi}.i({$vn})) / 2
        else
          let v1 = ({$pcv}.v({$np}) + {$pcv}.v({$nn})) / 2
          let i1 = ({$pcv}.i({$vp}) + {$pcv}.i({$vn})) / 2
          let v2 = ({$pci}.v({$np}) + {$pci}.v({$nn})) / 2
          let i2 = ({$pci}.i({$vp}) + {$pci}.i({$vn})) / 2
        end
        let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
        let tdb = db(t)
        let tph = cph(t) * 180 / pi
        set loop = {$group}_{$mode}_{$phase}_{$point}

        * last 0 dB crossing and the phase there; a loop that never crosses fails
        let fx = -1
        meas ac fx when tdb=0 fall=last
        if fx le 0
          echo error: loop $loop never crosses 0 dB
          set failed = 1
        else
          meas ac px find tph at=fx
          while px gt 0
            let px = px - 360
          end
          while px le -360
            let px = px + 360
          end
          let pm = 180 + px
          let fxm = fx / 1e6
          let gdc = tdb[0]
          echo loop $loop: pm $&pm deg at $&fxm MHz, $&gdc dB at 1 Hz
          if $md = 1
            if pm lt $pm_diff_low
              set pm_diff_low = $&pm
              set low_diff_loop = $loop
            end
          else
            if pm lt $pm_cm_low
              set pm_cm_low = $&pm
              set low_cm_loop = $loop
            end
          end
          if $g = 1
            if $pt = 1
              set ugf_{$mode}_{$phase}_mhz = $&fxm
              set loop_gain_{$mode}_{$phase}_db = $&gdc
            end
          end
        end
      end
    end
  end
end

if $failed = 1
  quit 1
end

* figures: the lowest margin of every loop and operating point, the common-mode point's crossovers
echo lowest differential-mode margin in $low_diff_loop
echo lowest common-mode margin in $low_cm_loop
echo ugf_diff_ph1_mhz = $ugf_diff_ph1_mhz
echo ugf_diff_ph2_mhz = $ugf_diff_ph2_mhz
echo ugf_cm_ph1_mhz = $ugf_cm_ph1_mhz
echo ugf_cm_ph2_mhz = $ugf_cm_ph2_mhz
echo loop_gain_diff_ph1_db = $loop_gain_diff_ph1_db
echo loop_gain_diff_ph2_db = $loop_gain_diff_ph2_db
echo loop_gain_cm_ph1_db = $loop_gain_cm_ph1_db
echo loop_gain_cm_ph2_db = $loop_gain_cm_ph2_db
echo pm_diff_deg = $pm_diff_low
echo pm_cm_deg = $pm_cm_low
.endc
.end
