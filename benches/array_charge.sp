array_charge: charge per cycle into the summing nodes, all elements high then all low

.param tclk = {1/3.072e6}

* supply, clock and clock generator
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
XCG vdd 0 clk ph1 ph1e ph1d ph2 ph2e ph2d clkd clock_generator
CE1 ph1e 0 0.13p
CE2 ph2e 0 0.13p
CM1 ph1 0 1.2p
CD1 ph1d 0 1.2p
CD2 ph2d 0 1.2p
CM2 ph2 0 1.3p
CK clkd 0 20f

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

* virtual ground stand-in: summing nodes at 0.4 V through 50 Ohm
VSP sump_src 0 0.4
RSP sump_src sump 50
VSN sumn_src 0 0.4
RSN sumn_src sumn 50

* element bits, all equal, through a kit buffer
VBIT bits 0 {vdd}
XP1 bits_b bits vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 bits_b bits 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 elem bits_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 elem bits_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XSEL vdd 0 elem elem elem elem elem elem elem elem ph1 ph1d ph2d
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 selp7 selpb7 seln7 selnb7 plate_select
XARR vdd 0
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 selp7 selpb7 seln7 selnb7
+ ph1e ph2e vrefp vrefn vcmi sump sumn dac_array

.tran 0.1n {3*tclk+10n}
.save v(ph2) i(vsn) i(vsp)

.control
let cu = 2e-15*(11.03+0.15)^2
let qideal = 8*cu*0.9
let ta = 325.52e-9 + 5e-9
let tb = 2*325.52e-9 + 5e-9

echo all elements high
run
meas tran qn_high integ i(vsn) from=$&ta to=$&tb
meas tran qp_high integ i(vsp) from=$&ta to=$&tb

echo all elements low
alter vbit dc = 0
run
meas tran qn_low integ i(vsn) from=$&ta to=$&tb
meas tran qp_low integ i(vsp) from=$&ta to=$&tb

* charge into the SUMN pin over one cycle; a source branch current is positive into its + node
let charge_all_high_pc = -1e12*tran1.qn_high
let charge_all_low_pc = -1e12*tran2.qn_low
let sump_all_high_pc = -1e12*tran1.qp_high
let sump_all_low_pc = -1e12*tran2.qp_low
let ideal_pc = 1e12*qideal
let error_high_pct = 100*(charge_all_high_pc/ideal_pc - 1)
let error_low_pct = 100*(-charge_all_low_pc/ideal_pc - 1)
echo ideal charge $&ideal_pc pC
print charge_all_high_pc charge_all_low_pc sump_all_high_pc sump_all_low_pc
print error_high_pct error_low_pct
.endc
.end
