.subckt cutloss_mod VDD VSS INP INN CLK RST_N VCM BS

* PHASES AND LEVELS
Xphases VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST cutloss_clkgen
Xlevels VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN cutloss_ref

* INTEGRATE-AND-HOLD
Xih VDD VSS INP INN REFP REFN VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIP CIN CIP CIN cutloss_ih

* QUANTIZER AND DAC STEERING
Xcomp VDD VSS CKC PH1 RST CIP CIN Y YB BS cutloss_comp
Xsteer VDD VSS PH2 Y YB PH2D PH2X cutloss_dac

* ESTIMATED WIRE LOADS
Cwy Y VSS 3f  $ latch to the steering gates, about 15 um
Cwyb YB VSS 3f  $ latch to the steering gates, about 15 um
Cwrefp REFP VSS 5f  $ divider to the DAC Gm inputs, about 25 um
Cwrefn REFN VSS 5f  $ divider to the DAC Gm inputs, about 25 um

.ends cutloss_mod
