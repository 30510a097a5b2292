Design failures
===============

Each failure met while building the circuit, with its cause and the fix. Runs
are schematic runs at the typical corner unless a line says otherwise.

Gm common-mode loop unstable
----------------------------

The first Gm cell set its common mode through PMOS triode degeneration devices
driven by the sense amplifier. gm_cm_loop gave a phase margin of -131 degrees
with the phi1 switches open. The loop had two low poles, the output node and the
degeneration source node, which carries the gate-source capacitance of the large
signal PMOS. The second cell moved the control to small PMOS injection devices
on the outputs, which could only add pull-up current, so its output common mode
collapsed to about 0.5 V at ss_cold and rose to 1.2 V at ff_hot.

The cell now keeps the loop out of the signal path. A replica half and a small
amplifier set the bias of a sink that draws current through a fixed PMOS
degeneration resistor, so the loop sees neither the outputs nor the phi1
switches.

Subthreshold degeneration device
--------------------------------

A 20/0.5 um PMOS degeneration device gated by CMI gave the best THD of the
cell alone, but it ran in subthreshold with a high gm/I and a large drain
conductance. Its mismatch gave 5.8 mV of offset one sigma, and supply ripple
on its drain gave 24 dB of rejection in the worst of 10 seeds (scratch runs of
the cell alone at tt). A long 3/6 um device in strong inversion fixed both but
spent ss_cold between triode and saturation, where the cell alone reached only
-45 dB of THD. The fixed resistor with a sink beside it replaced both.

Balance loop slow to start
--------------------------

With a 1.1 pF hold capacitor on CMI and 0.4 uA in the balance amplifier, CMI
took about 1.4 us to settle after the supply ramp, and the first samples of
ih_thd were taken before it had. The hold capacitor was removed, the tail was
raised to about 1 uA and ih_thd now runs for 6 us.

Bootstrapped switch charge at the start of phi1
-----------------------------------------------

Each bootstrapped switch drew about 17 fC from its Gm output and Cs as it turned
on, 8 fC of it into the drain of the 4 um wide 5 V discharge cascode on the
boosted gate. Cs started phi1 about 0.2 V below VRS, and the NMOS input of the
Gm left saturation at the low end of the swing. The cascode is now 1 um wide
and the switch draws about 9 fC (one switch with 15 fF and 75 fF on its
terminals at tt). Holding the bottom plate at IN instead of VSS while off
halved this again, but the boost then depended on the level of the Gm output,
and at ss_cold the switches never turned on, so that change was dropped.

Gm output shorts against the bootstrapped switches
--------------------------------------------------

The Gm output shorts closed on PH1B while the boosted gates were still
discharging, and took a signal-dependent share of the sampled charge. With the
shorts closed in phiR only, ih_thd improved from -46.3 dBc to -51.2 dBc at tt
(scratch runs, reltol 5e-4).

Gm output window at ff_hot
--------------------------

Both inputs of a half are saturated only while its output lies between the
highest NMOS gate less Vtn and the lowest PMOS gate plus abs(Vtp). With the
low LVT thresholds of ff_hot that window is 0.3 V wide. With 75 fF of Cs and
VRS from a follower whose gate was at VDD, the outputs started phi1 at 1.14 V
and ih_thd gave -46.6 dBc at ff_hot. Cs and Cdac are now 110 fF and the
follower gate is the 75/80 VDD tap.

Simulator noise in the charge records
-------------------------------------

With the project's reltol of 2e-3, the charge of each transfer carried about
1 fC rms of error from the time-step control, which read as -26 dBc of THD at
tt. Runs with reltol 1e-4 and 5e-4 gave -45.8 dBc and -45.4 dBc with 0.12 fC
of residual (6 us at tt, on an earlier cell), so ih_thd and ih_psrr set
reltol to 5e-4 in their control sections.

Integrating MOSCAP out of the model bins
----------------------------------------

A pfet_01v8 of w=32 l=32 stopped ngspice with "could not find a valid
modelname": the kit bins stop at l = 20 um for that width. Ci is now one device
of w=64 l=16 (7.5 pF at VICM).

Common-mode sinks in triode
---------------------------

The first common-mode sinks took their gate from a divider tap at 0.475 VDD. At
VICM (0.26 V on the drain) they were in triode, so they drew more current from
the higher integrating node. ih_loss showed 6 % of extra differential loss in
every enabled cycle, and modulator_dc at x = 0.25 read 0.227. The sinks now
mirror a resistor-fed diode (VBN, about 2.5 uA) and are wide enough to run in
weak inversion, saturated at VICM. The extra loss fell to about 0.6 % per enabled
cycle (scratch test of cutloss_cm alone) and ih_loss gives 1.2 % against 2.4 %
for MIM capacitors.

Comparator resolved with the wrong sign in long time steps
----------------------------------------------------------

With a 2 ns maximum step, ngspice resolved a +10 mV input of cutloss_comp as a
low output, and the threshold wandered by several millivolts from cycle to cycle.
In the modulator this looked like a comparator offset of about +5 mV, which with
the integrator loss gave a gain error (D = 0.469 at x = 0.5). The same cell
resolved correctly with a 50 ps step. The charge tolerance of the time-step
control does not see the small internal nodes. modulator_dc now carries an idle
source whose breakpoints hold the step at 0.2 ns around each evaluation.

Comparator offset
-----------------

make offset on the cells of commit 82815c8 gave a sigma of 0.089 FS against the
budget of 0.01 FS. In each sample the mean of CIP - CIN at the CKC rises
followed the density offset at about -0.0065 FS per mV, which is the loop
holding the integrator at the comparator's trip point while the integrator
leaks (Architecture, section Comparator offset). What was left after taking
that part out was 0.011 FS one sigma, the Gm cells and the rest.

The comparator alone (comparator_offset, slow ramps of the differential input
up and down at tt, 10 seeds, schematic, ``make comparator-offset``) had a trip
point of 12.1 mV one sigma with its 2/0.3 um input pair, at an overdrive of
about 1 V. Scratch runs of the same bench over the same 10 seeds:

====================================================  ==============  ===========
Input pair, tail, latch                               sigma (mV)      decision at
                                                                      ss_cold (ns)
====================================================  ==============  ===========
2/0.3, tail 2/0.15, latch 1/0.15 and 0.6/0.15         12.1            1.29
8/1, tail 1/0.5 (current-limited), latch at l=0.5      2.5             8.87
8/1, tail 4/0.15                                       3.3             1.61
16/0.5, tail 4/0.15                                    2.9             1.17
16/2, tail 8/0.15                                      2.1             2.19
16/2, tail 8/0.15, latch 2/0.3                         2.5             3.93
====================================================  ==============  ===========

The decision time has to stay well inside the step pacer's window and the
10 ns row, so the current-limited tail was dropped, and longer latch devices
bought nothing. The cell now has the 16/2 um pair and an 8/0.15 um tail: 2.1 mV
one sigma, 1.13 / 2.19 / 0.76 ns at tt / ss_cold / ff_hot at 1 mV overdrive,
and 12.2 uW at tt against 3.3 uW before. The larger gates couple the tail's
swing into Ci as common mode, which moved VICM at cycle 33 from -11.5 mV to
+0.9 mV off its target at tt (nominal run of make offset), and in the CI run
of commit c89768f from 1.6 to 8.4 mV at ss_cold and from 0.7 to 17.2 mV at
ff_hot (x = 0). With VICM higher, the sampling MOSCAP keeps more of its
capacitance, and technique_gain at ff_hot rose from 0.84 to 1.29 (0.55 to 0.59
at tt, 0.34 to 0.38 at ss_cold). Cancelling that coupling, or setting the
VICM target for it, has not been tried yet.

make offset with the 16/2 um pair gave a sigma of 0.039 FS (0.043 FS with the
8/1 um pair, same seeds, extracted core). In the loop the mean of CIP - CIN
still spreads by 4.9 mV one sigma, more than the 2.1 mV of the comparator
alone, and three samples give nearly the same mean with either pair, so part
of the in-loop trip point comes from devices that both runs share. It has not
been found, and the row stays pending.

