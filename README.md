# cutloss-modulator

cutloss-modulator is a first-order, single-bit, quasi-passive delta-sigma ADC for
SKY130 at 1.8 V (1.62 V to 1.98 V, -20 C to 100 C). It runs from a 20 MHz host
clock at OSR 128 over a 78 kHz band and digitises on-die telemetry beside an
accelerator's logic. An inverter-based Gm cell turns the differential input into
charge on sampling MOS capacitors, and a matched copy of the same cell turns the
static reference REFP - REFN into charge on DAC MOS capacitors. Both charges pass
to integrating MOS capacitors, whose sign a StrongARM comparator reads. There is
no op-amp. The sampling and DAC capacitors are MOS capacitors that sit in
inversion while they are charged and in depletion when they share charge with the
integrator, so each transfer leaves less charge behind than a linear capacitor of
the same size would.

```
                 +------------+ GMP,GMN +----------+ CSP,CSN +-------+
 INP,INN ------->| Gm signal  |-------->| bootsw x2|-------->|  Cs   |--phi2--+
                 +------------+         +----------+         +-------+        |
                 +------------+ GDP,GDN +----------+ CDP,CDN +-------+        v
 REFP,REFN ----->| Gm DAC     |-------->| bootsw x2|-------->| Cdac  |--phi2--> Ci (CIP,CIN)
                 +------------+         +----------+         +-------+  steered |  |
                                                                        by Y    |  +--> cmcomp --> sinks (VICM)
 reference divider: VCM REFP REFN VSCM VICM VRS VBN                            v
 phase generator: CLK, RST_N -> PH1 PH2 PHR CKC RST            comparator --> Y, YB --> BS
```

The plan behind the circuit, with its levels, phases and ports, is in
doc/architecture.rst. The faults found in it and their fixes are in
doc/design_review.rst, and the failures met while building it are in
doc/failures.rst.

## Results

The core cutloss_ih_core is drawn and every transistor row of
signoff/cutloss.toml simulates its C-only extraction, with the other blocks as
schematics. The figures below come from `.ci/run` in a clean clone with an empty
HOME for commit c89768f, which has the larger comparator input pair. Every row
below had its figure in that run; the rows not met are the two pending ones.
The run took 85.7 minutes of wall time and 595 minutes of CPU, and ended in
SIGNOFF FAIL for cutloss: the spec check was open with only the two pending rows
failing, and two of the three planted faults were caught, but the fault check
could not apply the planted comparator fault, whose patch still held the old
input pair. The patch is fixed in the next commit, 73ae277 (Design failures, fault patch
against a changed cell). On that commit, `signoff run signoff/cutloss.toml
--only faults` in a clean clone applied the regenerated patch, and the patched
comparator bench gave no comparator_delay value at any corner, the outcome that
the fault check of the CI run of commit 83c8c41 counted as caught; the verdict
of that fault run was not waited for, and the whole of CI has not been run on
73ae277 or later. Because .ci/run stops at the first configuration that
fails, signoff/cutloss_core.toml was not run in it. cutloss_core was signed off on commit 83c8c41 (zero DRC errors,
LVS match, core_cm_stability 78.0, 79.5 and 77.6 deg, the planted layout fault
caught, cutloss_ih_core.area_um2 = 6709.7); the core has not changed since. The
model rows come from the real-number model fitted at each corner, and the
decimator rows from logic simulation and the flow. Rows not met are listed with
their best figures in signoff/pending, which CI prints. The datasheet
(doc/datasheet.rst) gives the same figures with the noise estimate and the curves.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt: density error at five inputs | at most 0.02 FS | 0.0156 | | | met |
| density_error | at most 0.02 FS | 0.0156 | 0.0156 | 0.0156 | met |
| power (tt, five inputs) | at most 200 uW | 117.0 | | | met |
| ih_thd | at most -50 dBc | -59.5 | -56.2 | -54.7 | met |
| ih_psrr | at least 30 dB | 56.9 | 44.4 | 56.5 | met |
| ih_psrr_mismatch (10 samples at tt) | at least 30 dB | 16.3 to 39.7 (4 of 10 below) | | | pending |
| gm_cm_stability | at least 60 deg | 78.0 | 79.5 | 77.6 | met |
| core_cm_stability (cutloss_core.toml) | at least 60 deg | met | met | met | met |
| comparator_delay | at most 10 ns | 1.13 | 2.19 | 0.76 | met |
| model_sndr (-6 dBFS, model) | at least 46 dB (stretch 52) | 53.1 | 48.8 | 51.5 | met (stretch met at tt only) |
| model_agreement (five inputs) | at most 0.016 FS | 0 | 0.0078 | 0 | met |
| decimator_* (tt only, the benches have no_corners) | no failures of at least 256 words, no unknown outputs, slacks at least 0, no route violations | 0 of 1024, 0, setup 33.0 and 37.8 ns, hold 0.52 and 0.14 ns (slow, fast), 0 | | | met |
| vicm_settled (project row) | within 40 mV of 0.15 VDD | 1.4 | 8.8 | 17.6 | met |
| technique_gain (project row) | at most 0.7 | 0.59 | 0.38 | 1.29 | pending |
| clkgen_* (project rows) | phi1 >= 22 ns, phi2 3 to 10 ns, phiR >= 13 ns, gap >= 0.3 ns | met | met | met | met |
| clkgen_steering (project row) | PH2D, PH2X apart from PH1 and PHR by at least 0.3 ns | 0.51 | 0.94 | 0.365 | met |

