Design review
=============

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. Each row below is a fault they showed with a
concrete case, the fix we took, and the run that covers it. Runs named here
are schematic runs of `signoff` on signoff/cutloss.toml unless the row says
otherwise. Where a covering run is not built yet, the row says so and the
item is in signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Density error divided out the full-scale error
     - A two-point gain fit read near zero while D was 0.024 off at x = 0.5, and a swapped loop sign passed
     - serious
     - density_error is abs(D - x) against nominal full scale with the sign fixed, and the DAC charge passes through a matched copy of the Gm cell from the divider
     - function_tt, density_error, measurement test with a swapped-sign bitstream
   * - phiR vanished at ss_cold
     - An 11 ns phi2 from delay cells stretched to 20 to 23 ns and left about 1 ns of phiR
     - serious
     - phi2 is a short pulse (3 to 10 ns) and phiR takes the rest of CLK low, at least 13 ns
     - clkgen bench at every corner, every block bench clocked through cutloss_clkgen
   * - Integrating common mode settled where the technique does nothing
     - With no explicit path VICM settled near 0.91 V, both arrays stayed in inversion and lambda was 4.7 %
     - serious
     - VICM is held at 0.15 VDD by a clocked common-mode comparator and chopped NMOS sinks (cutloss_cmcomp, cutloss_cm), and Ci is sized for lambda of at most 2 % without the technique
     - ih_loss (loss_moscap against loss_mim), VICM printed by modulator_dc
   * - Counting started before the common mode settled
     - Ci was 45 mV past threshold at cycle 32 at ss_cold
     - serious
     - RST_N precharges CIP and CIN to VICM through a low-resistance branch of the divider that conducts only in RST
     - modulator_dc with exactly four reset cycles, VICM at cycles 33 and 288
   * - Gm inverter had no headroom at ss_cold
     - Vtn + abs(Vtp) with standard devices exceeded 1.62 V
     - serious
     - LVT devices on both halves, no enable device in the stack, input common mode 0.45 VDD, full scale 0.125 VDD
     - ih_thd at ss_cold, headroom note in the Gm cell
   * - phi2 switches were off at the integrating common mode
     - At VICM near 0.8 V neither device of a transmission gate conducted at ss_cold
     - serious
     - VICM is now 0.15 VDD, so NMOS phi2 switches with their gates at VDD pass easily
     - ih_loss and modulator_dc at ss_cold
   * - Offset was neither budgeted nor simulated
     - Gm trip-point mismatch and comparator offset would fail 0.02 FS at x = 0 in about one case in three
     - serious
     - offset budget of 0.01 FS one sigma, and a 10-seed modulator_dc run at x = 0 as a recorded make target
     - not built yet (pending: offset_mismatch)
   * - One modulator run would take about 20 minutes
     - A 96-stage delay line gave about 2000 time points a cycle
     - serious
     - a short delay chain, the five DC points as separate runs, and the CPU time of one run recorded
     - CPU time in the README
   * - The counting window used up the model agreement
     - Integrator state at the window ends moves D by up to one count in each run
     - serious
     - the model starts from the transistor run's integrator state at cycle 33
     - model_agreement in modulator_dc
   * - The charge probe counted the bootstrap network
     - About 4.6 fF times the input voltage was drawn by the bootstrap capacitor
     - serious
     - the probes now sit between the phi2 switches and Ci, so they count only the charge that reaches the integrator
     - ih_thd, ih_psrr
   * - Ci of 3 pF gave lambda over 2 %
     - Switch junctions and wiring raised lambda to 2.1 to 2.8 %
     - minor
     - Ci is 7.5 pF a side, over 50 times the phi2 capacitance of Cs and Cdac with parasitics
     - ih_loss
   * - gm_cm_loop on the bare core saw only pin parasitics
     - The loop was stable only because nothing loaded it
     - minor
     - the bench loads the Gm cell with its real switches and MOSCAPs in each condition
     - gm_cm_loop
   * - Model put all noise at the quantizer
     - Input-referred noise is shaped differently from comparator noise
     - minor
     - input-referred charge noise enters with q_in and only comparator noise at the quantizer
     - model bench (q_noise from model_noise with q_in; the comparator noise is left at zero, as the Real-number model note says)
   * - Crossings left out ff at 100 C and 1.62 V and passives crossed against transistors
     - The crossing list missed two cases the ranges allow
     - minor
     - both are on the list of crossings run before the corners close
     - not run yet (pending: crossings)