The change costs simulation time: in the CI run of commit c89768f one
modulator run took 1299 s to 1688 s of CPU against 734 s to 867 s with the old
pair (CI run of commit bf235ab), with nothing else changed in the simulated
cells. Where the time goes has not been measured (cpu_budget on the pending
list).

Modulator run over its CPU budget
---------------------------------

The first modulator run took 6.5 minutes of CPU for 288 cycles with a 0.2 ns
maximum step and Gear integration. It now uses the KLU solver, trapezoidal
integration, reltol of 2e-3 and a 2 ns maximum step outside the evaluation
windows.

On the cells of commit ec4a10c a run still cost 21.6 to 28.1 minutes of CPU in
CI, so we accounted for it with ``make cpu-profile``. That target runs
modulator_dc cut to 40 cycles at tt, x = 0.25, extracted core, as CI runs it,
and then runs the same composed deck twice more with ngspice's own counters
(``rusage``): once with the phases saved, and once stopped at every boundary
of three windows, so that the counters can be split. The windows are the
comparator evaluations under the step pacer (the pacer source high), the phase
edges (0.5 ns before to 1.5 ns after each crossing of PH1, PH2 and PHR) and the
rest of the cycle. The figures below are per cycle over the 36.4 cycles after
reset, with the input pair and tail of cutloss_comp changed in the composed
netlist for the two older pairs (one run each, on this machine with three runs
at once).

==================  ======  ==========  ========  ============  ========  ===========
Comparator pair     Window  Width (ns)  Points    Iterations    CPU (s)   ms per
                                                                          iteration
==================  ======  ==========  ========  ============  ========  ===========
16/2 um, tail 8     pacer   0.90        107.6     388           1.02      2.64
                    edges   6.52        200.7     932           2.48      2.66
                    rest    42.56       185.9     836           2.23      2.66
8/1 um, tail 4      pacer   0.64        78.6      301           0.83      2.75
                    edges   6.77        205.5     948           2.48      2.62
                    rest    42.56       185.1     832           2.17      2.60
2/0.3 um, tail 2    pacer   0.44        50.8      191           0.52      2.74
                    edges   6.97        205.1     945           2.48      2.63
                    rest    42.56       185.2     833           2.14      2.57
==================  ======  ==========  ========  ============  ========  ===========

The whole 41.4-cycle runs took 239 s, 228 s and 213 s, so the large pair costs
only 12 % over the old one here. The doubling seen between the CI runs of
commits bf235ab and c89768f came mostly from the machine, because the same
cells took 840 s to 964 s for 288 cycles in a later CI run of commit ec4a10c.
The points counted here include the rejected ones (about a quarter).

Every window costs the same per iteration, 2.6 ms, because 78 % of the time is
the loading of the device models (matrix load 167 s of 213 s), and the matrix
has 3299 equations. The modulator holds 574 MOSFET instances, 386 of them in kit
standard cells:

==========================  ===============  =========  ==============
Instance                    Cell             MOSFETs    in kit cells
==========================  ===============  =========  ==============
xdut.xphases                cutloss_clkgen   248        248
xdut.xlevels                cutloss_ref      16         2
xdut.xih.xcore              cutloss_ih_core  84         0
xdut.xih.xsample_p, _n      cutloss_bootsw   2 x 10     0
xdut.xih.xdac_p, _n         cutloss_bootsw   2 x 10     0
xdut.xih.xswitches          cutloss_ih_sw    20         0
xdut.xih.xcmcomp            cutloss_cmcomp   35         22
xdut.xih.xsinks             cutloss_cm       58         52
xdut.xcomp                  cutloss_comp     61         50
xdut.xsteer                 cutloss_dac      12         12
==========================  ===============  =========  ==============

A histogram of the accepted time points over the cycle shows where the steps
go. Outside the phase edges the step is about 2 ns (0.5 points a nanosecond),
but for 5 ns after each CLK edge there are about 14 points a nanosecond while
the phi2 delay line of 14 dlygate4sd3 cells ripples, forward after the fall
and back after the rise. That is about 140 of the 186 points of the rest
window and most of the edge window. The phase generator is therefore the
largest item twice: 43 % of the device evaluations, and most of the time
points.

The phase generator is now hand-sized, with phi2 timed by one resistor and one
MOS capacitor and a reset synchroniser of two latches (404 MOSFETs in the
modulator, none of the 248 kit-cell devices of the old generator). ``make
cpu-profile`` on the committed cells, with the 16/2 um pair, gave per cycle:

======  ==========  ========  ============
Window  Width (ns)  Points    Iterations
======  ==========  ========  ============
pacer   0.89        107.9     384
edges   6.12        195.3     796
rest    42.97       43.2      129
======  ==========  ========  ============

That is 1309 iterations a cycle against 2156 before, and 346 points against
494. The CPU of an iteration depends on what else the machine runs: the same
deck with one latch more took 88 s of analysis time (1.58 ms an iteration)
with two other simulations on the machine, and 380 s (5.35 ms an iteration)
while a CI run kept all eight cores busy. The comparator evaluations and the
phase edges now take about 300 of the 346 points. A whole modulator_dc run at
tt, x = 0.25, took 824 s for the 288 transistor cycles and 193 s for the block
runs of the model before those were shortened (scratch signoff sim, two to
four other simulations on the machine), so the 8-minute budget is not met yet.
The block runs now use 3.1 us of closed loop in model_blocks (45 fitted
transfers, q1 and q_dac within 0.1 % of the 3.46 us record at tt) and 2.56 us
in model_loss (c1 0.97423 against 0.97419 from the 4.06 us record, tt).

The step pacer that now covers the end of phi2 (Step over the end of phi2)
costs points. ``make cpu-profile`` on the committed deck gave per cycle, with
the pacer window counted from the rise of its control above a quarter:

======  ==========  ========  ============
Window  Width (ns)  Points    Iterations
======  ==========  ========  ============
pacer   3.04        219.0     781.1
edges   5.25        161.7     645.0
rest    41.68       42.0      123.0
======  ==========  ========  ============

That is 1549 iterations and 423 points a cycle against 1309 and 346 for the
deck of commit b5b229b. The plain 40-cycle run took 63554 iterations and
58.2 s against 58190 and 51.6 s for that deck, both with other simulations on
the machine. Whole modulator_dc runs at x = 0.25 (scratch signoff sim, three
to eight other simulations on the machine) took, as transistor run plus block
runs:

==============================  ===================  ===================  ===================
Deck                            tt                   ss_cold              ff_hot
==============================  ===================  ===================  ===================
commit b5b229b                  378 s + 68 s         443 s + 91 s         352 s + 96 s
pacer through the end of phi2   not run              521 s + 74 s         not run
==============================  ===================  ===================  ===================

In the CI run of commit 0214f9a, with eight runs at once, a whole run took
8.4 to 9.1 minutes at ff_hot, 8.9 to 9.5 minutes at tt and 9.9 to 10.4
minutes at ss_cold, 1.4 to 1.7 minutes of it in the block runs, and the whole
CI run 26.5 minutes of wall time. So the 8-minute budget is missed by 0.4 to
2.4 minutes. ngspice's own
settings gave no way round it: a looser truncation tolerance broke the
agreement with the 20 ps run (Looser truncation tolerance), and the kit cells
of the comparators, the sinks and the steering, without junction capacitance,
keep trtol at 1.

RC timer held at its threshold
------------------------------

The first cut of the hand-sized phase generator had a lock device from the
timing node to VSS, gated by the detector output, so that a supply step could
not end phi2 twice. In phi1 the precharge PMOS then fought the lock, the node
stopped at 0.69 V with the detector still high, and no PH2 came out (clkgen
bench at tt, signoff sim). The lock now ends on the start switch, so it acts
only while start is high and never against the precharge.

