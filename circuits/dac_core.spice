* lightstepdac core

* blocks above the leaf cells
.include circuits/lossy_feedback.spice
.include circuits/cmfb.spice

.subckt dac_core VDD VSS CLK IBIAS VREFP VREFN VCM VCMI
+ ELEM0 ELEM1 ELEM2 ELEM3 ELEM4 ELEM5 ELEM6 ELEM7 OUTP OUTN CLKD

* bias and clocks
Xbias VDD VSS IBIAS VBP VBPC VBN VBNC VBCM bias_distribution
Xclock VDD VSS CLK PH1 PH1E PH1D PH2 PH2E PH2D CLKD clock_generator

* element array into the summing nodes
Xselect VDD VSS ELEM0 ELEM1 ELEM2 ELEM3 ELEM4 ELEM5 ELEM6 ELEM7 PH1 PH1D PH2D
+ SELP0 SELPB0 SELN0 SELNB0 SELP1 SELPB1 SELN1 SELNB1 SELP2 SELPB2 SELN2 SELNB2 SELP3 SELPB3 SELN3 SELNB3
+ SELP4 SELPB4 SELN4 SELNB4 SELP5 SELPB5 SELN5 SELNB5 SELP6 SELPB6 SELN6 SELNB6 SELP7 SELPB7 SELN7 SELNB7 plate_select
Xarray VDD VSS
+ SELP0 SELPB0 SELN0 SELNB0 SELP1 SELPB1 SELN1 SELNB1 SELP2 SELPB2 SELN2 SELNB2 SELP3 SELPB3 SELN3 SELNB3
+ SELP4 SELPB4 SELN4 SELNB4 SELP5 SELPB5 SELN5 SELNB5 SELP6 SELPB6 SELN6 SELNB6 SELP7 SELPB7 SELN7 SELNB7
+ PH1E PH2E VREFP VREFN VCMI SUMP SUMN dac_array

* lossy integrator
Xota VDD VSS SUMP SUMN OTAP OTAN VBP VBPC VBN VBNC VCMFB ota
* The stability bench injects at these sources. They carry nothing in operation.
Votap OUTP OTAP dc 0 ac 0
Votan OUTN OTAN dc 0 ac 0
Xfeedback VDD VSS PH1E PH1D PH2E PH2D SUMP SUMN OUTP OUTN VCM VCMI lossy_feedback
Xcmfb VDD VSS PH1 PH2 OUTP OUTN VCM VBCM VCMFB cmfb

* estimated wire loads between blocks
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

.ends dac_core
