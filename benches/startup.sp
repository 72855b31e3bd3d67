* lightstepdac startup: one core from a supply ramp, one released from its supply rail

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/long_run.spice

.param period=325.52n
.param cycles=120
.param release=4u

* ramped supply of the low core, steady supplies of the high core and the bench, running clock
VDD_LOW VDD_LOW 0 pwl(0 0 10u {vdd})
VDD_HIGH VDD_HIGH 0 {vdd}
VBENCH VBENCH 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk CLK_SOURCE CLK 50
Vreset RESET_N 0 pwl(0 0 2u 0 2.001u {vdd})

* Static code 6 for each core. Under a steady code 6 the selector's pointer steps 0, 6, 4, 2, so its
* pattern repeats every four cycles with one element pair off in each: 6 and 7 in the first, then 4 and 5,
* 2 and 3, 0 and 1. A ring of four flip-flops on the core's own CLKD makes that pattern with the selector's
* timing (a new pattern at each CLKD rise, through the same bridge and drivers as bench_elements). It
* stands in for the selector in d_cosim, whose Icarus shim stopped this run on a time reversal while the
* supply ramped. Until the reset ends the ring holds the first pattern, where the selector holds code 4.
.subckt startup_elements VDD VSS CLKD RESET_N ELEM0 ELEM1 ELEM2 ELEM3 ELEM4 ELEM5 ELEM6 ELEM7
Cclkd_pin CLKD VSS 20f
Asense [RESET_N CLKD] [DRESET_N DCLKD] sense_bridge
Areset DRESET_N DRESET reset_inverter
Aring0 DQ3 DCLKD DRESET NULL DQ0 DQ0B ring_flop
Aring1 DQ0 DCLKD NULL DRESET DQ1 DQ1B ring_flop
Aring2 DQ1 DCLKD NULL DRESET DQ2 DQ2B ring_flop
Aring3 DQ2 DCLKD NULL DRESET DQ3 DQ3B ring_flop
Adrive [DQ3B DQ3B DQ2B DQ2B DQ1B DQ1B DQ0B DQ0B] [B0 B1 B2 B3 B4 B5 B6 B7] drive_bridge
Xb0 VDD VSS B0 ELEM0 bench_driver
Xb1 VDD VSS B1 ELEM1 bench_driver
Xb2 VDD VSS B2 ELEM2 bench_driver
Xb3 VDD VSS B3 ELEM3 bench_driver
Xb4 VDD VSS B4 ELEM4 bench_driver
Xb5 VDD VSS B5 ELEM5 bench_driver
Xb6 VDD VSS B6 ELEM6 bench_driver
Xb7 VDD VSS B7 ELEM7 bench_driver
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
.model reset_inverter d_inverter rise_delay=1p fall_delay=1p
.model ring_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p
.model drive_bridge dac_bridge out_low={vdd} out_high=0 t_rise=1n t_fall=1n
.ends startup_elements

* core whose supply, references and bias ramp together from zero, outputs at ground
Xref_low VDD_LOW 0 VREFP_L VREFN_L VCM_L VCMI_L IBIAS_L bench_references ramp=10u
Xelements_low VBENCH 0 CLKD_LOW RESET_N EL0 EL1 EL2 EL3 EL4 EL5 EL6 EL7 startup_elements
Xlow VDD_LOW 0 CLK IBIAS_L VREFP_L VREFN_L VCM_L VCMI_L EL0 EL1 EL2 EL3 EL4 EL5 EL6 EL7 OUTP_L OUTN_L CLKD_LOW dac_core
Cload_pl OUTP_L 0 5p
Cload_nl OUTN_L 0 5p

* core with its supply, references and bias up from the start, outputs clamped to its supply
Xref_high VDD_HIGH 0 VREFP_H VREFN_H VCM_H VCMI_H IBIAS_H bench_references
Xelements_high VBENCH 0 CLKD_HIGH RESET_N EH0 EH1 EH2 EH3 EH4 EH5 EH6 EH7 startup_elements
Xhigh VDD_HIGH 0 CLK IBIAS_H VREFP_H VREFN_H VCM_H VCMI_H EH0 EH1 EH2 EH3 EH4 EH5 EH6 EH7 OUTP_H OUTN_H CLKD_HIGH dac_core
Cload_ph OUTP_H 0 5p
Cload_nh OUTN_H 0 5p

* release the clamp after four microseconds of running bias and clocks
Vclamp CLAMP_SOURCE 0 pwl(0 0 {release} 0 {release+1n} {vdd})
Rclamp CLAMP_SOURCE CLAMP 50
XCLAMPP OUTP_H CLAMP VDD_HIGH VDD_HIGH sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XCLAMPN OUTN_H CLAMP VDD_HIGH VDD_HIGH sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* Start the high core's summing nodes at their operating point, since they have no DC path in phase 2
.ic v(outp_l)=0 v(outn_l)=0 v(xhigh.sump)=0.4 v(xhigh.sumn)=0.4
.tran 0.5n {10n+(cycles+1)*period} 0 5n

.control
save v(outp_l) v(outn_l) v(outp_h) v(outn_h) v(vrefp_h) v(xhigh.ph1e)
run
let vd_low = v(outp_l) - v(outn_l)
let vc_low = (v(outp_l) + v(outn_l)) / 2
let vd_high = v(outp_h) - v(outn_h)
let vc_high = (v(outp_h) + v(outn_h)) / 2
let vrefp_high = v(vrefp_h)
let ph1e_high = v(xhigh.ph1e)
wrdata startup_low.txt vd_low vc_low
wrdata startup_high.txt vd_high vc_high
wrdata startup_reference.txt vrefp_high ph1e_high
.endc
.end
