cutloss_comp input offset, from slow ramps of the differential input in both directions

.param vdd=1.8
.param period=50n
.param vicm={0.15*vdd}
* Each ramp crosses 2 span = 100 mV in 500 evaluations, so one evaluation resolves 0.2 mV.
.param span=50m
.param tramp=25u
.param tstart=200n

* SUPPLY
vcompsup compsup_src 0 {vdd}
rcompsup compsup_src vdd_comp 1

* CLOCKS AND RESET
* Ideal edges of 100 ps in place of the clock generator, which costs most of the run and does
* not touch the offset. CKC is high 18 ns of each cycle, as in phiR, and PH1 retimes BS.
vckc ckc 0 pulse(0 {vdd} 30n 100p 100p 18n {period})
vph1 ph1 0 pulse(0 {vdd} 2n 100p 100p 22n {period})
vrst rst 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)

* INPUTS
* vdiff goes from -span to +span, then back down, with the common mode at vicm. The sources
* drive through 10k into 7.5 pF, as in the comparator bench, for the kickback of each decision.
vinp inp_src 0 pwl(0 {vicm-span/2} {tstart} {vicm-span/2} {tstart+tramp} {vicm+span/2} {tstart+2*tramp} {vicm-span/2})
vinn inn_src 0 pwl(0 {vicm+span/2} {tstart} {vicm+span/2} {tstart+tramp} {vicm-span/2} {tstart+2*tramp} {vicm+span/2})
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp 0 7.5p
cinn inn 0 7.5p

* COMPARATOR AND LOADS
xdut vdd_comp 0 ckc ph1 rst inp inn y yb bs cutloss_comp
cy y 0 10f
cyb yb 0 10f
cbs bs 0 10f

.control
set num_threads=1
save v(y) v(inp) v(inn)
* A control block takes no parameters: 50.25u is tstart + 2 tramp + 50n, and the td of the
* measures below are tstart and tstart + tramp, so they follow any change to those.
tran 0.1n 50.25u

let vdiff = v(inp) - v(inn)
* The first decision up on the rising ramp and the first decision down on the falling one.
* The ramp moves 0.2 mV an evaluation and Y settles within a few ns of CKC, so vdiff at the
* crossing of Y stands for vdiff at the deciding CKC edge within 0.01 mV. A comparator whose
* offset lies outside plus or minus span never crosses, and the run gives no value. The
* offset is the differential input at which the decision turns.
meas tran y_start find v(y) at=190n
meas tran t_up when v(y)=0.9 rise=1 td=200n
meas tran t_down when v(y)=0.9 fall=1 td=25.2u
meas tran v_up find vdiff at=t_up
meas tran v_down find vdiff at=t_down
if y_start lt 0.9
  let offset_mv = 1e3*(v_up + v_down)/2
  let hysteresis_mv = 1e3*(v_up - v_down)
end
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
