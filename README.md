# cutloss-modulator

cutloss-modulator is a first-order, single-bit, quasi-passive delta-sigma ADC for
SKY130 at 1.8 V (1.62 V to 1.98 V, -20 C to 100 C). It runs from a 20 MHz host
clock at OSR 128 over a 78 kHz band and digitises on-die telemetry beside an
accelerator's logic. An inverter-based Gm cell turns the differential input into
charge on sampling MOS capacitors, and a matched copy of the same cell turns the
static reference REFP - REFN into charge on DAC MOS capacitors. Both charges pass
to integrating MOS capacitors, whose sign a StrongARM comparator reads. There is
no op-amp. The sampling and DAC capacitors sit in inversion while they are
charged and in depletion when they share charge with the integrator, so each
transfer leaves less charge behind than a linear capacitor of the same size
would. A sinc2 decimate-by-128 filter gives 15-bit words at 156.25 kS/s.

```
                 +------------+ GMP,GMN +----------+ CSP,CSN +-------+
 INP,INN ------->| Gm signal  |-------->| bootsw x2|-------->|  Cs   |--phi2--+
                 +------------+         +----------+         +-------+        |
                 +------------+ GDP,GDN +----------+ CDP,CDN +-------+        v
 REFP,REFN ----->| Gm DAC     |-------->| bootsw x2|-------->| Cdac  |--phi2--> Ci (CIP,CIN)
                 +------------+         +----------+         +-------+  steered |  |
                                                                        by Y    |  +--> cmcomp --> sinks (VICM)
 reference divider: VCM REFP REFN VSCM VICM VRS VBN                            v
 phase generator: CLK, RST_N -> PH1 PH2 PHR CKC RST     comparator --> Y, YB --> BS --> sinc2 --> WORD, VALID
```

## Results

The figures come from one `.ci/run` in a clean clone with an empty HOME for
commit 0b87947: 64.7 minutes of wall time on 8 cores and 484 minutes of CPU,
SIGNOFF OPEN for signoff/cutloss.toml (only ih_psrr_mismatch and the two
phase-generator gaps failed, all three pending, and the three planted faults
were caught) and SIGNOFF PASS for signoff/cutloss_core.toml (zero DRC errors,
LVS match, core_cm_stability, the planted layout fault caught,
cutloss_ih_core.area_um2 = 6709.7). The run of commit ffb53a7, with a Gm cell
resized for supply rejection and a MIM capacitor across REFP and REFN, ended
SIGNOFF FAIL because the model's charge fit failed at ss_cold, and that
change was taken back (doc/failures.rst, supply rejection at full scale).
The transistor rows simulate the C-only extraction of the drawn core
cutloss_ih_core with the other blocks as schematics. The model rows come from
the real-number model fitted to block runs at each corner, and the decimator
rows from logic simulation and the flow. Where a row has five DC inputs, the
worst is given.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, density_error (five inputs) | at most 0.02 FS | 0.0156 | 0.0078 | 0.0156 | extracted core | met |
| power (five inputs) | at most 200 uW at tt | 114.2 | 59.6 | 196.4 | extracted core | met |
| ih_thd | at most -50 dBc | -54.1 | -57.7 | -55.7 | extracted core | met |
| ih_psrr (DAC Gm on REFP and REFN held free of ripple, full-scale input, steering held both ways) | at least 30 dB (stretch 40) | 40.7 | 30.7 | 44.5 | extracted core | met, stretch missed at ss_cold |
| ih_psrr_mismatch (10 samples at tt, same fixture) | at least 30 dB (stretch 40) | 25.1 to 41.3, 3 below 30 | | | extracted core | pending |
| ih_psrr_decided (project stretch row: DAC Gm inputs at VCM, signal at zero, steering from the comparator) | at least 30 dB | 18.9 to 30.6, 9 below | | | extracted core | stretch, missed |
| gm_cm_stability | at least 60 deg | 78.0 | 79.5 | 77.6 | extracted core | met |
| comparator_delay | at most 10 ns | 1.14 | 2.19 | 0.76 | schematic | met |
| model_sndr, -6 dBFS | at least 46 dB (stretch 52) | 50.6 | 49.7 | 51.7 | model | met, stretch missed |
| model_agreement (five inputs) | at most 0.016 FS | 0.0078 | 0.0078 | 0.0078 | model against extracted core | met |
| decimator rows | no failures in at least 256 words, no unknown outputs, slacks at least 0, no route violations | 0 of 1024, 0, setup 33.0 and 37.8 ns, hold 0.52 and 0.14 ns (slow, fast), 0 | | | logic, flow | met |
| vicm_settled (project row) | within 40 mV of 0.15 VDD | 12.3 | -9.4 | 31.7 | extracted core | met |
| technique_gain (project row, MIM sized to the MOSCAP at each corner) | at most 0.7 | 0.529 | 0.422 | 0.678 | extracted core | met |
| clkgen_phi1, phi2, phi2_max, phir (project rows) | phi1 at least 22 ns, phi2 3 to 10 ns, phiR at least 13 ns | 24.70, 4.92, 19.30 | 24.57, 6.46, 17.27 | 24.76, 4.16, 20.29 | schematic, real next-stage loads | met |
| clkgen_nonoverlap (project row) | at least 0.3 ns | 0.345 | 0.519 | 0.258 | schematic, real next-stage loads | pending |
| clkgen_steering (project row) | at least 0.3 ns | 0.277 | 0.447 | 0.201 | schematic, real next-stage loads | pending |

