.subckt cutloss_gm VDD VSS INP INN VSCM OUTP OUTN CMO CMI

* SIGNAL HALVES
* Long LVT devices keep gm near 6 uS a half and leave headroom at 1.62 V.
XPp OUTP INN SPp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNp OUTP INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPn OUTN INP SPn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNn OUTN INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIODE DEGENERATION, COMMON-MODE CONTROL
XDp SPp CMI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDn SPn CMI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE SENSE AMPLIFIER
* Gate-input sensing, so the outputs carry no resistive load.
XS1 SENSE OUTP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 SENSE OUTN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 CMO VSCM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 CMO VSCM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLs SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLc CMO CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT TAIL VSCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cutloss_gm
