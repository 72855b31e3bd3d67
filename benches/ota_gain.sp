OTA gain and headroom over the output swing

.param vcmi=0.4 vcm=0.9 cload=11p
.param vtgt=0
.param lbig=1e6

* Shunt every node with 1 TOhm so that gmin stepping never meets a singular booster node.
* It moves the measured gain by less than 1e-4 of itself.
.options rshunt=1e12

* supplies
Vbias vddb 0 {vdd}
Vota vdda 0 {vdd}
Vss vss 0 0

* bias from the 10 uA reference
Iref vddb ibias 10u
Rref vddb ibias 10meg
Xbias vddb vss ibias vbp vbpc vbn vbnc vbcm bias_distribution

* open-loop copy held at the output target by a DC servo
* The inductors close the servo loops at DC and open them for .ac.
* The servo gain stays at 0.02, because a DC loop gain above 1e4 with the boosted OTA defeats gmin stepping.
Xota vdda vss inp inn outp outn vbp vbpc vbn vbnc vcmfb ota
Clp outp 0 {cload}
Cln outn 0 {cload}
Vtgt tgt 0 {vtgt}
Esrv srv 0 vol='0.02*(v(tgt) - (v(outp)-v(outn)))'
Lsrv srv vid {lbig}
Vac acin 0 dc 0 ac 1
Cac acin vid 1m
Einp inp 0 vol='vcmi + v(vid)/2'
Einn inn 0 vol='vcmi - v(vid)/2'

* bench-only common-mode stand-in for the switched-capacitor CMFB
* Gain 100 pins the output common mode at 0.9 V.
Ecm vcmfb 0 vol='v(vbcm) + 100*((v(outp)+v(outn))/2 - vcm)'

* bias lines and booster loops start near their operating points
* Without the bias guesses, gmin stepping fails at ss_cold, where the bias loop and the boosters meet.
.nodeset v(vbp)={vdd-1.17} v(vbpc)={vdd-1.3} v(vbn)=0.72 v(vbnc)=1.02
.nodeset v(xota.topp)={vdd-0.17} v(xota.topn)={vdd-0.17}
.nodeset v(xota.bap)=0.3 v(xota.bbp)=0.3 v(xota.ban)=0.3 v(xota.bbn)=0.3 v(xota.qap)=1.4 v(xota.qbp)=1.4 v(xota.qan)=1.4 v(xota.qbn)=1.4
.nodeset v(xota.foldp)=0.3 v(xota.foldn)=0.3 v(xota.gbp)=1 v(xota.gbn)=1 v(xota.bmp)=0.9 v(xota.bmn)=0.9
.nodeset v(xota.gcp)=0.8 v(xota.gcn)=0.8
.nodeset v(xota.btp)=0.75 v(xota.btn)=0.75

.control
set noaskquit

* devices checked for headroom, their models and the output whose branch they sit in (1 OUTP, 2 OUTN, 3 both)
* Word lists index from 1, vectors from 0.
set devs = ( xmtail xminp xminn xmsbp xmscp xmsbn xmscn xmcnp xmcnn xmrt xmrc xmcpp xmcpn xmtopp xmtopn )
set mods = ( pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 )
set sides = ( 3 2 1 1 1 2 2 1 2 3 3 1 2 1 2 )
set devs = ( $devs xmbtp xmb1p xmb2p xmbsap xmbsbp xmbcap xmbcbp xmbmap xmbmbp )
set mods = ( $mods pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt pfet_01v8_lvt )
set sides = ( $sides 1 1 1 1 1 1 1 1 1 )
set devs = ( $devs xmbtn xmb1n xmb2n xmbsan xmbsbn xmbcan xmbcbn xmbman xmbmbn )
set mods = ( $mods pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt pfet_01v8_lvt )
set sides = ( $sides 2 2 2 2 2 2 2 2 2 )
set devs = ( $devs xmqrt xmqrc xmqtp xmq1p xmq2p xmqsap xmqsbp xmqcap xmqcbp xmqmap xmqmbp )
set mods = ( $mods pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8_lvt nfet_01v8_lvt pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8_lvt nfet_01v8_lvt )
set sides = ( $sides 3 3 1 1 1 1 1 1 1 1 1 )
set devs = ( $devs xmqtn xmq1n xmq2n xmqsan xmqsbn xmqcan xmqcbn xmqman xmqmbn )
set mods = ( $mods nfet_01v8 nfet_01v8_lvt nfet_01v8_lvt pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8_lvt nfet_01v8_lvt )
set sides = ( $sides 2 2 2 2 2 2 2 2 2 )
let ndev = 0
foreach d $devs
  let ndev = ndev + 1
end
let dev_margin = vector(ndev) * 0 + 10