Reset released on the falling edge of PH1
-----------------------------------------

The first reset synchroniser opened its middle latch on clk_n and its last
latch on PH1. PH1 falls about 0.4 ns after CLK, so for that time both latches
were open, and RST fell at the CLK fall (230.5 ns in the clkgen bench at tt)
instead of after the next PH1 rise. The middle latch now opens on start, which
rises only after PH1 has fallen, and RST falls at 256.0 ns.

Steered pulses against PHR with the hand-sized gates
----------------------------------------------------

With PHR enabled by PH2 itself, the steered pulses PH2D and PH2X, one gate
behind PH2, fell only 0.255 ns before PHR rose at tt and 0.277 ns at ff_hot
(clkgen_steering, at least 0.3 ns). PHR now waits for PH2 through two more
inverters, the first with a long weak pull-up, and the gap is 0.35 ns at worst
over the three corners and six crossings.

Phase generator rebuilt for its real loads
------------------------------------------

The clkgen bench loaded the phases with 40 fF to 100 fF of capacitance, two to
four times the gates that the cell drives in the modulator. With the real gates
the edges are sharper, the interlocks that sense the same nets give less
delay, and at ff_hot the gaps fall below 0.3 ns (Design review, review of the
built phase generator). The bench now instantiates the cells that the phases
drive, and with it the committed cell gives 0.258 ns of non-overlap and
0.201 ns of steering gap at ff_hot (signoff sim of the clkgen bench), so
clkgen_nonoverlap and clkgen_steering are on the pending list.

A cell rebuilt around longer interlocks (PH1 behind a slow NOR of PH2 and PHR,
PHR behind a slow NOR of CLK, the timer output and PH2, 256 kOhm and 17 fF in
the timer) held every gap at the three corners and six crossings, the smallest
0.554 ns, and drew 14.4 uW at tt against 23.7 uW. It was not taken:

- Its first reset latch, open while PH2 is high, lost its state when a 1 ns
  step of the ih_loss bench held the timed fall of PH2, and RST was asserted
  again for one cycle every few hundred nanoseconds, so ih_loss gave no
  figure. Latches on PH1, the phi2 start and PH1, whose edges all follow CLK
  edges, removed that.
- ih_thd then gave -53.7 dBc at tt, -39.2 dBc at ss_cold and -50.5 dBc at
  ff_hot, against -55.7, -56.6 and -54.2 dBc with the committed cell (signoff
  sim, schematic of the phases, extracted core). Shorter pull-ups in the PH1
  interlock (l = 0.3 um and 0.2 um against 0.45 um) gave -50.0 and -49.8 dBc
  at ss_cold but -49.9 and -50.2 dBc at ff_hot. The cause was not found.
- In the modulator deck the common mode of Ci drifted about 0.15 mV a cycle
  from the 20 ps run at tt with reltol 2e-3 (runs parted in cycle 19 at tt,
  10 at ss_cold, 14 at ff_hot). reltol 1e-3 agreed at all three corners with
  the two-latch cell, for 34 %, 24 % and 9 % more points at tt, ss_cold and
  ff_hot, but the three-latch cell parted again at tt (2.015 mV in cycle 28)
  and ss_cold. The drift follows reltol, and we take it to be the Newton
  tolerance at the integrating nodes (0.54 mV at 0.27 V with reltol 2e-3),
  which the charge of 7.5 pF carries from step to step. That was not shown
  further.

Three failures were met while building it, in signoff sim runs of the clkgen
bench. With PHR ended only through the recharge of the timing node, PH1 rose
about 2 ns after CLK and phi1 was 22.9 ns at ss_cold, until PHR also ended on
CLK. PH1B carries about 55 fF, mostly the long gates in the bootstrapped
switches, not the 25 fF first assumed, and its rising edge took 0.82 ns at
ss_cold. The power of the cell first included the next stages on the same
supply, which now have a supply of their own in the bench. A scratch run at
ss_cold with a CLK high time of 26.35 ns stopped with "timestep too small" at
the second CLK fall, with and without KLU and with Gear integration, while
26.3 ns and 27.2 ns ran, a fault of the simulator at that breakpoint.

Common mode against the comparator kick
---------------------------------------

With the hand-sized phase generator, ``make reference`` (scratch run of its
signoff sim command, extracted core) agreed at tt and ss_cold but not at
ff_hot, where the CI deck and the 20 ps run parted in cycle 21 by 2.9 mV of
common mode. Inside each evaluation the common mode of Ci moves by about 4 mV
to 8 mV at ff_hot, pushed by the gates of the decision comparator's 16/2 um
pair, while the common-mode comparator is deciding, so a decision near the
target follows how each deck resolves that kick. An 8/1 um pair, with a
quarter of the gate area, made it worse: in the CI deck the sinks stayed on
from cycle 21 and the common mode ran 15 mV a cycle below its target, while
the 20 ps run held it (both at ff_hot, x = 0.25). The change was dropped. Note that the same deck with a
different list of saved vectors takes other time steps and gives another
common-mode trajectory at ff_hot, so debugging runs must keep the saves of
the deck they are compared with.

The kick was not the cause. A debug run of the same deck at ff_hot (extracted
core, scratch) with the phases and both StrongARMs saved showed one step of 0.35 ns, from 480.13 ns,
that held the end of PH2 and the rise of CKC together. PH2 came out 3.59 ns
against 4.1 ns in the other cycles, and the common-mode comparator, started in
the middle of that step, decided low on about 15 mV above VICM. The fix is in
the next section.

Step over the end of phi2
-------------------------

While PH2 is high nothing in the circuit moves fast, so the step grows to about
1 ns, and the RC timing node trips inside a step. The pacer window opened only
at the CKC rise, after that step. Each fix below was run as ``make reference``
runs it (40 cycles at x = 0.25, extracted core, scratch trees, the 20 ps runs
shared), on the phase generator of commit b5b229b:

======================================================  ====================  ==========================
Pacer                                                   Points at tt          Agreement with 20 ps
======================================================  ====================  ==========================
from the CKC rise (commit b5b229b)                      10311                 tt, ss_cold; ff_hot parts in cycle 21
from the PH2 fall                                       11980                 tt, ss_cold; ff_hot parts in cycle 20
whole of phi2 at 4 GHz, then from the PH2 fall          14951                 all three
whole of phi2 at 2 GHz, then from the PH2 fall          13951                 all three
timing node below 0.6 VDD at 4 GHz, then PH2 fall       11696                 all three
======================================================  ====================  ==========================

The deck keeps the last one. The timing node falls from VDD while PH2 is high
and stays low until the next phi1, so it also keeps the pacer off in the
short gap before PH2 rises.

Looser truncation tolerance
---------------------------

Any XSPICE device sets trtol to 1, and ``set xtrtol`` raises it again only if
trtol is above 1 when the analysis starts, so an earlier ``set xtrtol=0.5``
beside ``.options trtol=1`` changed nothing. With the default trtol of 7 and
``set xtrtol=7`` a 40-cycle modulator_cut run at tt (scratch signoff sim, extracted
core) took half the points (5056 against
10311) and 35 % fewer Newton iterations, but the common-mode path failed. In a
debug run at ff_hot (with hand-sized decision cells, a variant not kept) a
1.5 ns step over the CKC rise left both outputs of the common-mode StrongARM at
0.87 V, where the trapezoidal step held them, and the sink was not enabled on
46 mV. xtrtol of 7, 3 and 2 parted from the 20 ps run within the first six to
eleven cycles at tt and ss_cold. With the paced deck above, xtrtol = 3 cut the
points at tt from 11696 to 7576 and agreed at tt, but the common mode drifted
2 mV to 4 mV from the 20 ps run at ss_cold and ff_hot within 24 and 13 cycles.
The deck stays at trtol 1.

Charge-transfer THD
-------------------

