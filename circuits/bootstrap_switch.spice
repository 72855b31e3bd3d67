* Bootstrapped NMOS switch

* NMOS of 0.15 um length are drawn in fingers of at most 0.74 um: the kit's model bins for wider
* fingers need about twice the Newton iterations at ff and -40 C (doc/design_notes.md).

.subckt bootstrap_switch VDD VSS CLK IN OUT wsw=6 lsw=0.15 wcb=11

* local clock complements, minimum widths for a small clock pin
XI1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boot capacitor, about 12 times the 20 fF on the gate node; bottom plate on the driven side
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w={wcb} l={wcb}
* estimated bottom-plate parasitic, 5 % of C
CPB CB VSS {0.05*2e-15*(wcb+0.15)*(wcb+0.15)}
* estimated wire load and n-well of the top node
CPT CT VSS 8f

* precharge while off: 1 um pulls the bottom plate within the off phase, 2 um PMOS tops it up
XMB CB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMT VDD G CT CT sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plate to gate (3 um: gate up in about 1 ns), bottom plate to IN (2 um: lifts the boot capacitor)
XMG G P CT CT sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI CB G IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=3 ad=0.3867 as=0.3867 pd=3.8267 ps=3.8267

* gate of XMG: VDD while off, bottom plate while on; XPS starts it after CLKB has fallen, XPH holds it
* XPP2 holds P until XPS takes over, so P never floats between the CLK and CLKD edges. XPP at 1 um
* holds P against the top plate's recharge, which kicked P 0.09 V above VDD through XMG at ff_cold.
XPP P CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP2 P CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS P CLKD CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPH P G CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate discharge, 2 um against XMG; XMK keeps XMD's drain below VDD while the gate is boosted
* XMH holds K at VDD while the switch is on. Left floating, K followed the boosted gate up
* through XMK's leakage and put the whole boost across XMD. K must stay above VDD - Vt, or XMK
* opens and shorts the boot capacitor. Keep XMD strong: at 0.5 um the gate fell so slowly that
* XMB pulled IN down through XMI, seven times the charge at turn-off.
XMK G VDD K VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=3 ad=0.3867 as=0.3867 pd=3.8267 ps=3.8267
XMD K CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=3 ad=0.3867 as=0.3867 pd=3.8267 ps=3.8267
XMH K CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: K kicked 0.1 V above VDD at 1 um as the gate boosts

* switch, 6 um: under 200 Ohm at 1.3 V at ss_cold, under 300 Ohm at ss_hot
XSW OUT G IN VSS sky130_fd_pr__nfet_01v8 w={wsw} l={lsw} nf=2 ad={wsw*0.145} as={wsw*0.29} pd={wsw+0.58} ps={wsw+1.16}

.ends bootstrap_switch
