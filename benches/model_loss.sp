* model_loss: loss per cycle of the MOSCAP integrate-and-hold, for the model's c1
.param vdd=1.8
.include cells/cutloss_ih_core.spice
.include cells/cutloss_ih.spice
.include benches/ih_fixture.spice
.include benches/loss_drive.spice

Xmoscap VDD 0 CLK RST_N INP INN PH1 PH2 CIP CIN CIP CIN VCM ih_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ph2 cip cin
tran 1n 2.56u 1.1u uic
wrdata loss_moscap.txt v(ph2) v(cip) v(cin)
.endc
.end
