* modulator_dc: DC transfer of the whole modulator, one input per run
.param vdd=1.8
.param xin=0.25
.include cells/cutloss_ih_core.spice
.include cells/cutloss_ih.spice
.include cells/cutloss_mod.spice

* SUPPLY RAMP FROM ZERO
Vdd VDD 0 PWL(0 0 40n {vdd})

* HOST CLOCK AND RESET
* RST_N is released after exactly four clock cycles.
Vclk CLKS 0 PULSE(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
Rclk CLKS CLK 50
Vrst RSTS 0 PWL(0 0 200n 0 200.2n {vdd})
Rrst RSTS RST_N 50

* INPUT DRIVER
* Full scale is 0.125 VDD differential peak about 0.45 VDD.
Vinp INPS 0 {(0.45 + xin*0.0625)*vdd}
Vinn INNS 0 {(0.45 - xin*0.0625)*vdd}
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 1p
Cinn INN 0 1p

* STEP MARKER
* The breakpoints of this idle source hold the time step at 0.2 ns or less while the
* comparators evaluate (28 ns to 34 ns after each CLK rise). With longer steps ngspice
* resolves a few millivolts at the StrongARM inputs with the wrong sign.
Vmark MARK 0 PWL(0 0 28.0n 0 28.2n 1m 28.4n 0 28.6n 1m 28.8n 0 29.0n 1m 29.2n 0 29.4n 1m 29.6n 0 29.8n 1m 30.0n 0 30.2n 1m 30.4n 0 30.6n 1m 30.8n 0 31.0n 1m 31.2n 0 31.4n 1m 31.6n 0 31.8n 1m 32.0n 0 32.2n 1m 32.4n 0 32.6n 1m 32.8n 0 33.0n 1m 33.2n 0 33.4n 1m 33.6n 0 33.8n 1m 34.0n 0 50n 0) r=0 td=1n
Rmark MARK 0 1meg

Xdut VDD 0 INP INN CLK RST_N VCM BS cutloss_mod
Cbs BS 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk bs vdd#branch xdut.cip xdut.cin
tran 2n 14.47u 0 uic
wrdata mod.txt v(clk) v(bs) vdd#branch
let cip = v(xdut.cip)
let cin = v(xdut.cin)
wrdata vicm.txt cip cin
.endc
.end
