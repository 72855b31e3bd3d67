* lightstepdac loop and noise fixtures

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

* latch nodes of a core held in phase 2, holding the bits of held_elements
* A latch with its clock held is a pair of inverters with a third DC solution at their trip point, and the
* solver found that one with every bit near VDD / 2 whatever the nodesets asked for. 1 kOhm from the held
* level on each input-side node outweighs the hold stage (at most about 0.15 mA), so the held state is the
* only solution, and the resistor carries nothing there.
.subckt held_latches VDD VSS X0 X1 X2 X3 X4 X5 X6 X7
R0 X0 VSS 1k noisy=0
R1 X1 VSS 1k noisy=0
R2 X2 VSS 1k noisy=0
R3 X3 VSS 1k noisy=0
R4 X4 VDD 1k noisy=0
R5 X5 VDD 1k noisy=0
R6 X6 VDD 1k noisy=0
R7 X7 VDD 1k noisy=0
.ends held_latches

* DC paths of a core held in one phase
* With the switches held, the summing nodes and VCMFB reach the rest of the circuit only through capacitors,
* and the junctions of the off switches on them leak (hundreds of pA at 125 C). Each gets a servo that sets
* the value the switched circuit keeps there:
* - summing-node difference: 1 GOhm from VCMI -/+ (Vod - VOD) / 2, a 5 Hz corner, which holds the output
*   difference at the voltage of the VOD pin
* - summing-node common mode: 1 uS of common-mode-only transconductance to VCMI + V(VSUM), which the differential
*   loop does not see and the common-mode loop sees only through the OTA's input rejection
* - VCMFB: 100 MOhm from VBCM + Vocm - VCM, which overtakes the sense capacitors below 2 kHz
* Every corner stays more than three decades below the loops' crossovers.
* A held bootstrap switch has lost the refresh of its boot capacitor, so leakage would pull its gate down
* to about VDD. 10 MOhm from a source at IN + share x VDD holds the boosted level; the source follows IN,
* so the path loads nothing.
* share: charge share of the boot capacitor with the gate node (1.67 V of drive at 1.8 V in switch_ron).
* The paths are noiseless (noisy=0) because they stand in for charge that the real circuit holds.
.subckt held_dc_paths VDD OUTP OUTN SUMP SUMN VCMFB VBCM VCM VCMI
+ BOOT1 IN1 BOOT2 IN2 BOOT3 IN3 BOOT4 IN4 VOD VSUM share=0.93
Bsump SUMP_SET 0 V = v(VCMI) - (v(OUTP) - v(OUTN) - v(VOD)) / 2
Rsump SUMP_SET SUMP 1G noisy=0
Bsumn SUMN_SET 0 V = v(VCMI) + (v(OUTP) - v(OUTN) - v(VOD)) / 2
Rsumn SUMN_SET SUMN 1G noisy=0
Bcmp 0 SUMP I = 1u * (v(VCMI) + v(VSUM) - (v(SUMP) + v(SUMN)) / 2)
Bcmn 0 SUMN I = 1u * (v(VCMI) + v(VSUM) - (v(SUMP) + v(SUMN)) / 2)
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

* inner nodes of the clocked logic stacks of a core held in phase 1 or phase 2, bits as in held_elements
* Only nodes behind a pass device that ends in weak inversion, a threshold short of its level, are tied here.
* At ss_cold a change of gmin from 1e-12 to 1e-10 moved such nodes by 0.09 to 0.17 V. Each is tied through
* 10 MOhm to the rail beyond its conducting device, so the resistor carries only the leakage of the other
* device. Every other inner node of plate_select has a tie device that is on while its stack is open. A
* resistor on such a node to the other rail fights the tie (180 nA each), so none is placed there.
.subckt held_stacks_ph1 VDD VSS G LI0 LI1 LI2 LI3 LI4 LI5 LI6 LI7 MT0 MT1 MT2 MT3 MT4 MT5 MT6 MT7
* clock gate stack
Rg G VDD 10Meg noisy=0
* latch input stacks, passing the latched level
Rli0 LI0 VSS 10Meg noisy=0
Rli1 LI1 VSS 10Meg noisy=0
Rli2 LI2 VSS 10Meg noisy=0
Rli3 LI3 VSS 10Meg noisy=0
Rli4 LI4 VDD 10Meg noisy=0
Rli5 LI5 VDD 10Meg noisy=0
Rli6 LI6 VDD 10Meg noisy=0
Rli7 LI7 VDD 10Meg noisy=0
* decode pull-up stacks, passing the low select
Rmt0 MT0 VSS 10Meg noisy=0
Rmt1 MT1 VSS 10Meg noisy=0
Rmt2 MT2 VSS 10Meg noisy=0
Rmt3 MT3 VSS 10Meg noisy=0
Rmt4 MT4 VSS 10Meg noisy=0
Rmt5 MT5 VSS 10Meg noisy=0
Rmt6 MT6 VSS 10Meg noisy=0
Rmt7 MT7 VSS 10Meg noisy=0
.ends held_stacks_ph1

* In phase 2 the tie devices drive every inner node of plate_select, and only the clock gate stack is left.
.subckt held_stacks_ph2 VDD VSS G
Rg G VDD 10Meg noisy=0
.ends held_stacks_ph2
