Architecture
============

cutloss-modulator is a first-order, single-bit, quasi-passive delta-sigma
modulator for SKY130 at 1.8 V (1.62 V to 1.98 V, -20 C to 100 C). A 20 MHz
host clock gives OSR 128 over a 78 kHz band. An inverter-based Gm cell turns
the differential input into charge on sampling MOS capacitors (Cs), and a
matched copy of the same cell turns the static reference REFP - REFN into
charge on DAC MOS capacitors (Cdac). Both charges pass to integrating MOS
capacitors (Ci) in phi2, and a StrongARM comparator reads the sign of
CIP - CIN in phiR. There is no op-amp.

This page is the plan as changed from the architecture of the specification.
The changes are listed at the end.

Levels and taps
---------------

All levels are fractions of VDD from one kit poly-resistor divider
(cutloss_ref), except where noted.

========  =========  ==================================================
Net       Level      Use and load
========  =========  ==================================================
VCM       0.45 VDD   input common mode, output for the input driver
REFP      0.5125 VDD DAC Gm positive input (static, gate load only)
REFN      0.3875 VDD DAC Gm negative input (static, gate load only)
VSCM      0.45 VDD   Gm output common-mode target (gate load only)
VICM      0.15 VDD   integrating common-mode target (cmcomp REF input);
                     a low-resistance divider branch (about 2 kOhm source,
                     enabled by RST only) precharges CIP and CIN in RST
VRS       ~0.5 VDD   reset level of Cs and Cdac, an NMOS source follower
                     from a divider tap, decoupled, sources about
                     130 fC a cycle; its value need not be exact
VBN       diode      gate bias of the common-mode sinks, a resistor-fed
                     diode of about 2.5 uA
========  =========  ==================================================

VCM, REFP and REFN leave cutloss_ref through a low-pass filter each (a kit
poly resistor of 0.64 MOhm at tt, 0.55 to 0.74 MOhm over the corners, and a
1 pF MOS capacitor to VSS, a pole near 200 kHz with the gate loads). VSCM
stays on the unfiltered VCM tap, because the replica's triode load carries the
balance amplifier's offset current into it. While RST is high a second string
of 32 kOhm holds the three taps and a transmission gate across each filter
resistor passes them to the outputs, so the levels are within 1.4 % of full
scale and 5 mV of VCM when RST falls (scratch transient runs of cutloss_ref
with its gate loads at tt, ss_cold and ff_hot, schematic), and the slow pole
trims the rest.

Full scale (FS) is REFP - REFN = 0.125 VDD differential peak (225 mV at
1.8 V). An input x is INP = VCM + x FS/2, INN = VCM - x FS/2.

Phases
------

Each 50 ns cycle has three phases made by cutloss_clkgen from CLK with
hand-sized gates.

=====  =============================  =======  ==============================
Phase  Timing                         Nominal  Action
=====  =============================  =======  ==============================
phi1   CLK high less non-overlap      24 ns    Gm cells charge Cs and Cdac
       (at least 22 ns)                        through bootstrapped switches;
                                               common-mode sinks run if enabled
phi2   pulse after CLK falls          5 ns     Cs and Cdac share charge with Ci
       (3 to 10 ns)                            through NMOS switches; Cdac is
                                               steered by the held decision
phiR   rest of CLK low (>= 13 ns)     18 ns    Cs, Cdac reset to VRS; comparator
                                               and common-mode comparator
                                               evaluate (CKC high)
=====  =============================  =======  ==============================

Non-overlap between phases is at least 0.3 ns at every corner. In phiR the
Gm outputs of each cell are shorted (GMP to GMN, GDP to GDN) so that the
open-circuit outputs do not drift apart. The shorts stay open in phi2, so
they never overlap the turn-off of the bootstrapped switches. RST_N low holds RST high, precharges
CIP and CIN to VICM, and clears both comparator latches. The phases keep
running in RST.

The phi2 pulse starts when PH1 has fallen after the CLK fall, and ends when a
kit poly resistor has discharged one MOS capacitor to the threshold of a single
gate. The RC node is precharged to VDD in every phi1. The pulse therefore costs two
switching edges a cycle, and its width follows the resistor, the capacitor
and that threshold over the corners and the crossings of passives against
transistors. It must stay within 3 ns to 10 ns at all of them.

