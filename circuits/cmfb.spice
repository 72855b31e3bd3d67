* Switched-capacitor common-mode feedback

* NMOS of 0.15 um length are drawn in fingers of at most 0.74 um: the kit's model bins for wider
* fingers need about twice the Newton iterations at ff and -40 C (doc/design_notes.md).

.subckt cmfb VDD VSS PH1 PH2 OUTP OUTN VCM VBCM VCMFB

* local phase complements
XI1N PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense capacitors, two units a side, top plate on VCMFB
XCCP1 VCMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCP2 VCMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN1 VCMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCN2 VCMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* estimated bottom-plate parasitics, 5 % of C
CPCP OUTP VSS 25f
CPCN OUTN VSS 25f

* switched capacitors, one unit a side
XCSP YP XP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN YN XN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* estimated bottom-plate parasitics, 5 % of C
CPSP XP VSS 12.5f
CPSN XN VSS 12.5f

* plate X: VCM in phase 1, output in phase 2; 60 kOhm would do, size set by the cell minimum
XSXP1 VDD VSS PH1 VCM XP bootstrap_switch wsw=1 wcb=8
XSXP2 VDD VSS PH2 OUTP XP bootstrap_switch wsw=1 wcb=8
XSXN1 VDD VSS PH1 VCM XN bootstrap_switch wsw=1 wcb=8
XSXN2 VDD VSS PH2 OUTN XN bootstrap_switch wsw=1 wcb=8

* plate Y: VBCM in phase 1, VCMFB in phase 2; lvt pair conducts over 0.5 to 0.8 V at ss_cold
XTYP1N YP PH1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XTYP1P YP PH1B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTYP2N YP PH2 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XTYP2P YP PH2B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTYN1N YN PH1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XTYN1P YN PH1B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTYN2N YN PH2 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XTYN2P YN PH2B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmfb
