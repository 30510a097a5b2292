* gm_cm_loop: return ratio of the Gm common-mode loops, broken at the core ports
.param vdd=1.8
.param fs=0.125
.include cells/cutloss_ih_core.spice
.include cells/cutloss_bootsw.spice
.include cells/cutloss_ih_sw.spice

* CORE WITH ITS REAL LOADS
* Each loop is broken between the balance amplifier output (CMOS, CMOD) and the bias it
* drives (CMIS, CMID): a large inductor closes it at DC and a large capacitor drives the bias
* at AC. A second core hangs on CMOS and CMOD with its own bias ports, so the amplifier
* outputs carry the same gate and capacitor load as in the circuit.
.subckt loopring VDD VSS INP INN DINP DINN VSCM VRS VICM PH1 PH1B PHR PHRB CMIS CMID CMOS CMOD
Xcore VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN CMOS CMIS CMOD CMID cutloss_ih_core
Xload VDD VSS INP INN DINP DINN VSCM LGMP LGMN LGDP LGDN LCSP LCSN LCDP LCDN LCIP LCIN LOADS CMOS LOADD CMOD cutloss_ih_core
Rloads LOADS VSCM 1g
Rloadd LOADD VSCM 1g
Rlgmp LGMP VSCM 1g
Rlgmn LGMN VSCM 1g
Rlgdp LGDP VSCM 1g
Rlgdn LGDN VSCM 1g
Rlcsp LCSP VRS 1g
Rlcsn LCSN VRS 1g
Rlcdp LCDP VRS 1g
Rlcdn LCDN VRS 1g
Rlcip LCIP VICM 1g
Rlcin LCIN VICM 1g
Xswsp VDD VSS PH1 PH1B GMP CSP cutloss_bootsw
Xswsn VDD VSS PH1 PH1B GMN CSN cutloss_bootsw
Xswdp VDD VSS PH1 PH1B GDP CDP cutloss_bootsw
Xswdn VDD VSS PH1 PH1B GDN CDN cutloss_bootsw
Xshorts VDD VSS 0 0 0 PHR PHRB 0 GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN VRS VICM cutloss_ih_sw
Rcip CIP VICM 1meg
Rcin CIN VICM 1meg
Cwgmp GMP VSS 4f
Cwgmn GMN VSS 4f
Cwgdp GDP VSS 4f
Cwgdn GDN VSS 4f
Lsignal CMOS CMIS 1e9
Ldac CMOD CMID 1e9
.ends loopring

Vvdd VDD 0 {vdd}
Vvscm VSCM 0 {0.45*vdd}
Vvrs VRS 0 {0.45*vdd}
Vvicm VICM 0 {0.15*vdd}
Vhi HI 0 {vdd}
Vlo LO 0 0
Vrefp REFP 0 {(0.45+fs/2)*vdd}
Vrefn REFN 0 {(0.45-fs/2)*vdd}

* CONDITIONS
* phi1: PH1 high, the Gm outputs on Cs and Cdac
* open: PH1 low and PHR high, the Gm outputs shorted and Cs, Cdac at VRS
* The DAC cell always sees full scale, as in the modulator.
Xphi1 VDD 0 VSCM VSCM REFP REFN VSCM VRS VICM HI LO LO HI CMIS1 CMID1 CMOS1 CMOD1 loopring
Xopen VDD 0 VSCM VSCM REFP REFN VSCM VRS VICM LO HI HI LO CMIS2 CMID2 CMOS2 CMOD2 loopring
Vac 1 0 DC 0 AC 1
Cinjs1 1 CMIS1 1
Cinjd1 1 CMID1 1
Cinjs2 1 CMIS2 1
Cinjd2 1 CMID2 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(cmis1) v(cmid1) v(cmis2) v(cmid2)
ac dec 40 0.1 1g
let lre = real(-v(cmos1)/v(cmis1))
let lim = imag(-v(cmos1)/v(cmis1))
wrdata loop_phi1_signal.txt lre lim
let lre = real(-v(cmod1)/v(cmid1))
let lim = imag(-v(cmod1)/v(cmid1))
wrdata loop_phi1_dac.txt lre lim
let lre = real(-v(cmos2)/v(cmis2))
let lim = imag(-v(cmos2)/v(cmis2))
wrdata loop_open_signal.txt lre lim
let lre = real(-v(cmod2)/v(cmid2))
let lim = imag(-v(cmod2)/v(cmid2))
wrdata loop_open_dac.txt lre lim
.endc
.end
