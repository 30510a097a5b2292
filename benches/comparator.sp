cutloss_comp decision time at 1 mV overdrive

.param vdd=1.8
.param period=50n
.param vicm={0.15*vdd}
* Source level that takes a 75 ns RC node from +0.5 mV to -0.5 mV in 20 ns
.param overshoot=3.7722m

* SUPPLIES
vclksup clksup_src 0 {vdd}
rclksup clksup_src vdd_clk 1
vcompsup compsup_src 0 {vdd}
rcompsup compsup_src vdd_comp 1

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
* RST_N rises in the CLK high before the one at 205 ns, so RST falls at the PH1 rise near 205 ns.
vrst rst_src 0 pwl(0 0 165n 0 165.1n {vdd})
rrst rst_src rst_n 50
xclkgen vdd_clk 0 clk rst_n ph1 ph1b ph2 ph2b phr phrb ckc rst cutloss_clkgen
cph1 ph1 0 90f
cph1b ph1b 0 60f
cph2 ph2 0 50f
cph2b ph2b 0 20f
cphr phr 0 80f
cphrb phrb 0 80f
cckc ckc 0 20f
crst rst 0 50f

* INPUTS
* Each side is pre-emphasised in the phi1 before an evaluation, so the sign flips between
* evaluations and the RC node sits at exactly 0.5 mV when CKC rises.
vinp inp_src 0 pwl(0 {vicm+0.5m}
+ 256n {vicm+0.5m} 256.1n {vicm-overshoot} 276n {vicm-overshoot} 276.1n {vicm-0.5m}
+ 306n {vicm-0.5m} 306.1n {vicm+overshoot} 326n {vicm+overshoot} 326.1n {vicm+0.5m}
+ 356n {vicm+0.5m} 356.1n {vicm-overshoot} 376n {vicm-overshoot} 376.1n {vicm-0.5m})
vinn inn_src 0 pwl(0 {vicm-0.5m}
+ 256n {vicm-0.5m} 256.1n {vicm+overshoot} 276n {vicm+overshoot} 276.1n {vicm+0.5m}
+ 306n {vicm+0.5m} 306.1n {vicm-overshoot} 326n {vicm-overshoot} 326.1n {vicm-0.5m}
+ 356n {vicm-0.5m} 356.1n {vicm+overshoot} 376n {vicm+overshoot} 376.1n {vicm+0.5m})
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp 0 7.5p
cinn inn 0 7.5p

* COMPARATOR AND LOADS
xdut vdd_comp 0 ckc ph1 rst inp inn y yb bs cutloss_comp
xdac vdd_clk 0 ph2 y yb ph2d ph2x cutloss_dac
cph2d ph2d 0 20f
cph2x ph2x 0 20f
cbs bs 0 10f

.control
set num_threads=1
save v(compsup_src) v(ckc) v(y) v(yb) v(bs) v(inp) v(inn) i(vcompsup) v(rst) v(xdut.up) v(xdut.down)
tran 20p 410n

let half = v(compsup_src)[0]/2
let vdiff = v(inp) - v(inn)

* EVALUATIONS AFTER RESET RELEASE, SIGNS + - + -
meas tran tpos1 trig v(ckc) val=$&half rise=1 td=232n targ v(y) val=$&half rise=1 td=232n
meas tran tneg1 trig v(ckc) val=$&half rise=1 td=282n targ v(yb) val=$&half rise=1 td=282n
meas tran tpos2 trig v(ckc) val=$&half rise=1 td=332n targ v(y) val=$&half rise=1 td=332n
meas tran tneg2 trig v(ckc) val=$&half rise=1 td=382n targ v(yb) val=$&half rise=1 td=382n
meas tran dpos1 find vdiff when v(ckc)=$&half rise=1 td=232n
meas tran dneg1 find vdiff when v(ckc)=$&half rise=1 td=282n
meas tran dpos2 find vdiff when v(ckc)=$&half rise=1 td=332n
meas tran dneg2 find vdiff when v(ckc)=$&half rise=1 td=382n

* LEVELS AT THE END OF EACH EVALUATION
meas tran ypos1 find v(y) at=254n
meas tran yneg1 find v(y) at=304n
meas tran ypos2 find v(y) at=354n
meas tran yneg2 find v(y) at=404n
meas tran y_rst find v(y) at=200n
meas tran yb_rst find v(yb) at=200n
meas tran bs_rst find v(bs) at=200n
meas tran bs1 find v(bs) at=280n
meas tran bs2 find v(bs) at=330n

meas tran idd avg i(vcompsup) from=255n to=405n

* RST must fall only after CKC has fallen and both StrongARM outputs have precharged to VSS,
* or the latch takes the last decision made in reset.
meas tran rst_fall when v(rst)=$&half fall=1
meas tran up_at_release find v(xdut.up) at=rst_fall
meas tran down_at_release find v(xdut.down) at=rst_fall

* A wrong sign leaves the figure undefined, so the echo below voids the run.
let ok_pos = (ypos1 gt half) & (ypos2 gt half) & (tpos1 lt 18n) & (tpos2 lt 18n)
let ok_neg = (yneg1 lt half) & (yneg2 lt half) & (tneg1 lt 18n) & (tneg2 lt 18n)
let pos_times = vector(2)
let pos_times[0] = tpos1
let pos_times[1] = tpos2
let neg_times = vector(2)
let neg_times[0] = tneg1
let neg_times[1] = tneg2
if ok_pos
  let decision_pos_ns = 1e9*vecmax(pos_times)
end
if ok_neg
  let decision_neg_ns = 1e9*vecmax(neg_times)
end
let decision_ns = decision_pos_ns gt decision_neg_ns ? decision_pos_ns : decision_neg_ns
let overdrives = vector(4)
let overdrives[0] = dpos1
let overdrives[1] = -dneg1
let overdrives[2] = dpos2
let overdrives[3] = -dneg2
let overdrive_mv = 1e3*vecmin(overdrives)
let bs_ok = (bs1 gt half) & (bs2 lt half)
let precharged_ok = (up_at_release lt 0.1*half) & (down_at_release lt 0.1*half)
let reset_ok = (y_rst lt half) & (yb_rst gt half) & (bs_rst lt half) & precharged_ok
let comp_power_uw = -idd*v(compsup_src)[0]*1e6
echo "decision_ns = $&decision_ns"
echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
echo "overdrive_mv = $&overdrive_mv"
echo "bs_ok = $&bs_ok"
echo "reset_ok = $&reset_ok"
echo "precharged_ok = $&precharged_ok"
echo "comp_power_uw = $&comp_power_uw"
.endc

.end
