cutloss_clkgen phase widths and non-overlap

.param vdd=1.8
.param period=50n

* SUPPLY AND STIMULUS
* Clock and reset as in the modulator benches, so rst_release is the modulator's release time.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
* The next stages have their own supply, so the power figure is the phase generator's own.
vload load 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk 50
* phi1 and phiR follow CLK high and CLK low one for one, so the bench keeps a 50 % duty cycle.
vrst rst_src 0 pwl(0 0 200n 0 200.2n {vdd})
rrst rst_src rst_n 50

xdut vdd 0 clk rst_n ph1 ph1b ph2 ph2b phr phrb ckc rst cutloss_clkgen

* NEXT STAGES
* Every cell that the phases drive in the modulator, with its signal nodes held at their
* working levels. The steering has one instance for each decision, so PH2 carries two more
* AND inputs than in the modulator, about 4 fF.
xsample_p load 0 ph1 ph1b gm cs_p cutloss_bootsw
xsample_n load 0 ph1 ph1b gm cs_n cutloss_bootsw
xdac_p load 0 ph1 ph1b gm cd_p cutloss_bootsw
xdac_n load 0 ph1 ph1b gm cd_n cutloss_bootsw
xswitches load 0 ph2 ph2d ph2x phr phrb rst gm gm gm gm cs_p cs_n cd_p cd_n ci ci vrs vicm cutloss_ih_sw
xsteerd load 0 ph2 0 vdd ph2d ph2x_idle cutloss_dac
xsteerx load 0 ph2 vdd 0 ph2d_idle ph2x cutloss_dac
xcomp load 0 ckc ph1 rst ci ci y yb bs cutloss_comp
xcmcomp load 0 ckc rst ci ci vicm enable cutloss_cmcomp
xsinks load 0 ph1 rst enable ci ci vbn cutloss_cm

* RST GATES OF CUTLOSS_REF
* The divider cell itself is left out to keep the run short. Its three RST gates are kept with
* their channels at the working levels, and the widths and gaps at tt moved by 1 ps at most.
xrefinv rst 0 0 load load rst_b sky130_fd_sc_hd__inv_1
xrefbottom 0 rst 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreftap vicm rst vicm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WORKING LEVELS
vgm gm 0 {0.45*vdd}
vci ci 0 {0.15*vdd}
vvicm vicm 0 {0.15*vdd}
vvrs vrs 0 {0.45*vdd}
vvbn vbn 0 0.35
ccs_p cs_p 0 100f
ccs_n cs_n 0 100f
ccd_p cd_p 0 100f
ccd_n cd_n 0 100f

* WIRE
* About 0.2 fF/um over the routes across the core.
cwph1 ph1 0 8f
cwph1b ph1b 0 8f
cwph2 ph2 0 4f
cwphr phr 0 6f
cwphrb phrb 0 6f
cwckc ckc 0 4f
cwrst rst 0 8f
cwph2d ph2d 0 3f
cwph2x ph2x 0 3f

.control
set num_threads=1
save v(vdd_src) v(ph1) v(ph2) v(phr) v(ckc) v(rst) v(ph2d) v(ph2x) i(vsupply)
tran 20p 555n

let half = v(vdd_src)[0]/2
let cycles = 4
let phi1_w = vector(cycles)
let phi2_w = vector(cycles)
let phir_w = vector(cycles)
let ckc_w = vector(cycles)
let gaps = vector(3*cycles)
let steer_gaps = vector(4*cycles)

* CYCLES AFTER RESET RELEASE
* The count starts two cycles after RST_N rises, clear of the release.
let k = 1
while k <= cycles
  meas tran w1 trig v(ph1) val=$&half rise=$&k td=300n targ v(ph1) val=$&half fall=$&k td=300n
  meas tran w2 trig v(ph2) val=$&half rise=$&k td=300n targ v(ph2) val=$&half fall=$&k td=300n
  meas tran wr trig v(phr) val=$&half rise=$&k td=315n targ v(phr) val=$&half fall=$&k td=315n
  meas tran wc trig v(ckc) val=$&half rise=$&k td=315n targ v(ckc) val=$&half fall=$&k td=315n
  meas tran g12 trig v(ph1) val=$&half fall=$&k td=300n targ v(ph2) val=$&half rise=$&k td=300n
  meas tran g2r trig v(ph2) val=$&half fall=$&k td=300n targ v(phr) val=$&half rise=$&k td=315n
  meas tran g1d trig v(ph1) val=$&half fall=$&k td=300n targ v(ph2d) val=$&half rise=$&k td=300n
  meas tran gdr trig v(ph2d) val=$&half fall=$&k td=300n targ v(phr) val=$&half rise=$&k td=315n
  meas tran g1x trig v(ph1) val=$&half fall=$&k td=300n targ v(ph2x) val=$&half rise=$&k td=300n
  meas tran gxr trig v(ph2x) val=$&half fall=$&k td=300n targ v(phr) val=$&half rise=$&k td=315n
  let next = k + 1
  meas tran gr1 trig v(phr) val=$&half fall=$&k td=315n targ v(ph1) val=$&half rise=$&next td=300n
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
meas tran idd avg i(vsupply) from=305n to=505n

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