* gain and headroom over the output swing, differential targets in V
set glist = ( )
set nops = 0
foreach side 1 -1
  alter vtgt dc = 0
  op
  foreach vmag 0 0.16 0.32 0.48 0.64 0.8
    if $vmag > 0 | $side > 0
      * retry a failed operating point with the target nudged by up to 1 mV
      set opok = 0
      foreach nudge 0 0.0005 -0.0005 0.001
        if $opok = 0
          destroy all
          let vset = $side * $vmag + $nudge
          alter vtgt dc = vset
          op
          let opdone = v(outp) * 0 + 1
          if opdone > 0
            set opok = 1
          end
        end
      end
      let vdiff = v(outp) - v(outn) - $side * $vmag
      if abs(vdiff) < 0.02
        let n = $nops + 1
        set nops = $&n
      end
      let k = 0
      foreach d $devs
        let kl = k + 1
        set mod = $mods[$&kl]
        let m = abs(@m.xota.{$d}.msky130_fd_pr__{$mod}[vds]) - abs(@m.xota.{$d}.msky130_fd_pr__{$mod}[vdsat])
        if m < dev_margin[k]
          let dev_margin[k] = m
        end
        let k = k + 1
      end
      echo outputs $&v(outp) $&v(outn) fold $&v(xota.foldp) $&v(xota.foldn) ref $&v(xota.foldref) gates $&v(xota.gbp) $&v(xota.gbn) $&v(xota.gcp) $&v(xota.gcn) top $&v(xota.topp) $&v(xota.topref)
      destroy all
      ac lin 1 1 1
      let gcur = mag((v(outp) - v(outn)) / v(vid))
      echo target $side x $vmag gain $&gcur
      set glist = ( $glist $&gcur )
    end
  end
end

* least margin of each device over the swing, and the worst on each output
set mmin = 10
set worst = none
set mminp = 10
set worstp = none
set mminn = 10
set worstn = none
let k = 0
foreach d $devs
  let m = dev_margin[k]
  let mmv = m * 1000
  echo margin $d $&mmv mV
  let kl = k + 1
  set side = $sides[$&kl]
  if m < $mmin
    set mmin = $&m
    set worst = $d
  end
  if $side = 1 | $side = 3
    if m < $mminp
      set mminp = $&m
      set worstp = $d
    end
  end
  if $side = 2 | $side = 3
    if m < $mminn
      set mminn = $&m
      set worstn = $d
    end
  end
  let k = k + 1
end

* operating point at the common mode
alter vtgt dc = 0
op
let x = -i(vota) * 1e6
set supply_ua = $&x
let x = -i(vbias) * 1e6
set bias_ua = $&x
let x = (v(vcmfb) - v(vbcm)) * 1000
set vbcm_error_mv = $&x
let x = @m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[gm] * 1000
set gm_in_ms = $&x
let x = abs(@m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[cgg]) * 1e15
set cin_ff = $&x
set bias_vbp = $&v(vbp)
set bias_vbpc = $&v(vbpc)
set bias_vbn = $&v(vbn)
set bias_vbnc = $&v(vbnc)
set bias_vbcm = $&v(vbcm)

* open-loop unity-gain frequency into the 11 pF loads
ac dec 40 1k 2g
let aoldb = db((v(outp) - v(outn)) / v(vid))
let ugf0 = -1
meas ac ugf0 when aoldb = 0 fall = 1
set ugf0 = $&ugf0

* figures, each from a measure that found its value
let ok = 1
if $ugf0 < 0
  echo ERROR open-loop gain found no crossing
  let ok = 0
end
if $mmin > 9 | $nops <> 11
  echo ERROR no headroom figure: $nops of 11 points held, least margin $mmin
  let ok = 0
end
let a0 = $glist[0]
let inv_gain_change = 0
let gain_min_320 = 1e12
let gain_min_400 = 1e12
let k = 0
foreach g $glist
  if k > 0 & k <> 5 & k <> 10
    let change = abs(1 / $g - 1 / a0)
    if change > inv_gain_change
      let inv_gain_change = change
    end
    if $g < gain_min_320
      let gain_min_320 = $g
    end
  end
  if k = 5 | k = 10
    if $g < gain_min_400
      let gain_min_400 = $g
    end
  end
  let k = k + 1
end
if k <> 11
  echo ERROR gain sweep incomplete
  let ok = 0
end
if ok > 0
  let dc_gain_db = db(a0)
  let gain_db_at_pm320 = db(gain_min_320)
  let gain_db_at_pm400 = db(gain_min_400)
  let ugf_mhz = $ugf0 / 1e6
  let vds_margin_min_mv = $mmin * 1000
  let vds_margin_outp_mv = $mminp * 1000
  let vds_margin_outn_mv = $mminn * 1000
  echo worst headroom: $worst, OUTP side $worstp, OUTN side $worstn
  print dc_gain_db
  print gain_db_at_pm320
  print inv_gain_change
  print gain_db_at_pm400
  print ugf_mhz
  print vds_margin_min_mv
  print vds_margin_outp_mv
  print vds_margin_outn_mv
  echo supply_ua = $supply_ua
  echo bias_ua = $bias_ua
  echo vbcm_error_mv = $vbcm_error_mv
  echo gm_in_ms = $gm_in_ms
  echo cin_ff = $cin_ff
  echo bias_vbp = $bias_vbp
  echo bias_vbpc = $bias_vbpc
  echo bias_vbn = $bias_vbn
  echo bias_vbnc = $bias_vbnc
  echo bias_vbcm = $bias_vbcm
end
.endc

.end
