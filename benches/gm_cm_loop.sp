* gm_cm_loop: return ratio of the Gm common-mode loop, broken at CMI
.param vdd=1.8
.param fs=0.125

* ONE GM CELL WITH ITS REAL LOADS
* The loop is broken between CMO and CMI: a large inductor closes it at DC and a large
* capacitor drives CMI at AC. Two idle PMOS gates on CMO stand in for the injection
* gates that CMI carries in the circuit.
.subckt loopring VDD VSS INP INN VSCM VRS VICM PH1 PH1B CMI CMO diff=0
Xgm VDD VSS INP INN VSCM OUTP OUTN CMO CMI cutloss_gm
Xgatep VSCM CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgaten VSCM CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xswp VDD VSS PH1 PH1B OUTP CSP cutloss_bootsw
Xswn VDD VSS PH1 PH1B OUTN CSN cutloss_bootsw
Xshorts VDD VSS PH1 PH1B 0 0 0 PHR PHRB 0 OUTP OUTN GDP GDN CSP CSN CDP CDN VICM VICM VRS VICM cutloss_ih_sw
Xarrays VDD VSS CSP CSN CDP CDN CIP CIN cutloss_moscap
Vphr PHR 0 0
Vphrb PHRB 0 {vdd}
Rgdp GDP VSCM 1meg
Rgdn GDN VSCM 1meg
Rcip CIP VICM 1meg
Rcin CIN VICM 1meg
Cwp OUTP VSS 4f
Cwn OUTN VSS 4f
* end-of-phi1 differential level held at DC only
Ldiff OUTP HOLD 1e9
Vdiff HOLD OUTN DC {diff}
Lbreak CMO CMI 1e9
.ends loopring

Vvdd VDD 0 {vdd}
Vvcm VCM 0 {0.45*vdd}
Vvscm VSCM 0 {0.45*vdd}
Vvrs VRS 0 {0.45*vdd}
Vvicm VICM 0 {0.15*vdd}
Vhi HI 0 {vdd}
Vlo LO 0 0
Vrefp REFP 0 {(0.45+fs/2)*vdd}
Vrefn REFN 0 {(0.45-fs/2)*vdd}

* CONDITIONS
* open: PH1 low, outputs shorted, only the off switches and wiring load them
* reset: PH1 high, outputs on the sampling MOSCAPs at their reset level
* phi1end: PH1 high, full-scale input as the DAC cell always has, outputs held 0.32 V
* apart as at the end of phi1
Xopen_signal VDD 0 VCM VCM VSCM VRS VICM LO HI CMI1 CMO1 loopring diff=0
Xreset_signal VDD 0 VCM VCM VSCM VRS VICM HI LO CMI2 CMO2 loopring diff=0
Xphi1end VDD 0 REFP REFN VSCM VRS VICM HI LO CMI3 CMO3 loopring diff=0.32
Xopen_dac VDD 0 REFP REFN VSCM VRS VICM LO HI CMI4 CMO4 loopring diff=0
Vac1 AC1 0 DC 0 AC 1
Vac2 AC2 0 DC 0 AC 1
Vac3 AC3 0 DC 0 AC 1
Vac4 AC4 0 DC 0 AC 1
Cinj1 AC1 CMI1 1
Cinj2 AC2 CMI2 1
Cinj3 AC3 CMI3 1
Cinj4 AC4 CMI4 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(cmo1) v(xopen_signal.outp) v(cmo2) v(xreset_signal.outp) v(cmo3) v(xphi1end.outp) v(xphi1end.outn)
ac dec 40 1k 10g
let lre = real(-v(cmo1)/v(cmi1))
let lim = imag(-v(cmo1)/v(cmi1))
wrdata loop_open_signal.txt lre lim
let lre = real(-v(cmo2)/v(cmi2))
let lim = imag(-v(cmo2)/v(cmi2))
wrdata loop_reset_signal.txt lre lim
let lre = real(-v(cmo3)/v(cmi3))
let lim = imag(-v(cmo3)/v(cmi3))
wrdata loop_phi1end.txt lre lim
let lre = real(-v(cmo4)/v(cmi4))
let lim = imag(-v(cmo4)/v(cmi4))
wrdata loop_open_dac.txt lre lim
.endc
.end
