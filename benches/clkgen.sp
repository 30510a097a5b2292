cutloss_clkgen phase widths and non-overlap

.param vdd=1.8
.param period=50n

* SUPPLY AND STIMULUS
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 215n 0 215.1n {vdd})
rrst rst_src rst_n 50

xdut vdd 0 clk rst_n ph1 ph1b ph2 ph2b phr phrb ckc rst cutloss_clkgen

* DAC STEERING, ONE INSTANCE FOR EACH DECISION
xsteerd vdd 0 ph2 0 vdd ph2d ph2x_idle cutloss_dac
xsteerx vdd 0 ph2 vdd 0 ph2d_idle ph2x cutloss_dac

* NEXT-STAGE LOADS
cph1 ph1 0 100f
cph1b ph1b 0 60f
cph2 ph2 0 60f
cph2b ph2b 0 20f
cphr phr 0 80f
cphrb phrb 0 80f
cckc ckc 0 40f
crst rst 0 60f
cph2d ph2d 0 5f  $ two transfer switch gates and their wire
cph2x ph2x 0 5f

.control
set num_threads=1
save v(vdd_src) v(ph1) v(ph2) v(phr) v(ckc) v(rst) v(ph2d) v(ph2x) i(vsupply)
tran 20p 505n

let half = v(vdd_src)[0]/2
let cycles = 4
let phi1_w = vector(cycles)
let phi2_w = vector(cycles)
let phir_w = vector(cycles)
let ckc_w = vector(cycles)
let gaps = vector(3*cycles)
let steer_gaps = vector(4*cycles)

* CYCLES AFTER RESET RELEASE
let k = 1
while k <= cycles
  meas tran w1 trig v(ph1) val=$&half rise=$&k td=250n targ v(ph1) val=$&half fall=$&k td=250n
  meas tran w2 trig v(ph2) val=$&half rise=$&k td=250n targ v(ph2) val=$&half fall=$&k td=250n
  meas tran wr trig v(phr) val=$&half rise=$&k td=265n targ v(phr) val=$&half fall=$&k td=265n
  meas tran wc trig v(ckc) val=$&half rise=$&k td=265n targ v(ckc) val=$&half fall=$&k td=265n
  meas tran g12 trig v(ph1) val=$&half fall=$&k td=250n targ v(ph2) val=$&half rise=$&k td=250n
  meas tran g2r trig v(ph2) val=$&half fall=$&k td=250n targ v(phr) val=$&half rise=$&k td=265n
  meas tran g1d trig v(ph1) val=$&half fall=$&k td=250n targ v(ph2d) val=$&half rise=$&k td=250n
  meas tran gdr trig v(ph2d) val=$&half fall=$&k td=250n targ v(phr) val=$&half rise=$&k td=265n
  meas tran g1x trig v(ph1) val=$&half fall=$&k td=250n targ v(ph2x) val=$&half rise=$&k td=250n
  meas tran gxr trig v(ph2x) val=$&half fall=$&k td=250n targ v(phr) val=$&half rise=$&k td=265n
  let next = k + 1
  meas tran gr1 trig v(phr) val=$&half fall=$&k td=265n targ v(ph1) val=$&half rise=$&next td=250n
  let i = k - 1
  let phi1_w[i] = w1
  let phi2_w[i] = w2
  let phir_w[i] = wr
  let ckc_w[i] = wc
  let gaps[3*i] = g12
  let gaps[3*i+1] = g2r
  let gaps[3*i+2] = gr1
  let steer_gaps[4*i] = g1d
  let steer_gaps[4*i+1] = gdr
  let steer_gaps[4*i+2] = g1x
  let steer_gaps[4*i+3] = gxr
  let k = k + 1
end

meas tran rst_release when v(rst)=$&half fall=1
meas tran idd avg i(vsupply) from=255n to=455n

let phi1_ns = vecmin(phi1_w)*1e9
let phi2_ns = vecmin(phi2_w)*1e9
let phir_ns = vecmin(phir_w)*1e9
let ckc_ns = vecmin(ckc_w)*1e9
let nonoverlap_ns = vecmin(gaps)*1e9
let phi2_max_ns = vecmax(phi2_w)*1e9
let steer_gap_ns = vecmin(steer_gaps)*1e9
let rst_release_ns = rst_release*1e9
let clkgen_power_uw = -idd*v(vdd_src)[0]*1e6
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
echo "phir_ns = $&phir_ns"
echo "phi2_max_ns = $&phi2_max_ns"
echo "ckc_ns = $&ckc_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "steer_gap_ns = $&steer_gap_ns"
echo "rst_release_ns = $&rst_release_ns"
echo "clkgen_power_uw = $&clkgen_power_uw"
.endc

.end