The first ih_thd run gave -39.6 dBc at tt against -50 dBc, although the Gm cell
alone gives -67 dB of third harmonic with its outputs held at VSCM. After the sink
fix and the simulator settings above it gives -50.7 dBc at tt, -48.7 dBc at ff_hot
and -30.6 dBc at ss_cold. We have not separated the two causes. A scratch run with
longer common-mode injection devices (w=2 l=4) gave -44.2 dBc instead of -39.6 dBc
before the sink fix, so the Gm output conductance is part of it, but that change
cut the common-mode phase margin to 52 degrees and was not kept. The row is on the
pending list.

Modulator decisions depended on the time step at the corners
------------------------------------------------------------

Against 20 ps reference runs of 40 cycles at x = 0.25, the breakpoint window of
the first deck (28.5 ns to 33 ns after each CLK rise) agreed at tt, but at
ff_hot it decided +5.6 mV with the wrong sign in cycle 5, and at ss_cold the
common-mode sink fired a cycle early. The kit cells carry no junction
capacitance, so their nodes hold less charge than chgtol and the truncation
control stepped over the delay line of the phase generator. PH2 came out 2.2 ns
to 4.0 ns against 3.81 ns, and CKC moved with it, out of the fixed window. The
deck now sets trtol=1, which holds PH2 within 3 % of the 20 ps run, and paces
the step with an XSPICE triangle source at 16 GHz from each CKC rise until both
StrongARMs are 0.1 VDD apart. `make reference` agrees at the three corners, at
about twice the CPU of the old deck. Note that any XSPICE device forces trtol
to 1, which only `set xtrtol` changes.

Reset released on the edge that starts phi2
-------------------------------------------

RST follows RST_N on the falling CLK edge, the same edge that starts PH2, so
the first transfer after reset races the turn-off of the Ci precharge, and
the CI deck and the 20 ps reference differed by 0.1 mV to 0.3 mV in cycle 5.
Clocking the reset flip-flop by the end of the phi2 delay line instead put the
release after the first PH2 in the clkgen bench (234.5 ns to 236.1 ns at the
three corners), but in ih_loss, with its 1 ns maximum step, the flip-flop with
its D input tied high toggled from that internal clock and raised RST again
near 930 ns. The change was dropped, and the race stays listed.

Steered phi2 pulses against the reset phase
-------------------------------------------

PH2D and PH2X come one and2 gate after PH2, so a late fall could overlap PHR
and join VRS to Ci through the DAC transfer and reset switches. The clkgen
bench now loads cutloss_dac for each decision and prints the shortest gap,
0.36 ns at ff_hot, 0.51 ns at tt and 0.94 ns at ss_cold (schematic), held by
the project row clkgen_steering.

Supply rejection over the mismatch run
--------------------------------------

ih_psrr_mismatch missed in some samples at tt (20.0 dB to 28.7 dB on the
schematic, 11.0 dB to 32.7 dB on the extracted core in the CI run of commit
0214f9a). In every sample each side carries 1.8 fC to 3.1 fC of 1 MHz
common-mode charge per transfer from the 10 mV ripple. Three attempts were made
on the bench as it then was, none of which closed the row:

- Mismatch on one block at a time (seed 1): 44 dB for the Gm cells alone,
  38 dB for the switches and MOSCAPs alone, 60 dB for the common-mode path
  alone, 20 dB with everything, so no single group carries it.
- Cs and Cdac reset to VSCM instead of the 75/80 follower, from an ideal
  source (scratch). On the netlist of seed 1 the row rose from 20.0 dB to
  37.7 dB, while the old level held free of ripple gave 19.3 dB. Over five
  samples with the changed netlist it gave 14.1 dB to 38.9 dB.
- The balance amplifier of the Gm replica loop at four times its tail
  current. Eight samples gave 21.0 dB to 32.6 dB, and the change was dropped.

The review of the landed modulator (Design review, review of the landed
modulator) showed that the bench measured its own decisions, so these attempts
were judged on a wrong figure. Three more parts of the bench turned out to
measure the fixture or the simulator and not the integrate-and-hold:

1. Decisions. The fixture's comparator decided on an integrator that no DAC
   signal balances, so the steering followed the ripple. ih_psrr now holds the
   steering, once direct and once crossed. On the extracted core at tt
   (signoff sim of a scratch version of the held bench with one ripple phase
   at reltol 5e-4, committed cells), that
   moved the samples to 16.7 dB to 51.0 dB, worse, because of the next item.

2. Time step. With reltol 5e-4 the slow ramp of the phi2 timer crosses the
   detector threshold between widely spaced time points, and the PH2 fall
   moved by up to 0.2 ns from cycle to cycle, with a 1 MHz part of 212 ps in
   sample 3 against 1.5 ps at reltol 1e-4. That read as up to 0.15 fC of
   differential ripple. The common-mode charge in the ripple bin jumped from
   1.1 fC to 3.6 fC between runs of one sample; at the tighter tolerances it
   stays at 2.8 fC to 3.1 fC. Scratch runs of the held bench on the
   signoff-written netlists of samples 2, 3 and 5 (extracted core, tt), worse
   steering first:

   ==========================  ==========  ==========  ==============  ==========
   Sample, steering            5e-4        2e-4        1e-4, 0.2 ns    5e-5
   ==========================  ==========  ==========  ==============  ==========
   2, crossed                  25.96 dB    28.20 dB    25.31 dB        25.41 dB
   3, direct                   16.71 dB    39.10 dB    37.99 dB        33.10 dB
   5, crossed                  26.74 dB    35.30 dB    28.53 dB        30.42 dB
   ==========================  ==========  ==========  ==============  ==========

   2e-4 still reads up to 7 dB high; 1e-4 with a 0.2 ns step and 5e-5 agree
   within about 2 dB, so ih_psrr runs at 5e-5. One run of both steerings took
   about 370 s of CPU at 5e-5, against 160 s at 5e-4.

3. A spur that is not ripple. With the ripple switched off, sample 2 (crossed,
   5e-5) still read 29.2 dB: 0.036 fC of differential charge in the ripple
   bin, about the same in samples 1, 2 and 7, and 0.002 fC without mismatch.
   It follows the enable and swap pattern of the common-mode sinks, not the
   supply. ih_psrr now runs each steering with the ripple at 0 and 180
   degrees and takes half the difference as the ripple's charge; on samples
   1, 2 and 7 at 5e-5 that gave 30.9 dB, 33.7 dB and 37.2 dB for the worse
   steering, where one phase read 23.8 dB, 25.4 dB and 26.2 dB.

Where the ripple enters, at 5e-5 without mismatch (scratch runs, sample
netlists as above, one block at a time on a ripple-free supply): of the 2.9 fC
of common-mode charge a side, quieting the two Gm cells left 2.0 fC, the
levels of cutloss_ref 1.5 fC, and every block at once 0.04 fC;
quieting the bootstrapped switches, the phi2 and reset switches, the phase
generator, the comparators or Ci alone left 2.7 fC to 3.0 fC.

Which mismatch converts it, at 5e-5 with one ripple phase (mismatch of one
device group at a time, py/cutloss/mismatch_groups.py, which scales the kit's
own draws of the sample by group so that a run with every group on repeats the
sample; the group phasors add up to the whole within 7 % in sample 2 and a
third in sample 5): in sample 2
crossed the signal Gm halves gave 0.023 fC, the signal bootstrapped switches
0.013 fC and the DAC Gm halves 0.009 fC above the 0.004 fC of no mismatch; in
sample 5 crossed the signal halves 0.021 fC, their degeneration and sinks
0.016 fC and the DAC degeneration 0.009 fC. That figure still held the spur
of item 3, and with the Gm supply and the levels of cutloss_ref both quiet,
sample 2 still read 0.036 fC, about the spur itself.

Attempts on the held bench, scratch edits of the extracted core's netlist of
each sample, 5e-5, one ripple phase, worse steering of samples 1, 2, 5 and 7
(23.8, 25.4, 30.4 and 26.2 dB with the cells unchanged, signoff sim of a scratch
version of the held bench with one ripple phase at 5e-5, extracted core):

