cutloss-modulator datasheet
===========================

cutloss-modulator is a first-order, single-bit, quasi-passive delta-sigma ADC
for SKY130 at 1.8 V. It runs from a 20 MHz clock at an oversampling ratio of
128, which gives a 78.125 kHz band, and digitises on-die telemetry beside logic.
There is no op-amp. An inverter-based Gm cell turns the differential input into
charge on sampling MOS capacitors, a matched Gm cell turns the reference
REFP - REFN into charge on DAC MOS capacitors, and both charges pass to
integrating MOS capacitors whose sign a StrongARM comparator reads each cycle.
The sampling and DAC capacitors sit in inversion while they are charged and in
depletion while they share charge with the integrator, so each transfer leaves
less charge behind than a linear capacitor of the same size would. A sinc2
decimate-by-128 filter gives 15-bit words at 156.25 kS/s.

Block diagram
-------------

.. code::

                 +---------+ GMP,GMN +-----------+ CSP,CSN +------+
   INP,INN ----->| Gm      |-------->| bootsw x2 |-------->|  Cs  |--phi2--+
                 +---------+         +-----------+         +------+        |
                 +---------+ GDP,GDN +-----------+ CDP,CDN +------+        v
   REFP,REFN --->| Gm DAC  |-------->| bootsw x2 |-------->| Cdac |--phi2--> Ci (CIP,CIN)
                 +---------+         +-----------+         +------+ steered  |
                                                                   by Y      +--> cmcomp, sinks
   divider: VCM REFP REFN VSCM VICM VRS VBN                                  v
   phases: CLK, RST_N -> PH1 PH2 PHR CKC RST                   comparator -> Y -> BS -> sinc2 -> WORD, VALID

Ports
-----

==========  =========  ===========================================================
Port        Direction  Function
==========  =========  ===========================================================
VDD, VSS    supply     1.62 V to 1.98 V
INP, INN    in         differential input about VCM, full scale 0.125 VDD peak
VCM         out        input common mode, 0.45 VDD from the divider
CLK         in         20 MHz clock, 50 % duty
RST_N       in         active-low reset, at least four CLK cycles
BS          out        bitstream, retimed on the rise of phi1
WORD[14:0]  out        decimator word, 0 to 16384, density = 2 WORD / 16384 - 1
VALID       out        high for one CLK cycle when WORD is new
==========  =========  ===========================================================

The modulator (cutloss_mod) has the ports VDD VSS INP INN CLK RST_N VCM BS. The
decimator (cutloss_sinc2) is logic in the kit's sky130_fd_sc_hd cells with the
ports CLK RST_N BS WORD VALID.

Timing
------

=================================  =================  ======================================
Quantity                           Value              Source
=================================  =================  ======================================
phi1 (sampling), shortest          at least 22 ns     clkgen rows
phi2 (transfer)                    3 ns to 10 ns      clkgen rows
phiR (reset and comparator clock)  at least 13 ns     clkgen rows
gaps between the phases            at least 0.3 ns    clkgen rows, unmet at ff_hot
decision to BS                     one cycle          BS is retimed at the next phi1
RST release after RST_N rises      1 ns to one cycle  at the PH1 rise after a CLK low
reset to first valid decision      four cycles        RST_N low, Ci precharged to VICM
decimator group delay              128 cycles         6.4 us
first decimator word               128th CLK edge     after the release of RST_N
=================================  =================  ======================================

phi1 and phiR follow CLK high and CLK low, so the clkgen rows hold only for a
CLK duty cycle of 45.6 % to 57.7 % at ss_cold (scratch runs of the phase
generator in its design review).

BS changes on the rise of phi1, which follows the rise of CLK, and is stable
at the falling CLK edge, where the benches read it. The decimator registers BS
on the rising CLK edge, where BS still holds the bit of the cycle before, so
its hold margin is the delay from the CLK pin to BS. No run of the project
gives that delay at any corner.

Operating conditions
--------------------

