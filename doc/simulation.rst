Testbenches and simulation
==========================

Every .sp deck in benches/ is a plain ngspice deck. signoff runs the block
benches itself at tt, ss_cold and ff_hot, and the two command benches compose
the model decks and benches/modulator_dc.sp with the header and netlist that
signoff writes for each corner (py/cutloss/spicedeck.py), so they simulate the
same cells. The block benches are clocked through cutloss_clkgen and load each
block with its next stage, and inputs come through a real source impedance.

Benches
-------

modulator_dc (command py/cutloss/modulator_bench.py)
    The model's block runs (model_blocks, model_loss), then cutloss_mod from a
    supply ramp with every node at zero, RST_N low for exactly four cycles, 288
    cycles at one DC input (``at`` xin), then the model from the transistor
    state at cycle 33. Prints density_error, offset, full_scale_error, power_uw,
    vicm_33, vicm_288, vicm_error_33_mv, model_density, model_agreement,
    model_speedup and the CPU of each run (cpu_*_s).

model (command py/cutloss/model_bench.py)
    model_blocks, model_loss and model_noise at the corner, the fit, and the
    model in Icarus on a -6 dBFS sine at 20.45 kHz over 65536 cycles. Prints
    sndr_db and the fitted parameters.

decimator_bench, decimator_reset, decimator_flow (commands, no corners)
    The sinc2 decimator around the model in Icarus, its reset test on the RTL
    and the synthesized netlist, and the stock sky130hd flow. Print failures,
    checked, unknown_outputs, setup and hold slacks and route_violations.

ih_thd
    The integrate-and-hold fixture (phases, reference, cutloss_ih, comparator
    and steering as loads) with a coherent full-scale sine for 6 us, charge
    probes between the phi2 switches and Ci, the last 64 transfers. Prints
    thd_dbc and q_fs_fc.

ih_psrr
    The integrate-and-hold wired as in cutloss_mod, with the DAC Gm inputs on
    REFP and REFN, 10 mV of 1 MHz ripple on VDD and a 10 mV calibration tone
    at 1.75 MHz on a full-scale input, 10 mismatch samples at tt. REFP and REFN
    come from a second cutloss_ref on the quiet supply, so they keep the
    filter, precharge and gate load of the modulator but carry no ripple. The
    steering is held for the whole record, crossed at x = +1 and direct at
    x = -1, as the loop holds it at full scale (the comparator still clocks as
    the load of CIP and CIN). Each steering runs with the ripple at 0 and 180
    degrees, and half the difference of the two records is the ripple's
    charge. Prints psrr_db (the worse steering), psrr_direct_db and
    psrr_crossed_db.

ih_psrr_decided
    The earlier fixture: the steering follows the comparator, one ripple
    phase, reltol 5e-4. Kept for the stretch project row ih_psrr_decided.

ih_loss
    The same fixture twice, with the MOSCAP arrays and with MIM capacitors of
    equal phi1 capacitance, decaying with zero input. The MIM side is set at
    the corner of the run from AC runs of one MOSCAP unit and one MIM unit at
    0.8 V, and the run fails if they differ by more than 1 %. Prints
    loss_moscap, loss_mim, loss_ratio, c_moscap_phi1_ff and c_mim_ff.

gm_cm_loop
    cutloss_ih_core with its bootstrapped switches and cutloss_ih_sw, both
    balance loops broken at the core's ports (CMOS to CMIS, CMOD to CMID), with
    the phi1 switches closed and with the outputs shorted in phiR, a second
    core loading the amplifier outputs. A small-signal AC analysis, so its
    phase levels are static. Prints phase_margin_deg (the lowest).

comparator
    cutloss_comp at plus and minus 1 mV about VICM, loaded by cutloss_dac.
    Prints decision_ns (the worse sign), and reset_ok, which also checks that
    both StrongARM outputs have precharged when RST falls.

clkgen
    cutloss_clkgen loaded by the cells that the phases drive in the modulator
    (four bootstrapped switches, cutloss_ih_sw, both comparators, the sinks,
    one cutloss_dac for each decision and the reset gates of cutloss_ref) on a
    supply of their own, with 3 fF to 8 fF of wire a net, and the CLK and
    RST_N of the modulator benches. Prints phi1_ns, phi2_ns, phi2_max_ns,
    phir_ns, nonoverlap_ns, steer_gap_ns, rst_release_ns and clkgen_power_uw
    (the cell alone).