- Signal and DAC Gm input devices at four times their width (the same
  currents): 28.2, 27.5, 34.8 and 23.3 dB.
- The balance amplifier's tail at four times its width, so the replica loop
  follows 1 MHz: 25.4, 25.6, 29.8 and 25.6 dB.
- Both together: 29.2, 28.1, 33.9 and 24.1 dB.

None of the three moves the worst sample by more than 3 dB either way, which
fits the finding of item 3 that most of what those runs read is the spur and
not a conversion of the ripple. They were not repeated with the two ripple
phases.

The bench as committed (held steering, two ripple phases, reltol 5e-5), signoff
sim of ih_psrr on the committed cells, extracted core, 1549 s of wall time and
9430 s of CPU for the 13 runs (about 12 minutes of CPU a run):

============  =========  =========  =========  ===============================
Run           direct     crossed    psrr_db    gain_fc_per_mv (worse steering)
============  =========  =========  =========  ===============================
tt            52.3 dB    53.4 dB    52.3 dB    0.104
ss_cold       59.2 dB    53.7 dB    53.7 dB    0.075
ff_hot        51.0 dB    53.1 dB    51.0 dB    0.116
sample 1      29.6 dB    41.5 dB    29.6 dB    0.100
sample 2      34.8 dB    33.4 dB    33.4 dB    0.103
sample 3      38.7 dB    48.3 dB    38.7 dB    0.101
sample 4      38.1 dB    73.2 dB    38.1 dB    0.108
sample 5      50.7 dB    44.0 dB    44.0 dB    0.101
sample 6      41.2 dB    44.7 dB    41.2 dB    0.105
sample 7      36.6 dB    35.7 dB    35.7 dB    0.100
sample 8      37.5 dB    51.6 dB    37.5 dB    0.100
sample 9      61.0 dB    45.5 dB    45.5 dB    0.108
sample 10     57.7 dB    55.0 dB    55.0 dB    0.107
============  =========  =========  =========  ===============================

ih_psrr_mismatch misses in sample 1 alone, by 0.4 dB. Mismatch on one group at
a time in sample 1 (direct, both ripple phases, 5e-5) gave at most 0.011 fC of
the 0.033 fC that the whole sample gives: the signal Gm halves 0.010 fC and the
phi2 transfer switches 0.008 fC in nearly opposite phase, and every other group
(signal degeneration and replica, the DAC halves, degeneration and replica, both
sets of bootstrapped switches, Cs, Cdac, Ci, the reset, short and precharge
switches, the sinks, the comparator, the VRS follower and the rest of
cutloss_ref, the phase generator and the steering) within 0.002 fC of no
mismatch. The groups' phasors add up to about a tenth of the whole. Every group
but the signal halves gave 0.016 fC (35.7 dB), every group but the transfer
switches 0.013 fC (37.9 dB), and those two groups alone 0.006 fC (44.3 dB), so
the conversion needs the two together with the mismatch of further groups, and
no single group was found to fix. Two attempts on sample 1 with both ripple phases: the Gm input
devices at four times their width gave 31.1 dB, and the balance amplifier's tail
at four times its width 32.7 dB. Neither was run over the other samples or at
the corners, and neither was taken. The row stays pending.

Ripple on the reference taps
----------------------------

The conversion in sample 1 was found by quieting one level of cutloss_ref at a
time, on the signoff-written netlist of sample 1 of ih_psrr (steering direct,
both ripple phases, reltol 5e-5, scratch runs with ideal ripple-free sources,
extracted core):

==================================================  ==========  ============  ==============
Ripple-free                                         psrr        1 MHz charge  common mode a
                                                                (diff)        side
==================================================  ==========  ============  ==============
nothing (as in CI)                                  29.6 dB     0.033 fC      2.85 fC
the whole of cutloss_ref                            32.3 dB     0.024 fC      1.83 fC
the gate of the VRS follower                        30.1 dB     0.031 fC      1.18 fC
VICM                                                31.6 dB     0.026 fC      3.05 fC
VCM, and with it VSCM and the DAC Gm inputs         37.0 dB     0.014 fC      2.70 fC
the DAC Gm inputs alone                             48.0 dB     0.004 fC      3.90 fC
==================================================  ==========  ============  ==============

The run with VSCM alone ripple-free stopped twice with a time step too small
and was not used. The common-mode charge does not decide the figure: quieting
the VRS follower removed 60 % of it and moved the figure by 0.5 dB. What
converts is the common-mode ripple on the inputs of the DAC Gm cell (0.45 of
the supply ripple from the VCM tap in the fixture, REFP and REFN in the
modulator), which the mismatch of the Gm cells turns into differential
current, while the signal inputs are quiet.

VCM, REFP and REFN now leave cutloss_ref through an RC low-pass each
(0.64 MOhm, 1 pF), with a switched precharge string during RST, and VSCM
stays on the unfiltered tap (Design review, review of the reference filters).
A scratch AC run of the cell with its gate loads (schematic) gives 0.082 of the supply ripple on
VCM at 1 MHz at tt (0.45 at the tap), 0.070 and 0.053 on REFP and REFN and
0.017 on REFP - REFN, with much the same at ss_cold and ff_hot. signoff sim
of ih_psrr over the 10 samples at tt (committed cells, extracted core):

============  ===========  ===========  ===========
Sample        direct       crossed      psrr_db
============  ===========  ===========  ===========
no mismatch   50.6 dB      59.0 dB      50.6 dB
sample 1      36.6 dB      32.1 dB      32.1 dB
sample 2      41.0 dB      34.6 dB      34.6 dB
sample 3      42.7 dB      39.5 dB      39.5 dB
sample 4      49.9 dB      50.0 dB      49.9 dB
sample 5      44.0 dB      43.0 dB      43.0 dB
sample 6      49.0 dB      49.4 dB      49.0 dB
sample 7      44.2 dB      41.3 dB      41.3 dB
sample 8      34.5 dB      46.8 dB      34.5 dB
sample 9      49.4 dB      50.0 dB      49.4 dB
sample 10     41.4 dB      40.1 dB      40.1 dB
============  ===========  ===========  ===========

With that fixture, whose DAC Gm inputs both sat at VCM with the signal at
zero, ih_psrr_mismatch was met in every sample (32.1 dB at worst); the
fixture left out the state of a full-scale input (Design failures, supply
rejection at full scale). The filter does nothing for the ripple of the full
scale itself: REFP - REFN still carries 0.017 of the supply ripple, which
ih_psrr leaves out. In the
modulator that is a ripple of the DAC gain, listed as reference_ripple.
VRS was not changed (vrs_tracking).

The first two netlists of the filter lost the two VICM decoupling capacitors
in the edit. The clocked common-mode comparator then kicked VICM by up to 150 mV
within a cycle, its threshold rose by about 50 mV, and modulator_dc at ss_cold
(x = 0.5) held the integrating common mode 61 mV above VICM at cycle 33 against
-5 mV before (vicm_settled missed). A 60-cycle run with the inner levels saved
showed the sinks enabled only above 0.30 V. The capacitors are back, and the
same run gives -8.9 mV. Two runs of ih_psrr over the samples on those
netlists were stopped and are not quoted.

Planted reference fault and the reference filters
-------------------------------------------------

With the reference filters in place, the planted fault refp_wrong_tap (REFP on
the tap one unit below VCM) was no longer caught in the CI run of commit
c108fa7. The precharge string still held REFP at 41/80 during reset, so after
reset REFP fell to the miscounted tap through the filter's slow pole during the
model's closed-loop record, and the model bench refused its charge fit (0.533 fC
rms against 10.7 fC of DAC charge at tt), so model_sndr gave no value instead
of failing. The model bench is right to refuse such a fit. The patch now carries the
slip into the precharge as well, taking REFP's reset level from the string's
VCM node, the nearest to the miscounted tap. `signoff run signoff/cutloss.toml
--only faults` then fits the model (0.19 fC to 0.25 fC rms) and gives 27.5 dB,
26.5 dB and 28.9 dB of model SNDR at tt, ss_cold and ff_hot.

