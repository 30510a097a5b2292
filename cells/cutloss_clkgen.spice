.subckt cutloss_clkgen VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST

* CLOCK INVERSION
XclknN clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives two gates and a latch
XclknP clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=2.9 ps=2.9 $ twice the NMOS for equal edges

* PHI1
* PH1 waits for PHR through two inverters, so that PHR has fallen before the sampling switches close.
XlatenN phr_late_n PHR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, delay element
XlatenP phr_late_n PHR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, slows the PHR fall for the gap to PH1
XlateN phr_late phr_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XlateP phr_late phr_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
Xph1nA ph1_int clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of clk_n and phr_late
Xph1nB ph1_int phr_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same as Xph1nA
Xph1pA ph1_stack clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ two in series, four times the NMOS
Xph1pB ph1_int phr_late ph1_stack VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ same as Xph1pA
Xph1bN PH1B ph1_int VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized for 60 fF of PH1B, about 55 fF with the real bootstrapped switches
Xph1bP PH1B ph1_int VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
Xph1N PH1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized for 100 fF with edges under 0.5 ns, about three times the real PH1 load
Xph1P PH1 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS

* PHI2 START
* start is high from the PH1 fall to the next CLK rise.
XstartnA start CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of CLK and PH1
XstartnB start PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XstartnA
XstartpA start_stack CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, weak for the gap from PH1 to PH2
XstartpB start PH1 start_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as XstartpA
XstartinvN start_n start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XstartinvP start_n start VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS

* PHI2 TIMER
* The timing node is held at VDD until start rises, then falls through the resistor. The
* capacitor is an NMOS gate, which stays in inversion from VDD down past the detector threshold,
* so its value hardly moves over the ramp.
Xtimerpre timer start VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in phi1, 0.3 ns against the capacitor
Xtimerres timer timer_low VSS sky130_fd_pr__res_high_po_0p35 l=64 $ about 66k, sets phi2 with the capacitor
Xtimersw timer_low start VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 Ohm, small beside the resistor
Xtimercap VSS timer VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 105 fF of gate, small for the C VDD^2 of each cycle
XdetN done timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ detector, threshold near VDD/2
XdetP done timer VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three times the NMOS centres the threshold
* Once done rises it bypasses the resistor, so a supply step cannot cross the threshold twice. It
* ends on the start switch, so it never fights the precharge.
Xtimerlock timer done timer_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, hysteresis only
XdonenN done_n done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XdonenP done_n done VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS

* PHI2
Xph2nA ph2_int start_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of start_n and done
Xph2nB ph2_int done VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same as Xph2nA
Xph2pA ph2_stack start_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ two in series, four times the NMOS
Xph2pB ph2_int done ph2_stack VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ same as Xph2pA
Xph2bN PH2B ph2_int VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized for 20 fF of PH2B and the PH2 driver gate
Xph2bP PH2B ph2_int VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS
Xph2N PH2 PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized for 60 fF, about four times the real PH2 load with the steering gates
Xph2P PH2 PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS

* PHIR AND COMPARATOR CLOCK
* PHR waits for PH2 through two more inverters, so that the steered pulses PH2D and PH2X, one
* gate behind PH2, have fallen first.
Xph2latenN ph2_late_n PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xph2latenP ph2_late_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, slows the PH2 fall for the gap to PHR
Xph2lateN ph2_late ph2_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xph2lateP ph2_late ph2_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
XphrnA phr_int CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ NOR of CLK, done_n and the delayed PH2
XphrnB phr_int done_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same as XphrnA
XphrnC phr_int ph2_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same as XphrnA
XphrpA phr_stack1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XphrpB phr_stack2 done_n phr_stack1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XphrpA
XphrpC phr_int ph2_late phr_stack2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XphrpA
XphrbN PHRB phr_int VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized for 80 fF of PHRB, about twice the real load with the PHR driver gate
XphrbP PHRB phr_int VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
XphrN PHR PHRB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.08 ps=6.08 $ sized for 80 fF, about four times the real PHR load
XphrP PHR PHRB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice the NMOS
* CKC has its own driver, so the comparators see a clean edge.
XckcN CKC PHRB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized for 40 fF, about four times the two comparator clock inverters
XckcP CKC PHRB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS

* RESET
* RST_N clears both latches at once. Its release is taken while CLK is low and PH1 has fallen,
* and passed on while PH1 is high, so RST falls only after CKC has fallen and both comparators
* are in precharge. The first latch opens on start, not on clk_n, because PH1 falls after CLK,
* and a release that lands on its closing edge has the whole phi1 to settle.
Xhold VDD VSS RST_N start start_n RST_N held held_n cutloss_latch
Xrelease VDD VSS held PH1 PH1B RST_N released released_n cutloss_latch
XrstN RST released VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RST is not timing-critical, about 40 fF of real load
XrstP RST released VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

.ends cutloss_clkgen