Review of the changed plan
--------------------------

The plan was changed to steer the DAC charge in the phi2 transfer instead of at
the DAC Gm inputs, and to hold the integrating common mode with a clocked
common-mode comparator and switched sinks. A reviewer who had no part in the
change was given the specification and the changed plan, and worked the cases
below by hand and with single-device runs of the kit.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Sinks biased from a divider tap cannot hold VICM at the slow corners
     - A tap-biased sink gives 1 uA at ss, -20 C, 1.62 V, against 52 fC a side of common-mode charge, so VICM settles near 0.57 V and the MOSCAP gain falls to 1.2 times
     - serious
     - The sinks now mirror a resistor-fed diode (VBN), so their current follows VDD over R instead of the threshold. The same change took them out of triode, which had leaked differential charge
     - vicm_settled and technique_gain rows at every corner (pending where unmet)
   * - The inverter Gm has no headroom at ss, -20 C with standard devices
     - Vtn + abs(Vtp) is 1.68 V at 1.62 V supply
     - serious
     - Already handled: the Gm uses LVT devices on both halves. The common-mode range of the cell at the corners is still open (see doc/failures.rst)
     - gm_cm_stability and density_error at ss_cold (pending)
   * - PH2D and PH2X have no non-overlap against PHR
     - One and2_1 delay (0.24 to 0.44 ns at ss) uses up the 0.3 ns non-overlap, so Cdac could see VRS and Ci at once
     - minor
     - Still open. The clkgen bench prints the non-overlap at its outputs only
     - pending: steering_overlap
   * - The Gm output short has no non-overlap against the bootstrapped switches
     - The short closes on PH1B while the boosted gate is still discharging, and a 20 ps overlap loses 15 % of the charge
     - minor
     - Still open. The loss is the same for the signal and DAC cells to the extent their timing matches, so it shows as a small gain error
     - pending: gm_short_overlap
   * - The VRS follower follows Vtn
     - VRS moves from 0.62 V to 1.01 V over the corners against VSCM
     - minor
     - Still open. VRS is only the reset level of Cs and Cdac, but the Gm common-mode loop must absorb the step each phi1
     - pending: vrs_tracking
   * - There is no offset budget
     - Input Gm offset goes straight to density and needs 1.35 mV one sigma at 1.62 V
     - minor
     - Not built yet. The 10-seed offset run is a later make target
     - pending: offset_mismatch

Cases from the second review of the plan
----------------------------------------

These cases were found by reading the plan and the specification. Each was
checked on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Case
     - What was found
     - Severity
     - Fix
     - Covered by
   * - Charge-transfer THD measured before the transfer
     - The old probe sat between the phi1 switch and its MOSCAP, so a transfer that leaves signal-dependent charge behind went unseen
     - serious
     - The probes of ih_thd and ih_psrr now sit between the phi2 switches and Ci, in a fixture with the real cutloss_ih_sw and the phase generator's own phi2 at each corner. The model's q_in is fitted to the same charge, from probes at the same place in model_blocks
     - ih_thd, ih_psrr, model
   * - Common-mode loop never checked with the phi1 switches open
     - With only parasitic load the crossover rises several times
     - serious
     - gm_cm_loop runs each Gm cell with the phi1 switches open and the outputs shorted (open_signal, open_dac), besides the reset and end-of-phi1 conditions, and phase_margin_deg is the lowest of all
     - gm_cm_stability
   * - Four reset cycles cannot precharge Ci from the divider
     - A 54 kOhm tap reaches 22 % of VICM in 200 ns
     - serious
     - A 2 kOhm branch of the reference conducts only in RST, modulator_dc releases RST_N after exactly four cycles, and the project row vicm_settled holds VICM at cycle 33 within 40 mV of 0.15 VDD
     - vicm_settled
   * - No row fails if the technique does nothing
     - With a weak common-mode path loss_moscap equals loss_mim and every row still passes
     - serious
     - The project row technique_gain requires loss_moscap / loss_mim of at most 0.7 at every corner, with VICM held by the real common-mode path in the ih_loss fixture
     - technique_gain

Review of the Gm common-mode and sink-bias change
-------------------------------------------------

