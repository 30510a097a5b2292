.subckt cutloss_bootsw VDD VSS PH PHB IN OUT

* SWITCH
XMS IN G OUT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1.5k at 2 uA, 0.6 fC channel charge

* BOOT CAPACITOR
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5  $ 110 fF, about 10 times the gate node

* CHARGE WHILE OFF
* XMB is made much weaker than the gate discharge. While XMI is still on, it would otherwise
* pull IN and OUT down at the end of PH.
XMC CT G VDD CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ well at CT, off once G rises
XMB CB PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, see above

* BOOST WHILE ON
XMI CB G IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ carries only the gate charge
XMT G N CT CT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice minimum for a fast rise

* The gate of XMT follows the bottom plate, so no oxide sees more than VDD.
XMP N PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMK N PH CB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ starts the boost
XMF N G CB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ passes the top of the IN range

* GATE DISCHARGE
* G reaches VDD plus IN, so the cascode is a 5 V device to keep its drain junction within rating.
XMD G VDD D VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow, its drain is most of the gate node that IN must charge at turn-on
XME D PHB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns XMS off ahead of XMB

.ends cutloss_bootsw
