* lightstepdac loop and noise fixtures

* dac_core with the OTA outputs on their own pins
* Same instances and wire loads as circuits/dac_core.spice, except that Xota drives OTAP and OTAN, so that a
* bench probe can sit in series with each OTA output. Keep it in step with dac_core.
.subckt dac_core_probed VDD VSS CLK IBIAS VREFP VREFN VCM VCMI
+ ELEM0 ELEM1 ELEM2 ELEM3 ELEM4 ELEM5 ELEM6 ELEM7 OUTP OUTN CLKD OTAP OTAN
Xbias VDD VSS IBIAS VBP VBPC VBN VBNC VBCM bias_distribution
Xclock VDD VSS CLK PH1 PH1E PH1D PH2 PH2E PH2D CLKD clock_generator
Xselect VDD VSS ELEM0 ELEM1 ELEM2 ELEM3 ELEM4 ELEM5 ELEM6 ELEM7 PH1 PH1D PH2D
+ SELP0 SELPB0 SELN0 SELNB0 SELP1 SELPB1 SELN1 SELNB1 SELP2 SELPB2 SELN2 SELNB2 SELP3 SELPB3 SELN3 SELNB3
+ SELP4 SELPB4 SELN4 SELNB4 SELP5 SELPB5 SELN5 SELNB5 SELP6 SELPB6 SELN6 SELNB6 SELP7 SELPB7 SELN7 SELNB7 plate_select
Xarray VDD VSS
+ SELP0 SELPB0 SELN0 SELNB0 SELP1 SELPB1 SELN1 SELNB1 SELP2 SELPB2 SELN2 SELNB2 SELP3 SELPB3 SELN3 SELNB3
+ SELP4 SELPB4 SELN4 SELNB4 SELP5 SELPB5 SELN5 SELNB5 SELP6 SELPB6 SELN6 SELNB6 SELP7 SELPB7 SELN7 SELNB7
+ PH1E PH2E VREFP VREFN VCMI SUMP SUMN dac_array
Xota VDD VSS SUMP SUMN OTAP OTAN VBP VBPC VBN VBNC VCMFB ota
Xfeedback VDD VSS PH1E PH1D PH2E PH2D SUMP SUMN OUTP OUTN VCM VCMI lossy_feedback
Xcmfb VDD VSS PH1 PH2 OUTP OUTN VCM VBCM VCMFB cmfb
Cw_sump SUMP VSS 20f
Cw_sumn SUMN VSS 20f
Cw_outp OUTP VSS 40f
Cw_outn OUTN VSS 40f
Cw_ph1 PH1 VSS 60f
Cw_ph1e PH1E VSS 60f
Cw_ph1d PH1D VSS 60f
Cw_ph2 PH2 VSS 60f
Cw_ph2e PH2E VSS 60f
Cw_ph2d PH2D VSS 60f
Cw_vcmfb VCMFB VSS 15f
Cw_vbp VBP VSS 15f
Cw_vbpc VBPC VSS 15f
Cw_vbn VBN VSS 15f
Cw_vbnc VBNC VSS 15f
Cw_vbcm VBCM VSS 15f
.ends dac_core_probed

* element bits held at N = 0 (elements 0 to 3 high) through bench buffers
.subckt held_elements VBENCH VSS ELEM0 ELEM1 ELEM2 ELEM3 ELEM4 ELEM5 ELEM6 ELEM7
Xb0 VBENCH VSS VBENCH ELEM0 bench_buffer
Xb1 VBENCH VSS VBENCH ELEM1 bench_buffer
Xb2 VBENCH VSS VBENCH ELEM2 bench_buffer
Xb3 VBENCH VSS VBENCH ELEM3 bench_buffer
Xb4 VBENCH VSS VSS ELEM4 bench_buffer
Xb5 VBENCH VSS VSS ELEM5 bench_buffer
Xb6 VBENCH VSS VSS ELEM6 bench_buffer
Xb7 VBENCH VSS VSS ELEM7 bench_buffer
.ends held_elements

* DC paths of a core held in one phase
* With the switches held, the summing nodes and VCMFB reach the rest of the circuit only through capacitors,
* and the junctions of the off switches on them leak (hundreds of pA at 125 C). Each gets a servo that sets
* the value the switched circuit keeps there:
* - summing-node difference: 1 GOhm from VCMI -/+ Vod / 2, a 5 Hz corner
* - summing-node common mode: 1 uS of common-mode-only transconductance to VCMI, which the differential
*   loop does not see and the common-mode loop sees only through the OTA's input rejection
* - VCMFB: 100 MOhm from VBCM + Vocm - VCM, which overtakes the sense capacitors below 2 kHz
* Every corner stays more than three decades below the loops' crossovers.
* A held bootstrap switch has lost the refresh of its boot capacitor, so leakage would pull its gate down
* to about VDD. 10 MOhm from a source at IN + share x VDD holds the boosted level; the source follows IN,
* so the path loads nothing.
* share: charge share of the boot capacitor with the gate node (1.67 V of drive at 1.8 V in switch_ron).
* The paths are noiseless (noisy=0) because they stand in for charge that the real circuit holds.
.subckt held_dc_paths VDD OUTP OUTN SUMP SUMN VCMFB VBCM VCM VCMI
+ BOOT1 IN1 BOOT2 IN2 BOOT3 IN3 BOOT4 IN4 share=0.93
Bsump SUMP_SET 0 V = v(VCMI) - (v(OUTP) - v(OUTN)) / 2
Rsump SUMP_SET SUMP 1G noisy=0
Bsumn SUMN_SET 0 V = v(VCMI) + (v(OUTP) - v(OUTN)) / 2
Rsumn SUMN_SET SUMN 1G noisy=0
Bcmp 0 SUMP I = 1u * (v(VCMI) - (v(SUMP) + v(SUMN)) / 2)
Bcmn 0 SUMN I = 1u * (v(VCMI) - (v(SUMP) + v(SUMN)) / 2)
Bcmfb CMFB_SET 0 V = v(VBCM) + (v(OUTP) + v(OUTN)) / 2 - v(VCM)
Rcmfb CMFB_SET VCMFB 100Meg noisy=0
Bboot1 BOOT1_SET 0 V = v(IN1) + {share} * v(VDD)
Rboot1 BOOT1_SET BOOT1 10Meg noisy=0
Bboot2 BOOT2_SET 0 V = v(IN2) + {share} * v(VDD)
Rboot2 BOOT2_SET BOOT2 10Meg noisy=0
Bboot3 BOOT3_SET 0 V = v(IN3) + {share} * v(VDD)
Rboot3 BOOT3_SET BOOT3 10Meg noisy=0
Bboot4 BOOT4_SET 0 V = v(IN4) + {share} * v(VDD)
Rboot4 BOOT4_SET BOOT4 10Meg noisy=0
.ends held_dc_paths