The Gm cell's common mode was moved from source degeneration to output
injection, and the sinks were given a mirrored bias. A reviewer who had no part
in the change read the specification and the changed plan, and worked the cases
below with single-device runs of the kit and by hand.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - One-sided injection cannot cover the PMOS to NMOS current ratio
     - At 0.45 VDD the ratio of LVT devices of L = 2 um runs from 0.55 (ss, -20 C, 1.98 V) to 1.32 (ff, 100 C, 1.62 V), and a PMOS injector can only add pull-up current
     - serious
     - Still open. Our own runs show the same: the output common mode collapses at ss_cold and sits high at ff_hot. A two-sided injection and rows at the crossings are the next step
     - gm_cm_stability and density_error at the corners, pending: gm_cm_range
   * - Without degeneration the Gm alone uses up the THD limit
     - A bare inverter pair of LVT devices at L = 2 um gives -49 dBc to -50 dBc at its worst crossing
     - serious
     - Still open. ih_thd is -50.7 dBc at tt and misses at ss_cold and ff_hot
     - ih_thd (pending)
   * - Gate-switched sinks would drain VBN in every enabled phi1
     - VBN falls from 0.70 V to 0.39 V at each enable when the sink gates are switched from it
     - serious
     - Already handled: cutloss_cm switches the sink drains, so VBN stays static. The plan now says so
     - vicm_settled at every corner
   * - Injector mismatch gives offset and noise
     - A 1/1 um PMOS pair carrying 63 % of the current gives about 2.9 mV of input offset at one sigma
     - minor
     - Still open, with the offset run
     - pending: offset_mismatch

Review of the degenerated Gm cell
---------------------------------

The Gm cell was rebuilt so that its source degeneration sets the common mode,
biased from a replica half by a small balance amplifier. A reviewer who had no
part in the change read the specification and the changed plan, in which the
PMOS degeneration was a 20/0.5 um device gated by CMI and CMI carried a 1.1 pF
MOS capacitor to VDD, and worked the cases below with DC, AC and transient
runs of the kit models and 40 mismatched halves at fixed seeds. The plan was
then changed again (a fixed PMOS degeneration resistor with a sink gated by
CMI) and read by a second reviewer, whose findings follow in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Offset of a subthreshold degeneration device
     - The 20/0.5 um device set each half's current open loop with a high gm/I, so the halves spread by 30 nA and the offset was 0.035 to 0.058 FS one sigma per cell over the corners
     - serious
     - The degeneration is now a fixed 1/4 um triode resistor and the control a long 1/8 um sink in saturation. A 10-seed run of the cell alone at tt gives 3.1 mV (0.014 FS) one sigma, still over the 0.01 FS budget
     - offset run (pending: offset_mismatch)
   * - Supply rejection in the mismatch run
     - 23.3, 25.9 and 27.7 dB in 3 of 10 seeds at tt, from the drain conductance of the short degeneration device with only 110 mV across it
     - serious
     - Same change. The current of the cell alone now rejects 1 MHz ripple by at least 39.5 dB over 10 seeds at tt
     - ih_psrr_mismatch
   * - CMI only 72 mV below VDD at ff, 100 C, 1.62 V, and a depleted hold capacitor
     - A PMOS capacitor with 0.07 to 0.64 V across it gives 2 to 3 fF/um2 instead of 7.5
     - serious
     - CMI now gates NMOS sinks and sits at 0.74 V (ss_cold) to 1.20 V (ff_hot). The hold capacitor is gone, and the loop is compensated by the gate capacitance of the sinks
     - gm_cm_stability at every corner
   * - No loop gain at ss_cold
     - With the degeneration in deep triode, dI/dCMI fell 38 times against tt and pulling CMI to 0 V gained only 4 % of PMOS current
     - minor
     - The sink acts on the same resistor at every corner, and an NMOS device under the input, also gated by CMI, starves the NMOS if CMI falls near threshold
     - gm_cm_stability at ss_cold
   * - THD at the cold crossings
     - Gm rises to 8.8 uS at ff, -20 C, so 50 fC at full scale drove the outputs out of the NMOS saturation window with 73 fF of Cs, giving -43 dB at ff, -20 C
     - serious
     - Cs and Cdac are now 110 fF and VRS sits near the middle of the output window. The crossings are run as their own make target
     - ih_thd at the corners, crossings (pending)

