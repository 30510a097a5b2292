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

* INTEGRATE-AND-HOLD FIXTURE WITH THE STEERING HELD
* Wired as cutloss_mod, with the DAC Gm inputs on REFP and REFN, but the DAC steering takes YS
* and YSB from the bench, so that it stays in one state for the whole record as it does at a
* full-scale input. REFP and REFN come from a second cutloss_ref on the quiet supply VDDQ, so
* they keep their filter and precharge but carry no ripple of the full scale. The comparator
* still clocks on CIP and CIN with its kickback; its outputs drive a copy of the steering gates
* with PH2 held low, the input load they have in the modulator, without touching the PH2 net.
.subckt ih_fixture_held VDD VDDQ VSS CLK RST_N INP INN YS YSB PH1 PH2 CIPX CINX CIP CIN VCM
Xphases VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST cutloss_clkgen
Xlevels VDD VSS RST VCM REFPR REFNR VSCM VICM VRS VBN cutloss_ref
Xquiet VDDQ VSS RST VCMQ REFP REFN VSCMQ VICMQ VRSQ VBNQ cutloss_ref
Xih VDD VSS INP INN REFP REFN VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIPX CINX CIP CIN cutloss_ih
Xcomp VDD VSS CKC PH1 RST CIP CIN Y YB BS cutloss_comp
Xyload VDD VSS VSS Y YB YLD YLX cutloss_dac
Xsteer VDD VSS PH2 YS YSB PH2D PH2X cutloss_dac
Cwy Y VSS 3f
Cwyb YB VSS 3f
Cwrefp REFP VSS 5f
Cwrefn REFN VSS 5f
.ends ih_fixture_held
