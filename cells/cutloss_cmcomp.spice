.subckt cutloss_cmcomp VDD VSS CKC RST INP INN REF Y

* CLOCK AND RESET INVERSION
Xckinv CKC VSS VSS VDD VDD ck_n sky130_fd_sc_hd__inv_1
Xrstinv RST VSS VSS VDD VDD rst_n sky130_fd_sc_hd__inv_1

* STRONGARM, TWO PMOS PAIRS A SIDE
* Each side sums the currents of two equal devices, so the decision compares (INP + INN)/2 with REF.
Xtail tail ck_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so tail node stays near VDD
Xinp side_in INP tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the main comparator pair, two a side
Xinn side_in INN tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Xinp
Xref1 side_ref REF tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Xinp
Xref2 side_ref REF tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Xinp
Xcrossp_in down up side_in VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xcrossp_ref up down side_ref VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Xcrossp_in
Xcrossn_in down up VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pulls the losing side down
Xcrossn_ref up down VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as Xcrossn_in

* PRECHARGE TO VSS
Xclear_si side_in ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a whole phase to settle
Xclear_sr side_ref ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xclear_dn down ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xclear_up up ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* NAND LATCH
Xsetgate up rst_n VSS VSS VDD VDD set_n sky130_fd_sc_hd__nand2_1
Xclrgate down VDD VSS VSS VDD VDD clr_n sky130_fd_sc_hd__nand2_1
Xlatchy set_n y_n VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
Xlatchyb clr_n Y rst_n VSS VSS VDD VDD y_n sky130_fd_sc_hd__nand3_1

.ends cutloss_cmcomp