A second reviewer who had no part in the change read the specification and the
plan with the fixed degeneration resistor and the sink, sized the devices the
plan leaves open, and worked the cases below with DC, AC and transient runs of
the kit models (the Gm cells and Cs alone, 64 static pairs for THD, 10 seeds
for mismatch).

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - VRS above the output window at ff_hot
     - A 75/80 VDD follower set to 0.91 V at tt gives 1.11 V at ff_hot, where the Gm and Cs alone reach -45.2 dBc. VRS up to 1.045 V keeps -50 dBc, and 0.45 VDD keeps -59.4 dBc or better at all seven corners and crossings
     - serious
     - Still open. The full ih_thd bench measures it at every corner. Resetting Cs and Cdac to a buffer of VSCM is the proposed fix
     - ih_thd (pending: vrs_tracking)
   * - Common-mode sinks run out of capacity
     - 115 fC a side to remove at tt against 110 fC in a 22 ns phi1, 163 fC against 159 fC at ff_hot, 93 fC against 91 fC at ss, 100 C, 1.62 V
     - serious
     - Still open. The lower VRS above would cut the demand to 93 fC, 114 fC and 82 fC, and the sinks want about 7 uA with 25 % of margin
     - vicm_settled at every corner (pending: cm_sink_capacity)
   * - Offset over the plan's budget
     - 2.4 mV rms and 3.74 mV at worst over 10 seeds at tt for one cell, 4 of 10 over 0.01 FS, about a sixth of the variance from the sink
     - serious
     - Still open. Larger input devices or a smaller sink share, then the offset run
     - offset run (pending: offset_mismatch)
   * - Gm power over its budget
     - 13 uA a cell at tt, 47 uW for both cells against 35 uW, the sink 8 times the signal current
     - minor
     - Still open. Sharing one replica between the two cells or a 100 kOhm degeneration would halve it. The 200 uW row is measured by modulator_dc
     - power
   * - Balance loop loosely specified
     - The plant from CMI to RO has a gain of 0.09 at ss_cold, so the OTA needs about 60 dB of gain to hold RO within a few millivolts
     - minor
     - The OTA and its compensation are in the cell, and gm_cm_loop shows 79 to 82 degrees at the three corners with a loop gain above one
     - gm_cm_stability, core_cm_stability

Review of the reset-level servo
-------------------------------

Scratch runs of ih_psrr pointed at the reset level of Cs and Cdac, so a change
was planned that resets them to VSCM through a servo follower (an NMOS-input
amplifier driving an NMOS follower, with a preset of the follower gate in
RST), as a second feedback amplifier. A reviewer who had no part in it read the
specification and the changed plan and worked the cases below with its own
decks of the kit models (schematic, four MOSCAP loads with modelled switches,
double-injection loop gain, 20 fixed mismatch seeds). The reviewer did not
run ih_psrr or the modulator. Five further mismatch samples with an ideal
VSCM reset then gave 14.1 dB to 38.9 dB, so the level is not the cause of the
missed supply rejection, and the servo was not built. The findings stay here
for the next change of the reset level.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The loop holds the mean of VRS, not its level at release
     - The follower recovers with about 39 ns against a 13 ns to 18 ns phiR, so Cs leaves phiR 10 mV to 41 mV below VSCM over the corners
     - serious
     - Not built. Sensing VRS in the last 3 ns of phiR on a 130 fF hold brought the release level within 6 mV in the reviewer's runs
     - none, servo not built
   * - Amplifier mirror in triode at ss_cold
     - The follower body at VSS needs GI at 1.397 V, leaving 0.22 V for a 0.25 V Vdsat, and the loop gain falls to 8 dB at 30 uA of load
     - serious
     - Not built. A 4/2 um mirror and a follower in its own p-well
     - none, servo not built
   * - Preset in RST does not start the loop
     - 0.75 VDD is below the gate level the loop needs at every corner, and at ss_cold the level is still 212 mV low at cycle 20
     - serious
     - Not built. A 2 kOhm preset branch enabled in RST, centred on the needed level, and released about 10 cycles before RST
     - none, servo not built
   * - Offset of the servo
     - 4.1 mV one sigma over 20 seeds with no load, mostly from the 2 um2 mirror
     - minor
     - Not built
     - none
   * - VRS does not carry the ripple of VSCM
     - VRS/VDD is 0.36 at -55 degrees at 1 MHz against 0.45 for VSCM
     - minor
     - Not built. Part of the gate capacitance to VDD would make it follow
     - none
   * - Reset switch at 0.45 VDD at ss_cold
     - The Cs node lags VRS by 7 mV to 13 mV at release with the PMOS side nearly off
     - minor
     - Not built, the reset level stays at the 75/80 follower
     - none

