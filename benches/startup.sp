* lightstepdac startup: supply, references and bias ramp together, outputs from each rail

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/long_run.spice

.param period=325.52n
.param cycles=120

* ramped core supply, steady bench supply, running clock
VDD VDD 0 pwl(0 0 10u {vdd})
VBENCH VBENCH 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk CLK_SOURCE CLK 50
Vreset RESET_N 0 pwl(0 0 2u 0 2.001u {vdd})

* static code 6 for both cores
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/dac_stimulus.vvp" "+mode:step" "+code_start:6" "+code_final:6"]
Xelements VBENCH 0 CLK CLKD_LOW RESET_N E0 E1 E2 E3 E4 E5 E6 E7 bench_elements

* core starting with its outputs at ground
Xref_low VDD 0 VREFP_L VREFN_L VCM_L VCMI_L IBIAS_L bench_references ramp=10u
Xlow VDD 0 CLK IBIAS_L VREFP_L VREFN_L VCM_L VCMI_L E0 E1 E2 E3 E4 E5 E6 E7 OUTP_L OUTN_L CLKD_LOW dac_core
Cload_pl OUTP_L 0 5p
Cload_nl OUTN_L 0 5p

* core starting with its outputs at the supply
Xref_high VDD 0 VREFP_H VREFN_H VCM_H VCMI_H IBIAS_H bench_references ramp=10u
Xhigh VDD 0 CLK IBIAS_H VREFP_H VREFN_H VCM_H VCMI_H E0 E1 E2 E3 E4 E5 E6 E7 OUTP_H OUTN_H CLKD_HIGH dac_core
Xclkd_high VBENCH 0 CLKD_HIGH CLKD_HIGH_BUFFERED bench_buffer
Cload_ph OUTP_H 0 5p
Cload_nh OUTN_H 0 5p

.ic v(outp_l)=0 v(outn_l)=0 v(outp_h)={vdd} v(outn_h)={vdd}
.tran 0.5n {10n+(cycles+1)*period} 0 5n

.control
save v(outp_l) v(outn_l) v(outp_h) v(outn_h)
run
let vd_low = v(outp_l) - v(outn_l)
let vc_low = (v(outp_l) + v(outn_l)) / 2
let vd_high = v(outp_h) - v(outn_h)
let vc_high = (v(outp_h) + v(outn_h)) / 2
wrdata startup_low.txt vd_low vc_low
wrdata startup_high.txt vd_high vc_high
.endc
.end
