* ih_thd: charge-transfer THD of the integrate-and-hold, 64-sample full-scale sine
.param vdd=1.8
.include cells/cutloss_ih_core.spice
.include cells/cutloss_ih.spice
.include benches/ih_fixture.spice

Vvdd VDD 0 PWL(0 0 40n {vdd})
Vclk CLKS 0 PULSE(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
Rclk CLKS CLK 50
Vrst RSTS 0 PWL(0 0 200n 0 200.2n {vdd})
Rrst RSTS RST_N 50

* FULL-SCALE SINE AT 3 FS/64
* Full scale is 0.125 VDD differential peak, so each side swings 0.0625 VDD.
Vinp INPS 0 SIN({0.45*vdd} {0.0625*vdd} 937.5k 1n)
Vinn INNS 0 SIN({0.45*vdd} {-0.0625*vdd} 937.5k 1n)
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 1p
Cinn INN 0 1p

* CHARGE PROBES BETWEEN THE PHI2 SWITCHES AND CI
Vprobep CIPX CIP 0
Vproben CINX CIN 0
Xfix VDD 0 CLK RST_N INP INN PH1 PH2 CIPX CINX CIP CIN VCM ih_fixture

.control
set num_threads=1
option reltol=5e-4
set wr_singlescale
set wr_vecnames
save ph1 ph2 vprobep#branch vproben#branch
tran 1n 6.06u 0 uic
wrdata charge.txt v(ph1) v(ph2) vprobep#branch vproben#branch
.endc
.end