The pending rows and every other open item are in signoff/pending with their
best figures and reasons: the supply rejection over the mismatch run at a
full-scale input, the gaps of the phase generator with its real loads,
the offset over mismatch (make offset, sigma 0.039 FS against 0.01 FS), the
comparator offset, the crossings on the present cells, the core area
(6710 um2 against 3000 um2), VRS tracking, the review findings of the phase
generator, the CPU budget of one modulator run, a differential spur of the
common-mode sinks' pattern, the ripple of the full scale (with REFP and REFN
from cutloss_ref, the supply rejection at a full-scale input falls below 30 dB
at ss_cold), and the time step of the model's loss run. The datasheet
(doc/datasheet.rst) gives the same figures with the noise estimate and the
curves.

## Commands

The project needs ngspice, Magic, Icarus Verilog, the OpenROAD flow and the
sign-off command `signoff` on the PATH, the SKY130 PDK under $PDK_ROOT, and
Python 3 with venv. `signoff` is the project's sign-off: only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list (signoff/pending), which CI prints.

On a fresh machine, these two commands do all the set-up and run the main job
(the DC transfer at typical, one run for each of the five inputs) and the tests:

    make dc
    make test

`make dc` prints each row of modulator_dc at tt, model_agreement included, and
its exit status stays non-zero while any of them is unmet. `make test` runs the
measurement tests with pytest, draws the core (`make layout`), then runs
`signoff run` whole on each configuration in signoff/. CI (.ci/run) installs
what is missing and runs `make test`.

Longer runs are make targets outside CI, with their results in doc/:

| Target | What it runs | Recorded in |
|---|---|---|
| `make reference` | modulator_dc cut to 40 cycles beside the same circuit with a 20 ps step, at tt, ss_cold and ff_hot | Testbenches and simulation |
| `make cpu-profile` | one 40-cycle modulator run split by window with ngspice's counters | Design failures, modulator run over its CPU budget |
| `make offset` | modulator_dc at x = 0 over 10 mismatch seeds at tt | Offset over mismatch |
| `make comparator-offset` | the decision comparator alone over 10 seeds | Offset over mismatch |
| `make crossings` | the shortest bench of each block and the modulator at six crossings | Crossings |
| `make decimator` | the decimator benches and its flow | Decimator |
| `make plots` | the curves of the datasheet from the records of a CI run | Datasheet |

