* Extracted array for the weight tests
.subckt dac_array VDD VSS PH1E PH2E VREFP VREFN VCMI SUMP SUMN
XC0P top_p0 bot_p0 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC0N top_n0 bot_n0 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT0PS top_p0 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT0NS SUMP PH2E top_n0 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XC1P top_p1 bot_p1 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC1N top_n1 bot_n1 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT1PS top_p1 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT1NS SUMP PH2E top_n1 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XC2P top_p2 bot_p2 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC2N top_n2 bot_n2 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT2PS top_p2 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT2NS SUMP PH2E top_n2 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XC3P top_p3 bot_p3 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC3N top_n3 bot_n3 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT3PS top_p3 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT3NS SUMP PH2E top_n3 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XC4P top_p4 bot_p4 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC4N top_n4 bot_n4 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT4PS top_p4 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT4NS SUMP PH2E top_n4 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XC5P top_p5 bot_p5 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC5N top_n5 bot_n5 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT5PS top_p5 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT5NS SUMP PH2E top_n5 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XC6P top_p6 bot_p6 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC6N top_n6 bot_n6 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT6PS top_p6 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT6NS SUMP PH2E top_n6 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XC7P top_p7 bot_p7 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XC7N top_n7 bot_n7 sky130_fd_pr__cap_mim_m3_1 w=10.025 l=10.025
XT7PS top_p7 PH2E SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XT7NS SUMP PH2E top_n7 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XT0PC top_p0 PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XR0PP bot_p0 SELPB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cw0 bot_p0 SUMN 1f
Cw1 bot_p0 top_p3 0.5f
Cw2 top_n1 bot_p0 2.5e-16
Cw3 bot_n2 SUMP 2f $ onto its own summing net
Cw4 bot_n2 SUMN 0.5f
Cw5 bot_p5 VSS 3f
Cw6 top_p0 bot_p0 0.1f
Cw7 SUMN SUMP 1f
Cw8 bot_p6 VREFP 4f
.ends dac_array
