* lightstepdac test mode on the drawn array: one element high at a time, read as a DC meter would

* the rest of the core in transistors around the extracted array
.include circuits/bias_distribution.spice
.include circuits/clock_generator.spice
.include circuits/plate_select.spice
.include circuits/ota.spice
.include circuits/bootstrap_switch.spice
.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/long_run.spice

.param period=325.52n
.param cycles=219

* supply, clock and reset
VDD VDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk CLK_SOURCE CLK 50
Vreset RESET_N 0 pwl(0 0 100n 0 101n {vdd})

* modulator and selector
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/dac_stimulus.vvp" "+mode:test" "+settle:48" "+hold:24"]

* core
Xbench VDD VBENCH 0 CLK RESET_N OUTP OUTN bench_dac

* start near the operating point, since the summing nodes have no DC path
.ic v(outp)=0.9 v(outn)=0.9 v(xbench.xcore.sump)=0.4 v(xbench.xcore.sumn)=0.4

.tran 0.5n {10n+cycles*period} 0 5n

.control
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
wrdata test_mode.txt vd
.endc
.end
