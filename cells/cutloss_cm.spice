.subckt cutloss_cm VDD VSS PH1 RST EN CIP CIN VBN

* SINKS
* 2.75 times the VBN reference, about 7 uA each, so they remove the charge of Cs and Cdac with
* margin at ff_hot. Wide, so they run in weak inversion and stay saturated at VICM.
XsinkA DRAINA VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58  $ 2.75 times the VBN diode, about 7 uA
XsinkB DRAINB VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58  $ matches XsinkA

* SWAP FLIP-FLOP
* Toggles at the end of every enabled phi1, so each sink alternates between CIP and CIN.
Xrstb RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
Xclock PH1 EN VSS VSS VDD VDD TOGGLE sky130_fd_sc_hd__nand2_1
Xswap TOGGLE SWAPB RSTB VSS VSS VDD VDD SWAP sky130_fd_sc_hd__dfrtp_1
Xswapb SWAP VSS VSS VDD VDD SWAPB sky130_fd_sc_hd__inv_1

* SWITCH DRIVES
Xdirect PH1 EN SWAPB VSS VSS VDD VDD DIRECT sky130_fd_sc_hd__and3_1
Xcrossed PH1 EN SWAP VSS VSS VDD VDD CROSSED sky130_fd_sc_hd__and3_1

* SWITCHES
* Minimum devices pass easily at VICM and add little junction to the integrating nodes.
XAp CIP DIRECT DRAINA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, least junction on Ci
XBn CIN DIRECT DRAINB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, least junction on Ci
XAn CIN CROSSED DRAINA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, least junction on Ci
XBp CIP CROSSED DRAINB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, least junction on Ci

.ends cutloss_cm
