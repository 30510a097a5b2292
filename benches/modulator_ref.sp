* modulator_ref: the modulator_dc circuit with a 20 ps step, the reference for its time-step control
.param vdd=1.8
.param xin=0.25
.param cycles=40
.csparam stop={(cycles + 1.4)*50n}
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

* TIME STEP
* The tolerances are pinned here, so a looser [spice] line cannot weaken the reference.
.options reltol=1e-3 trtol=7

Xdut VDD 0 INP INN CLK RST_N VCM BS cutloss_mod
Cbs BS 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk bs vdd#branch xdut.cip xdut.cin xdut.ckc xdut.vicm
tran 20p $&stop 0 20p uic
wrdata mod.txt v(clk) v(bs) vdd#branch
let cip = v(xdut.cip)
let cin = v(xdut.cin)
let ckc = v(xdut.ckc)
let vicm = v(xdut.vicm)
wrdata vicm.txt cip cin ckc vicm
.endc
.end