ih_thd and ih_psrr_decided set reltol to 5e-4 in their control sections,
because the project's 2e-3 left about 1 fC of simulator noise on each transfer,
and model_blocks does the same for its fit. ih_psrr sets 5e-5, because at 5e-4
the PH2 fall still moved by up to 0.2 ns with the ripple (Design failures,
supply rejection over the mismatch run).

Project rows and planted faults
-------------------------------

The project adds its own rows to those of the specification in
signoff/cutloss.toml: vicm_settled (VICM at cycle 33 within 40 mV of 0.15 VDD
after four reset cycles), technique_gain (loss_moscap over loss_mim at most
0.7), ih_psrr_decided (a stretch row at 30 dB on the earlier supply-rejection
fixture) and the phase widths and gaps of the plan (clkgen_*).

Three planted faults in tests/faults are applied to a copy by signoff.
comparator_inputs_swapped.patch swaps the gates of the comparator input pair
and must fail comparator_delay. refp_wrong_tap.patch takes REFP from the
divider tap one unit below VCM, so that the DAC charge falls to about 0.4 of
the full-scale input charge, and must fail model_sndr.
decimator_integrator_short.patch makes the first integrator of the decimator
one bit short and must fail decimator_failures. The layout fault of the drawn
core is in signoff/cutloss_core.toml (Drawn core).

Time step of the modulator deck
-------------------------------

modulator_dc runs with KLU, trtol 1, reltol 2e-3, a 2 ns maximum step and a
step pacer. The pacer is an XSPICE triangle source whose vertices are
breakpoints. A behavioural source runs it at 4 GHz over the last part of phi2,
while the RC timing node of the phase generator is below 0.6 VDD, and at
16 GHz from the PH2 fall until both StrongARMs are 0.1 VDD apart. No step can
then hold the end of PH2 and the CKC rise together, and each evaluation is
taken in steps of at most 31 ps wherever CKC falls at a corner. Any XSPICE
device forces trtol to 1 (Design failures, step over the end of phi2, and
looser truncation tolerance).

The phi2 pulse is timed by one RC node whose charge the step control sees, and
in a modulator_cut run at tt (x = 0.25, extracted core, before the pacer
covered phi2) PH2 was 4.83 ns to 4.92 ns wide after reset against 4.92 ns in
the clkgen bench with its 20 ps step. The old delay line of kit cells, which
carry no junction capacitance, was stepped over and came out up to 30 % off
(Design failures, modulator decisions depended on the time step at the
corners).

Reference run
-------------

``make reference`` runs modulator_dc cut to 40 cycles beside modulator_ref,
the same circuit with a 20 ps step, at x = 0.25 at tt, ss_cold and ff_hot
(tests/reference.toml, not run by CI). py/cutloss/reference.py compares them
from the first evaluation after reset on, BS at every falling CLK edge, and
CIP - CIN and the common mode against VICM at every CKC rise. The limits are
0.2 mV and 2 mV. A decision that the reference takes on less than 0.2 mV may go
the other way, which ends the comparison for BS, or excuses one cycle for the
common mode, whose loop brings the runs together again. Any other difference
fails.

On the committed cells with the reference filters (the signoff sim command of
make reference with -j 3, then py/cutloss/reference.py, extracted core; a 20 ps
run took about 5.5 minutes of wall time, three at once):

=======  ===============  =========  ===========  ==============  ======
Corner   Cycles compared  CIP - CIN  Common mode  Smallest input  Result
=======  ===============  =========  ===========  ==============  ======
tt       41 of 41         0.019 mV   0.59 mV      0.073 mV        agree
ss_cold  41 of 41         0.008 mV   0.59 mV      0.068 mV        agree
ff_hot   41 of 41         0.007 mV   0.24 mV      0.059 mV        agree
=======  ===============  =========  ===========  ==============  ======

Before the filters the ff_hot bitstreams parted in cycle 37 after a decision
that the 20 ps run took on 0.030 mV, which the comparison allows.