Power is 63.1 uW at ss_cold and 196.6 uW at ff_hot. The model runs 2.4 x 10^5 to 5.6 x 10^5 times faster per
cycle than the transistor modulator (model_speedup, printed by each modulator_dc
run).

## Offset over mismatch

`make offset` runs modulator_dc at x = 0 at tt over 10 fixed mismatch seeds
(crossings/cutloss_offset.toml, outside CI), beside one run without mismatch.
Each sample also fits the model to block runs of the same mismatched cells.
With the present decision comparator (16/2 um input pair), the signoff sim
command of make offset was run in a scratch tree whose cutloss_comp differs
from the committed one only in its comments (extracted core, cells otherwise
those of commit 0731ea4):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset, 16/2 um pair (FS) | -0.008 | 0.023 | -0.008 | -0.047 | 0.063 | 0.016 | -0.063 | 0 | 0.039 | -0.039 |
| mean of CIP - CIN (mV) | 1.0 | -2.8 | 2.8 | 3.6 | -9.7 | -0.6 | 6.6 | -1.2 | -4.0 | 5.3 |
| offset, 8/1 um pair (FS) | 0 | 0.039 | 0.008 | -0.047 | 0.070 | 0.016 | -0.055 | -0.008 | 0.047 | -0.047 |
| offset, 2/0.3 um pair, commit 82815c8 (FS) | 0.047 | 0.094 | 0.133 | -0.031 | 0.102 | -0.008 | -0.039 | -0.047 | 0.141 | -0.125 |

The mean is -0.002 FS and the sigma 0.039 FS against the budget of 0.01 FS one
sigma (0.043 FS with the 8/1 um pair, 0.089 FS with the old 2/0.3 um pair), so
the row stays on the pending list. The runs without mismatch give 0.

The loop holds the integrator at the comparator's trip point, and the leak
turns that into about 0.0065 FS per mV (Architecture, section Comparator
offset): the mean of CIP - CIN at the CKC rises (cycles 33 to
288) follows the offset of each sample. Taking that part out leaves 0.012 FS
one sigma, the Gm cells and the rest. The comparator alone
(`make comparator-offset`, slow input ramps, 10 seeds) has a trip point of
2.1 mV one sigma with the 16/2 um pair against 12.1 mV with the old one, but
in the loop the mean of CIP - CIN still spreads by 4.9 mV one sigma. Samples 4,
5 and 7 give nearly the same mean with the 8/1 and the 16/2 um pair (3.6 and
3.6 mV, -10.2 and -9.7 mV, 5.7 and 6.6 mV), so that part comes from devices
the two runs share, not from the input pair; it has not been found yet.

## Model

rtl/cutloss_mod_model.sv is the real-number model, one update a cycle, with its
charge polynomial, DAC charge, integrating capacitance and retention fitted at each
corner from block runs of the same cells, and a charge noise estimated from .noise.
The equations, the fit and the benches are in the Real-number model note
(doc/model.rst).

