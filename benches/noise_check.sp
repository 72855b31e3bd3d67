* lightstepdac noise check: whole core at a static code with a seeded generator in the OTA

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/loop_fixtures.spice
.include benches/common/long_run.spice

* The generator is a held gaussian sequence whose density, 2 sigma^2 hold, equals 4 k T Rx at source_kelvin.
* The run without it sets injection=0 and keeps the source, so both runs see the same breakpoints.
* The sequence is drawn from the run's .option seed, which signoff sets (--seed).
.param period=325.52n settle=24 cycles=161
.param gx=0.5m rx=1Meg hold=2n source_kelvin=398.15
.param start={10n+settle*period}
.param sigma={injection*sqrt(2*1.380649e-23*source_kelvin*rx/hold)}
.csparam period={period} start={start} cycles={cycles} gx={gx} rx={rx} hold={hold} sigma={sigma} injection={injection}

* supply and clock
VDD VDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk CLK_SOURCE CLK 50

* core at N = 0 with its load
Xref VDD 0 VREFP VREFN VCM VCMI IBIAS bench_references
Xel VBENCH 0 E0 E1 E2 E3 E4 E5 E6 E7 held_elements
Xcore VDD 0 CLK IBIAS VREFP VREFN VCM VCMI E0 E1 E2 E3 E4 E5 E6 E7 OUTP OUTN CLKD dac_core
Cload_p OUTP 0 5p
Cload_n OUTN 0 5p

* generator between the folding nodes, as in the held deck
Gx xcore.xota.foldp xcore.xota.foldn X 0 {gx}
Vx X 0 dc 0 trrandom(2 {hold} {start} {sigma} 0)

* start near the operating point, since the summing nodes have no DC path
.ic v(outp)=0.9 v(outn)=0.9 v(xcore.sump)=0.4 v(xcore.sumn)=0.4

.tran 0.5n {start+cycles*period} 0 5n

.control
set noaskquit
setplot const
print period start cycles gx rx hold sigma injection > noise_check_source.txt

save v(outp) v(outn) v(xcore.sump) v(xcore.sumn) v(x)
run
let vd = v(outp) - v(outn)
let state = vd + v(xcore.sump) - v(xcore.sumn)
wrdata noise_check_record.txt vd state v(x)
.endc
.end
