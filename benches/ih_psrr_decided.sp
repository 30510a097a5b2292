* ih_psrr_decided: supply rejection at 1 MHz with the DAC steering taken from the
* comparator. No DAC signal balances the integrator here, so the decisions follow the
* ripple and steer the static mismatch charge of the DAC path into the ripple bin, which
* in the modulator is a small change of the DAC gain; kept as a stretch row beside ih_psrr.
* Kept as the earlier fixture ran, with reltol 5e-4 and one ripple phase, so the figure
* is the one of that fixture (Design failures, supply rejection over the mismatch run).
.param vdd=1.8
.include cells/cutloss_ih_core.spice
.include cells/cutloss_ih.spice
.include benches/ih_fixture.spice

* SUPPLY WITH 10 MV AT 1 MHZ
Vvdd VDDS 0 PWL(0 0 40n {vdd})
Vripple VDD VDDS SIN(0 10m 1meg 0)
Vclk CLKS 0 PULSE(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
Rclk CLKS CLK 50
Vrst RSTS 0 PWL(0 0 200n 0 200.2n {vdd})
Rrst RSTS RST_N 50

* CLEAN INPUTS WITH A 10 MV CALIBRATION TONE AT 1.75 MHZ
Vinp INPS 0 SIN({0.45*vdd} 5m 1.75meg 0)
Vinn INNS 0 SIN({0.45*vdd} -5m 1.75meg 0)
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 1p
Cinn INN 0 1p

Vprobep CIPX CIP 0
Vproben CINX CIN 0
Xfix VDD 0 CLK RST_N INP INN PH1 PH2 CIPX CINX CIP CIN VCM ih_fixture

.control
set num_threads=1
option reltol=5e-4
set wr_singlescale
set wr_vecnames
save ph1 ph2 vprobep#branch vproben#branch
tran 1n 5.06u 0 uic
wrdata psrr.txt v(ph1) v(ph2) vprobep#branch vproben#branch
.endc
.end
