* Cascoded bias distribution

.subckt bias_distribution VDD VSS IBIAS VBP VBPC VBN VBNC VBCM

* input branch
XMIN IBIAS VBNC NIN VSS sky130_fd_pr__nfet_01v8 w=18 l=1.5 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16 $ cascode replica, 10 uA
XMIS NIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=4 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ sink replica, 10 uA

* start-up
XMSTART VDD IBIAS VBNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts VBNC while IBIAS floats high, off in operation; weak, so that gmin stepping passes at ss_cold

* VBP
XMPC VBP VBPC NP VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74 $ cascode replica, 10 uA
XMPS NP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=2 ad=17.4 as=17.4 pd=121.16 ps=121.16 $ top source replica, 10 uA
XMPCI VBP VBNC NPI VSS sky130_fd_pr__nfet_01v8 w=18 l=1.5 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16 $ cascode replica, 10 uA
XMPSI NPI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=4 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ sink replica, 10 uA

* VBPC
XMBPCC VBPC VBPC NBPC VDD sky130_fd_pr__pfet_01v8 w=46 l=1 nf=2 ad=6.67 as=6.67 pd=47.16 ps=47.16 $ cascode replica at the OTA cascode density, 5 uA
XMBPCS NBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode, sets the top source vds
XMBPCI VBPC VBNC NBPCI VSS sky130_fd_pr__nfet_01v8 w=9 l=1.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode replica, 5 uA
XMBPCIS NBPCI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ sink replica, 5 uA

* VBNC
XMBNCC VBNC VBNC NBNC VSS sky130_fd_pr__nfet_01v8 w=9 l=1.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode replica, 5 uA
XMBNCS NBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, holds the replica sinks near the fold-node voltage
XMBNCI VBNC VBPC NBNCI VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ cascode replica, 5 uA
XMBNCIS NBNCI VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ top source replica, 5 uA

* VBN
XMBNC VBN VBNC NBN VSS sky130_fd_pr__nfet_01v8 w=9 l=1.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode replica, 5 uA
XMBNS NBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ sink replica, 5 uA
XMBNI VBN VBPC NBNI VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ cascode replica, 5 uA
XMBNIS NBNI VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ top source replica, 5 uA

* VBCM
XMBCMC VBCM VBNC NBCM VSS sky130_fd_pr__nfet_01v8 w=9 l=1.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode replica, 5 uA
XMBCMS NBCM VBCM VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ sink replica, 5 uA
XMBCMI VBCM VBPC NBCMI VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ cascode replica, 5 uA
XMBCMIS NBCMI VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ top source replica, 5 uA

.ends bias_distribution
