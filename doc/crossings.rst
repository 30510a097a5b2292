Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that the
ranges of the specification allow, beside the three corners of the locked rows.
The configuration is crossings/cutloss_crossings.toml. It includes
signoff/cutloss.toml and adds six corners:

=========== ======= ====== ======= ==================
Corner      Process Supply Temp    Resistors and caps
=========== ======= ====== ======= ==================
ss_hot_lv   ss      1.62 V 100 C   high
ff_cold_hv  ff      1.98 V -20 C   low
ff_hot_lv   ff      1.62 V 100 C   low
tt_cold     tt      1.8 V  -20 C   typical
ss_lowrc    ss      1.62 V -20 C   low
ff_highrc   ff      1.98 V 100 C   high
=========== ======= ====== ======= ==================

The block benches were run with ``make crossings-blocks`` on the cells of commit
a4a8e5d, with the extracted core. Figures that miss their limit are in bold.

==========  ================  ===============  ======  =======  ==========  =========  ==========  ==========  =======  ========  =========
Bench       Figure            Limit            tt      ss_cold  ff_hot      ss_hot_lv  ff_cold_hv  ff_hot_lv   tt_cold  ss_lowrc  ff_highrc
==========  ================  ===============  ======  =======  ==========  =========  ==========  ==========  =======  ========  =========
clkgen      phi1_ns           at least 22 ns   24.41   23.98    24.56       24.11      24.56       24.41       24.39    23.98     24.56
clkgen      phi2_ns           at least 3 ns    5.148   3.721    3.777       4.33       3.407       5.494       5.053    3.721     3.777
clkgen      phi2_max_ns       at most 10 ns    5.148   3.721    3.777       4.33       3.407       5.494       5.053    3.721     3.777
clkgen      phir_ns           at least 13 ns   18.67   19.2     20.35       18.94      20.71       18.32       18.71    19.2      20.35
clkgen      nonoverlap_ns     at least 0.3 ns  0.5031  0.8505   0.3842      0.7328     0.3816      0.5099      0.5195   0.8505    0.3842
comparator  decision_ns       at most 10 ns    0.5698  1.288    0.3755      0.8322     0.3858      0.5524      0.6228   1.288     0.3755
gm_cm_loop  phase_margin_deg  at least 60 deg  77.97   79.49    77.64       74.89      79.28       75.44       79.15    79.49     77.64
ih_thd      thd_dbc           at most -50 dBc  -57.2   -57.02   -55.87      -55.27     -52.9       -54.87      -58.78   -55.76    -56.71
ih_loss     loss_ratio        at most 0.7      0.5787  0.3368   **0.9367**  0.6233     **0.8723**  **0.7681**  0.5282   0.4473    **0.783**
==========  ================  ===============  ======  =======  ==========  =========  ==========  ==========  =======  ========  =========

Every block works at every crossing. In that run the loss gain of the MOSCAP
technique (technique_gain) missed at ff_hot and at the three fast crossings,
but its MIM reference was then a fixed 7.2 um square, which the capacitor
corner moves by -13 % to +14 % while the MOSCAP hardly moves. With the MIM
sized at each corner to the MOSCAP's phi1 capacitance (Design failures, loss
gain at ff_hot), ih_loss was rerun at the six crossings (signoff sim of
crossings/cutloss_crossings.toml, committed cells with the reference filters,
extracted core, reltol 1e-4):

===========  =========  ==========  =========  =======  ========  =========
Figure       ss_hot_lv  ff_cold_hv  ff_hot_lv  tt_cold  ss_lowrc  ff_highrc
===========  =========  ==========  =========  =======  ========  =========
loss_moscap  0.0208     0.0174      0.0219     0.0159   0.0148    0.0231
loss_mim     0.0358     0.0343      0.0359     0.0345   0.0352    0.0342
loss_ratio   0.580      0.509       0.609      0.462    0.420     0.678
===========  =========  ==========  =========  =======  ========  =========

technique_gain is then met at every crossing, with the least margin at
ff_highrc, as at ff_hot.

