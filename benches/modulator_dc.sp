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
* The breakpoints of this idle source hold the time step at 0.25 ns or less while the
* comparators evaluate (28.5 ns to 33 ns after each CLK rise). With longer steps ngspice
* resolves a few millivolts at the StrongARM inputs with the wrong sign.
Vmark MARK 0 PWL(0 0 28.50n 0 28.75n 1m 29.00n 0 29.25n 1m 29.50n 0 29.75n 1m 30.00n 0 30.25n 1m 30.50n 0 30.75n 1m 31.00n 0 31.25n 1m 31.50n 0 31.75n 1m 32.00n 0 32.25n 1m 32.50n 0 32.75n 1m 33.00n 0 50n 0) r=0 td=1n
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
