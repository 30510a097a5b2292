* ih_psrr: supply rejection of the integrate-and-hold at 1 MHz, full-scale input, steering held
* The integrate-and-hold is measured in the state of a full-scale input in the modulator: the
* DAC Gm carries REFP - REFN, the signal Gm the opposite full scale, and the steering stays in
* one state. x = -1 is run with the steering direct and x = +1 with it crossed. The supply
* ripple then modulates two large, opposite charges, and what the two Gm cells do not share
* is left over. REFP and REFN are held free of ripple, so the ripple of the full scale itself
* is not part of this figure. The comparator clocks on CIP and CIN as their load.
* Each steering is run twice, with the ripple at 0 and at 180 degrees. Half the difference
* of the two records is the charge that the ripple causes; without ripple a mismatch sample
* still carries some differential charge in the ripple bin, from the pattern of the
* common-mode sinks, which is not supply rejection. psrr_db is the worse steering.
* reltol is 5e-5: at 5e-4 the time step around the phi2 timer's threshold moved the PH2
* fall by up to 0.2 ns with the ripple, which read as up to 0.15 fC of differential ripple
* in a mismatch sample; 1e-4 and 5e-5 agree within 2 dB (Design failures, supply rejection
* over the mismatch run).
.param vdd=1.8
.include cells/cutloss_ih_core.spice
.include cells/cutloss_ih.spice
.include benches/ih_fixture.spice

* SUPPLY WITH 10 MV AT 1 MHZ, SIGN SET BY RSIGN
* VDDS is the quiet supply of the reference copy that gives REFP and REFN.
Vvdd VDDS 0 PWL(0 0 40n {vdd})
Bripple VDD VDDS V = v(RSIGN) * 10m * sin(6.283185307179586e6 * time)
Vrsign RSIGN 0 1
Vclk CLKS 0 PULSE(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
Rclk CLKS CLK 50
Vrst RSTS 0 PWL(0 0 200n 0 200.2n {vdd})
Rrst RSTS RST_N 50

* FULL-SCALE INPUTS WITH A 10 MV CALIBRATION TONE AT 1.75 MHZ
* x = 2 YSEL - 1, so the input sign follows the held steering.
Vinp INPC 0 SIN({0.45*vdd} 5m 1.75meg 0)
Vinn INNC 0 SIN({0.45*vdd} -5m 1.75meg 0)
Bfsp INPS INPC V = (2*v(ysel) - 1)*{0.0625*vdd}
Bfsn INNS INNC V = (1 - 2*v(ysel))*{0.0625*vdd}
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 1p
Cinn INN 0 1p

* HELD STEERING, DIRECT (YS LOW, X = -1) IN THE FIRST RUN
* Held at the rippled supply, as the comparator's latch holds them in the modulator.
Bys YS 0 V = v(ysel) * v(VDD)
Bysb YSB 0 V = (1 - v(ysel)) * v(VDD)
Vysel YSEL 0 0

Vprobep CIPX CIP 0
Vproben CINX CIN 0
Xfix VDD VDDS 0 CLK RST_N INP INN YS YSB PH1 PH2 CIPX CINX CIP CIN VCM ih_fixture_held

.control
set num_threads=1
option reltol=5e-5
set wr_singlescale
set wr_vecnames
save ph1 ph2 vprobep#branch vproben#branch
tran 1n 5.06u 0 uic
wrdata psrr_direct_pos.txt v(ph1) v(ph2) vprobep#branch vproben#branch
alter vrsign dc = -1
tran 1n 5.06u 0 uic
wrdata psrr_direct_neg.txt v(ph1) v(ph2) vprobep#branch vproben#branch
alter vysel dc = 1
tran 1n 5.06u 0 uic
wrdata psrr_crossed_neg.txt v(ph1) v(ph2) vprobep#branch vproben#branch
alter vrsign dc = 1
tran 1n 5.06u 0 uic
wrdata psrr_crossed_pos.txt v(ph1) v(ph2) vprobep#branch vproben#branch
.endc
.end