Supply rejection at full scale
------------------------------

ih_psrr tied both DAC Gm inputs to VCM and held the signal input at zero, so
neither Gm cell carried a differential current. In the modulator the DAC Gm
always carries REFP - REFN, and at a full-scale input the signal Gm carries
the opposite charge. With the fixture wired as cutloss_mod (REFP and REFN from
a quiet copy of the reference, x = -1 direct and x = +1 crossed), signoff sim
of ih_psrr at tt on the cells of commit cc228af (extracted core) read 40.7 dB
without mismatch and 25.1 dB, 29.2 dB and 29.8 dB in samples 10, 5 and 9.

Each Gm cell moves about 0.41 fC of its 25 fC full-scale charge with 10 mV of
ripple (probes on the four Gm outputs, tt, no mismatch), so its gain changes by
about 1.6 %. The PMOS source of each half follows about 0.9 of the ripple,
because the 50 kOhm degeneration is small against 1/gm of the PMOS. The two
cells cancel this to 0.006 fC, and what is left comes from where they differ:

- Mismatch, one device group at a time on sample 10 (direct, both ripple
  phases, mismatch_groups.py): the signal cell's replica, balance amplifier
  and load gave 0.042 fC of the 0.056 fC, its degeneration and sinks 0.014 fC,
  the DAC cell's replica group 0.011 fC, and the Gm halves of either cell no
  more than without mismatch. The signal cell's CMI sat 40 mV above the DAC
  cell's, and its halves dumped 4.0 fC of common-mode charge a cycle against
  0.6 fC without mismatch. DC runs of the cell alone over 24 seeds gave 62 nA
  of common-mode current one sigma at full scale, most of it the balance
  amplifier's offset driven through the 0.28 MOhm load of RO.
- REFP and REFN. The DAC Gm gates couple the ripple of their PMOS sources back
  onto REFP and REFN, which the filters leave at about 160 kOhm at 1 MHz. The
  two halves' sources follow the ripple unequally at full scale, so REFP -
  REFN carried 0.14 mV of ripple at tt, about 0.016 fC of DAC charge.

Attempts, in order:

1. A four times larger degeneration (1/16 um, 220 kOhm) with a wider PMOS
   (4/10 um) and a narrow sink, which cuts the ripple on the PMOS source to
   about 0.6. DC and AC runs of the cell alone over 24 seeds gave 6 dB less
   residual, but the common-mode loop lost its phase margin (-21 degrees at ff_hot on
   the extracted core) with the larger amplifier devices. Back at the 2/10 um
   PMOS with a 0.46 MOhm load, ih_thd fell to -47.1 dBc at ss_cold, -50.9 dBc
   at tt and -51.9 dBc at ff_hot (signoff sim, extracted core), because source
   degeneration of a square-law device adds third-order distortion, and
   ih_psrr read 18 dB at every corner and sample. Not taken.
2. A capacitor from VDD to CMI, so that the sinks take the ripple current, and
   a faster balance amplifier (16 times its tail). In AC runs of the two cells
   over seeds the first cut the gain change by a third but made the residual
   worse, because the sinks then carry the whole ripple current of the
   degeneration and their mismatch converts it, and the second did not move
   it. Not taken.
3. Sizing for the match of the two cells: degeneration 2/8 um and sinks
   2/16 um (the same values at four times the area), the mirror 1/8 um and the
   load of RO 0.42/14 um (0.54 MOhm at tt), with the tail at 0.75/10 um to fit
   the rows. The common-mode current spread fell from 62 nA to 18 nA one sigma
   and the cell's offset from 2.5 mV to 2.1 mV (DC runs, 24 seeds), the
   current THD stayed at -69 dB to -74 dB, and the loop kept 65 degrees on
   the extracted core. ih_psrr at tt read 31.3 dB to 41.1 dB in samples 1 to
   5, but 34.5 dB without mismatch and 26.7 dB at ss_cold, because the
   REFP - REFN ripple of the DAC gates was now the larger part.
4. The cell of attempt 3 with a 1.9 pF kit MIM capacitor across REFP and
   REFN. Scratch runs of the direct steering without mismatch went from
   36.3 dB to 45.2 dB at tt and from 27.3 dB to 34.2 dB at ss_cold. signoff
   sim of ih_psrr on these cells (extracted core, worse steering) gave
   42.3 dB, 32.7 dB and 44.8 dB at tt, ss_cold and ff_hot, and 27.6 dB,
   37.1 dB, 35.3 dB, 34.6 dB and 31.8 dB in samples 1 to 5. Samples 6 to 10
   gave 35.2 dB to 56.1 dB with the steering direct; their crossed runs were
   stopped to free the machine for CI. ih_thd gave -53.6 dBc, -54.9 dBc and
   -54.6 dBc. Mismatch one group at a time in sample 1 (crossed) left no group
   far above the 0.008 fC of no mismatch (the signal replica group 0.012 fC,
   the signal degeneration 0.011 fC) against 0.045 fC for the whole sample,
   so no single group sets it.

The CI run of commit ffb53a7, which held the cells of attempt 4, read ih_psrr
at 42.3 dB, 32.7 dB and 44.8 dB and the ten samples at 27.6 dB to 42.5 dB
(extracted core), but
failed model_sndr and model_agreement at ss_cold: the model bench's charge
fit left 0.95 fC rms against its limit of 3 % of the 13.9 fC DAC charge. The
larger sinks triple the gate load of CMI, and the common-mode loop, 0.4 MHz
at ss_cold, slews after the supply ramp. In the model bench's deck with
probes added (ss_cold, extracted core) CMI overshot to 0.84 V and came within
10 mV of its final 0.72 V only 2.4 us after the ramp, so the DAC Gm's output
swing grew by a quarter over the fitted transfers, where the cell before came
within 10 mV after about 1.6 us. Fitted from transfer 40 of a 7.1 us record
the residual fell to 0.13 fC, so the fit holds once the loop has settled. The
MIM also slowed REFP - REFN: the reset leaves it at 0.197 V at ss_cold, and
it was still at 0.201 V 7 us later, against 0.202 V within 3 us before. The
cells of attempt 4 were therefore not taken. The committed Gm cell and
reference are those of commit bdaf93d, and ih_psrr_mismatch stays pending
with its figure on them.

Loss gain at ff_hot
-------------------

technique_gain is 0.94 at ff_hot against at most 0.7 (CI run of commit dd6f548,
extracted core), 0.84 with the 7 uA sinks (CI run of commit 33d0978). A
small-signal C-V run (single device, kit models) of the 3.9/3.9 um sampling MOSCAP gives 48.6 fF at VICM
against 111.6 fF at 0.8 V at tt (0.44), 37 fF at ss_cold (0.33) but 66.8 fF at
ff_hot (0.60), because the kit's nfet_01v8 leaves inversion slowly and its
threshold is lowest there. Moving VICM down to 0.125 VDD and 0.1 VDD gave 0.85
and 0.93 at ff_hot (ih_loss scratch runs, schematic, against 0.92 for 0.15
VDD), so the lower common mode buys little and costs the sinks their
saturation. An accumulation-mode varactor with its well on a bias between VICM
and the phi1 level would switch at the same voltage at every corner, but it
changes the drawn core and was not tried. The row stays pending.

All of these figures came from ih_loss at the project's reltol of 2e-3, where
the bench read its own time step. Scratch runs of the signoff-written ih_loss
deck on the committed cells (extracted core), with only reltol changed:

