* lightstepdac filter step: code 2 to code 6

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/long_run.spice

.param period=325.52n
.param cycles=61

* supply, clock and reset
VDD VDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk CLK_SOURCE CLK 50
Vreset RESET_N 0 pwl(0 0 100n 0 101n {vdd})

* modulator and selector
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/dac_stimulus.vvp" "+mode:step" "+code_start:2" "+code_final:6" "+step_cycle:31"]

* core
Xbench VDD VBENCH 0 CLK RESET_N OUTP OUTN bench_dac

* start near the operating point, since the summing nodes have no DC path
.ic v(outp)=0.9 v(outn)=0.9 v(xbench.xcore.sump)=0.4 v(xbench.xcore.sumn)=0.4

.tran 0.5n {10n+cycles*period} 0 5n

.control
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
wrdata filter_step.txt vd
.endc
.end