=======================  =============================================
Condition                Range
=======================  =============================================
Supply                   1.62 V to 1.98 V (1.8 V typical)
Temperature              -20 C to 100 C
Clock                    20 MHz
Input common mode        0.45 VDD (VCM)
Full scale               0.125 VDD differential peak (225 mV at 1.8 V)
Source impedance         1 kOhm and 1 pF a side in every bench
=======================  =============================================

Offsets and gain errors are untrimmed. The corners of the tables below are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V,
100 C, low R and C).

Performance
-----------

Every figure below comes from one `.ci/run` in a clean clone with an empty HOME
for commit 0b87947 (signoff run of signoff/cutloss.toml, SIGNOFF OPEN with only
the pending rows failing, and signoff/cutloss_core.toml, SIGNOFF PASS). The
transistor rows simulate the extracted cutloss_ih_core (C-only) with the other
blocks as schematics, the model rows come from the real-number model fitted to
those runs, and the decimator rows from logic simulation and the flow. Where a
row has five DC inputs, the worst of them is given.

==============================  ===============  ========  ========  ========  ==============
Row                             Limit            tt        ss_cold   ff_hot    Source
==============================  ===============  ========  ========  ========  ==============
density_error (FS)              at most 0.02     0.0156    0.0078    0.0156    extracted
model_agreement (FS)            at most 0.016    0.0078    0.0078    0.0078    model, extracted
model_sndr, -6 dBFS (dB)        at least 46      50.6      49.7      51.7      model
ih_thd (dBc)                    at most -50      -54.1     -57.7     -55.7     extracted
ih_psrr (dB)                    at least 30      40.7      30.7      44.5      extracted
ih_psrr, 10 mismatch samples    at least 30      25.1      \-        \-        extracted, unmet
comparator_delay (ns)           at most 10       1.14      2.19      0.76      schematic
power (uW)                      at most 200      114.2     59.6      196.4     extracted
gm_cm_stability (deg)           at least 60      78.0      79.5      77.6      extracted
vicm_settled (mV)               within 40        12.3      -9.4      31.7      extracted
technique_gain                  at most 0.7      0.529     0.422     0.678     extracted
clkgen_nonoverlap (ns)          at least 0.3     0.345     0.519     0.258     schematic, unmet
clkgen_steering (ns)            at least 0.3     0.277     0.447     0.201     schematic, unmet
==============================  ===============  ========  ========  ========  ==============

The specification gives power at typical. The ss_cold and ff_hot figures are
the highest of the five inputs at those corners. ih_psrr drives the DAC Gm
inputs from REFP and REFN of a second reference on a ripple-free supply, so
they sit at their divider levels and carry no ripple, and holds the DAC
steering for the whole record with the signal input at full scale: x = -1
with the steering direct and x = +1 with it crossed. It takes the ripple's
charge from runs with the ripple at 0 and 180 degrees; the worse state is
given. Its mismatch run is at tt only, and its 10 samples read 25.1 dB to
41.3 dB, 3 of them below the 30 dB limit, so ih_psrr_mismatch stays on the
pending list. VCM, REFP and REFN are low-pass filtered in the reference, which
cuts the common-mode supply ripple on the DAC Gm inputs. REFP - REFN still
carries 0.017 of the supply ripple at 1 MHz at tt and 0.048 at ss_cold
(scratch AC runs of cutloss_ref, schematic, named under reference_ripple in
the pending list), a ripple of the full scale that ih_psrr
leaves out. At a full-scale input with REFP and REFN from cutloss_ref, as in
the modulator, the supply rejection falls below 30 dB at ss_cold. No bench of
the project runs that case; the reference alone gives 26.4 dB there (the
same AC run), and the
case stays on the pending list. With the DAC
Gm inputs at VCM, the signal at zero and the steering taken from the
comparator, the samples read 18.9 dB to 30.6 dB (the project's stretch row
ih_psrr_decided).
technique_gain compares the MOSCAP arrays with MIM capacitors sized at each
corner to the MOSCAP's phi1 capacitance. technique_gain and the clkgen gaps are
the project's own rows. The clkgen bench loads the phases with the cells they
drive in the modulator. The two gaps stay on the pending list with their
analysis in the design failures note.

