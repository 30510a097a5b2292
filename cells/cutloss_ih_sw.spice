.subckt cutloss_ih_sw VDD VSS PH2 PH2D PH2X PHR PHRB RST GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN VRS VICM

* PHI2 TRANSFER
* Every transfer switch is minimum size, so its junction and overlap add least to the loss.
XTSP CSP PH2 CIP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 2k, tau 0.15 ns into Ci
XTSN CSN PH2 CIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches XTSP

* DAC STEERING
XTDP CDP PH2D CIP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the transfer
XTDN CDN PH2D CIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the transfer
XTXP CDP PH2X CIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the transfer
XTXN CDN PH2X CIP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the transfer

* PHIR RESET TO VRS
* The gates work at mid-rail, where regular devices nearly cut off at 1.62 V and -20 C.
XRSPN CSP PHR VRS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, passes 0.45 VDD at 1.62 V
XRSPP CSP PHRB VRS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pairs with XRSPN, shortest low-threshold PMOS
XRSNN CSN PHR VRS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XRSPN
XRSNP CSN PHRB VRS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XRSPP
XRDPN CDP PHR VRS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XRSPN
XRDPP CDP PHRB VRS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XRSPP
XRDNN CDN PHR VRS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XRSPN
XRDNP CDN PHRB VRS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XRSPP

* GM OUTPUT SHORTS
* Closed in phiR only. Closing them on PH1B raced the turn-off of the bootstrapped switches and
* took a signal-dependent share of the sampled charge.
XGSN GMP PHR GMN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold, 2k to 7k at 0.45 VDD
XGSP GMP PHRB GMN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pairs with XGSN
XGDN GDP PHR GDN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XGSN
XGDP GDP PHRB GDN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XGSP

* RST PRECHARGE
XPCP CIP RST VICM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 500 Ohm at 0.15 VDD
XPCN CIN RST VICM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XPCP

.ends cutloss_ih_sw
