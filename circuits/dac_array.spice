* DAC unit-capacitor array

.subckt dac_array VDD VSS
+ SELP0 SELPB0 SELN0 SELNB0 SELP1 SELPB1 SELN1 SELNB1 SELP2 SELPB2 SELN2 SELNB2 SELP3 SELPB3 SELN3 SELNB3
+ SELP4 SELPB4 SELN4 SELNB4 SELP5 SELPB5 SELN5 SELNB5 SELP6 SELPB6 SELN6 SELNB6 SELP7 SELPB7 SELN7 SELNB7
+ PH1E PH2E VREFP VREFN VCMI SUMP SUMN

* switch the bottom plates
XMR0PP bot_p0 SELPB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 V overdrive at ss_cold, 1.35 V
XMR0PN bot_p0 SELN0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.45 V overdrive at ss_cold, 0.45 V
XMR0NP bot_n0 SELNB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR0NN bot_n0 SELP0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT0PC top_p0 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ phase 1 at 0.4 V
XMT0PS top_p0 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized at 0.71 V, the kicked summing node
XMT0NC top_n0 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT0NS top_n0 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC0P top_p0 bot_p0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC0N top_n0 bot_n0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* switch the bottom plates
XMR1PP bot_p1 SELPB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1PN bot_p1 SELN1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR1NP bot_n1 SELNB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1NN bot_n1 SELP1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT1PC top_p1 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1PS top_p1 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1NC top_n1 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1NS top_n1 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC1P top_p1 bot_p1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1N top_n1 bot_n1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* switch the bottom plates
XMR2PP bot_p2 SELPB2 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2PN bot_p2 SELN2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR2NP bot_n2 SELNB2 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2NN bot_n2 SELP2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT2PC top_p2 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2PS top_p2 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2NC top_n2 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2NS top_n2 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC2P top_p2 bot_p2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2N top_n2 bot_n2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* switch the bottom plates
XMR3PP bot_p3 SELPB3 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3PN bot_p3 SELN3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR3NP bot_n3 SELNB3 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3NN bot_n3 SELP3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT3PC top_p3 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT3PS top_p3 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT3NC top_n3 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT3NS top_n3 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC3P top_p3 bot_p3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3N top_n3 bot_n3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* switch the bottom plates
XMR4PP bot_p4 SELPB4 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4PN bot_p4 SELN4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR4NP bot_n4 SELNB4 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4NN bot_n4 SELP4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT4PC top_p4 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT4PS top_p4 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT4NC top_n4 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT4NS top_n4 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC4P top_p4 bot_p4 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4N top_n4 bot_n4 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* switch the bottom plates
XMR5PP bot_p5 SELPB5 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5PN bot_p5 SELN5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR5NP bot_n5 SELNB5 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5NN bot_n5 SELP5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT5PC top_p5 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT5PS top_p5 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT5NC top_n5 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT5NS top_n5 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC5P top_p5 bot_p5 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC5N top_n5 bot_n5 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* switch the bottom plates
XMR6PP bot_p6 SELPB6 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6PN bot_p6 SELN6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR6NP bot_n6 SELNB6 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6NN bot_n6 SELP6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT6PC top_p6 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT6PS top_p6 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT6NC top_n6 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT6NS top_n6 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC6P top_p6 bot_p6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC6N top_n6 bot_n6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* switch the bottom plates
XMR7PP bot_p7 SELPB7 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7PN bot_p7 SELN7 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR7NP bot_n7 SELNB7 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7NN bot_n7 SELP7 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* switch the top plates
XMT7PC top_p7 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT7PS top_p7 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT7NC top_n7 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT7NS top_n7 PH2E SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* unit capacitors, top plate (c0) first
XC7P top_p7 bot_p7 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC7N top_n7 bot_n7 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends dac_array
