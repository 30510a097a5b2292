.subckt cutloss_moscap VDD VSS CSP CSN CDP CDN CIP CIN

* SAMPLING ARRAY
* 15.2 um2 of NMOS gate gives 110 fF in inversion near 0.9 V and about 50 fF at VICM.
XCsp VSS CSP VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=3.9 ad=1.13 as=1.13 pd=8.38 ps=8.38  $ 110 fF at 0.9 V, so the full-scale swing of about 0.13 V a side fits the Gm output window at ff_hot
XCsn VSS CSN VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=3.9 ad=1.13 as=1.13 pd=8.38 ps=8.38  $ matches XCsp

* DAC ARRAY
XCdp VSS CDP VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=3.9 ad=1.13 as=1.13 pd=8.38 ps=8.38  $ equal to Cs, so full scale is REFP - REFN
XCdn VSS CDN VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=3.9 ad=1.13 as=1.13 pd=8.38 ps=8.38  $ matches XCdp

* INTEGRATING ARRAY
* PMOS in strong inversion at VICM, 7.5 pF a side, over 50 times Cs plus Cdac in phi2. Each
* side is four 16 x 16 units (1024 um2 of gate), drawn in a common-centroid array. The units
* sit in the model bin of a single w=64 l=16 device and give the same capacitance.
XCip1 VDD CIP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ a quarter of 7.5 pF
XCip2 VDD CIP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XCip1
XCip3 VDD CIP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XCip1
XCip4 VDD CIP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XCip1
XCin1 VDD CIN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XCip1
XCin2 VDD CIN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XCip1
XCin3 VDD CIN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XCip1
XCin4 VDD CIN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XCip1

.ends cutloss_moscap
