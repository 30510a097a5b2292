Testbenches and simulation
==========================

Every .sp deck in benches/ is a plain ngspice deck. signoff runs the block benches
itself at tt, ss_cold and ff_hot, and the two command benches compose the model_*
decks and benches/modulator_dc.sp with the header and netlist that signoff writes
for each corner (py/cutloss/spicedeck.py), so they simulate the same cells. The block benches are clocked through cutloss_clkgen and load each block
with its next stage, and inputs come through a real source impedance.

=======================================================================  =======================================================================================================================================================================================================================================================  =====================================================================================================================================
Bench                                                                    What it runs                                                                                                                                                                                                                                             Prints
=======================================================================  =======================================================================================================================================================================================================================================================  =====================================================================================================================================
modulator_dc (command py/cutloss/modulator_bench.py)                     the model's block runs (model_blocks, model_loss), then cutloss_mod from a supply ramp with every node at zero, RST_N low for exactly four cycles, 288 cycles at one DC input (``at`` xin), then the model from the transistor state at cycle 33           density_error, offset, full_scale_error, power_uw, vicm_33, vicm_288, vicm_error_33_mv, model_density, model_agreement, model_speedup
model (command py/cutloss/model_bench.py)                                model_blocks, model_loss and model_noise at the corner, the fit, and the model in Icarus on a -6 dBFS sine at 20.45 kHz over 65536 cycles                                                                                                                sndr_db and the fitted parameters
decimator_bench, decimator_reset, decimator_flow (commands, no corners)  the sinc2 decimator around the model in Icarus, its reset test on the RTL and the synthesized netlist, and the stock sky130hd flow                                                                                                                       failures, checked, unknown_outputs, setup and hold slacks, route_violations
ih_thd                                                                   integrate-and-hold fixture (phases, reference, cutloss_ih, comparator and steering as loads) with a coherent full-scale sine for 6 us, charge probes between the phi2 switches and Ci, the last 64 transfers                                             thd_dbc, q_fs_fc
ih_psrr                                                                  the same fixture with 10 mV of 1 MHz ripple on VDD and a 10 mV calibration tone at 1.75 MHz, 10 mismatch samples at tt                                                                                                                                   psrr_db
ih_loss                                                                  the same fixture twice, with the MOSCAP arrays and with MIM capacitors of equal phi1 capacitance, decaying with zero input                                                                                                                               loss_moscap, loss_mim, loss_ratio
gm_cm_loop                                                               cutloss_ih_core with its bootstrapped switches and cutloss_ih_sw, both balance loops broken at the core's ports (CMOS to CMIS, CMOD to CMID), with phi1 switches closed and with the outputs shorted in phiR; a second core loads the amplifier outputs  phase_margin_deg (the lowest)
comparator                                                               cutloss_comp at plus and minus 1 mV about VICM, loaded by cutloss_dac                                                                                                                                                                                    decision_ns (the worse sign)
clkgen                                                                   cutloss_clkgen with estimated phase loads, and cutloss_dac for each decision                                                                                                                                                                             phi1_ns, phi2_ns, phi2_max_ns, phir_ns, nonoverlap_ns, steer_gap_ns
=======================================================================  =======================================================================================================================================================================================================================================================  =====================================================================================================================================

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

Reference run
-------------

``make reference`` runs modulator_dc cut to 40 cycles beside modulator_ref, the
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

=======  ===============  =========  ===========  ==============
Corner   Cycles compared  CIP - CIN  Common mode  Smallest input
=======  ===============  =========  ===========  ==============
tt       41 of 41         0.0170 mV  0.220 mV     0.0893 mV
ss_cold  41 of 41         0.0069 mV  0.099 mV     0.0333 mV
ff_hot   41 of 41         0.0041 mV  0.262 mV     0.0157 mV
=======  ===============  =========  ===========  ==============
