Design failures
===============

Each failure met while building the circuit, with its cause and the fix. Runs
are schematic runs at the typical corner unless a line says otherwise.

Gm common-mode loop unstable
----------------------------

The first Gm cell set its common mode through PMOS triode degeneration devices
driven by the sense amplifier. gm_cm_loop gave a phase margin of -131 degrees
with the phi1 switches open. The loop had two low poles, the output node and the
degeneration source node, which carries the gate-source capacitance of the large
signal PMOS. We moved the control to small PMOS injection devices on the outputs,
mirrored from the sense diode, so the source node left the loop. The margin is
now 66 degrees at the worst condition at tt (gm_cm_loop, schematic).

Gm common-mode range at the corners
-----------------------------------

With the injection devices the output common mode sits 80 mV above VSCM at tt,
collapses to about 0.5 V at ss_cold (the injection cannot make up for the weak
PMOS) and rises to 1.2 V at ff_hot (the PMOS alone exceeds the NMOS). The
PMOS-to-NMOS current ratio of a bare inverter at a fixed input common mode moves
too far over the corners. Not fixed yet. The gm_cm_stability row and the corner
rows stay on the pending list.

Integrating MOSCAP out of the model bins
----------------------------------------

A pfet_01v8 of w=32 l=32 stopped ngspice with "could not find a valid
modelname": the kit bins stop at l = 20 um for that width. Ci is now one device
of w=64 l=16 (7.5 pF at VICM).

Common-mode sinks in triode
---------------------------

The first common-mode sinks took their gate from a divider tap at 0.475 VDD. At
VICM (0.26 V on the drain) they were in triode, so they drew more current from
the higher integrating node. ih_loss showed 6 % of extra differential loss in
every enabled cycle, and modulator_dc at x = 0.25 read 0.227. The sinks now
mirror a resistor-fed diode (VBN, about 2.5 uA) and are wide enough to run in
weak inversion, saturated at VICM. The extra loss fell to about 0.6 % per enabled
cycle (scratch test of cutloss_cm alone) and ih_loss gives 1.2 % against 2.4 %
for MIM capacitors.

Comparator resolved with the wrong sign in long time steps
----------------------------------------------------------

With a 2 ns maximum step, ngspice resolved a +10 mV input of cutloss_comp as a
low output, and the threshold wandered by several millivolts from cycle to cycle.
In the modulator this looked like a comparator offset of about +5 mV, which with
the integrator loss gave a gain error (D = 0.469 at x = 0.5). The same cell
resolved correctly with a 50 ps step. The charge tolerance of the time-step
control does not see the small internal nodes. modulator_dc now carries an idle
source whose breakpoints hold the step at 0.2 ns around each evaluation.

Modulator run over its CPU budget
---------------------------------

The first modulator run took 6.5 minutes of CPU for 288 cycles with a 0.2 ns
maximum step and Gear integration. It now uses the KLU solver, trapezoidal
integration, reltol of 2e-3 and a 2 ns maximum step outside the evaluation
windows.

Charge-transfer THD
-------------------

The first ih_thd run gave -39.6 dBc at tt against -50 dBc, although the Gm cell
alone gives -67 dB of third harmonic with its outputs held at VSCM. After the sink
fix and the simulator settings above it gives -50.7 dBc at tt, -48.7 dBc at ff_hot
and -30.6 dBc at ss_cold. We have not separated the two causes. A scratch run with
longer common-mode injection devices (w=2 l=4) gave -44.2 dBc instead of -39.6 dBc
before the sink fix, so the Gm output conductance is part of it, but that change
cut the common-mode phase margin to 52 degrees and was not kept. The row is on the
pending list.
