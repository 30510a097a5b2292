* model_blocks: charge transfers of the closed loop for the real-number model
.param vdd=1.8
.include cells/cutloss_ih_core.spice
.include cells/cutloss_ih.spice
.include benches/mod_fixture.spice

Vvdd VDD 0 PWL(0 0 40n {vdd})
Vclk CLKS 0 PULSE(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
Rclk CLKS CLK 50
Vrst RSTS 0 PWL(0 0 200n 0 200.2n {vdd})
Rrst RSTS RST_N 50

* FULL-SCALE SINE AT 3 FS/64
Vinp INPS 0 SIN({0.45*vdd} {0.0625*vdd} 937.5k 1n)
Vinn INNS 0 SIN({0.45*vdd} {-0.0625*vdd} 937.5k 1n)
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 1p
Cinn INN 0 1p

* CHARGE PROBES BETWEEN THE PHI2 SWITCHES AND CI
Vprobep CIPX CIP 0
Vproben CINX CIN 0
Xfix VDD 0 INP INN CLK RST_N PH1 PH2 CIPX CINX CIP CIN Y mod_fixture

.control
set num_threads=1
* At the default reltol the integrated probe currents carry about 1 fC of solver noise.
option reltol=5e-4

set wr_singlescale
set wr_vecnames
save ph1 ph2 y cip cin inp inn vprobep#branch vproben#branch
tran 1n 3.1u 0 uic
wrdata transfers.txt v(ph1) v(ph2) v(y) v(cip) v(cin) v(inp) v(inn) vprobep#branch vproben#branch
.endc
.end
