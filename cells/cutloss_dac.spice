.subckt cutloss_dac VDD VSS PH2 Y YB PH2D PH2X

* DIRECT TRANSFER, Y LOW
Xdirect PH2 YB VSS VSS VDD VDD PH2D sky130_fd_sc_hd__and2_1

* CROSSED TRANSFER, Y HIGH
Xcrossed PH2 Y VSS VSS VDD VDD PH2X sky130_fd_sc_hd__and2_1

.ends cutloss_dac