## Simulation time

In the CI run above, one modulator_dc run (288 transistor cycles and the block
runs that fit the model) took 10.7 to 12.0 minutes of CPU at ff_hot, 10.0 to
11.0 minutes at tt and 11.6 to 13.6 minutes at ss_cold, eight runs at once.
The CI run of commit c0c863f, with the same cells and decks, gave 7.0 to 8.9
minutes, so with the same decks the figure moved by about a third between
the two runs; the CI run of commit c89768f gave 21.6 to 28.1 minutes. The budget is 8
minutes for this deck and 5 minutes in the plan, so cpu_budget stays on the
pending list. The phase generator of hand-sized gates with an RC-timed phi2 gave most
of the gain. The step pacer of the deck and why it holds trtol at 1 are in
doc/simulation.rst, and the accounting by window (`make cpu-profile`) in
doc/failures.rst. One ih_psrr run (two steerings, two ripple phases, reltol
5e-5, with a second reference on a quiet supply) took 15 to 16 minutes of CPU
alone on the machine (scratch runs at ss_cold and ff_hot). Its 13 runs, the
13 runs of ih_psrr_decided and ih_loss at reltol 1e-4 make most of the 64.7
minutes; a
reltol of 2e-4 would cost less but still read up to 7 dB high
(doc/failures.rst, supply rejection over the mismatch run).

`make reference` agrees with the CI deck at tt, ss_cold and ff_hot on the
committed cells (CIP - CIN within 0.019 mV, the common mode within 0.59 mV,
doc/simulation.rst).

## Documents

| Note | Contents |
|---|---|
| doc/datasheet.rst | ports, timing, operating conditions, performance, noise, curves |
| doc/architecture.rst | the plan: blocks, ports, levels, phases, budgets, and its changes |
| doc/design_review.rst | the reviews of the plan and of each change, with their findings |
| doc/failures.rst | each design failure met, with its cause and fix, and the earlier CI runs |
| doc/simulation.rst | the testbenches, the time step of the modulator deck, the reference run |
| doc/measurement.rst | the measurement package and its tests |
| doc/model.rst | the real-number model, its equations and its fit |
| doc/decimator.rst | the sinc2 decimator |
| doc/offset.rst | offset over mismatch |
| doc/crossings.rst | the blocks and the modulator at the crossings of process, supply, temperature and passives |
| doc/layout.rst | the drawn core |

## Blocks

One block a file in cells/, listed in signoff/cutloss.toml. cutloss_ih_core,
cutloss_ih and cutloss_mod are included by the testbenches. Ports are in
doc/architecture.rst.

| Cell | Function |
|---|---|
| cutloss_clkgen | phases PH1, PH2 (timed by one RC node), PHR, CKC and the reset synchroniser, hand-sized gates |
| cutloss_latch | static D latch with reset, used by the phase generator |
| cutloss_bootsw | bootstrapped NMOS switch, four on PH1 |
| cutloss_gm | inverter Gm whose degeneration drop sets its output common mode |
| cutloss_moscap | sampling, DAC and integrating MOSCAPs |
| cutloss_ih_core | the two Gm cells and the MOSCAP arrays, drawn |
| cutloss_ih_sw | phi2 transfer and DAC steering, phiR reset, RST precharge |
| cutloss_dac | steering of the phi2 DAC transfer by the decision |
| cutloss_ref | divider, VRS follower, sink bias, RST precharge branch |
| cutloss_comp | StrongARM decision comparator, latch, BS retimed at PH1 |
| cutloss_cmcomp | common-mode StrongARM and latch |
| cutloss_cm | switched common-mode sinks with their swap flip-flop |
| cutloss_sinc2 (rtl/) | sinc2 decimate-by-128 filter |
| cutloss_mod_model (rtl/) | real-number model of the modulator |