The clkgen and comparator figures are the same at ss_cold and ss_lowrc, and at
ff_hot and ff_highrc, because those blocks hold no kit resistor or capacitor.

The hand-sized phase generator, whose phi2 is timed by a kit poly resistor
and a MOS capacitor, was run alone in its clkgen bench at the three corners and
the six crossings (signoff sim of signoff/cutloss.toml and of
crossings/cutloss_crossings.toml, schematic, in a scratch tree holding the
committed cell). Its phi2 now moves with the resistor corner:

===============  ===============  ======  =======  ======  =========  ==========  =========  =======  ========  =========
Figure           Limit            tt      ss_cold  ff_hot  ss_hot_lv  ff_cold_hv  ff_hot_lv  tt_cold  ss_lowrc  ff_highrc
===============  ===============  ======  =======  ======  =========  ==========  =========  =======  ========  =========
phi1_ns          at least 22 ns   24.48   24.22    24.60   24.26      24.62       24.47      24.48    24.23     24.60
phi2_ns          3 ns to 10 ns    4.919   6.443    4.159   5.295      4.360       4.105      5.104    4.941     5.491
phir_ns          at least 13 ns   18.98   16.87    20.03   18.14      19.83       19.80      18.78    18.36     18.69
nonoverlap_ns    at least 0.3 ns  0.501   0.747    0.373   0.706      0.370       0.489      0.503    0.747     0.372
steer_gap_ns     at least 0.3 ns  0.474   0.713    0.362   0.661      0.346       0.490      0.474    0.713     0.363
clkgen_power_uw                   47.5    37.0     66.4    38.4       59.0        41.1       46.6     37.0      67.7
===============  ===============  ======  =======  ======  =========  ==========  =========  =======  ========  =========

These runs predate the bench that loads the phases with the cells they drive,
so their gaps are those of the heavier estimated loads. With the real loads
the gaps at ff_hot are 0.258 ns and 0.201 ns (CI run of commit 0214f9a,
schematic), and the crossings have not been rerun with that bench.

The crossing figures were taken with a reset synchroniser of three latches,
one more than the committed cell, which does not touch the phases. The
corner figures are from the committed cell.

The whole modulator
-------------------

``make crossings-modulator`` ran modulator_dc at x = 0.5 on the cells of commit
0731ea4, with the extracted core, at the three corners and the six crossings
(signoff sim of crossings/cutloss_crossings.toml, 9 runs, 13.3 to 16.7 minutes
of CPU each for the transistor run):

============  ================  ====================  =======  =======  =======  =========  ==========  =========  =======  ========  =========
Bench         Figure            Limit                 tt       ss_cold  ff_hot   ss_hot_lv  ff_cold_hv  ff_hot_lv  tt_cold  ss_lowrc  ff_highrc
============  ================  ====================  =======  =======  =======  =========  ==========  =========  =======  ========  =========
modulator_dc  density_error     at most 0.02 FS       0.01562  0.01562  0.01562  0.01562    0.01562     0.01562    0.01562  0.01562   0.01562
modulator_dc  vicm_error_33_mv  -40 to 40 mV          -11.2    2.1      0.9795   -6.713     -17.9       -16.54     -0.5458  -2.837    -4.884
modulator_dc  power_uw          at most 200 uW at tt  107.6    57.72    182      85.17      162.6       102.1      99.3     62.03     176.2
============  ================  ====================  =======  =======  =======  =========  ==========  =========  =======  ========  =========

The modulator starts up and meets its density error at x = 0.5 at every
crossing, and the integrating common mode settles within 18 mV of its target by
cycle 33. The model fitted at each crossing agrees within 0.0078 FS. Only x =
0.5 was run at the crossings, not the other four inputs. The run predates the
larger input pair of the decision comparator (Design failures, comparator
offset), which has not been run at the crossings.

Not run yet
-----------

- The block runs above, but for ih_loss, predate the 7 uA common-mode sinks,
  the steering gap row (clkgen_steering) and the reference filters.
