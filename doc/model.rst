Real-number model
=================

rtl/cutloss_mod_model.sv models the modulator at one update a clock cycle. At
each rising CLK edge it takes the transfer of that cycle and then decides:

.. code::

    v(n) = c1 v(n-1) + (q_in(x) + e_q - q_dac s(n-1)) / C_i
    s(n) = sign(v(n) + v_os + e_c)
    q_in(x) = q0 + q1 x + q2 x^2 + q3 x^3

v is CIP - CIN in volts, x the input as a fraction of full scale, s the decision
(+1 for BS = 1), charges are in fC and C_i in fF. e_q and e_c are seeded
Gaussian draws of rms q_noise and v_noise. The parameters are plusargs of the
same names, and benches/model_tb.sv drives the model in Icarus with a DC input
or a coherent sine and writes one bit a cycle to a record.

Parameters
----------

Every parameter comes from block runs of the same circuit at the same corner,
made by the bench that uses the model (py/cutloss/model_bench.py). They simulate
the cells through the header and netlist that signoff writes, so the drawn core
is its extraction.

=============  ============================================================
Parameter      Source
=============  ============================================================
q0 to q3       benches/model_blocks.sp, the closed loop with a full-scale sine
               at 3 fs/64 and charge probes between the phi2 switches and Ci
               (the ih_thd probes), real phases and steering. Least squares
               over the transfers after the first 16
               (53 at tt in the CI run of commit 83c8c41).
q_dac          the same fit, as the charge that follows the steering decision
C_i            the same run, from the step of CIP - CIN against the charge
c1             benches/model_loss.sp, the decay of the MOSCAP integrate-and-hold
               after 20 full-scale cycles, as in ih_loss (1 - loss_moscap)
q_noise        benches/model_noise.sp, an estimate (below)
v_os           0, the circuit has no offset without mismatch
v_noise        0, the comparator noise is shaped by the loop and left out
=============  ============================================================

The common-mode path enters where it moves a differential figure. Its sinks take
a little of the differential voltage in each enabled cycle, which the decay run
counts in c1, and their mismatch would show as offset, which the model leaves at
zero without mismatch.

The charge fit carries two more terms that the model leaves out. One follows
the slope of x, because the Gm charge lags its input by about a quarter of a
cycle (fit of model_blocks at tt, signoff sim, extracted core), which a DC input or a 20 kHz sine never shows. The other follows
v(n-1), the charge that Cs and Cdac take back from Ci, which the decay run
already counts in c1. The fit fails when its residual exceeds 3 % of q_dac or
when q1 or q_dac comes out negative (the loop sign is wrong).

Noise estimate
--------------

ngspice has no periodic noise analysis, so the charge noise is an estimate.
model_noise runs .noise on both Gm cells in phi1, with their outputs held at
the sampling common mode, and takes the output current noise averaged over
the band (610 Hz to 78.125 kHz). A white charge sequence with the same in-band
density has the variance S_i T^2 fs / 2, with T = 24 ns of integration. The kT/C
noise of sampling and resetting Cs and Cdac on both sides is added.

Benches
-------

The model bench (signoff bench model) runs the three block decks, fits, runs
the model for 4096 settling cycles and then 65536 recorded cycles of a -6 dBFS
sine at bin 67 (20.45 kHz), and prints sndr_db with the parameters and the CPU
of each block run. py/cutloss/sndr.py measures SNDR through a periodic Hann
window, with bins 0 and 1 as DC, bins 66 to 68 as signal, and every other bin
up to 256 (fs/256) as noise. Full scale is a sine of amplitude 1, the level of
the feedback, so an ideal first-order loop gives about 54 dB at -6 dBFS by the
linear formula and 57.3 dB measured on this record of the ideal numpy loop in
tests/test_sndr.py.

modulator_dc runs model_blocks and model_loss before the transistor modulator.
It then starts the model from CIP - CIN and the steering bit at the start of
cycle 33 of the transistor run, runs it without noise over the same 256 counted
cycles at the same x, and prints model_density and model_agreement (the
difference of the densities, in FS). It also runs the model for 65536 cycles
and prints model_speedup, the CPU per cycle of the transistor run over that of
the model (Icarus compile included).
