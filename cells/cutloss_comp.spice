.subckt cutloss_comp VDD VSS CKC PH1 RST INP INN Y YB BS

* CLOCK AND RESET INVERSION
Xckinv CKC VSS VSS VDD VDD ck_n sky130_fd_sc_hd__inv_1
Xrstinv RST VSS VSS VDD VDD rst_n sky130_fd_sc_hd__inv_1

* STRONGARM, PMOS INPUT
* The input common mode is 0.27 V, so the pair is PMOS and every inner node precharges to VSS.
* The loop holds the integrator at the comparator's trip point, and the integrator loss turns
* that into about 0.0061 FS of offset per mV at tt (model), so the pair is sized for offset: 32 um2 a
* device gave 2.1 mV one sigma over 10 seeds (comparator_offset), where 0.6 um2 gave 12.1 mV.
Xtail tail ck_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the large pair decides in 2.2 ns at ss_cold
Xinp side_n INP tail VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for offset; 8 um2 gave 3.3 mV one sigma
Xinn side_p INN tail VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as Xinp
Xcrossp_n down up side_n VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration; w=2 l=0.3 latches gave no lower offset (2.5 mV)
Xcrossp_p up down side_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Xcrossp_n
Xcrossn_n down up VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pulls the losing side down
Xcrossn_p up down VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as Xcrossn_n

* PRECHARGE TO VSS
Xclear_sn side_n ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a whole phase to settle
Xclear_sp side_p ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xclear_dn down ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xclear_up up ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* NAND LATCH
* Both StrongARM outputs see one nand2 input, so the load is symmetric.
Xsetgate up rst_n VSS VSS VDD VDD set_n sky130_fd_sc_hd__nand2_1
Xclrgate down VDD VSS VSS VDD VDD clr_n sky130_fd_sc_hd__nand2_1
Xlatchy set_n YB VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
Xlatchyb clr_n Y rst_n VSS VSS VDD VDD YB sky130_fd_sc_hd__nand3_1

* BITSTREAM RETIMING
Xretime PH1 Y rst_n VSS VSS VDD VDD BS sky130_fd_sc_hd__dfrtp_1

.ends cutloss_comp