## Decimator

cutloss_sinc2 (rtl/cutloss_sinc2.sv) is the sinc2 decimate-by-128 filter, with a
15-bit word from 0 to 16384 and a one-cycle strobe at 156.25 kS/s. `make decimator`
runs its self-checking bench around the real-number model, its reset test and the
stock sky130hd flow (flow/decimator/run.sh, about 2 minutes of CPU on one core in a
signoff sim of decimator_flow). The
ports, the latency and the figures are in the Decimator note.

## Crossings

`make crossings` runs the shortest bench of each block at six crossings of
process, supply, temperature and passives (crossings/cutloss_crossings.toml).
The table and what it shows are in the Crossings note.

## Set-up and commands

The project needs ngspice and the sign-off command `signoff` on the PATH, the
SKY130 PDK under $PDK_ROOT, and Python 3 with venv. `signoff` is the project's
sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up and run the main job
(the DC transfer at typical, one run for each of the five inputs) and the tests:

    make dc
    make test

`make dc` prints each row of modulator_dc at tt, model_agreement included, and its
exit status stays non-zero while any of them is unmet.
`make test` runs the measurement tests with pytest, draws the core (`make layout`),
then runs `signoff run` whole on each configuration in signoff/. CI (.ci/run) installs what is missing and runs
`make test`.

One modulator run of 288 cycles took 21.6 to 28.1 minutes of CPU on one thread
with the CI deck (trtol=1, extracted core) in the CI run of commit c89768f, with
eight runs at once, against 12 to 14.5 minutes before the comparator pair was
enlarged; trtol=0.5, which the fine-step reference asks for, took 18 to 19
minutes on the older cells. All are over the 5-minute budget and on the pending
list. The bench is allowed 40 minutes of wall time in signoff/cutloss.toml, and
modulator_dc adds 2.7 to 4.8 minutes of block runs for the model. The whole of
CI took 85.7 minutes of wall time on 8 cores (595 minutes of CPU) for commit
c89768f and 48.4 minutes for commit 83c8c41, against the aim of 30 minutes;
most of it is the 15 modulator runs.

## Blocks and ports

Leaf cells are listed in signoff/cutloss.toml. cutloss_ih_core, cutloss_ih and
cutloss_mod are included by the testbenches. The ports differ from the plan of the
specification where the table says so.

