.subckt cutloss_ih_core VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN CMOS CMIS CMOD CMID

* SIGNAL AND DAC GM CELLS
* Each balance amplifier output (CMOS, CMOD) is joined to its bias (CMIS, CMID) one level up.
Xsignal VDD VSS INP INN VSCM GMP GMN CMOS CMIS cutloss_gm
Xdac VDD VSS DINP DINN VSCM GDP GDN CMOD CMID cutloss_gm

* MOSCAP ARRAYS
Xarrays VDD VSS CSP CSN CDP CDN CIP CIN cutloss_moscap

.ends cutloss_ih_core
