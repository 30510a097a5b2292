.subckt cutloss_ih_core VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN

* SIGNAL AND DAC GM CELLS
Xsignal VDD VSS INP INN VSCM GMP GMN CMS CMS cutloss_gm
Xdac VDD VSS DINP DINN VSCM GDP GDN CMD CMD cutloss_gm

* MOSCAP ARRAYS
Xarrays VDD VSS CSP CSN CDP CDN CIP CIN cutloss_moscap

.ends cutloss_ih_core
