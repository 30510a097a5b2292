* model_noise: output noise current of both Gm cells in phi1, for the model's charge noise
.param vdd=1.8
.param fs=0.125
.include cells/cutloss_ih_core.spice

Vvdd VDD 0 {vdd}
Vvscm VSCM 0 {0.45*vdd}
Vvrs VRS 0 {0.45*vdd}
Vvicm VICM 0 {0.15*vdd}
Vrefp REFP 0 {(0.45+fs/2)*vdd}
Vrefn REFN 0 {(0.45-fs/2)*vdd}
Vinp INP 0 DC {0.45*vdd} AC 1
Vinn INN 0 {0.45*vdd}

* OUTPUTS HELD AT THE SAMPLING COMMON MODE
* The four output currents are summed by a noiseless behavioural source, 1 V per A.
Vgmp GMP VSCM 0
Vgmn GMN VSCM 0
Vgdp GDP VSCM 0
Vgdn GDN VSCM 0
Bsum OUT 0 V = i(Vgmp) - i(Vgmn) + i(Vgdp) - i(Vgdn)
Rsum OUT 0 1g

Xcore VDD 0 INP INN REFP REFN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN CMS CMS CMD CMD cutloss_ih_core
Rcsp CSP VRS 1g
Rcsn CSN VRS 1g
Rcdp CDP VRS 1g
Rcdn CDN VRS 1g
Rcip CIP VICM 1g
Rcin CIN VICM 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU has no noise analysis, so the default solver is set back.
option sparse
noise v(out) Vinp dec 10 10 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
