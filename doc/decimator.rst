Decimator
=========

cutloss_sinc2 (rtl/cutloss_sinc2.sv) filters the bitstream BS with a sinc2
response, two cascaded boxcars of 128 samples, and decimates it by 128. Two
integrators run at the 20 MHz clock and two combs run once every 128 cycles,
so a word comes out at 156.25 kS/s. Every stage is 15 bits wide and wraps. The
word never exceeds 16384, so the combs recover it exactly from the wrapped
integrator values. All 83 registers are cleared while RST_N is low.

========  =========  ======  ===============================================
Port      Direction  Width   Function
========  =========  ======  ===============================================
CLK       in         1       20 MHz clock, every register on the rising edge
RST_N     in         1       active-low reset, asynchronous assert
BS        in         1       bitstream from the modulator
WORD      out        15      output word, unsigned, 0 to 16384
VALID     out        1       high for one CLK cycle when WORD is new
========  =========  ======  ===============================================

Output word
-----------

The word is the sum of the last 255 bits with triangular weights 1, 2, ...,
128, ..., 2, 1, whose total is 16384. It reads 0 for a stream of zeros and
16384 for a stream of ones, and the bitstream density is::

    density = 2 * WORD / 16384 - 1

from -1 to +1. With the default model parameters (q1 equal to q_dac) the density
is the input x as a fraction of full scale.

Timing and latency
------------------

VALID is high for one cycle after every 128th rising edge of CLK after the
release of RST_N, the first at the 128th edge. The word loaded at edge n
holds the bits taken at edges n - 255 to n - 1, with the peak weight on the bit
of edge n - 128, so its group delay is 128 cycles (6.4 us). Bits from before
the release count as zero. The first word therefore covers only 127 bits, and
every word from the second on has its full window.

Verification
------------

We check the filter with three command benches in signoff/cutloss.toml, all
with no_corners. ``make decimator`` runs them one after another with
``signoff sim signoff/cutloss.toml BENCH``.

- decimator_bench runs benches/decimator_tb.sv in Icarus around the real-number
  model with its default parameters. The input is a sine of 0.75 of full scale
  with a period of 40000 cycles plus a tone of 0.15 with a period of 1733
  cycles, so the words sweep most of their range. The bench records every bit
  that the filter takes, computes each word directly as the triangular sum of
  the last 255 bits, and compares all 1024 words from the first one on. A
  strobe that is missing or out of place counts as a failure too.
- decimator_reset starts CLK, RST_N and BS unknown, asserts RST_N at 20 ns,
  starts the clock at 40 ns, releases reset after four cycles and then drives
  BS from an LFSR for 1024 cycles. It counts x and z bits of WORD and VALID at
  every falling edge from the first one after the assertion (1028 samples). It
  runs on the RTL and on the netlist of the flow's synthesis step with the
  kit's functional cell models (FUNCTIONAL, UNIT_DELAY=#1). The hold buffers
  that the flow adds later are not in that netlist.
- decimator_flow runs flow/decimator/run.sh, the stock ORFS flow for sky130hd
  with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95). Its work folder is
  build/flow/decimator.

The SDC sets a 50 ns clock, 5 % early and late derates on cells and nets, and
port budgets of 10 ns at most and 0 ns at least against the mean clock arrival
at the registers. Timing is repaired once the tree is built, against the SDC
read again, with a setup margin of 0.2 ns and a hold margin of 0.1 ns. The
slacks are then taken in one OpenROAD session for each corner, on the final
database with the flow's extracted SPEF, and include recovery and removal on
RST_N. Note that the flow extracts with its nominal RC rules alone, not with
the minimum and maximum RC of each corner. The route violations are those of
the last detailed-route iteration.

Results
-------

The figures below were printed by ``signoff sim signoff/cutloss.toml BENCH``
for each bench.

================  ===========================  ===============  ==========
Bench             Figure                       Limit            Result
================  ===========================  ===============  ==========
decimator_bench   failures                     at most 0        0
decimator_bench   checked                      at least 256     1024
decimator_reset   unknown_outputs              at most 0        0 (RTL 0, gates 0)
decimator_flow    setup_slack_slow_ns          at least 0       33.045
decimator_flow    hold_slack_slow_ns           at least 0       0.517
decimator_flow    setup_slack_fast_ns          at least 0       37.775
decimator_flow    hold_slack_fast_ns           at least 0       0.137
decimator_flow    route_violations             at most 0        0
================  ===========================  ===============  ==========

The worst setup and hold paths both run from BS into the first integrator. The
flow placed 5215 um2 of cells at 48 % utilization
and took about 2 minutes of CPU and 2 minutes of wall time on one core.

The planted fault tests/faults/decimator_integrator_short.patch makes the first
integrator one bit short. It then wraps at 16384, and decimator_bench reports
failures = 4, the words around each wrap being 16384 off.
