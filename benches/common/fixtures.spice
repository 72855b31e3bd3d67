* lightstepdac bench fixtures

* NMOS of 0.15 um length are drawn in fingers of at most 0.74 um: the kit's model bins for wider
* fingers need about twice the Newton iterations at ff and -40 C (doc/design_notes.md).

* kit inverter pair between a bridge and the core
.subckt bench_buffer VDD VSS IN OUT
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=2 l=0.15 ad=0.145 as=0.29 pd=1.58 ps=3.16
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=2 l=0.15 ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends bench_buffer

* kit inverter with the wire of a selector output, driven by an inverting bridge
.subckt bench_driver VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=2 l=0.15 ad=0.145 as=0.29 pd=1.58 ps=3.16
Cwire OUT VSS 10f
.ends bench_driver

* references, common modes and bias current through their source impedances
* Each reference comes from a buffer through 200 Ohm (its output resistance, bond wire and pad) onto
* 100 pF at the pin. The pin must recover within phase 1 from the charge of up to eight repeated bits
* (1.8 pC), so the product of the two is the limit: 200 Ohm and 100 pF leave about 21 uV at the end of
* PH1E at ss_cold, and a larger capacitor behind the same resistor leaves more, not less.
* A ramp above zero starts every source at zero and brings it up with the supply.
.subckt bench_references VDD VSS VREFP VREFN VCM VCMI IBIAS ramp=0
Brefp REFP_SOURCE VSS V = 1.35 * ({ramp} > 0 ? min(1, time / {ramp}) : 1)
Rrefp REFP_SOURCE VREFP 200
Crefp VREFP REFP_ESR 100p
Rrefp_esr REFP_ESR VSS 1
Brefn REFN_SOURCE VSS V = 0.45 * ({ramp} > 0 ? min(1, time / {ramp}) : 1)
Rrefn REFN_SOURCE VREFN 200
Crefn VREFN REFN_ESR 100p
Rrefn_esr REFN_ESR VSS 1
Bcm CM_SOURCE VSS V = 0.9 * ({ramp} > 0 ? min(1, time / {ramp}) : 1)
Rcm CM_SOURCE VCM 200
Ccm VCM CM_ESR 100p
Rcm_esr CM_ESR VSS 1
Bcmi CMI_SOURCE VSS V = 0.4 * ({ramp} > 0 ? min(1, time / {ramp}) : 1)
Rcmi CMI_SOURCE VCMI 200
Ccmi VCMI CMI_ESR 100p
Rcmi_esr CMI_ESR VSS 1
Bbias VDD IBIAS I = 10u * ({ramp} > 0 ? min(1, time / {ramp}) : 1)
Rbias VDD IBIAS 10Meg
.ends bench_references

* element codes from the bench modulator and the selector RTL in Icarus
* The deck defines the d_cosim model "stimulus" with its run settings.
* The bridges sense CLK and CLKD directly, and each ELEM comes from one kit inverter. Inverter
* pairs here left lightly loaded inner nodes with fast edges, which cost the solver about 500
* Newton iterations an edge at ff_cold. CLKD carries the selector's clock pin instead.
.subckt bench_elements VDD VSS CLK CLKD RESET_N ELEM0 ELEM1 ELEM2 ELEM3 ELEM4 ELEM5 ELEM6 ELEM7
Cclkd_pin CLKD VSS 20f
Asense [RESET_N CLKD CLK] [DRESET DCLKD DCLK] sense_bridge
Alogic [DRESET DCLKD DCLK] [D7 D6 D5 D4 D3 D2 D1 D0] stimulus
Adrive [D7 D6 D5 D4 D3 D2 D1 D0] [B7 B6 B5 B4 B3 B2 B1 B0] drive_bridge
Xb0 VDD VSS B0 ELEM0 bench_driver
Xb1 VDD VSS B1 ELEM1 bench_driver
Xb2 VDD VSS B2 ELEM2 bench_driver
Xb3 VDD VSS B3 ELEM3 bench_driver
Xb4 VDD VSS B4 ELEM4 bench_driver
Xb5 VDD VSS B5 ELEM5 bench_driver
Xb6 VDD VSS B6 ELEM6 bench_driver
Xb7 VDD VSS B7 ELEM7 bench_driver
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
.model drive_bridge dac_bridge out_low={vdd} out_high=0 t_rise=1n t_fall=1n
.ends bench_elements

* core with its bench around it and the next-stage load on each output
* Bench buffers run from VBENCH so that the supply current of VDD is the core's alone.
.subckt bench_dac VDD VBENCH VSS CLK RESET_N OUTP OUTN
Xref VDD VSS VREFP VREFN VCM VCMI IBIAS bench_references
Xelements VBENCH VSS CLK CLKD RESET_N E0 E1 E2 E3 E4 E5 E6 E7 bench_elements
Xcore VDD VSS CLK IBIAS VREFP VREFN VCM VCMI E0 E1 E2 E3 E4 E5 E6 E7 OUTP OUTN CLKD dac_core
Cload_p OUTP VSS 5p
Cload_n OUTN VSS 5p
.ends bench_dac