| Cell | Ports | Function |
|---|---|---|
| cutloss_clkgen | VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST | phases and reset, kit standard cells |
| cutloss_bootsw | VDD VSS PH PHB IN OUT | bootstrapped NMOS switch, four on PH1 |
| cutloss_gm | VDD VSS INP INN VSCM OUTP OUTN CMO CMI | inverter Gm whose PMOS degeneration drop sets the common mode, through a sink biased by a replica half and a balance amplifier (CMO and CMI added, joined one level up) |
| cutloss_moscap | VDD VSS CSP CSN CDP CDN CIP CIN | sampling, DAC and integrating MOSCAPs |
| cutloss_ih_core | VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN CMOS CMIS CMOD CMID | two Gm cells and the MOSCAP arrays, drawn (CMOS to CMIS and CMOD to CMID joined in cutloss_ih, so the loops break at the core's ports) |
| cutloss_ih_sw | VDD VSS PH2 PH2D PH2X PHR PHRB RST GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN VRS VICM | phi2 transfer and DAC steering, phiR reset, Gm output shorts in phiR, RST precharge (changed: steered phi2 gates, VRS, no PH1) |
| cutloss_dac | VDD VSS PH2 Y YB PH2D PH2X | steering of the phi2 DAC transfer by the decision (changed: steers the transfer, not the Gm inputs) |
| cutloss_ref | VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN | divider, VRS follower, sink bias, RST precharge branch (RST, VRS, VBN added) |
| cutloss_comp | VDD VSS CKC PH1 RST INP INN Y YB BS | StrongARM, NAND latch, BS retimed at PH1 (PH1 added) |
| cutloss_cmcomp | VDD VSS CKC RST INP INN REF Y | common-mode StrongARM and latch (new) |
| cutloss_cm | VDD VSS PH1 RST EN CIP CIN VBN | switched common-mode sinks with their swap flip-flop (new) |
| cutloss_ih | VDD VSS INP INN DINP DINN VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIPX CINX CIP CIN | core, switches and common-mode path, included |
| cutloss_mod | VDD VSS INP INN CLK RST_N VCM BS | top, included |

## Testbenches

Every .sp deck in benches/ is a plain ngspice deck. signoff runs the block benches
itself at tt, ss_cold and ff_hot, and the two command benches compose the model_*
decks and benches/modulator_dc.sp with the header and netlist that signoff writes
for each corner (py/cutloss/spicedeck.py), so they simulate the same cells. The block benches are clocked through cutloss_clkgen and load each block
with its next stage, and inputs come through a real source impedance.

| Bench | What it runs | Prints |
|---|---|---|
| modulator_dc (command py/cutloss/modulator_bench.py) | the model's block runs (model_blocks, model_loss), then cutloss_mod from a supply ramp with every node at zero, RST_N low for exactly four cycles, 288 cycles at one DC input (`at` xin), then the model from the transistor state at cycle 33 | density_error, offset, full_scale_error, power_uw, vicm_33, vicm_288, vicm_error_33_mv, model_density, model_agreement, model_speedup |
| model (command py/cutloss/model_bench.py) | model_blocks, model_loss and model_noise at the corner, the fit, and the model in Icarus on a -6 dBFS sine at 20.45 kHz over 65536 cycles | sndr_db and the fitted parameters |
| decimator_bench, decimator_reset, decimator_flow (commands, no corners) | the sinc2 decimator around the model in Icarus, its reset test on the RTL and the synthesized netlist, and the stock sky130hd flow | failures, checked, unknown_outputs, setup and hold slacks, route_violations |
| ih_thd | integrate-and-hold fixture (phases, reference, cutloss_ih, comparator and steering as loads) with a coherent full-scale sine for 6 us, charge probes between the phi2 switches and Ci, the last 64 transfers | thd_dbc, q_fs_fc |
| ih_psrr | the same fixture with 10 mV of 1 MHz ripple on VDD and a 10 mV calibration tone at 1.75 MHz, 10 mismatch samples at tt | psrr_db |
| ih_loss | the same fixture twice, with the MOSCAP arrays and with MIM capacitors of equal phi1 capacitance, decaying with zero input | loss_moscap, loss_mim, loss_ratio |
| gm_cm_loop | cutloss_ih_core with its bootstrapped switches and cutloss_ih_sw, both balance loops broken at the core's ports (CMOS to CMIS, CMOD to CMID), with phi1 switches closed and with the outputs shorted in phiR; a second core loads the amplifier outputs | phase_margin_deg (the lowest) |
| comparator | cutloss_comp at plus and minus 1 mV about VICM, loaded by cutloss_dac | decision_ns (the worse sign) |
| clkgen | cutloss_clkgen with estimated phase loads, and cutloss_dac for each decision | phi1_ns, phi2_ns, phi2_max_ns, phir_ns, nonoverlap_ns, steer_gap_ns |

gm_cm_loop is a small-signal AC analysis, so its phase levels are static and it is
not clocked. ih_thd and ih_psrr set reltol to 5e-4 in their control sections,
because the project's 2e-3 left about 1 fC of simulator noise on each transfer
(doc/failures.rst). modulator_dc runs with trtol=1 and a step pacer. The kit cells have no
junction capacitance, so with the default truncation tolerance the delay line of
the phase generator was stepped over and PH2 came out up to 30 % off at the
corners. The pacer is an XSPICE triangle source whose vertices are breakpoints.
A behavioural source runs it at 16 GHz from each CKC rise until both StrongARMs
are 0.1 VDD apart, so each evaluation is taken in steps of about 31 ps wherever
CKC falls at a corner.

The project adds its own rows to the specification's in signoff/cutloss.toml:
vicm_settled (VICM at cycle 33 within 40 mV of 0.15 VDD after four reset cycles),
technique_gain (loss_moscap over loss_mim at most 0.7) and the phase widths of the
plan (clkgen_*). Three planted faults in tests/faults are applied to a copy by
signoff. comparator_inputs_swapped.patch swaps the comparator's input gates and must
fail comparator_delay. refp_wrong_tap.patch takes REFP from the divider tap one
unit below VCM, so that the DAC charge falls to about 0.4 of the full-scale input
charge, and must fail model_sndr (25.3 dB at tt, extracted core, signoff sim of model on the
patched copy).
decimator_integrator_short.patch makes the decimator's first integrator one bit
short and must fail decimator_failures.

## Reference run

`make reference` runs modulator_dc cut to 40 cycles beside modulator_ref, the
same circuit with a 20 ps step, at x = 0.25 at tt, ss_cold and ff_hot
(tests/reference.toml, not run by CI, about 35 minutes of CPU).
py/cutloss/reference.py compares them from the fifth cycle on, BS at every
falling CLK edge, and CIP - CIN and the common mode against VICM at every CKC
rise. The limits are 0.2 mV and 2 mV. A decision that the reference takes on
less than 0.2 mV may go the other way, which ends the comparison for BS, or
excuses one cycle for the common mode, whose loop brings the runs together
again. Any other difference fails.

On the cells of commit a4a8e5d (the present Gm cell and bootstrapped switch,
extracted core), the CI deck fails at tt: CIP - CIN agrees within 0.01 mV, but
the common mode drifts 0.074 mV a cycle from the 20 ps run and a sink decision
0.49 mV from VICM goes the other way in cycle 29 (ss_cold and ff_hot were not
run with that deck). The same deck with trtol=0.5 agrees at all three corners,
and is not in CI yet because of its CPU time (Design failures, integrator common
mode):

| Corner | Cycles compared | CIP - CIN | Common mode | Smallest input |
|---|---|---|---|---|
| tt | 41 of 41 | 0.0170 mV | 0.220 mV | 0.0893 mV |
| ss_cold | 41 of 41 | 0.0069 mV | 0.099 mV | 0.0333 mV |
| ff_hot | 41 of 41 | 0.0041 mV | 0.262 mV | 0.0157 mV |

## Gm cell

Each half of a Gm cell is an inverter (NMOS 0.6/20 um, PMOS 2/10 um, both LVT)
whose PMOS source sits on a fixed triode resistor (1/4 um, gate at VSS). A long
NMOS sink gated by CMI draws extra current through that resistor, so the
degeneration drop sets the common-mode current of the half, and the sink carries
no signal. CMI comes from a replica half held at an output of VSCM by a small
balance amplifier. The loop lives in the replica alone, so it sees neither the
outputs nor the phi1 switches. The plan and the figures of the cell alone are in
doc/architecture.rst (section Gm cell), the two reviews of the change in
doc/design_review.rst, and the designs that were tried on the way in
doc/failures.rst.

## Drawn core

cutloss_ih_core is drawn by one Magic Tcl script, layout/cutloss_ih_core.tcl,
from the kit's device generators (`make layout`, written to build/layout/ and
never committed). The signal and DAC Gm devices alternate ABBA in each row, Cs
and Cdac form a cross-coupled quad inside a ring of dummies, and Ci is four
16 um by 16 um units a side in a common-centroid array. signoff/cutloss_core.toml
(kind analog) holds the core to zero DRC errors, an LVS match and the row
core_cm_stability on its C-only extraction, with the planted layout fault
tests/faults/ci_unit_on_other_side.patch (one Ci unit wired to the other side),
which lvs catches. signoff/cutloss.toml gives the core its layout, so every row
there simulates the extracted core. The core is 94.3 um by 71.2 um (6710 um2,
signoff's cutloss_ih_core.area_um2) against a budget of 3000 um2, which stays
on the pending list. doc/core_layout.png was made by
`make layout` and then `$PYTHON_EXE layout/core_png.py build/layout/cutloss_ih_core.gds doc/core_layout.png 900`.

## Common mode and the MOSCAP regions

The integrating common mode is held at VICM = 0.15 VDD by the common-mode path
cutloss_cmcomp plus cutloss_cm. In every phiR the common-mode comparator decides
whether (CIP + CIN)/2 is above VICM. If it is, two matched saturated NMOS sinks,
mirrored from a resistor-fed reference, pull CIP and CIN during the next phi1,
while Ci is isolated. The sinks swap sides on every enabled cycle, so their
mismatch alternates in sign. The path removes the common-mode charge that Cs and
Cdac bring from their reset level, about 90 fC a side a cycle at tt with 110 fF Cs and Cdac reset to about 0.91 V (by hand from the C-V curve of the sampling MOSCAP). RST_N
precharges CIP and CIN to VICM through a 2 kOhm branch of the divider that
conducts only during reset.

VICM is 13.5 mV above 0.15 VDD at tt at cycle 33, 5.9 mV below it at ss_cold
and 0.9 mV below it at ff_hot at worst over the five inputs (modulator_dc,
CI run of commit dd6f548, extracted core). At ff_hot it then crept up to 13 mV to
17 mV above its target by cycle 288 with 5 uA sinks, and to 12 mV at x = 0.5 with
the present 7 uA sinks (one modulator_dc run at ff_hot, extracted core). The path moves the common-mode charge with saturated sinks, so its
differential leak is only their output conductance. It added about 0.6 % of loss
in each enabled cycle in a scratch run of cutloss_cm alone (schematic, first
cut), and it is counted in the ih_loss figures.

The capacitances below come from single-device AC runs of the kit models at tt
(schematic), not from the modulator runs.

| MOSCAP | Device | phi1 | phi2 | phiR |
|---|---|---|---|---|
| Cs, Cdac (110 fF near 0.9 V) | nfet_01v8, gate to the node, S/D/B at VSS | strong inversion, about 0.65 V to 0.97 V at tt | depletion and weak inversion at VICM, about 50 fF | strong inversion at VRS |
| Ci (7.5 pF) | pfet_01v8, gate to the node, S/D/n-well at VDD | strong inversion at VICM, isolated | strong inversion at VICM | strong inversion at VICM, isolated |

## Measurement package

The figures of the transistor testbenches are computed by the package in py/cutloss,
which signoff runs after each run of a deck as `python3 py/cutloss/post.py BENCH`.
It reads the records that the deck wrote with `wrdata` (with `wr_singlescale` and
`wr_vecnames` set) in `$SIGNOFF_DIR`, and prints one line `name = value` for each
figure.

| Bench | Records | Figures |
|---|---|---|
| modulator_dc | mod.txt, vicm.txt | density, density_error, offset, full_scale_error (not at zero input), power_uw, cycles, vicm_33, vicm_288, vicm_error_33_mv |
| ih_thd | charge.txt | thd_dbc, q_fs_fc, q_dc_fc, samples |
| ih_psrr | psrr.txt | psrr_db, gain_fc_per_mv, ripple_fc |
| gm_cm_loop | loop_*.txt | pm_COND_deg and ugf_COND_mhz for each condition, phase_margin_deg (the lowest) |
| ih_loss | loss_moscap.txt, loss_mim.txt | loss_moscap, loss_mim, loss_ratio |
| model, modulator_dc | transfers.txt, loss_moscap.txt, noise.txt, the model's bits.txt | the fitted parameters (characterise.py), sndr_db, gain and phase_deg (sndr.py), model_density and model_agreement |

Bits are taken at the falling CLK edge of each cycle and counted over cycles 33 to
288. Charges are integrated from each PH2 rise to the next PH1 rise. A missing file
or column, a non-numeric, short or NaN row, a scale that goes back, too few
cycles or transfers, a THD fundamental that is not the largest bin, or a loop sweep
that starts below unity gain, never crosses it or starts far from 0 degrees stops
the package with exit status 1 and one error line, and no figure is printed.

The tests (`python3 -m pytest tests`) check each measurement on records with a
known answer, written by tests/cases/generate.py, including swapped edges and
signs, the lowest margin in both file orders, and missing or garbled input.
The model fit is tested on a synthetic closed-loop record whose charges, DAC
charge, capacitance and take-back are known, on swapped probes, a loop that runs
away and a short record, and the SNDR measurement on an ideal first-order loop
(57.3 dB at -6 dBFS, accepted from 50 dB to 64 dB because a first-order loop is
tonal), on tones of known level, on a halved amplitude, an inverted output and on
missing, garbled or mislabelled records. The Icarus model with ideal parameters
gives the same bits as the numpy ideal loop over 65536 cycles. tests/faults holds
the planted faults that `signoff run` applies to a copy.
