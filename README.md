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

Nothing has been drawn or extracted yet, so every figure is from the schematic
(transistors of the kit with junction areas and estimated wire loads). The
figures come from the CI run of commit de4860b (`.ci/run` in a clean clone, which
runs `signoff run signoff/cutloss.toml` whole at tt, ss_cold and ff_hot). The
worst figure of each row is given at each corner. The rows that are not met are
listed with their best figures in signoff/pending, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt: density error at five inputs | at most 0.02 FS | 0.0078 | | | met |
| density_error | at most 0.02 FS | 0.0078 | 0.039 | 0.0625 | pending |
| power (tt, five inputs) | at most 200 uW | 71.5 | | | met |
| ih_thd | at most -50 dBc | -50.7 | -30.6 | -48.7 | pending |
| ih_psrr | at least 30 dB | 67.5 | 47.6 | 64.3 | met |
| ih_psrr_mismatch (10 samples at tt) | at least 30 dB | -3.5 to 39.6 | | | pending |
| gm_cm_stability | at least 60 deg | 66.0 | no value | 68.4 | pending |
| comparator_delay | at most 10 ns | 0.57 | 1.29 | 0.38 | met |
| vicm_settled (project row) | within 40 mV of 0.15 VDD | 7.0 | -13.4 | -23.8 | met |
| technique_gain (project row) | at most 0.7 | 0.51 | 0.33 | 0.76 | pending |
| clkgen_* (project rows) | phi1 >= 22 ns, phi2 3 to 10 ns, phiR >= 13 ns, gap >= 0.3 ns | met | met | met | met |
| model_sndr, model_agreement, decimator rows | | | | | not built, pending |

Other figures of the same run: loss per cycle at tt of 1.22 % with the MOSCAP
arrays against 2.39 % with MIM capacitors (ih_loss), charge at full scale of
25.4 fC (ih_thd), VICM of 0.276 V at cycle 33 (modulator_dc, x = 0.5), power of
47 uW at ss_cold and 108 uW at ff_hot. The phase generator gives phi1 of 24.0 ns
to 24.6 ns, phi2 of 3.72 ns (ss_cold) to 5.15 ns (tt), phiR of at least 18.7 ns and
at least 0.38 ns of non-overlap (ff_hot).

## Set-up and commands

The project needs ngspice and the sign-off command `signoff` on the PATH, the
SKY130 PDK under $PDK_ROOT, and Python 3 with venv. `signoff` is the project's
sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up and run the main job
(the DC transfer at typical, one run for each of the five inputs) and the tests:

    make dc
    make test

`make dc` prints each row of modulator_dc at tt, and its exit status stays
non-zero while any of them is unmet (model_agreement is, until the model exists).
`make test` runs the measurement tests with pytest, then `signoff run` whole on
each configuration in signoff/. CI (.ci/run) installs what is missing and runs
`make test`.

One modulator run of 288 cycles takes 319 s to 352 s of CPU on one thread at tt
(modulator_dc at xin = 0.5 and -0.25, two runs side by side, schematic), which is
over the 5-minute budget and on the pending list. The whole of CI (`.ci/run` in
a clean clone with an empty HOME) took 1337 s of wall time on 8 cores for commit
de4860b and 1025 s for commit 6d9e339, which gave the same figures.

## Blocks and ports

Leaf cells are listed in signoff/cutloss.toml. cutloss_ih_core, cutloss_ih and
cutloss_mod are included by the testbenches. The ports differ from the plan of the
specification where the table says so.

| Cell | Ports | Function |
|---|---|---|
| cutloss_clkgen | VDD VSS CLK RST_N PH1 PH1B PH2 PH2B PHR PHRB CKC RST | phases and reset, kit standard cells |
| cutloss_bootsw | VDD VSS PH PHB IN OUT | bootstrapped NMOS switch, four on PH1 |
| cutloss_gm | VDD VSS INP INN VSCM OUTP OUTN CMO CMI | inverter Gm with its common-mode loop (CMO and CMI added, joined in the core) |
| cutloss_moscap | VDD VSS CSP CSN CDP CDN CIP CIN | sampling, DAC and integrating MOSCAPs |
| cutloss_ih_core | VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN | two Gm cells and the MOSCAP arrays |
| cutloss_ih_sw | VDD VSS PH1 PH1B PH2 PH2D PH2X PHR PHRB RST GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN VRS VICM | phi2 transfer and DAC steering, phiR reset, Gm output shorts, RST precharge (changed: steered phi2 gates, VRS) |
| cutloss_dac | VDD VSS PH2 Y YB PH2D PH2X | steering of the phi2 DAC transfer by the decision (changed: steers the transfer, not the Gm inputs) |
| cutloss_ref | VDD VSS RST VCM REFP REFN VSCM VICM VRS VBN | divider, VRS follower, sink bias, RST precharge branch (RST, VRS, VBN added) |
| cutloss_comp | VDD VSS CKC PH1 RST INP INN Y YB BS | StrongARM, NAND latch, BS retimed at PH1 (PH1 added) |
| cutloss_cmcomp | VDD VSS CKC RST INP INN REF Y | common-mode StrongARM and latch (new) |
| cutloss_cm | VDD VSS PH1 RST EN CIP CIN VBN | switched common-mode sinks with their swap flip-flop (new) |
| cutloss_ih | VDD VSS INP INN DINP DINN VSCM VRS VICM VBN PH1 PH1B PH2 PH2D PH2X PHR PHRB CKC RST CIPX CINX CIP CIN | core, switches and common-mode path, included |
| cutloss_mod | VDD VSS INP INN CLK RST_N VCM BS | top, included |

