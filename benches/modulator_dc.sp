* modulator_dc: DC transfer of the whole modulator, one input per run
.param vdd=1.8
.param xin=0.25
.param cycles=288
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
* Any XSPICE device forces trtol to 1, which the kit cells without junction capacitance need.
.options trtol=1

* STEP PACER
* The vertices of a triangle source are breakpoints that the step has to land on. Over the last
* part of phi2 (timing node below 0.6 VDD) the triangle runs at 4 GHz, so no single step can
* hold the PH2 fall and the CKC rise together. From the PH2 fall until both StrongARMs are
* 0.1 VDD apart it runs at 16 GHz, so each evaluation, and the CKC rise before it, is taken in
* steps of at most 31 ps. With the window opened by CKC itself, a 0.35 ns step held both
* edges at ff_hot and the common-mode comparator decided about 14 mV with the wrong sign.
Bpacewindow PACEWINDOW 0 V = (v(clk) < {0.5*vdd} && v(xdut.ph1) < {0.5*vdd} && v(xdut.xphases.timer) < {0.6*vdd}) ?
+ ((v(xdut.ph2) > {0.5*vdd}) ? 0.5 :
+ ((abs(v(xdut.xcomp.up) - v(xdut.xcomp.down)) < {0.1*vdd} ||
+ abs(v(xdut.xih.xcmcomp.up) - v(xdut.xih.xcmcomp.down)) < {0.1*vdd}) ? 1 : 0)) : 0
Apacer PACEWINDOW PACE pacer
.model pacer triangle(cntl_array=[0 0.5 1] freq_array=[1e6 4e9 16e9] out_low=0 out_high=1m duty_cycle=0.5)
Rpace PACE 0 1meg  $ load of the pacer alone, no path to the circuit

Xdut VDD 0 INP INN CLK RST_N VCM BS cutloss_mod
Cbs BS 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk bs vdd#branch xdut.cip xdut.cin xdut.ckc xdut.vicm
tran 2n $&stop 0 uic
wrdata mod.txt v(clk) v(bs) vdd#branch
let cip = v(xdut.cip)
let cin = v(xdut.cin)
let ckc = v(xdut.ckc)
let vicm = v(xdut.vicm)
wrdata vicm.txt cip cin ckc vicm
.endc
.end