Review of the RC-timed phase generator and hand-sized logic
-----------------------------------------------------------

The plan was changed so that phi2 is timed by one poly resistor and one MOS
capacitor into a single gate, the phase generator and the decision-path
logic are hand-sized gates and latches, and RST is released at the start of
phi1 (Architecture, change 8). A reviewer who had no part in it read only the
specification and the changed plan, worked the cases by hand and in small
Python models of the RC node, and ran no simulation of the project. No case
failed a row of the specification. The figures in the last column are from
signoff sim of the clkgen and comparator benches on the schematic of the
phase generator as built.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - phi2 short at slow, low-supply corners
     - A node charged from VSS through R onto an NMOS gate capacitor sees the capacitor in depletion for part of the ramp, so the pulse shortens at slow corners, to 3.3 ns to 3.6 ns with R 15 % to 20 % low
     - medium
     - The ramp is inverted. The node is precharged to VDD in phi1 and discharged through R, so the NMOS gate stays in inversion down past the detector threshold
     - clkgen_phi2 and clkgen_phi2_max at the three corners and six crossings, 4.11 ns to 6.44 ns
   * - RST released into an evaluating comparator
     - RST and CKC both fall from the rising CLK edge, and if RST falls before the StrongARM outputs have precharged, the latch takes the last decision made in reset, one count in 256
     - medium
     - The last latch of the synchroniser opens on PH1, which rises only after PHR and CKC have fallen, so RST falls about 0.5 ns after the StrongARMs start their precharge
     - comparator bench, precharged_ok (both StrongARM outputs below 0.05 VDD when RST falls) inside reset_ok, at the three corners
   * - Release moves with the edge at which RST_N is sampled
     - A bench that moves RST_N near the falling CLK edge releases RST half a cycle or a cycle and a half later depending on the corner, which shifts a fixed 256-cycle count
     - medium
     - The model starts from the transistor state at cycle 33, not from reset. The clkgen and comparator benches raise RST_N in CLK high, 15 ns before the edge that opens the first latch. The modulator and the other block benches raise it at 200.2 ns, 0.8 ns before the CLK rise that closes the first latch, and RST then falls at 202.2 ns to 202.5 ns at the three corners (scratch run of the cell with the modulator's clock and reset), so their four reset cycles hang on about 1 ns of set-up. Not fixed yet (clkgen_review)
     - rst_release_ns printed by the clkgen bench at every corner (256.0 ns to 256.8 ns); the modulator's release is not printed by any bench
   * - Non-overlap taken at PH1 and PH2 instead of the switch gates
     - PH2D and PH2X come one gate behind PH2, so a gap tuned at PH2 leaves 0.1 ns to 0.2 ns at the DAC switches
     - medium
     - PHR waits for PH2 through two more inverters, and the gap is measured at PH2D and PH2X. The gates of the bootstrapped switches are not measured
     - clkgen_steering, 0.35 ns at worst over the three corners and six crossings
   * - Runt PH2 from a supply step at the threshold
     - The node crosses the detector threshold at about 0.1 V/ns, so a 40 mV supply bounce can cross it twice and send a runt PH2 into phiR
     - medium
     - Once the detector output rises, a device across the resistor pulls the node down, so the crossing is regenerative
     - not run: no bench steps the supply across the crossing
   * - Discharge path and power of the timer
     - A resistor held at VDD through phi1 would draw 11 uA to 18 uA
     - low
     - The node is precharged by a PMOS in phi1 with no static path, and the capacitor is about 105 fF, which costs about 7 uW at tt
     - clkgen_power_uw, 47.5 uW at tt against 50.4 uW for the kit-cell generator
   * - State elements without a clear
     - A latch with no clear can start at its metastable point
     - low
     - Every latch and flip-flop of the phase generator, comparators and sinks is cleared by RST_N or RST
     - comparator bench reset_ok at the three corners

Review of the built phase generator
-----------------------------------

A second reviewer who had no part in the change read the specification, the
plan and the committed cutloss_clkgen with its latch and benches, and ran
eleven scratch simulations of the cell (clkgen bench at tt, ss_cold and
ff_hot, and decks that load the cell with the cells it really drives). Its
findings are not fixed. A cell rebuilt around them held every gap but failed
ih_thd at ss_cold and was not taken (Design failures, phase generator rebuilt
for its real loads). They are on the pending list (clkgen_review), and the
clkgen bench now loads the phases with the cells they drive, so the first
finding shows as the unmet rows clkgen_nonoverlap and clkgen_steering.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Gaps shrink with the real loads
     - The clkgen bench loads PH1 with 100 fF, PH2 with 60 fF, PHR with 80 fF and CKC with 40 fF, two to four times the gates the cell really drives. With those gates and 2 fF to 10 fF of wire, the edges are sharper and the interlock inverters, which sense the same nets, give less delay. At ff_hot the gaps were PH1 to PH2 0.260 ns, PH2 to PHR 0.289 ns, PHR to PH1 0.270 ns and PH2X to PHR 0.218 ns, and at ff, 1.98 V, -20 C 0.261, 0.277, 0.260 and 0.207 ns, against 0.3 ns
     - high
     - Not fixed yet. Take the PHR interlock from PH2D and PH2X, lengthen the three interlock delays, and load the clkgen bench with the next-stage cells
     - none yet, clkgen_review on the pending list
   * - CLK duty cycle
     - phi1 and phiR follow CLK high and CLK low. At ss_cold a 40 % duty gives phi1 = 19.2 ns and a 60 % duty gives phiR = 11.9 ns, and both rows hold only from 45.6 % to 57.7 %. With a 7.5 ns CLK low, PHR never rises and PH1 rises 0.033 ns after PH2D falls
     - medium
     - Not fixed yet. The datasheet asks for a 50 % duty cycle. The clock window is to be stated and PH1 interlocked with the delayed PH2 as well
     - none yet
   * - Reset release against the plan's text
     - The first latch is open for all of CLK low, so RST_N crossing at 105.000 ns at tt released RST at 106.275 ns, and at 105.050 ns at 156.275 ns. The plan said 0.5 to 1.5 cycles
     - low
     - The plan and the datasheet now say that RST falls at the PH1 rise that ends the first CLK-low phase in which RST_N is high, between about 1 ns and one cycle after RST_N rises. A sweep of the release found the latch settling in under 0.1 ns and no runt on RST
     - reviewer's sweep only, no bench yet
   * - Junction perimeters and wire loads
     - XclknP (w = 1.3 um) has pd = 2.9 um instead of 3.18 um, XphrN (w = 2.5 um) pd = 6.08 um instead of 5.58 um, and the cell has no wire loads. 3 fF on the timer node would lengthen phi2 by about 3 % (estimate)
     - low
     - Not fixed yet, with the first finding
     - none yet

Review of the rebuilt phase generator
-------------------------------------

The phase generator rebuilt for its real loads (two reset latches on PH2 and
PH1, slow NOR interlocks) was read by a reviewer who had no part in it,
against the specification and the plan, with signoff sim of the clkgen bench
at the three corners and the six crossings and scratch decks of the cell
(slow and short CLK, duty ends, RST_N released at nine points of the cycle,
a slow RST_N, the modulator deck with its step pacer at ff_hot against a
25 ps run of 12 cycles). No full modulator run and no signoff run was made.
The cell was not taken, because it failed ih_thd at ss_cold, but both
findings also hold for the committed design.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - CLK duty window not stated
     - phi1 and phiR follow CLK high and CLK low one for one. At ss_cold a 45 % duty gave phi1 = 21.07 ns and a 55 % duty phiR = 12.94 ns, so a clock sold as 45/55 % breaks a row
     - medium
     - The datasheet now gives the window with the CLK port (46 % to 57 % for the committed cell, from the earlier review). Rows at both duty ends are not added yet
     - none, clkgen_review on the pending list
   * - No wire loads on the phase nets in the modulator
     - cutloss_mod and cutloss_ih carry no wire capacitance on any phase net, while the clkgen bench adds 3 fF to 8 fF a net and two steering gates on PH2 where the modulator has one. At ff_hot the modulator deck gave gaps 0.02 ns to 0.03 ns smaller than the bench
     - low
     - Not fixed yet. The estimated wire loads belong in cutloss_mod and cutloss_ih, and the bench should drive PH2D and PH2X from one cutloss_dac
     - none, clkgen_review on the pending list


Review of the landed modulator
------------------------------

A reviewer read the whole modulator as landed, repeated its CI run in a clean
clone (commit ec4a10c) and ran ih_psrr over the same 10 seeds at tt on the
extracted core in three variants: the bench as it was with Y saved, the same
fixture with the comparator held in reset so that the steering stays direct,
and the same with the steering held crossed (Design review of the plan,
section Review of the landed modulator). The two findings on supply rejection
are entered here; the others (loss against MIM at ff_hot, CPU of the modulator
run, the fine-step reference) are on the pending list as technique_gain,
cpu_budget and in Design failures.

.. list-table:: ih_psrr at tt over the mismatch samples, reviewer's runs of commit ec4a10c, extracted core, kit-cell phase generator
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - as in CI (dB)
     - 16.3
     - 27.7
     - 28.1
     - 39.7
     - 23.2
     - 30.6
     - 37.4
     - 31.7
     - 34.6
     - 35.4
   * - same run, decision term removed (dB)
     - 35.9
     - 28.0
     - 33.7
     - 39.7
     - 23.2
     - 32.6
     - 37.4
     - 29.6
     - 34.6
     - 35.4
   * - steering held direct (dB)
     - 31.3
     - 30.6
     - 35.0
     - 39.1
     - 36.8
     - 37.4
     - 33.7
     - 25.5
     - 43.6
     - 39.2
   * - steering held crossed (dB)
     - 39.1
     - 29.6
     - 27.7
     - 45.4
     - 24.3
     - 38.5
     - 28.4
     - 31.9
     - 38.2
     - 32.0

The decision term is a least-squares fit of each transfer's differential charge
on Y, with the two tones and a constant. In sample 1 it is 0.40 fC a decision,
and Y carries a 1 MHz component of 0.36.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The supply-rejection fixture measured its own decisions
     - The fixture's comparator decided on an integrator that no DAC signal balances, so its decisions followed the ripple and steered the DAC path's static mismatch charge into the 1 MHz bin; sample 1 read 16.3 dB and 35.9 dB without the decision term. In the modulator that charge is a small change of the DAC gain
     - serious
     - ih_psrr holds the steering for the whole record, once direct and once crossed (the two states of a full-scale input), with the comparator clocking in place as the load of CIP and CIN, and prints the worse of the two. The earlier fixture stays as the bench ih_psrr_decided with the stretch project row ih_psrr_decided
     - ih_psrr, ih_psrr_mismatch, ih_psrr_decided
   * - A real conversion remains in both steerings
     - With the steering held, 5 of the 10 samples were below 30 dB in one steering or the other (worst 24.3 dB crossed, sample 5; 25.5 dB direct, sample 8), and one sample moved by up to 12.5 dB between the steerings. Cs and Cdac reset from a follower of a VDD tap
     - serious
     - Two more parts of the figure were the bench's own: a time step that moved the PH2 fall with the ripple at reltol 5e-4, and a 0.035 fC spur of the sink pattern that is there without ripple. ih_psrr now runs at 5e-5 with the ripple at 0 and 180 degrees. What remains is 29.6 dB to 55.0 dB (CI run of commit 3a9afc4, extracted core), one sample below 30 dB; mismatch on one device group at a time does not single out a group (Design failures, supply rejection over the mismatch run). Not fixed: ih_psrr_mismatch stays pending
     - ih_psrr_mismatch, pending

Review of the reference filters
-------------------------------

VCM, REFP and REFN were given an RC low-pass each in cutloss_ref, so that supply
ripple on the divider taps no longer reaches the DAC Gm inputs as common-mode
ripple. A reviewer who had no part in the change read the specification, the
changed plan and the first netlist, in which a transmission gate shorted each
filter resistor during RST and VSCM followed the filtered VCM. The reviewer ran
scratch decks of cutloss_ref at tt, ss_cold and ff_hot with the Gm inputs as
loads, and reasoned the rest. The netlist was then changed as the table says.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Reset does not settle the filtered levels
     - The filter capacitors hung on the divider taps through the gates, so at the fall of RST VCM was 105 mV to 132 mV low and REFP - REFN 6.5 % to 9.4 % of full scale low, and VCM came within 1 mV only after about 6 us
     - should fix
     - A second string of 32k, switched at both ends, holds the taps during RST, and the gates across the filter resistors pass them to the outputs. A scratch run of the cell with the Gm gate loads (schematic) gives REFP - REFN 0.9 %, 1.1 % and 1.4 % low at the fall of RST at tt, ss_cold and ff_hot, 0.07 %, 0.32 % and 0.04 % at 1.6 us, and VCM within 5 mV at the fall and 1.3 mV at 1.6 us
     - modulator_dc (density_error, vicm_settled) at every corner
   * - The reset gates do not pass REFP at ss_cold
     - A gate of nfet_01v8 and pfet_01v8 at 2/0.15 um measured 108 kOhm at REFP (0.83 V) at ss_cold
     - should fix
     - The gates are nfet_01v8_lvt 2/0.15 um and pfet_01v8_lvt 4/0.35 um, about 6 kOhm at REFP at ss_cold by the reviewer's run. Their injection was not measured apart, it is inside the figures above
     - modulator_dc at ss_cold
   * - The replica's offset current moves VCM
     - The triode load of the replica output carries the balance amplifier's offset into VSCM; through the filter resistor, 5 mV of offset in both replicas moved VCM by 22 mV at tt, against 1.6 mV from the bare tap
     - should fix
     - VSCM is taken from the unfiltered tap, so nothing but gates loads the filtered outputs
     - netlist
   * - Ripple of the reference itself
     - The filter leaves REFP - REFN ripple at 0.017 to 0.025 of the supply ripple; counted as supply rejection of the DAC it would be 32 dB to 36 dB
     - minor
     - The reference is ratiometric by design and the supply-rejection row is that of the integrate-and-hold, so ih_psrr then tied the DAC Gm inputs to VCM and this ripple was not in its figure. In the modulator it is a ripple of the full scale, less than before the filter
     - not covered, listed in Design failures
   * - Filter resistor value
     - The kit model gives 0.64 MOhm at tt, 0.74 MOhm at ss_cold and 0.55 MOhm at ff_hot, not 0.5 MOhm
     - minor
     - Comments and plan corrected
     - netlist

Review of the full-scale supply-rejection change
------------------------------------------------

The Gm cell was resized for matched common-mode currents and a MIM capacitor
was put across REFP and REFN (Design failures, supply rejection at full scale).
A reviewer who had no part in the change read the specification, the changed
plan, the changed netlists and the supply-rejection bench, and ran scratch
schematic decks of the Gm cell and of cutloss_ref with the DAC Gm as its load.
The reviewer found no fault in the settling of REFP - REFN after reset (a mean
error of 0.21 % at worst over the counted cycles, at most 0.001 FS of density
error at x = 0.5), in the headroom of the resized devices at ss_cold and
ff_hot, or in the bench's steering and input sign. The change was then not
taken: in the modulator's fixture the start-up of CMI and of REFP - REFN was
slower than in the scratch decks, and the model's charge fit failed at
ss_cold (Design failures, supply rejection at full scale).

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Supply rejection at full scale
     - At full scale with the DAC Gm on REFP and REFN, samples read 25.1 dB at worst (CI run of commit 0b87947, extracted core)
     - serious
     - Resized Gm cell and REFP - REFN MIM, not taken; row pending
     - ih_psrr, ih_psrr_mismatch
   * - Loop margin at the skewed process corners
     - sf at 1.62 V and -20 C gave 48.4 degrees and fs 57.1 degrees, against 69.3 and 70.3 degrees with the earlier sizes, because of the long mirror. tt, ss_cold, ff_hot and ff at 1.62 V and 100 C keep 66.5 to 75.3 degrees
     - minor
     - None needed, because the change was not taken. A mirror of 1/2 um gave 64.9 and 70.3 degrees but widened the common-mode current spread by about half (30 nA against 20 nA one sigma in DC runs with the 0.42/18 um load)
     - gm_cm_loop at tt, ss_cold and ff_hot
   * - CMI starts up more slowly
     - The larger sinks triple the gate load of CMI. At ss_cold CMI is 0.27 V against 0.72 V when RST falls and within 10 mV after about 1.6 us, so the comment on the tail was wrong
     - minor
     - Comment corrected at first. In the model bench (extracted core) CMI took 2.4 us, so the change was not taken
     - model (model_sndr) at ss_cold
   * - The bench leaves out the reference's own ripple
     - In the modulator REFP - REFN carries 0.0085, 0.0118 and 0.0067 of the supply ripple at 1 MHz at tt, ss_cold and ff_hot with the MIM (41.4 dB, 38.6 dB and 43.5 dB from the reference alone), 0.048 at ss_cold without it
     - minor
     - ih_psrr keeps the quiet reference, because its row is the integrate-and-hold's. Without the MIM the ripple stays as before, listed as reference_ripple
     - pending (reference_ripple)