RST is asserted at once while RST_N is low. Its release is synchronised to
CLK by two hand-sized latches, each cleared by RST_N. The first is open while
CLK is low and PH1 has fallen, the second while PH1 is high, so RST falls at
the start of phi1. No phi2 transfer is under way then, and the comparators are in their
precharge, so the first transfer after reset finds the precharge switches
open. RST falls at the PH1 rise that ends the first CLK-low phase in which
RST_N is high, between about 1 ns and one cycle after RST_N rises.

Loop
----

GMP is the charge from the inverter driven by INN, so a positive INP - INN
raises CIP - CIN. The DAC Gm always sees REFP on DINP and REFN on DINN, so
Cdac always takes +FS worth of differential charge. The decision Y steers
that charge in phi2: Y = 0 passes CDP to CIP and CDN to CIN (PH2D), Y = 1
passes CDP to CIN and CDN to CIP (PH2X). Y = 1 means CIP > CIN at the last
evaluation, so the DAC charge is subtracted. cutloss_dac makes PH2D and PH2X
from PH2, Y and YB with kit gates. The model is
v(n) = c1 v(n-1) + (q_in(x) - q_dac s(n-1)) / C_i with s = 2Y - 1, and the
density D = 2 ones/N - 1 equals x for matched Gm cells.

Common mode
-----------

Cs and Cdac are reset to VRS (about 0.91 V at tt) in every phiR, so each phi2
carries about 90 fC a side of common-mode charge into Ci. The integrating
common mode is held at VICM (0.15 VDD, 0.27 V at 1.8 V) by an explicit path,
cutloss_cm:

- cutloss_cmcomp, a clocked StrongARM with two input pairs a side
  (CIP and CIN against VICM and VICM), decides in phiR whether
  (CIP + CIN)/2 is above VICM, and its NAND latch holds the decision
  through the next phi1.
- When enabled, two matched saturated NMOS sinks (mirrored from VBN) pull CIP
  and CIN during that phi1, about 7 uA each, switched at their drains so that
  VBN stays static, while Ci is isolated from Cs and
  Cdac. A flip-flop toggled by every enabled cycle swaps which sink pulls
  which node, so sink mismatch alternates in sign and does not show as a
  steady offset. The sinks are high-impedance, so their differential leak
  is set by their output conductance.

Sampling and DAC MOSCAPs are nfet_01v8 devices (gate = node, source, drain
and body at VSS). In phi1 they sit near 0.9 V in inversion (about
7.3 fF/um2); in phi2 they end at VICM, in depletion and weak inversion
(about 3 fF/um2), so the charge left behind on each transfer falls by about
2.3 times against a MIM capacitor of equal phi1 capacitance (single-device AC
runs of the kit models at tt, schematic). With switches, wiring and the
common-mode path, ih_loss measures a loss per cycle of 0.58 times that of MIM
capacitors at tt (CI run of commit dd6f548, extracted core). Ci is a pfet_01v8
MOSCAP (gate = CIP or CIN, source, drain and n-well at VDD) in strong inversion at VICM, 7.5 pF a side. The comparator
has a PMOS input pair for its 0.27 V input common mode. The phi2 switches
are NMOS with their gates at VDD and pass easily at VICM.

The regions of the MOSCAPs in each phase come from single-device AC runs of
the kit models at tt (schematic), not from the modulator runs.

============================  =============================  ======================  =====================  ======================
MOSCAP                        Device                         phi1                    phi2                   phiR
============================  =============================  ======================  =====================  ======================
Cs, Cdac (110 fF near 0.9 V)  nfet_01v8, gate to the node,   strong inversion,       depletion and weak     strong inversion at
                              S/D/B at VSS                   0.65 V to 0.97 V at tt  inversion at VICM,     VRS
                                                                                     about 50 fF
Ci (7.5 pF)                   pfet_01v8, gate to the node,   strong inversion at     strong inversion at    strong inversion at
                              S/D/n-well at VDD              VICM, isolated          VICM                   VICM, isolated
============================  =============================  ======================  =====================  ======================

Gm cell
-------

Each Gm cell (cutloss_gm) is a pair of inverters. In each half the NMOS
input (nfet_01v8_lvt, 0.6/20 um) sits on an NMOS device that is fully on in
normal operation, and the PMOS input (pfet_01v8_lvt, 2/10 um) sits on a fixed
PMOS degeneration resistor (pfet_01v8_lvt, 1/4 um, gate at VSS, about 50 kOhm
in deep triode). A long NMOS sink (1/8 um) gated by the common bias CMI draws
extra current from the PMOS source node through that resistor. The larger the
sink current, the lower the PMOS source and the weaker the PMOS, so the
degeneration drop sets the common-mode current of the half. The sink is a
saturated current source and carries no signal, so the signal path holds only
the two square-law inputs and a linear resistor.