===========  =================  ==========  ==========  ==========  ==========
Corner       Figure             2e-3        5e-4        1e-4        5e-5
===========  =================  ==========  ==========  ==========  ==========
tt           loss_moscap        0.0240      0.0191      0.0181      0.0181
tt           loss_mim           0.0316      0.0326      0.0333      0.0334
tt           loss_ratio         0.760       0.586       0.544       0.543
ss_cold      loss_ratio         0.411       not run     0.386       0.386
ff_hot       loss_moscap        0.0249      0.0231      0.0230      0.0230
ff_hot       loss_mim           0.0341      0.0295      0.0292      0.0292
ff_hot       loss_ratio         0.731       0.785       0.788       0.788
===========  =================  ==========  ==========  ==========  ==========

1e-4 and 5e-5 agree to 0.1 %, so ih_loss now runs at 1e-4 (about 250 s of CPU
a run against 100 s). technique_gain is then met at tt (0.544) and ss_cold
(0.386) and missed at ff_hot (0.788). The ratio follows the sampling MOSCAP's
phi2-to-phi1 capacitance ratio of the C-V runs above (0.33, 0.44 and 0.60 at
ss_cold, tt and ff_hot) with a slope of about 1.4, so no mechanism beyond the
MOSCAP's own capacitance at VICM is needed to explain it once the time step is
fine enough; the earlier ratio above one at ff_hot (1.29, CI run of commit
c89768f) was not rerun at 1e-4. The loss was not split by mechanism in the two
fixtures side by side, and the phi2 bias of the MOSCAPs that would set their
phi2 capacitance alike at every corner was not built. The fast crossings were
not rerun. model_loss, which gives the model its loss, still runs at 2e-3
(listed as model_loss_tolerance).

The MIM reference was not of equal capacitance. ih_loss compared the MOSCAP
arrays with MIM units of a fixed 7.2 um side, drawn for the phi1 capacitance
at tt. The kit's MIM capacitance moves with the capacitor corner while the
MOSCAP's phi1 capacitance hardly moves (single-device AC runs at 0.8 V of the
signoff-written decks' models, schematic): the 7.2 um MIM is 93.7, 108.0 and 123.6 fF at
ff_hot, tt and ss_cold, the 3.9/3.9 um MOSCAP 111.1, 111.6 and 111.8 fF. At
ff_hot the reference was 16 % smaller than the capacitor it stood for, so it
lost less and the ratio read high; at ss_cold it was 11 % larger and the
ratio read low. ih_loss now sets the MIM side at the corner of the run: two
AC runs of a probe MIM unit give the root of its capacitance as a line in
the side, a third confirms the match with a probe MOSCAP unit at 0.8 V, and
the measurement fails if the two differ by more than 1 % (c_moscap_phi1_ff
and c_mim_ff are printed). The sides came out at 7.32, 6.84 and 7.85 um.
signoff sim of ih_loss (committed cells, extracted core, reltol 1e-4) then
gives:

===========  ===========  ==========  ==========  ===================
Corner       loss_moscap  loss_mim    loss_ratio  loss_ratio, 7.2 um
===========  ===========  ==========  ==========  ===================
tt           0.0181       0.0343      0.529       0.544
ss_cold      0.0149       0.0354      0.421       0.386
ff_hot       0.0230       0.0340      0.678       0.788
===========  ===========  ==========  ==========  ===================

The loss by mechanism, both fixtures side by side, comes from scratch runs of
the same decks with the matched sides and a zero-volt probe in every branch
that meets CIP or CIN (extracted core; the Ci array, the phi2 and reset switches that bring
Cs and Cdac, the common-mode comparator, the sinks and the decision
comparator). Each branch's differential charge over one cycle, from one PH2
fall to the next, was fitted against CIP - CIN at the start of the cycle over
55 decaying cycles; the slope is the capacitance that the branch takes from
the integrator a cycle, and the slopes add up to the Ci array's own within
1 %:

===========  ========  ==================  ===========  ===========
Corner       Fixture   Cs, Cdac, switches  sinks        comparator
===========  ========  ==================  ===========  ===========
tt           MOSCAP    110.4 fF            38.0 fF      -1.3 fF
tt           MIM       226.2 fF            32.3 fF      -2.9 fF
ss_cold      MOSCAP    89.4 fF             20.2 fF      -0.7 fF
ss_cold      MIM       226.0 fF            37.8 fF      -3.5 fF
ff_hot       MOSCAP    143.5 fF            40.7 fF      -2.0 fF
ff_hot       MIM       224.6 fF            35.5 fF      -3.0 fF
===========  ========  ==================  ===========  ===========

The common-mode comparator takes under 0.05 fF. The transfer path alone
gives 0.49, 0.40 and 0.64 MOSCAP against MIM, which is the C-V ratio of the
sampling MOSCAP at VICM with the junctions and wiring added to both. The
sinks take a quarter of the MOSCAP loss at tt and ff_hot: they remove about
100 to 133 fC a side each cycle, and that charge rises by about 0.3 of itself
a volt of CIP or CIN, from their drain capacitance, charged to the node at
each enable and emptied between, and from their output conductance (a
single-sink scratch run at tt, schematic: 75 fF of slope for an enable of 20 ns, 28 fF
of it from the DC output conductance). No other mechanism adds loss to the
MOSCAP fixture. A scratch run of the old deck with VICM at 0.125 VDD at
ff_hot (extracted core) left loss_moscap at 0.0234 and raised loss_mim from 0.0292 to 0.0313,
as the sinks, enabled more often, leaked more in both fixtures. The sinks
were not changed. The fast crossings are in Crossings.

Common-mode sinks short of capacity at ff_hot
---------------------------------------------

With 5 uA sinks the integrating common mode met its target at cycle 33 but
crept 13 mV to 17 mV above it by cycle 288 at ff_hot (CI run of commit
dd6f548), where Cs and Cdac bring about 163 fC a side against about 159 fC that
the sinks remove in the shortest phi1. The sinks now mirror 2.75 times the VBN
reference (about 7 uA), and the same run at x = 0.5 ends 12 mV high instead of
17 mV (modulator_dc at ff_hot, extracted core), so part of the creep is not
capacity. The row vicm_settled holds at cycle 33 with a 40 mV window.

Integrator common mode drifted from the fine-step run
-----------------------------------------------------

On the present Gm cell and bootstrapped switch (cells of commit a4a8e5d,
extracted core), `make reference` fails at tt with the CI deck. CIP - CIN
agrees with the 20 ps run within 0.01 mV, but the common mode rises against it
by 0.074 mV a cycle, and a common-mode sink decision 0.49 mV from VICM goes the
other way in cycle 29. Finer steps over each switch edge (PHR fall, PH1 rise,
PH1 fall, PH2 rise) each removed part of the drift, while finer steps over the
PH1 settling or the PH2 transfer removed none. With trtol=0.5 (reltol pinned at
2e-3) the reference agreed at all three corners over 41 cycles (at most
0.017 mV on CIP - CIN and 0.26 mV on the common mode), but one run of 288
cycles then takes 1090 s to 1133 s of CPU, about 2500 Newton iterations a
cycle. That deck is not in CI yet, because its runs would pass the bench's
25-minute limit on a loaded machine. The density figures of the CI deck are
unchanged by it at x = 0.25 (density_error 0, 0 and 0.0078 FS at tt, ss_cold
and ff_hot).

An iteration costs 1.6 ms to 2.4 ms, three quarters of it in loading the 780
MOSFETs of the modulator, most of them in the kit standard cells. The 5-minute
budget allows about 660 iterations a cycle. trtol=7 needs 805 and already
decides the common mode wrongly in cycle 7; abstol, vntol and itl4 change
nothing, Gear costs 46 % more and bypass moves CIP - CIN by 0.35 mV within two
cycles. No simulator setting reaches the budget.

Modulator runs over the bench time-out
--------------------------------------

The CI run of commit 33d0978 (62.5 minutes of wall time, 405 minutes of CPU)
ended in SIGNOFF FAIL: 8 of the 15 modulator_dc runs had not finished after the
bench's 25 minutes, because other simulations were sharing the eight cores for
the first part of the run. The other rows measured in that run held (ih_thd,
ih_psrr, gm_cm_stability, comparator, clkgen rows, the planted fault), and
cutloss_core.toml was not reached. The bench now allows 40 minutes.

