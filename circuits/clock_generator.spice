* clock generator

* NMOS of 0.15 um length are drawn in fingers of at most 0.74 um: the kit's model bins for wider
* fingers need about twice the Newton iterations at ff and -40 C (doc/design_notes.md).

.subckt clock_generator VDD VSS CLK PH1 PH1E PH1D PH2 PH2E PH2D CLKD

* Every switching device is minimum length, and the gaps come from poly resistors and MIM
* capacitors. Long-channel delay devices that switched dumped their channel charge onto the
* small nodes of the NOR stacks, which swung up to 4 V below ground at ff_cold.

* invert the clock for phase 1
XMCKP clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the 50 Ohm source
XMCKN clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* delay the end of phase 2 to keep PH2 wide at ss
* The resistor on the pull-up side slows only the rise of clk_s, which ends phase 2.
XMSKP clk_r clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSK clk_r clk_s VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 94 kOhm, PH2 156.6 ns at ss_cold
XMSKN clk_s clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCSK clk_s VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 34 fF

* start phase 1 only after the delayed PH2D has fallen
XMG1PA g1_s clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair against single pull-downs
XMG1PB a1 f2 g1_s VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG1NA a1 clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG1NB a1 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drive PH1E
XME11P e1_b a1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME11N e1_b a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XME12P PH1E e1_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.15 pF of top-plate switch gates
XME12N PH1E e1_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=5 ad=0.522 as=0.522 pd=5.34 ps=5.34

* delay PH1E and drive PH1
XRM1 PH1E m1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ about 48 kOhm
XCM1 m1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 34 fF, lead of 1.2 ns at ff_cold
XMM12P m1_b m1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM12N m1_b m1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMM13P PH1 m1_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.11 pF of latch clocks and CMFB gates
XMM13N PH1 m1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=3 ad=0.3867 as=0.3867 pd=3.8267 ps=3.8267

* delay PH1 and drive PH1D
XRD1 PH1 d1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ lag of 1.3 ns at ff_cold
XCD1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMD12P d1_b d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12N d1_b d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMD13P PH1D d1_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.17 pF of decode gates and Cd bootstraps
XMD13N PH1D d1_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=5 ad=0.522 as=0.522 pd=5.34 ps=5.34

* delay PH1D for the non-overlap gap
XRF1 PH1D f1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 94 kOhm, gap of 2.5 ns at ff_cold
XCF1 f1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* start phase 2 only after the delayed PH1D has fallen
XMG2PA g2_s clk_s VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair against single pull-downs
XMG2PB a2 f1 g2_s VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG2NA a2 clk_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG2NB a2 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drive PH2E
XME21P e2_b a2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME21N e2_b a2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XME22P PH2E e2_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.19 pF of top-plate switch gates
XME22N PH2E e2_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=6 ad=0.58 as=0.7733 pd=5.74 ps=7.6533

* delay PH2E and drive PH2
XRM2 PH2E m2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XCM2 m2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMM22P m2_b m2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM22N m2_b m2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMM23P PH2 m2_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.08 pF of CMFB gates
XMM23N PH2 m2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16

* delay PH2 and drive PH2D
XRD2 PH2 d2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XCD2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMD22P d2_b d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD22N d2_b d2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMD23P PH2D d2_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.17 pF of decode gates and Cd bootstraps
XMD23N PH2D d2_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=5 ad=0.522 as=0.522 pd=5.34 ps=5.34

* delay PH2D for the non-overlap gap
XRF2 PH2D f2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCF2 f2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* selector clock beside PH2D
XMKP CLKD d2_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF selector clock input
XMKN CLKD d2_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=3 ad=0.3867 as=0.3867 pd=3.8267 ps=3.8267

.ends clock_generator