The model's stretch row of 52 dB is missed at the three corners (51.7 dB at
best, 52.7 dB at tt in the CI run of commit 3a9afc4; not analysed), and the supply
rejection stretch row of 40 dB is met at tt and ff_hot and missed at ss_cold
and in 9 of the 10 mismatch samples.

=========================================  ==============================================
Decimator                                  Result
=========================================  ==============================================
decimator_bench                            0 failures in 1024 words (at least 256)
decimator_reset                            0 unknown output bits after reset
setup slack, slow and fast (ns)            33.0 and 37.8, with a 5 % derate
hold slack, slow and fast (ns)             0.52 and 0.14, with a 5 % derate
detailed-route violations                  0
=========================================  ==============================================

Noise
-----

The noise figures are an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient run. The model bench runs
.noise on both Gm cells in phi1 and adds the kT/C noise of sampling and
resetting Cs and Cdac (Real-number model note). In the CI run of commit
0b87947 the resulting charge noise per cycle is 0.101 fC rms at tt, 0.080 fC
at ss_cold and 0.128 fC at ff_hot, against a full-scale charge q1 of 23.1,
14.9 and 28.4 fC. The comparator noise is shaped by the loop and is not in the
estimate. With quantization noise and the integrator loss, the model gives the
SNDR of the table.

Power, area and figure of merit
-------------------------------

The modulator draws 114.2 uW at tt (the highest of the five inputs), 59.6 uW
at ss_cold and 196.4 uW at ff_hot, with the decimator excluded. The drawn core
cutloss_ih_core is 94.3 um by 71.2 um (6709.7 um2, signoff run of
signoff/cutloss_core.toml in the same CI run) against the budget of 3000 um2,
which is unmet and pending. The other blocks are not drawn. The decimator
placed 5215 um2 of standard cells at 48 % utilization (the flow's final report
in the same CI run).

The Schreier figure of merit, SNDR + 10 log10(BW/P) with BW = 78.125 kHz, is
137.7 dB at the worst corner (ff_hot, 51.7 dB and 196.4 uW), 139.0 dB at tt and
140.9 dB at ss_cold, from the model's SNDR and the power of the extracted
core in the same CI run.

The model runs about 1.3 x 10^5 to 2.6 x 10^5 times faster per cycle than the
transistor modulator (model_speedup in the same modulator_dc runs, CPU on one
thread with eight runs at once, Icarus compile included).

Curves
------

.. image:: dc_transfer.png

DC transfer, density against x at the three corners, with its error (the red
lines are the 0.02 FS limit). 256 counted cycles quantize the density in steps
of 0.0078 FS.

.. image:: model_spectrum.png

Model output spectrum at tt, -6 dBFS at 20.45 kHz, 65536 cycles through a Hann
window. The red line is the band edge at 78.125 kHz.

.. image:: thd_spectrum.png

Charge-transfer spectrum of the integrate-and-hold, the last 64 transfers of a
full-scale sine at 3 fs/64 (ih_thd).

.. image:: core_layout.png

The drawn core.

The first three plots were made by `make plots` (py/cutloss/plots.py) from the
records of the CI run of commit 0214f9a, and the layout plot by
`$PYTHON_EXE layout/core_png.py build/layout/cutloss_ih_core.gds doc/core_layout.png 900`.

Open items
----------

signoff/pending lists what is unmet, with its best figure: the supply
rejection over the mismatch run at a full-scale input (25.1 dB at worst
against 30 dB), the offset over
mismatch (sigma 0.039 FS against 0.01 FS, make offset) and the comparator's
share of it (2.1 mV one sigma against 1.6 mV, make comparator-offset), the
crossings on the present cells, the core area, VRS tracking, the gaps of the
phase generator with its real loads, the CPU budget of one modulator run and
the ripple of the full scale, with which the supply rejection at a full-scale
input falls below 30 dB at ss_cold.
