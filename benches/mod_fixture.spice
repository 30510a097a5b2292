* MODULATOR FIXTURE
* cutloss_mod with the integrator side of the phi2 switches brought out (CIPX, CINX), so
* that a bench can put charge probes in front of Ci, and with Y brought out.
.subckt mod_fixture VDD VSS INP INN CLK RST_N PH1 PH2 CIPX CINX CIP CIN Y
Xphases VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST cutloss_clkgen
Xlevels VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN cutloss_ref
Xih VDD VSS INP INN REFP REFN VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIPX CINX CIP CIN cutloss_ih
Xcomp VDD VSS CKC PH1 RST CIP CIN Y YB BS cutloss_comp
Xsteer VDD VSS PH2 Y YB PH2D PH2X cutloss_dac
Cwy Y VSS 3f
Cwyb YB VSS 3f
Cwrefp REFP VSS 5f
Cwrefn REFN VSS 5f
Cbs BS VSS 5f
.ends mod_fixture
