.subckt cutloss_ref VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN

* MAIN DIVIDER
* Taps from VSS, in units of 1/80 VDD: VICM 12, REFNT 31, VCMT 36, REFPT 41, VRSG 75.
XRU01 VSS t1 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ unit of 2.8k, 80 units carry 8 uA
XRU02 t1 t2 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU03 t2 t3 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU04 t3 t4 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU05 t4 t5 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU06 t5 t6 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU07 t6 t7 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU08 t7 t8 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU09 t8 t9 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU10 t9 t10 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU11 t10 t11 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU12 t11 VICM VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU13 VICM t13 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU14 t13 t14 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU15 t14 t15 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU16 t15 t16 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU17 t16 t17 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU18 t17 t18 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU19 t18 t19 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU20 t19 t20 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU21 t20 t21 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU22 t21 t22 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU23 t22 t23 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU24 t23 t24 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU25 t24 t25 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU26 t25 t26 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU27 t26 t27 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU28 t27 t28 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU29 t28 t29 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU30 t29 t30 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU31 t30 REFNT VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU32 REFNT t32 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU33 t32 t33 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU34 t33 t34 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU35 t34 t35 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU36 t35 VCMT VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU37 VCMT t37 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU38 t37 t38 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU39 t38 t39 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU40 t39 t40 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU41 t40 REFPT VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU42 REFPT t42 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU43 t42 t43 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU44 t43 t44 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU45 t44 t45 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU46 t45 t46 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU47 t46 t47 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU48 t47 t48 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU49 t48 t49 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU50 t49 t50 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU51 t50 t51 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU52 t51 t52 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU53 t52 t53 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU54 t53 t54 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU55 t54 t55 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU56 t55 t56 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU57 t56 t57 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU58 t57 t58 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU59 t58 t59 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU60 t59 t60 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU61 t60 t61 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU62 t61 t62 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU63 t62 t63 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU64 t63 t64 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU65 t64 t65 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU66 t65 t66 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU67 t66 t67 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU68 t67 t68 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU69 t68 t69 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU70 t69 t70 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU71 t70 t71 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU72 t71 t72 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU73 t72 t73 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU74 t73 t74 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU75 t74 VRSG VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU76 VRSG t76 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU77 t76 t77 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU78 t77 t78 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU79 t78 t79 VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01
XRU80 t79 VDD VSS sky130_fd_pr__res_high_po_0p69 l=4.8  $ matches XRU01

* REFERENCE FILTERS
* VCM, REFP and REFN drive only gates (the DAC Gm inputs, the driver's reference), so each tap
* reaches its output through a 0.64 MOhm resistor and a 1 pF MOS capacitor to VSS. The levels
* stay ratiometric, while supply ripple at 1 MHz on the taps is cut to about a fifth. Common-mode
* ripple on the DAC Gm inputs is what mismatch of the Gm cells turns into differential charge.
XRFM VCMT VCM VSS sky130_fd_pr__res_xhigh_po_0p35 l=87  $ 0.64 MOhm at tt with the narrow-width term
XRFP REFPT REFP VSS sky130_fd_pr__res_xhigh_po_0p35 l=87  $ matches XRFM
XRFN REFNT REFN VSS sky130_fd_pr__res_xhigh_po_0p35 l=87  $ matches XRFM
XCFM1 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ 0.5 pF, inverted at 0.39 VDD and above
XCFM2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCFM1
XCFP1 VSS REFP VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCFM1
XCFP2 VSS REFP VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCFM1
XCFN1 VSS REFN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCFM1
XCFN2 VSS REFN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCFM1

* FILTER PRECHARGE
* The 224k divider cannot charge the filter capacitors within the reset. While RST is high a
* second string of 32k, switched at both ends, holds the three taps, and a gate across each
* filter resistor passes the tap to its output. Its segments are 31, 5, 5 and 39 of 80 parts with
* the kit's end resistance included. When RST is low the gates across the resistors see no DC
* drop, and the leakage of the string's gates lands on the taps, not on the filtered outputs.
XMPP pt RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 110 Ohm, a third of a part
XMPN pb RST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 60 Ohm
XRPA pb pn VSS sky130_fd_pr__res_high_po_0p69 l=25.57  $ 31 parts of 80
XRPB pn pm VSS sky130_fd_pr__res_high_po_0p69 l=3.19  $ 5 parts
XRPC pm pp VSS sky130_fd_pr__res_high_po_0p69 l=3.19  $ 5 parts
XRPD pp pt VSS sky130_fd_pr__res_high_po_0p69 l=32.45  $ 39 parts
XGMN pm RST VCMT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold, so the gate passes mid-rail at ss_cold
XGMP pm RSTB VCMT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 6k at REFP at ss_cold
XGPN pp RST REFPT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XGMN
XGPP pp RSTB REFPT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XGMP
XGNN pn RST REFNT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XGMN
XGNP pn RSTB REFNT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XGMP
XBMN VCMT RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XGMN
XBMP VCMT RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XGMP
XBPN REFPT RST REFP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XGMN
XBPP REFPT RSTB REFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XGMP
XBNN REFNT RST REFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XGMN
XBNP REFNT RSTB REFN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XGMP

* VSCM is taken from the unfiltered tap through one short segment, so that the replica's offset
* current through its triode load does not move VCM, and Gm kickback does not reach the driver.
XRS VCMT VSCM VSS sky130_fd_pr__res_high_po_0p69 l=1  $ gate load only, no drop

* VICM DECOUPLING
XCI1 VDD VICM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 pF in two, to VDD like Ci
XCI2 VDD VICM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XCI1

* SINK BIAS
* A resistor-fed diode, so the common-mode sinks mirror a current that follows VDD/R and stay
* saturated at VICM. A divider tap would put them in triode, where they leak differential charge.
XRB VDD VBN VSS sky130_fd_pr__res_high_po_0p35 l=600  $ 0.6 MOhm, 2.5 uA at tt
XMB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the sinks it sets run in weak inversion

* VRS FOLLOWER
* The sink mirrors the VBN reference, and its current rises at fast and hot corners, where the
* follower threshold falls. This keeps the loaded VRS within 0.4 to 0.5 VDD.
XMF VDD VRSG VRS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.67 V Vgs at 1 uA
XMS VRS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ an eighth of the reference
XCR1 VSS VRS VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ 2 pF in four, short channels
XCR2 VSS VRS VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCR1
XCR3 VSS VRS VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCR1
XCR4 VSS VRS VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ matches XCR1

* RESET PRECHARGE BRANCH
* Switched at both ends so that it draws nothing while RST is low. The tap switch keeps the
* leakage of the end switches off VICM, which is otherwise 1 % high at fast and hot corners.
Xrstinv RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
XMRP rt RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ with XMRN, holds VICM within 3 mV in RST
XMRN rb RST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ small against 2.4k bottom leg
XMRT rm RST VICM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.4k at 0.15 VDD
XRB01 rb r1 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ unit of 0.78k, 20 units give 2k at VICM
XRB02 r1 r2 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB03 r2 rm VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB04 rm r4 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB05 r4 r5 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB06 r5 r6 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB07 r6 r7 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB08 r7 r8 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB09 r8 r9 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB10 r9 r10 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB11 r10 r11 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB12 r11 r12 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB13 r12 r13 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB14 r13 r14 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB15 r14 r15 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB16 r15 r16 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB17 r16 r17 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB18 r17 r18 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB19 r18 r19 VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01
XRB20 r19 rt VSS sky130_fd_pr__res_high_po_1p41 l=2.2  $ matches XRB01

.ends cutloss_ref
