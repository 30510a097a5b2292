* ih_loss: loss per cycle of the integrate-and-hold, MOSCAP arrays against MIM
.param vdd=1.8
.include cells/cutloss_ih_core.spice
.include cells/cutloss_gm.spice
.include cells/cutloss_ih.spice
.include benches/ih_fixture.spice

* MIM REFERENCE ARRAYS
* Kit MIM capacitors of the phi1 capacitance of the sampling and DAC MOSCAPs, the integrating
* MOSCAPs unchanged. The side mim_side is set by the control section at the corner of the run,
* because the kit's MIM and MOS capacitances move apart over the corners: at 0.8 V a 7.2 um MIM
* square is 93.7, 108.0 and 123.6 fF at ff_hot, tt and ss_cold, the MOSCAP unit 111, 112 and 112 fF.
.param mim_side=7.2
.subckt moscap_mim VDD VSS CSP CSN CDP CDN CIP CIN
XCsp CSP VSS sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
XCsn CSN VSS sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
XCdp CDP VSS sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
XCdn CDN VSS sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
XCip VDD CIP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XCin VDD CIN VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
.ends moscap_mim

* ih_mim repeats cutloss_ih with the MIM arrays, because a SPICE cell cannot take its
* core as a parameter. It must follow every change to cutloss_ih.
.subckt ih_mim VDD VSS INP INN DINP DINN VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIPX CINX CIP CIN
Xsignal VDD VSS INP INN VSCM GMP GMN CMS CMS cutloss_gm
Xdac VDD VSS DINP DINN VSCM GDP GDN CMD CMD cutloss_gm
Xarrays VDD VSS CSP CSN CDP CDN CIP CIN moscap_mim
Xsample_p VDD VSS PH1 PH1B GMP CSP cutloss_bootsw
Xsample_n VDD VSS PH1 PH1B GMN CSN cutloss_bootsw
Xdac_p VDD VSS PH1 PH1B GDP CDP cutloss_bootsw
Xdac_n VDD VSS PH1 PH1B GDN CDN cutloss_bootsw
Xswitches VDD VSS PH2 PH2D PH2X PHR PHRB RST GMP GMN GDP GDN CSP CSN CDP CDN CIPX CINX VRS VICM cutloss_ih_sw
Xcmcomp VDD VSS CKC RST CIP CIN VICM ENABLE cutloss_cmcomp
Xsinks VDD VSS PH1 RST ENABLE CIP CIN VBN cutloss_cm
Cwgmp GMP VSS 4f
Cwgmn GMN VSS 4f
Cwgdp GDP VSS 4f
Cwgdn GDN VSS 4f
Cwcsp CSP VSS 3f
Cwcsn CSN VSS 3f
Cwcdp CDP VSS 3f
Cwcdn CDN VSS 3f
Cwcip CIP VSS 15f
Cwcin CIN VSS 15f
.ends ih_mim

.subckt mim_fixture VDD VSS CLK RST_N INP INN PH1 PH2 CIP CIN VCM
Xphases VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST cutloss_clkgen
Xlevels VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN cutloss_ref
Xih VDD VSS INP INN VCM VCM VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIP CIN CIP CIN ih_mim
Xcomp VDD VSS CKC PH1 RST CIP CIN Y YB BS cutloss_comp
Xsteer VDD VSS PH2 Y YB PH2D PH2X cutloss_dac
.ends mim_fixture

.include benches/loss_drive.spice

Xmoscap VDD 0 CLK RST_N INP INN PH1 PH2 CIP CIN CIP CIN VCM ih_fixture
Xmim VDD 0 CLK RST_N INP INN PH1M PH2M CIPM CINM VCMM mim_fixture

* PHI1 CAPACITANCE PROBES
* One sampling MOSCAP unit as drawn in cutloss_moscap and one MIM unit of the reference, each
* held at 0.8 V, in the middle of the phi1 range of Cs and Cdac. They share no node with the
* fixtures, so they load nothing. At t = 0 every supply of the fixtures is at zero, so the
* operating point of the AC runs is that of the probes alone.
Vcmos CMOSP 0 0.8 ac 1
XCmos 0 CMOSP 0 0 sky130_fd_pr__nfet_01v8 w=3.9 l=3.9 ad=1.13 as=1.13 pd=8.38 ps=8.38
Vcmim CMIMP 0 0.8 ac 1
XCmim CMIMP 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}

.control
set num_threads=1
* The MIM side that gives the MOSCAP's phi1 capacitance at this corner: the MIM capacitance
* goes as the square of its side plus the kit's edge bias, so two sides give the root of the
* capacitance as a straight line in the side, and a third run confirms the match.
ac lin 1 1meg 1meg
let c_mos = -imag(i(vcmos)) / (2 * pi * 1e6)
let c_one = -imag(i(vcmim)) / (2 * pi * 1e6)
set c_target = "$&c_mos"
set c_first = "$&c_one"
alterparam mim_side = 8.2
reset
ac lin 1 1meg 1meg
let c_two = -imag(i(vcmim)) / (2 * pi * 1e6)
let side = 7.2 + (sqrt($c_target) - sqrt($c_first)) / (sqrt(c_two) - sqrt($c_first))
set mim_side = "$&side"
alterparam mim_side = $mim_side
reset
ac lin 1 1meg 1meg
let c_moscap_phi1 = -imag(i(vcmos)) / (2 * pi * 1e6)
let c_mim = -imag(i(vcmim)) / (2 * pi * 1e6)
let mim_side = $mim_side
set wr_singlescale
set wr_vecnames
wrdata loss_caps.txt c_moscap_phi1 c_mim mim_side
* At the project's 2e-3 the loss of the MOSCAP fixture read 0.024 at tt against 0.018 at
* 1e-4 and 5e-5, and the ratio 0.76 against 0.54 (Design failures, loss gain at ff_hot).
option reltol=1e-4
save ph2 ph2m cip cin cipm cinm
tran 1n 4.06u 1.1u uic
wrdata loss_moscap.txt v(ph2) v(cip) v(cin)
let ph2 = v(ph2m)
let cip = v(cipm)
let cin = v(cinm)
wrdata loss_mim.txt ph2 cip cin
.endc
.end
