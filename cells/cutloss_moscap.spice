.subckt cutloss_moscap VDD VSS CSP CSN CDP CDN CIP CIN

* SAMPLING ARRAY
* 10.2 um2 of NMOS gate gives 75 fF at 0.8 V in inversion and about 33 fF at VICM.
XCsp VSS CSP VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=3.2 ad=0.93 as=0.93 pd=6.98 ps=6.98
XCsn VSS CSN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=3.2 ad=0.93 as=0.93 pd=6.98 ps=6.98

* DAC ARRAY
XCdp VSS CDP VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=3.2 ad=0.93 as=0.93 pd=6.98 ps=6.98
XCdn VSS CDN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=3.2 ad=0.93 as=0.93 pd=6.98 ps=6.98

* INTEGRATING ARRAY
* PMOS in strong inversion at VICM, 7.5 pF a side, over 50 times Cs plus Cdac in phi2.
XCip VDD CIP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XCin VDD CIN VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

.ends cutloss_moscap
