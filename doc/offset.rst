Offset over mismatch
====================

``make offset`` runs modulator_dc at x = 0 at tt over 10 fixed mismatch seeds
(crossings/cutloss_offset.toml, outside CI), beside one run without mismatch.
Each sample also fits the model to block runs of the same mismatched cells.
With the present decision comparator (16/2 um input pair), the signoff sim
command of make offset was run in a scratch tree whose cutloss_comp differs
from the committed one only in its comments (extracted core, cells otherwise
those of commit 0731ea4):

==========================================  ======  =====  ======  ======  =====  ======  ======  ======  =====  ======
sample                                      1       2      3       4       5      6       7       8       9      10
==========================================  ======  =====  ======  ======  =====  ======  ======  ======  =====  ======
offset, 16/2 um pair (FS)                   -0.008  0.023  -0.008  -0.047  0.063  0.016   -0.063  0       0.039  -0.039
mean of CIP - CIN (mV)                      1.0     -2.8   2.8     3.6     -9.7   -0.6    6.6     -1.2    -4.0   5.3
offset, 8/1 um pair (FS)                    0       0.039  0.008   -0.047  0.070  0.016   -0.055  -0.008  0.047  -0.047
offset, 2/0.3 um pair, commit 82815c8 (FS)  0.047   0.094  0.133   -0.031  0.102  -0.008  -0.039  -0.047  0.141  -0.125
==========================================  ======  =====  ======  ======  =====  ======  ======  ======  =====  ======

The mean is -0.002 FS and the sigma 0.039 FS against the budget of 0.01 FS one
sigma (0.043 FS with the 8/1 um pair, 0.089 FS with the old 2/0.3 um pair), so
the row stays on the pending list. The runs without mismatch give 0.

The loop holds the integrator at the comparator's trip point, and the leak
turns that into about 0.0065 FS per mV (Architecture, section Comparator
offset): the mean of CIP - CIN at the CKC rises (cycles 33 to
288) follows the offset of each sample. Taking that part out leaves 0.012 FS
one sigma, the Gm cells and the rest. The comparator alone
(``make comparator-offset``, slow input ramps, 10 seeds) has a trip point of
2.1 mV one sigma with the 16/2 um pair against 12.1 mV with the old one, but
in the loop the mean of CIP - CIN still spreads by 4.9 mV one sigma. Samples 4,
5 and 7 give nearly the same mean with the 8/1 and the 16/2 um pair (3.6 and
3.6 mV, -10.2 and -9.7 mV, 5.7 and 6.6 mV), so that part comes from devices
the two runs share, not from the input pair; it has not been found yet.
