* INTEGRATE-AND-HOLD FIXTURE
* Real phases, levels, comparator load and DAC steering around cutloss_ih. The DAC Gm
* inputs sit at VCM, so Cdac carries only common-mode charge and the steering is idle.
.subckt ih_fixture VDD VSS CLK RST_N INP INN PH1 PH2 CIPX CINX CIP CIN VCM
Xphases VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST cutloss_clkgen
Xlevels VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN cutloss_ref
Xih VDD VSS INP INN VCM VCM VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIPX CINX CIP CIN cutloss_ih
Xcomp VDD VSS CKC PH1 RST CIP CIN Y YB BS cutloss_comp
Xsteer VDD VSS PH2 Y YB PH2D PH2X cutloss_dac
.ends ih_fixture
