* Gain-boosted folded-cascode OTA

.subckt ota VDD VSS INP INN OUTP OUTN VBP VBPC VBN VBNC VCMFB

* tail
XMTAIL TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1560 l=2 nf=52 ad=234.9 as=234.9 pd=1635.66 ps=1635.66 $ two top sources, 260 uA for slew and settling

* input pair, wells on the common source
XMINP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=40.6 as=40.6 pd=284.06 ps=284.06 $ gm near 1.5 mS at 130 uA, long for fold-node resistance
XMINN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=40.6 as=40.6 pd=284.06 ps=284.06 $ gm near 1.5 mS at 130 uA, long for fold-node resistance

* folding sinks
XMSBP FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=182 l=4 nf=52 ad=27.405 as=27.405 pd=204.66 ps=204.66 $ 130 uA, 3.5 um fingers as in the bias replicas
XMSCP FOLDP VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=182 l=4 nf=52 ad=27.405 as=27.405 pd=204.66 ps=204.66 $ 130 uA under common-mode control
XMSBN FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=182 l=4 nf=52 ad=27.405 as=27.405 pd=204.66 ps=204.66 $ 130 uA, 3.5 um fingers as in the bias replicas
XMSCN FOLDN VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=182 l=4 nf=52 ad=27.405 as=27.405 pd=204.66 ps=204.66 $ 130 uA under common-mode control

* NMOS cascodes, gain boosted
XMCNP OUTP GBP FOLDP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=20 ad=9.57 as=9.57 pd=72.38 ps=72.38 $ small gate load for a fast booster
XMCNN OUTN GBN FOLDN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=20 ad=9.57 as=9.57 pd=72.38 ps=72.38 $ small gate load for a fast booster

* fold-node reference
* The triode-referenced bias lines move 0.13 V from cold to hot, so the boosters hold the folding nodes at a
* resistor drop instead, 0.22 to 0.3 V over the corners, midway between the sink and cascode saturation edges.
XMRT RTOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ top source replica, 5 uA
XMRC FOLDREF VBPC RTOP VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ cascode replica, 5 uA
XRF FOLDREF VSS VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 52 kOhm, 0.26 V at tt

* boosters with a folded PMOS input, one a side
* The break sources carry no signal in the product. The stability bench injects there.
XMBTP BTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=2 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16 $ 6 uA tail
XMB1P BAP FOLDP BTP BTP sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ moderate inversion, gm well above the sinks' for low noise
XMB2P BBP FOLDREF BTP BTP sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the input
XMBSAP BAP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=2 ad=1.624 as=1.624 pd=12.78 ps=12.78 $ 8 uA, leaves 5 uA in each branch
XMBSBP BBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=2 ad=1.624 as=1.624 pd=12.78 ps=12.78 $ 8 uA, leaves 5 uA in each branch
XMBCAP GBPD VBNC BAP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica W/L, short for a small source node
XMBCBP BMP VBNC BBP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica W/L, short for a small source node
XMBMAP GBPD BMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the diode above the cascode at ss_cold, small for a mirror pole near 150 MHz
XMBMBP BMP BMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the diode above the cascode at ss_cold, small for a mirror pole near 150 MHz
VBSTP GBP GBPD dc 0 ac 0
XCBP GBPD VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ about 0.28 pF, holds the crossover of the higher-gm input

XMBTN BTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=2 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16 $ 6 uA tail
XMB1N BAN FOLDN BTN BTN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ moderate inversion, gm well above the sinks' for low noise
XMB2N BBN FOLDREF BTN BTN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the input
XMBSAN BAN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=2 ad=1.624 as=1.624 pd=12.78 ps=12.78 $ 8 uA, leaves 5 uA in each branch
XMBSBN BBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=2 ad=1.624 as=1.624 pd=12.78 ps=12.78 $ 8 uA, leaves 5 uA in each branch
XMBCAN GBND VBNC BAN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica W/L, short for a small source node
XMBCBN BMN VBNC BBN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica W/L, short for a small source node
XMBMAN GBND BMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the diode above the cascode at ss_cold, small for a mirror pole near 150 MHz
XMBMBN BMN BMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the diode above the cascode at ss_cold, small for a mirror pole near 150 MHz
VBSTN GBN GBND dc 0 ac 0
XCBN GBND VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ about 0.28 pF, holds the crossover of the higher-gm input

* PMOS cascodes, gain boosted
XMCPP OUTP GCP TOPP VDD sky130_fd_pr__pfet_01v8 w=1200 l=1 nf=80 ad=176.2 as=176.2 pd=1258.6 ps=1258.6 $ wide for a low vdsat at the 1.3 V output at ss_hot
XMCPN OUTN GCN TOPN VDD sky130_fd_pr__pfet_01v8 w=1200 l=1 nf=80 ad=176.2 as=176.2 pd=1258.6 ps=1258.6 $ wide for a low vdsat at the 1.3 V output at ss_hot

* top-node reference, a top source and cascode replica
XMQRT TOPREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ top source replica, 2.5 uA
XMQRC VSS VBPC TOPREF VDD sky130_fd_pr__pfet_01v8 w=23 l=1 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ cascode replica, TOPREF sits where the bias puts the top nodes

* boosters with a folded NMOS input, one a side
XMQTP QTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=4 nf=2 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ 6 uA tail
XMQ1P QAP TOPP QTP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ weak inversion at 3 uA, input near VDD - 0.2 V
XMQ2P QBP TOPREF QTP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ weak inversion at 3 uA
XMQSAP QAP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=26.58 ps=26.58 $ 4 uA, leaves 1 uA in each branch
XMQSBP QBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=26.58 ps=26.58 $ 4 uA, leaves 1 uA in each branch
XMQCAP GCPD VBPC QAP VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 uA at the cascode replica density
XMQCBP QMP VBPC QBP VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 uA at the cascode replica density
XMQMAP GCPD QMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small mirror, pole well above the booster crossover
XMQMBP QMP QMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small mirror, pole well above the booster crossover
VBSTQP GCP GCPD dc 0 ac 0

XMQTN QTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=4 nf=2 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ 6 uA tail
XMQ1N QAN TOPN QTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ weak inversion at 3 uA, input near VDD - 0.2 V
XMQ2N QBN TOPREF QTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ weak inversion at 3 uA
XMQSAN QAN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=26.58 ps=26.58 $ 4 uA, leaves 1 uA in each branch
XMQSBN QBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=26.58 ps=26.58 $ 4 uA, leaves 1 uA in each branch
XMQCAN GCND VBPC QAN VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 uA at the cascode replica density
XMQCBN QMN VBPC QBN VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 uA at the cascode replica density
XMQMAN GCND QMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small mirror, pole well above the booster crossover
XMQMBN QMN QMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small mirror, pole well above the booster crossover
VBSTQN GCN GCND dc 0 ac 0

* top sources
XMTOPP TOPP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=780 l=2 nf=26 ad=121.8 as=121.8 pd=848.12 ps=848.12 $ 130 uA, vdsat sized at ss_hot
XMTOPN TOPN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=780 l=2 nf=26 ad=121.8 as=121.8 pd=848.12 ps=848.12 $ 130 uA, vdsat sized at ss_hot

.ends ota
