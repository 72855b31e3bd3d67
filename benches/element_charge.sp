* lightstepdac element charge: plate charge of each element with ELEM from the selector through the core

.include circuits/dac_core.spice
.include benches/common/fixtures.spice

* Default tolerances, so the settled plate voltages are read to well under 0.01% of a unit's swing
.option klu method=gear

.param period=325.52n
.param cycles=40

* supply, clock and reset
VDD VDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk CLK_SOURCE CLK 50
Vreset RESET_N 0 pwl(0 0 100n 0 101n {vdd})

* modulator and selector
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/dac_stimulus.vvp" "+mode:tone" "+bin:4" "+record:2048"]

* core
Xbench VDD VBENCH 0 CLK RESET_N OUTP OUTN bench_dac

* start near the operating point, since the summing nodes have no DC path
.ic v(outp)=0.9 v(outn)=0.9 v(xbench.xcore.sump)=0.4 v(xbench.xcore.sumn)=0.4

.tran 0.5n {10n+cycles*period} 0 2n

.control
save v(vdd) v(xbench.xcore.ph1) v(xbench.xcore.ph1e) v(xbench.xcore.ph1d) v(xbench.xcore.ph2e) v(xbench.xcore.ph2d)
save v(xbench.vrefp) v(xbench.vrefn) v(xbench.vcmi) v(xbench.xcore.sump) v(xbench.xcore.sumn)
foreach k 0 1 2 3 4 5 6 7
  save v(xbench.xcore.xselect.bit$k) v(xbench.e$k)
  save v(xbench.xcore.xarray.top_p$k) v(xbench.xcore.xarray.bot_p$k)
  save v(xbench.xcore.xarray.top_n$k) v(xbench.xcore.xarray.bot_n$k)
end
run
write element_charge.raw
.endc
.end