Equal time stamps in a modulator record
---------------------------------------

The CI run of commit 9bb3fd2 (34 minutes of wall time, 252 minutes of CPU, on an
idle machine) ended in SIGNOFF FAIL on one run only: at tt, x = -0.25, the
record reader refused mod.txt because its time column did not increase at line
81078. Inside a comparator regeneration ngspice had taken steps of a few
femtoseconds, and wrdata prints time to 11 digits, so four rows carried the
same printed time. The reader now keeps the last row of each run of equal
times and still refuses a time that goes back. Read again from the same
record, that run gives density_error 0.0078 FS, power 107.9 uW and a common
mode 11.4 mV below target at cycle 33, and every other row of that CI run
held as listed in the README.

Model fit read the decision after it changed
--------------------------------------------

The first fit of the closed-loop run (signoff sim of model_blocks at tt,
extracted core) gave negative q1 and
q_dac, because the steering bit was read in the middle of the window from PH2
rise to the next PH1 rise. The comparator decides again in phiR, inside that
window, so about half the transfers were paired with the next decision. The
bit is now read in the middle of the PH2 pulse, which the steering uses.

Model fit residual at ss_cold
-----------------------------

With the project's reltol of 2e-3 the closed-loop run gave a charge fit
residual of 0.90 fC rms against a DAC charge of 14.6 fC at ss_cold (signoff sim
of model at ss_cold, extracted core), over the 3 % that the fit accepts, while tt passed with
0.11 fC. Part of it was the common-mode start-up, still visible in the first
transfers at ss_cold, and part the solver noise of about 1 fC that the charge
benches already met. model_blocks now runs at reltol 5e-4 and skips the first
16 transfers, and the residual is 0.34 fC at ss_cold and 0.05 fC at tt. The
block run costs about 2.5 times the CPU.

Gm charge lags its input
------------------------

Fitted against the input averaged over each phi1, the charges of the
closed-loop run left a residual of 1.06 fC rms that followed the cosine of the
test sine (signoff sim of model_blocks at tt, extracted core). The Gm charge lags its input by about a quarter of a cycle. A
term in the slope of the input took the residual to 0.16 fC and moved q1 by
3 %, so the fit carries that term and the model, whose inputs are DC or a 20 kHz
sine, leaves it out.

Logic and model benches
-----------------------

- The decimator flow read its clock period from the SDC as picoseconds, so a
  50 ns clock would have become a 50 ps synthesis target. config.mk sets
  ABC_CLOCK_PERIOD_IN_PS = 50000.
- OpenSTA reports a slack of about 1e30 when no path is constrained, which
  would have passed. The slack script stops with an error then.
- The route violation reader was first handed two files by the flow script and
  stopped with its usage message. It takes the detailed-route log alone.
- A vvp failure was reported by its last output line, which is only the time
  stamp of the stop. The model runner now reports the first line that names an
  error.
- A known-answer test of the SNDR measurement put tones at bins 3 and 5, which
  share bin 4 under the Hann window, and was 0.3 dB off. The second tone is at
  bin 7.

Planted model fault that gave no figure
---------------------------------------

The first planted fault for the model gated the RST precharge of Ci with PHR.
The precharge current then ran through the charge probes of model_blocks, the
fit found no input charge, and the model bench stopped with an error at every
corner. The fault check of the CI run of commit bf235ab failed it, because a
row that gives no value is not a row that went from pass to fail. The fault is
now REFP taken from the wrong divider tap, which moves q_dac and leaves a fit
and an SNDR to judge.

Simulation targets without the drawn core
-----------------------------------------

`make offset` on a fresh tree stopped at once, because the drawn core is
simulated from build/layout/cutloss_ih_core.gds and only `make test` drew it.
make dc, reference, crossings-blocks, crossings-modulator and offset now draw the
core first.

Fault patch against a changed cell
----------------------------------

The planted fault comparator_inputs_swapped is a patch whose context held the
old 2/0.3 um input pair. After the pair was resized, the patch no longer
applied, and the fault check of the CI run of commit c89768f could not plant
it. The patch now swaps the gates of the 16/2 um pair. A planted fault has to
be regenerated with every change to the lines it touches.


Earlier CI runs
---------------

- Commit 3a9afc4 (ih_psrr with the steering held and two ripple phases at
  reltol 5e-5, ih_loss at 1e-4): 50.4 minutes of wall time and 379 minutes of
  CPU, SIGNOFF OPEN for cutloss with only ih_psrr_mismatch (29.6 dB in sample 1),
  technique_gain (0.788 at ff_hot), clkgen_nonoverlap and clkgen_steering
  failing and the three planted faults caught, SIGNOFF PASS for cutloss_core.
  Every other figure equal to the CI run of commit 0214f9a. The spec group
  took 2841 s.
- Commit 7c7fe49: 26.3 minutes of wall time, the same verdicts with
  technique_gain failing at tt and ff_hot under the bench's earlier reltol.
- Commit a68196f (hand-sized phase generator): the first eight modulator runs
  hit the bench's 40-minute time-out while other simulations shared the
  machine, and the run was stopped after 41 minutes. The run of commit
  b5b229b was cut off when the machine was shut down, and gave no verdict.
- Commit c89768f (larger comparator pair): 85.7 minutes of wall time and 595
  minutes of CPU in a clean clone with an empty HOME, SIGNOFF FAIL for
  cutloss. The spec check was open with only ih_psrr_mismatch and
  technique_gain failing, and two of the three planted faults were caught,
  but the planted comparator fault's patch still held the old input pair and
  did not apply (Fault patch against a changed cell). .ci/run stops at the
  first configuration that fails, so cutloss_core.toml was not run. One
  modulator run took 21.6 to 28.1 minutes of CPU with eight at once, against
  12 to 14.5 minutes before the pair was enlarged (commit bf235ab).
- Commit 73ae277: ``signoff run signoff/cutloss.toml --only faults`` in a
  clean clone applied the regenerated patch, and the patched comparator bench
  gave no comparator_delay value at any corner. Its verdict was not waited for.
- Commit ec4a10c: 67.6 minutes of wall time and 382 minutes of CPU, SIGNOFF OPEN
  for cutloss with only ih_psrr_mismatch and technique_gain failing and the
  three planted faults caught, SIGNOFF PASS for cutloss_core. The transistor
  part of one modulator run took 840 s to 964 s and its block runs 180 s to
  230 s.
- Commit 83c8c41: 48.4 minutes of wall time, cutloss_core signed off (zero DRC
  errors, LVS match, core_cm_stability 78.0, 79.5 and 77.6 deg, the planted
  layout fault caught, cutloss_ih_core.area_um2 = 6709.7).
- Commit c108fa7 (reference filters): the figures of the run of commit c0c863f
  below, but SIGNOFF FAIL, because the planted fault refp_wrong_tap no longer
  moved model_sndr with the reference filters in place.
- Commit c0c863f: 42.6 minutes of wall time and 319 minutes of CPU, SIGNOFF
  OPEN for cutloss with only the two clkgen gaps failing and the three
  planted faults caught, SIGNOFF PASS for cutloss_core. ih_psrr then tied
  both DAC Gm inputs to VCM with the signal at zero (50.6 dB, 52.0 dB and
  49.6 dB, and 32.1 dB at worst over the samples, extracted core). One modulator_dc run took
  7.0 to 8.9 minutes of CPU.
- Commit ffb53a7 (the Gm cell and MIM of attempt 4 under supply rejection at
  full scale): 57.1 minutes of wall time and 419 minutes of CPU in a clean
  clone with an empty HOME, SIGNOFF FAIL for cutloss (its figures and cause
  under supply rejection at full scale). refp_wrong_tap could catch nothing
  because model_sndr failed without it, and cutloss_core.toml was not run.
