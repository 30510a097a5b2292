wrdata format check for the modulator_dc post-processing
vdd vdd 0 dc 1.8
rload vdd 0 18k
vclk clk 0 pulse(0 1.8 5n 1n 1n 24n 50n)

* one BS pulse every fourth cycle, high across its falling CLK edge
vbs bs 0 pulse(0 1.8 15n 1n 1n 20n 200n)
vcip cip 0 pwl(0 0.3 20u 0.5)
vcin cin 0 dc 0.2

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 15u
wrdata mod.txt v(clk) v(bs) i(vdd)
wrdata vicm.txt v(cip) v(cin)
.endc
.end