The PMOS-to-NMOS current ratio of the bare inverter at VCM = 0.45 VDD moves
too far over the corners for any fixed bias (the PMOS threshold moves from
0.64 V at ss_cold to 0.23 V at ff_hot, the NMOS threshold only from 0.46 V to
0.32 V). The PMOS input is sized to just match the NMOS at ss_cold with the
sink nearly off, and the sink takes the excess at every other corner. The
NMOS device under the input is gated by CMI too, so if CMI falls near the
NMOS threshold it starves the NMOS instead, and the one bias covers the ratio
on both sides.

CMI comes from a replica half of the same five devices with its input at
VSCM. A small OTA compares the replica output RO with VSCM and integrates the
difference onto CMI, whose capacitance is the gates of the sinks and the
NMOS devices. RO is loaded by a triode device to VSCM (about 100 kOhm) so
that the OTA output is the only low pole. The loop sets CMI where the replica
carries no net current at an output of VSCM, and both signal halves then carry
little net common-mode current at the output level of phi1. The loop runs in
the replica alone, so it does not depend on the phi1 switches or on the load
of the outputs.

The OTA output CMO is joined to CMI one level up (cutloss_ih), so a testbench
can break the loop at the core's ports. The core exposes CMOS, CMIS (signal
cell) and CMOD, CMID (DAC cell).

The Gm output must stay inside a window where both inputs are saturated,
from the highest NMOS gate less Vtn to the lowest PMOS gate plus abs(Vtp).
The window is 0.3 V wide at ff_hot against 0.9 V at ss_cold, so Cs and Cdac
are 110 fF (about 0.13 V a side at full scale) and VRS is set near the middle
of the window by the reset follower (0.91 V at tt).

Figures of the cell alone, outputs held at VSCM (scratch DC runs and a
10-seed mismatch run at tt, kit models, schematic):

==========  =======  ==========  =========  ==========  =====================
Corner      CMI      cell        Gm (diff)  Q at FS     THD of the current
                     current                24 ns       at FS
==========  =======  ==========  =========  ==========  =====================
tt          0.96 V   13 uA       4.7 uS     25 fC       -72 dB
ss_cold     0.74 V   4.1 uA      3.4 uS     17 fC       -69 dB
ff_hot      1.20 V   24 uA       5.3 uS     31 fC       -75 dB
==========  =======  ==========  =========  ==========  =====================

Over 10 mismatch seeds at tt the input-referred offset of one cell is 3.1 mV
one sigma (0.014 FS, over the offset budget of 0.01 FS for both cells) and
the supply rejection of the cell's current at 1 MHz is at least 39.5 dB.

Comparator offset
-----------------

The loop holds the integrator at the decision comparator's trip point, and the
integrator keeps only c1 of its state each cycle. At zero input the mean of
CIP - CIN therefore sits at the trip point V_t, and the bit density moves by

    (1 - c1) C_i V_t / q_dac,

about 0.0061 FS per mV at tt (Icarus runs of the model at x = 0 with a
comparator offset, on the parameters fitted in the run without mismatch of
make offset on commit 82815c8, extracted core: c1 = 0.980, q_dac / C_i =
3.05 mV).
In the make offset run on the cells of commit 82815c8 the mean of CIP - CIN at
the CKC rises (cycles 33 to 288) ranged from -20.6 mV to +17.1 mV, and the
density offset of each sample was -0.0058 to -0.0073 FS per mV of it in the
seven samples whose mean lay beyond 6 mV; the other three lay within 2.8 mV,
where the 0.0078 FS step of the count dominates. The comparator's offset
therefore has its own budget of 1.6 mV one sigma (0.01 FS), beside the 0.01 FS
of the Gm cells.

Reversing the comparator's inputs and undoing it at the output (chopping) was
tried on the model's equations at the tt parameters (scratch Python runs,
-6 dBFS sine, 65536 cycles) and rejected. With the leaky integrator the
alternating trip point holds the loop in its idle pattern: at a 10 mV offset,
chopping every cycle pulled the density 0.0625 FS toward zero at x = 0.25
and gave 22.5 dB of SNDR, and chopping every 64 cycles gave 48.5 dB, against
54.0 dB unchopped. The
input pair is sized for offset instead (Design failures, comparator offset).

Blocks and ports
----------------

