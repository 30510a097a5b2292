Measurement package
===================

The figures of the transistor testbenches are computed by the package in py/cutloss,
which signoff runs after each run of a deck as ``python3 py/cutloss/post.py BENCH``.
It reads the records that the deck wrote with ``wrdata`` (with ``wr_singlescale`` and
``wr_vecnames`` set) in ``$SIGNOFF_DIR``, and prints one line ``name = value`` for each
figure.

===================  ===============================================================  ===========================================================================================================================
Bench                Records                                                          Figures
===================  ===============================================================  ===========================================================================================================================
modulator_dc         mod.txt, vicm.txt                                                density, density_error, offset, full_scale_error (not at zero input), power_uw, cycles, vicm_33, vicm_288, vicm_error_33_mv
ih_thd               charge.txt                                                       thd_dbc, q_fs_fc, q_dc_fc, samples
ih_psrr              psrr_{direct,crossed}_{pos,neg}.txt                              psrr_db, gain_fc_per_mv, ripple_fc (the worse steering), psrr_direct_db, psrr_crossed_db, ripple_direct_fc, ripple_crossed_fc
ih_psrr_decided      psrr.txt                                                         psrr_db, gain_fc_per_mv, ripple_fc
gm_cm_loop           loop_*.txt                                                       pm_COND_deg and ugf_COND_mhz for each condition, phase_margin_deg (the lowest)
ih_loss              loss_moscap.txt, loss_mim.txt                                    loss_moscap, loss_mim, loss_ratio
model, modulator_dc  transfers.txt, loss_moscap.txt, noise.txt, the model's bits.txt  the fitted parameters (characterise.py), sndr_db, gain and phase_deg (sndr.py), model_density and model_agreement
===================  ===============================================================  ===========================================================================================================================

Bits are taken at the falling CLK edge of each cycle and counted over cycles 33 to
288. Charges are integrated from each PH2 rise to the next PH1 rise. For ih_psrr the
ripple bin is taken from half the difference of the runs with the ripple at 0 and 180
degrees and the calibration bin from half their sum. A missing file
or column, a non-numeric, short or NaN row, a scale that goes back, too few
cycles or transfers, a THD fundamental that is not the largest bin, or a loop sweep
that starts below unity gain, never crosses it or starts far from 0 degrees stops
the package with exit status 1 and one error line, and no figure is printed.

The tests (``python3 -m pytest tests``) check each measurement on records with a
known answer, written by tests/cases/generate.py, including swapped edges and
signs, the lowest margin in both file orders, and missing or garbled input.
The held supply rejection is tested on records whose ripple bin also holds a spur
that keeps its sign when the ripple is turned round (a one-phase reading of them is
off by more than 1 dB), with the worse steering either way, a missing record and two
records of the same phase.
The model fit is tested on a synthetic closed-loop record whose charges, DAC
charge, capacitance and take-back are known, on swapped probes, a loop that runs
away and a short record, and the SNDR measurement on an ideal first-order loop
(57.3 dB at -6 dBFS, accepted from 50 dB to 64 dB because a first-order loop is
tonal), on tones of known level, on a halved amplitude, an inverted output and on
missing, garbled or mislabelled records. The Icarus model with ideal parameters
gives the same bits as the numpy ideal loop over 65536 cycles. tests/faults holds
the planted faults that ``signoff run`` applies to a copy.