## Testbenches

Every deck in benches/ is a plain ngspice deck that signoff runs at tt, ss_cold and
ff_hot. The block benches are clocked through cutloss_clkgen and load each block
with its next stage, and inputs come through a real source impedance.

| Bench | What it runs | Prints |
|---|---|---|
| modulator_dc | cutloss_mod from a supply ramp with every node at zero, RST_N low for exactly four cycles, 288 cycles at one DC input (`at` xin) | density_error, offset, full_scale_error, power_uw, vicm_33, vicm_288, vicm_error_33_mv |
| ih_thd | integrate-and-hold fixture (phases, reference, cutloss_ih, comparator and steering as loads) with a coherent full-scale sine, charge probes between the phi2 switches and Ci | thd_dbc, q_fs_fc |
| ih_psrr | the same fixture with 10 mV of 1 MHz ripple on VDD and a 10 mV calibration tone at 1.75 MHz, 10 mismatch samples at tt | psrr_db |
| ih_loss | the same fixture twice, with the MOSCAP arrays and with MIM capacitors of equal phi1 capacitance, decaying with zero input | loss_moscap, loss_mim, loss_ratio |
| gm_cm_loop | each Gm cell with its switches and MOSCAPs, loop broken at CMI, phi1 switches open and closed, reset and end-of-phi1 levels | phase_margin_deg (the lowest) |
| comparator | cutloss_comp at plus and minus 1 mV about VICM, loaded by cutloss_dac | decision_ns (the worse sign) |
| clkgen | cutloss_clkgen with estimated phase loads | phi1_ns, phi2_ns, phi2_max_ns, phir_ns, nonoverlap_ns |

gm_cm_loop is a small-signal AC analysis, so its phase levels are static and it is
not clocked. modulator_dc carries an idle source whose breakpoints hold the time
step short while the comparators evaluate, because with 2 ns steps ngspice
resolved a few millivolts at the StrongARM inputs with the wrong sign.

The project adds its own rows to the specification's in signoff/cutloss.toml:
vicm_settled (VICM at cycle 33 within 40 mV of 0.15 VDD after four reset cycles),
technique_gain (loss_moscap over loss_mim at most 0.7) and the phase widths of the
plan (clkgen_*). One planted fault, tests/faults/comparator_inputs_swapped.patch,
swaps the comparator's input gates and must fail comparator_delay.

## Common mode and the MOSCAP regions

The integrating common mode is held at VICM = 0.15 VDD by the common-mode path
cutloss_cmcomp plus cutloss_cm. In every phiR the common-mode comparator decides
whether (CIP + CIN)/2 is above VICM. If it is, two matched saturated NMOS sinks,
mirrored from a resistor-fed reference, pull CIP and CIN during the next phi1,
while Ci is isolated. The sinks swap sides on every enabled cycle, so their
mismatch alternates in sign. The path removes the common-mode charge that Cs and
Cdac bring from their reset level, about 60 fC a side a cycle at tt (by hand from the C-V curve of the sampling MOSCAP). RST_N
precharges CIP and CIN to VICM through a 2 kOhm branch of the divider that
conducts only during reset.

VICM is 0.276 V at tt at cycle 33 (0.15 VDD is 0.270 V), and stays within
14 mV of 0.15 VDD at cycle 33 at ss_cold and 24 mV at ff_hot (modulator_dc,
CI run above). The path moves the common-mode charge with saturated sinks, so its
differential leak is only their output conductance. It adds about 0.6 % of loss
in each enabled cycle, which is counted in the ih_loss figures.

The capacitances below come from single-device AC runs of the kit models at tt
(schematic), not from the modulator runs.

| MOSCAP | Device | phi1 | phi2 | phiR |
|---|---|---|---|---|
| Cs, Cdac (75 fF at 0.81 V) | nfet_01v8, gate to the node, S/D/B at VSS | strong inversion, 0.6 V to 1.0 V | depletion and weak inversion at VICM, about 33 fF | strong inversion at VRS |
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

Bits are taken at the falling CLK edge of each cycle and counted over cycles 33 to
288. Charges are integrated from each PH2 rise to the next PH1 rise. A missing file
or column, a non-numeric, short or NaN row, a scale that does not increase, too few
cycles or transfers, a THD fundamental that is not the largest bin, or a loop sweep
that starts below unity gain, never crosses it or starts far from 0 degrees stops
the package with exit status 1 and one error line, and no figure is printed.

The tests (`python3 -m pytest tests`) check each measurement on records with a
known answer, written by tests/cases/generate.py, including swapped edges and
signs, the lowest margin in both file orders, and missing or garbled input.
tests/faults holds the planted faults that `signoff run` applies to a copy.
