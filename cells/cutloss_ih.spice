.subckt cutloss_ih VDD VSS INP INN DINP DINN VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIPX CINX CIP CIN

* CORE
Xcore VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN CMS CMS CMD CMD cutloss_ih_core

* PHI1 SWITCHES
Xsample_p VDD VSS PH1 PH1B GMP CSP cutloss_bootsw
Xsample_n VDD VSS PH1 PH1B GMN CSN cutloss_bootsw
Xdac_p VDD VSS PH1 PH1B GDP CDP cutloss_bootsw
Xdac_n VDD VSS PH1 PH1B GDN CDN cutloss_bootsw

* PHI2, RESET AND PRECHARGE SWITCHES
* CIPX and CINX are the switch side of the integrating nodes, joined to CIP and CIN
* by the level above, so a testbench can put a charge probe between them.
Xswitches VDD VSS PH2 PH2D PH2X PHR PHRB RST GMP GMN GDP GDN CSP CSN CDP CDN CIPX CINX VRS VICM cutloss_ih_sw

* COMMON-MODE PATH
Xcmcomp VDD VSS CKC RST CIP CIN VICM ENABLE cutloss_cmcomp
Xsinks VDD VSS PH1 RST ENABLE CIP CIN VBN cutloss_cm

* ESTIMATED WIRE LOADS
Cwgmp GMP VSS 4f  $ Gm output to its switch, about 20 um of metal
Cwgmn GMN VSS 4f  $ Gm output to its switch, about 20 um of metal
Cwgdp GDP VSS 4f  $ Gm output to its switch, about 20 um of metal
Cwgdn GDN VSS 4f  $ Gm output to its switch, about 20 um of metal
Cwcsp CSP VSS 3f  $ switch to the array, about 15 um
Cwcsn CSN VSS 3f  $ switch to the array, about 15 um
Cwcdp CDP VSS 3f  $ switch to the array, about 15 um
Cwcdn CDN VSS 3f  $ switch to the array, about 15 um
Cwcip CIP VSS 15f  $ across the core to both comparators, about 75 um
Cwcin CIN VSS 15f  $ across the core to both comparators, about 75 um

.ends cutloss_ih