==============  =============================================================  ==================================================
Cell            Ports                                                          Function
==============  =============================================================  ==================================================
cutloss_clkgen  VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST           phases with an RC-timed phi2, reset synchroniser
cutloss_bootsw  VDD VSS PH PHB IN OUT                                          bootstrapped NMOS switch, four on PH1
cutloss_gm      VDD VSS INP INN VSCM OUTP OUTN CMO CMI                         inverter Gm with PMOS degeneration biased
                                                                               by a replica loop (CMO joined to CMI one
                                                                               level up, split to break the loop)
cutloss_moscap  VDD VSS CSP CSN CDP CDN CIP CIN                                Cs, Cdac and Ci arrays
cutloss_ih_core VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN  two Gm cells and the MOSCAP arrays
                CIP CIN CMOS CMIS CMOD CMID
cutloss_ih_sw   VDD VSS PH1 PH1B PH2 PH2D PH2X PHR PHRB RST GMP GMN GDP GDN    phi2 transfer and steering, phiR reset,
                CSP CSN CDP CDN CIP CIN VRS VICM                               Gm output shorts, RST precharge
cutloss_dac     VDD VSS PH2 Y YB PH2D PH2X                                     steering of the phi2 DAC transfer
cutloss_ref     VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN                    divider, reference filters, VRS follower, RST branches
cutloss_comp    VDD VSS CKC PH1 RST INP INN Y YB BS                            StrongARM, NAND latch, BS retimed at PH1
cutloss_cmcomp  VDD VSS CKC RST INP INN REF Y                                  common-mode StrongARM and latch
cutloss_cm      VDD VSS PH1 RST EN CIP CIN VBN                                 switched sinks with swap flip-flop
cutloss_latch   VDD VSS D EN ENB RN Q QB                                       static D latch with asynchronous clear
cutloss_ih      (upper) core, switches, bootstrapped switches                  included, not listed
cutloss_mod     VDD VSS INP INN CLK RST_N VCM BS                               top, included, not listed
==============  =============================================================  ==================================================

Changes from the architecture of the specification
--------------------------------------------------

1. DAC steering moved from the DAC Gm inputs to the phi2 transfer. The
   DAC Gm inputs are static at REFP and REFN, so the divider never
   recharges the Gm input capacitance (several hundred fF) when the
   decision changes, which would otherwise give a pattern-dependent
   reference error. The offset of the DAC Gm then becomes a small gain
   error. cutloss_dac makes the gated phi2 pulses, and cutloss_ih_sw
   carries four DAC transfer switches instead of two.
2. The integrating common mode is held at 0.15 VDD by a clocked
   common-mode comparator and chopped NMOS sinks running in phi1
   (cutloss_cmcomp, cutloss_cm), with a switched low-resistance divider
   branch precharging Ci during RST.
3. Cs and Cdac are reset to VRS in phiR, and the Gm outputs are shorted
   in phiR.
4. cutloss_ref gains RST, VRS and VBN ports, cutloss_gm gains the loop
   break ports CMO and CMI, and cutloss_comp gains PH1 for the BS retiming.
5. The Gm cell sets its output common mode through the drop across its PMOS
   source degeneration, which a sink biased from a replica half of the cell
   controls (see Gm cell). The loop runs in the replica alone.
6. The common-mode sinks mirror a resistor-fed diode (VBN) instead of taking
   their gate from a divider tap, so they stay saturated at VICM.
7. The Gm output shorts close in phiR only, Cs and Cdac are 110 fF, and VRS
   is taken from a higher divider tap (75/80 VDD) so that the Gm outputs stay
   inside their saturation window at every corner.
8. The phase generator is built from hand-sized transistor gates and latches
   instead of kit standard cells, with phi2 timed by one resistor and one MOS
   capacitor instead of a chain of kit delay cells. RST_N is taken at the CLK
   rise and RST is released at the PH1 rise that follows, so that no transfer
   races the release. Each kit cell carried several devices for what it did
   and no junction capacitance, and the delay chain cost most of the
   simulator's time points. The comparators, the common-mode swap logic and
   the DAC steering still use kit cells.
9. VCM, REFP and REFN are low-pass filtered in cutloss_ref, with a switched
   precharge string while RST is high. Supply ripple on the divider taps is
   common-mode ripple on the DAC Gm inputs, and the mismatch of the Gm cells
   turns it into differential charge (Design failures, ripple on the
   reference taps). Every level these filters feed is a gate, so they carry
   no DC drop.
