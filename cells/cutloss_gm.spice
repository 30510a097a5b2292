.subckt cutloss_gm VDD VSS INP INN VSCM OUTP OUTN CMO CMI

* SIGNAL HALVES
* Headroom at ss_cold, from single-device DC sweeps at 100 nA a square: Vtn 0.46 V and
* abs(Vtp) 0.64 V, so Vtn + abs(Vtp) + 0.2 V is 1.30 V against 1.62 V. There is no
* degeneration or enable device in the stack.
* Long LVT devices give about 6 uS a half at tt. The PMOS is the weaker device at tt,
* and the injection devices make up the difference.
XPp OUTP INN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNp OUTP INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPn OUTN INP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNn OUTN INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE INJECTION
* Half the sense diode, so the loop crosses over below the diode pole with only
* parasitic load on the outputs.
XIp OUTP CMI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIn OUTN CMI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMMON-MODE SENSE AMPLIFIER
* Gate-input sensing, so the outputs carry no resistive load. Long sense devices keep
* their gm, and the loop gain, low.
XS1 SENSE OUTP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 SENSE OUTN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1 CMO VSCM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2 CMO VSCM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLs SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLc CMO CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE TAIL
* Same device and gate level as the signal NMOS, so the injection range tracks the
* current it must balance.
XT TAIL VSCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cutloss_gm
