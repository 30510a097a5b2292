.subckt cutloss_clkgen VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST

* PHI1
Xclkinv CLK VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_1
* PHR comes back through a short delay cell, because the bare gap to PH1 rise is only 0.36 ns at ff.
Xphrhold PHR VSS VSS VDD VDD phr_late sky130_fd_sc_hd__dlygate4sd1_1
Xph1nor clk_n phr_late VSS VSS VDD VDD ph1_int sky130_fd_sc_hd__nor2_1
Xph1buf ph1_int VSS VSS VDD VDD PH1 sky130_fd_sc_hd__buf_6  $ 100 fF of PH1 load with edges under 0.5 ns
Xph1inv ph1_int VSS VSS VDD VDD PH1B sky130_fd_sc_hd__inv_4  $ 60 fF of PH1B load

* PHI2 PULSE
* The pulse is timed by dlygate4sd3_1 cells, whose delay spreads by only about 1.5 times over
* the corners, so 14 of them keep PH2 between 3.4 ns (ff) and 5.1 ns (tt).
Xstart CLK PH1 VSS VSS VDD VDD start sky130_fd_sc_hd__nor2_1
Xstartinv start VSS VSS VDD VDD start_n sky130_fd_sc_hd__inv_1
Xdelay1 start VSS VSS VDD VDD delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2 delay1 VSS VSS VDD VDD delay2 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay3 delay2 VSS VSS VDD VDD delay3 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay4 delay3 VSS VSS VDD VDD delay4 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay5 delay4 VSS VSS VDD VDD delay5 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay6 delay5 VSS VSS VDD VDD delay6 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay7 delay6 VSS VSS VDD VDD delay7 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay8 delay7 VSS VSS VDD VDD delay8 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay9 delay8 VSS VSS VDD VDD delay9 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay10 delay9 VSS VSS VDD VDD delay10 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay11 delay10 VSS VSS VDD VDD delay11 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay12 delay11 VSS VSS VDD VDD delay12 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay13 delay12 VSS VSS VDD VDD delay13 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay14 delay13 VSS VSS VDD VDD done sky130_fd_sc_hd__dlygate4sd3_1
Xph2nor start_n done VSS VSS VDD VDD ph2_int sky130_fd_sc_hd__nor2_1
Xph2buf ph2_int VSS VSS VDD VDD PH2 sky130_fd_sc_hd__buf_4  $ 60 fF of PH2 load
Xph2inv ph2_int VSS VSS VDD VDD PH2B sky130_fd_sc_hd__inv_2  $ 20 fF of PH2B load

* PHIR AND COMPARATOR CLOCK
Xdoneinv done VSS VSS VDD VDD done_n sky130_fd_sc_hd__inv_1
Xphrnor CLK done_n PH2 VSS VSS VDD VDD phr_int sky130_fd_sc_hd__nor3_1
Xphrbuf phr_int VSS VSS VDD VDD PHR sky130_fd_sc_hd__buf_6  $ 80 fF of PHR load
Xphrinv phr_int VSS VSS VDD VDD PHRB sky130_fd_sc_hd__inv_4  $ 80 fF of PHRB load
Xckcbuf phr_int VSS VSS VDD VDD CKC sky130_fd_sc_hd__buf_4  $ 40 fF on CKC, own buffer so the comparators see a clean edge

* RESET
* Release on the falling CLK edge, so that the BS flip-flop clocked by PH1 sees no recovery hazard.
Xsync CLK VDD RST_N VSS VSS VDD VDD rst_q sky130_fd_sc_hd__dfrtn_1
Xrstinv rst_q VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_2  $ 60 fF of RST load, not timing-critical

.ends cutloss_clkgen
