.. ------------------------------------------------------------------
.. design_review.rst   faults found in the plan and their fixes
.. ------------------------------------------------------------------

================
1. Design review
================

The plan was reviewed before any design work by reviewers who had no part
in it, working concrete cases through it by hand. A second review of the plan
added three cases. Each fault that held is listed below with its severity,
its fix and the bench, row or test that covers it. Rows named ``op_*``,
``replica_pm``, ``gm_bias_pm`` and ``cm_recovery`` are the project's own rows in
``signoff/binquad.toml``. The others are rows of the specification.

1.1 First review
================

The table below keeps the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - failing case
     - severity
     - fix
     - covered by
   * - Gm gates relax through 4 Mohm into 10 pF, so the TIA input common mode is out of range for 145 to 318 us after a 1 us ramp
     - serious
     - a pre-charge switch across each Gm bias resistor, held on by ``settle``
     - ``startup`` row at ramps of 1 and 100 us and source common modes of 0 and VDD, every corner
   * - Biquad sinks at the virtual ground add 4.3 nV/rtHz, 7.3 to 8.9 nV/rtHz in all
     - serious
     - sinks at node X, every filter resistor 3.33 kohm
     - ``noise`` row, every corner
   * - A fixed-bias pseudo-resistor spreads 2600 times over the corners
     - serious
     - the pseudo-resistor's gate follows a diode replica fed by the constant-gm core, and ``settle`` resets each QFG gate
     - ``startup`` row, ``op_qfg_offset_*`` rows, ``im3_*`` rows at fast_hot
   * - The PMOS tail leaves saturation at slow_cold with a 30 mV shift of Vicm
     - serious
     - pair in its own n-well tied to its source, L of 1 um, Vicm at 0.27 VDD, Gm leftover current limited
     - ``op_tail_margin_*`` and ``op_vicm_error_*`` rows, ``im3_*`` and ``pm_*`` rows at slow_cold
   * - The start-up figure could pass a drifting QFG gate and fail a working core at slow_cold
     - serious
     - every node against its own reference in the same run, stuck threshold at a tenth of the slow_cold core current
     - ``startup`` row and the fault ``no_core_startup``
   * - Switch resistance uses up the ratio and corner margins at slow_cold
     - serious
     - R_on times C_sw at most 0.3 ns at slow_cold, C1 grounded on each side with its switch at ground
     - ``ratio``, ``f3db_narrow`` and ``ratio_mismatch`` rows
   * - Selectivity read as the difference of the two output tones fails by 20 dB
     - minor
     - gain at 1 MHz less gain at 20 MHz, each from its own tone
     - ``function`` bench, ``tests/test_selectivity.py`` with unequal input levels
   * - rppd bias resistors and large Gm devices cost 0.7 dB of gain through the gate divider
     - minor
     - rhigh bias resistors, divider loss under 0.3 dB inside the gm target
     - ``gain_narrow`` and ``gain_wide`` rows
   * - The RC extremes (x1.226 and x0.801) are not CI corners
     - minor
     - the narrow corner is centred for the extremes, and the model reports them
     - the model bench's ``f3db_narrow_slow_rc_mhz`` and ``f3db_narrow_fast_rc_mhz``: 3.12 and 4.75 MHz at typ (model bench on b89bb09)
   * - The linearity budget missed the stretch rows
     - minor
     - budget re-centred at -61.4 dBc and 6.1 nV/rtHz, stretch rows stated as at risk
     - ``im3_*_stretch`` and ``sfdr`` rows, printed on every run

1.2 Second review
=================

The second review added the three cases below. Each was simulated on the
chain and holds for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - failing case
     - severity
     - fix
     - covered by
   * - With the first-stage output one VSG below VDD, the input pair's VSD is VSG,in + VSG,out - 0.73 VDD, which goes negative at fast_hot
     - serious
     - a folded first stage (PMOS pair into NMOS folding nodes, cascoded PMOS loads), with the pair's margin held by a row of its own
     - ``op_pair_margin`` row, every corner
   * - A source common-mode step after ``settle`` falls pulls both virtual grounds up, turns the pair off and could latch the TIA with both outputs at VDD
     - serious
     - PMOS rescue devices gated at vicm beside the pair keep the first stage conducting, so the CMFB holds the outputs at VDD / 2 through the step, and a common-mode alarm re-runs the pre-charge of the Gm gates
     - ``cmstep`` bench, ``cm_recovery`` row at steps to 0 and to VDD, every corner
   * - The feedback loops of the bias block had no stability check, so a loop with 15 deg of margin would pass every row
     - serious
     - each replica amplifier's output and its load are separate ports of the bias block, joined in the top cell, so the stability bench probes both loops with every gate on them
     - ``replica_pm`` and ``gm_bias_pm`` rows, every corner

1.3 Start-up and common-mode cases
==================================

The three cases below were added to the review after the first release. Their
figures come from the startup and cmstep benches at slow_cold on commit
7d48483.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - failing case
     - severity
     - fix
     - covered by
   * - A source common-mode step of 1 % of VDD after ``settle`` has fallen does not trip the alarm, and the TIA's input common mode recovers only with the 108 us input time constant (187 and 194 us at slow_cold)
     - serious
     - an input common-mode loop in the bias block drives the TIA's sink gates from the sensed virtual-ground common mode against vicm, with its amplifier output and the sink gates as separate ports joined in the top cell. The alarm taps move to 0.07 VDD either side of vicm, so a step past the sinks' range trips the alarm
     - ``cmstep`` bench at steps of +-1, +-2 and +-5 % of VDD and to 0 and VDD, ``cm_recovery`` row, ``icm_pm`` row, every corner
   * - The CMFB sense node keeps the charge that it takes during the supply ramp, so the trim sits at its limit and the start-up takes 92.1 us at slow_cold with the 100 us ramp
     - serious
     - while ``settle`` is high a return device ties the sense node to ibn, so the sense node and the trim start from their settled values when ``settle`` falls. It was first a pseudo-resistor 15 times stronger than the sense node's own, and is now a triode NMOS of 0.5 to 2 Mohm, because the pseudo-resistor pumped the node up after a common-mode step (section 1.5)
     - ``startup`` row at ramps of 1 and 100 us and source common modes of 0 and VDD, every corner, and the crossings
   * - The start-up criterion held each QFG gate within 10 mV of its bias node while the op row allows 30 mV, so a legal leakage offset would never count as settled
     - minor
     - the startup bench compares each QFG gate's offset from its bias node with the same offset in an operating point of the same deck, and also requires ``settle`` to have fallen
     - ``startup`` row

1.4 Review of the first release
===============================

The cases below were found in the first release's sign-off run on a clean
clone and in its benches run alone, or were left by the latest review of the
plan. Each holds for the first release as it stood.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - failing case
     - severity
     - fix
     - covered by
   * - The out-of-band intercept at typ read +8.97, +4.44 and +5.98 dBVp at reltol 1e-4, 1e-5 and 1e-6, and +6.6 dBVp at -24 dBVp, so the figure was neither converged nor cubic
     - serious
     - the transient runs on a held 0.25 ns step, where a tenfold tighter tolerance moves the figure by less than 0.01 dB, at -30 and -24 dBVp, and the measurement fails when the two intercepts lie more than 1 dB apart
     - ``oob_iip3`` row, every corner, and ``tests/test_intercept.py`` with a product off the 3:1 slope
   * - The supply current runs from 3.17 mA at slow_cold to 8.19 mA at fast_hot, while only the typical figure was reported
     - minor
     - a row of the project's own holds the supply current to 10 mA at every corner
     - ``idd_corners`` row, every corner
   * - ``make bench`` left out the cmstep bench
     - minor
     - every bench runs from it
     - ``make bench``
   * - The stability bench keeps its own copy of the top cell, which had already lost the two 40 fF wire loads of the TIA outputs
     - minor
     - the loads are restored, and a test compares every instance of the top cell with the bench's copy
     - ``tests/test_stability_netlist.py``
   * - The start-up fault said that the core could never leave its zero-current state, while it starts from leakage at fast_hot
     - minor
     - the patch says what happens at each corner
     - fault ``no_core_startup``
   * - The input time constant is 108 us (27 pF and 4 Mohm), not 40 us, so a gate released 6 mV off its bias takes 78 us to come within 3 mV
     - minor
     - ``settle`` falls only once the Gm replica loop has settled, and the start-up criterion holds every Gm gate within 3 mV of its bias
     - ``startup`` row, every corner
   * - A cubic model prints smooth blocker sweeps up to -5 dBVp, while a 20 MHz blocker above about -23 dBVp fills the TIA's output range at slow_cold beside full-scale tones
     - serious
     - the model limits each stage's output to its range from a block bench, and the agreement bench adds one transistor point with a blocker near that level
     - the model's sweeps mark the first stage's clip, at -8.4 to -8.7 dBVp beside full-scale tones with the range taken at 1 dB compression (``make sweeps`` on a869290); the agreement bench's blocker point, 3 dB under it, is held by the own row ``model_blocker_im3``, met at typ and slow_cold and missed at fast_hot (3.42 dB against 3, CI run on 6cd9970, on the pending list)

1.5 Crossings
=============

The crossings of process, passives, supply and temperature that the
specification's ranges allow were run with ``make crossings``, first on commit
314df12 (stopped before it finished) and then whole on commit 7520765, and
each case below was then run alone after its fix. The record of the final
design is ``doc/crossings.rst``. The mended crossings stay in CI through
``signoff/crossed.toml``, with the bench that failed there.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - failing case
     - severity
     - fix
     - covered by
   * - At ss, wcs, 1.08 V, 105 C the narrow in-band IM3 is -52.95 dBc against -55. The biquad's sinks at node X sit 2 mV over their saturation voltage there, and the swing at X takes them out of it
     - serious
     - sinks at W/L 40 and their replica alike, 84 mV over saturation there (-67.35 dBc)
     - ``im3_narrow`` at that crossing in ``signoff/crossed.toml``
   * - At the same crossing the input noise is 8.89 nV/rtHz against 8. The biquad adds 6.4 nV/rtHz at the input against 3.9 in the budget, from its OTA (folding sinks and short loads, mostly flicker), R2 and its sinks, and the Gm gain falls to 19.2 dB there
     - serious
     - none: three attempts gave 8.69, 8.53 and 8.14 nV/rtHz (the last on the schematic). A quieter OTA and a Gm bias that holds gm R_f at 10 there are needed, and the row stands on the pending list
     - ``noise`` at that crossing in ``signoff/crossed.toml``
   * - At ss, bcs, 1.08 V, -40 C the stability bench stopped in its start-up operating point (100 ns steps)
     - serious
     - 50 ns steps in every bench's start-up operating point
     - ``stability`` at that crossing in ``signoff/crossed.toml``
   * - Common-mode loop margins of 47.3 to 48.8 deg at ff, bcs, 1.08 V, 105 C and ss, bcs, 1.08 V, -40 C, because the tail's gate-drain capacitance moves ibp with the output common mode and the tail current then works against the CMFB
     - serious
     - 3.9 pF from ibp to VDD in the OTA: 58.0 deg worst over the corners and crossings
     - ``stability`` at those crossings in ``signoff/crossed.toml``, and ``signoff/ota.toml``
   * - Gm bias loop margin of 49.7 deg at ff, bcs, 1.32 V, -40 C
     - minor
     - a 0.6 kohm zero resistor in series with the loop's 20 pF: 79.7 deg there
     - ``stability`` at that crossing in ``signoff/crossed.toml``
   * - At ss, bcs, 1.08 V, -40 C a source common-mode step to 0.40 VDD recovers in 66 us and one to 0 in 59 us, against 20. The TIA OTA's CMFB sense node keeps the charge that it took during the step, because its settle-gated return was a pseudo-resistor, which conducts hard below ibn and only nanoamperes above, and the trim integrator runs to the rail against it
     - serious
     - the return is a triode NMOS with its gate on VDD (0.5 to 2 Mohm over the corners, under 1 us on the sense node): 7.7 us worst at that crossing
     - ``cmstep`` at that crossing in ``signoff/crossed.toml``
   * - With the extracted OTA every chain operating point needed a 100 us start-up transient, so a stability run took about 30 CPU minutes at a slow corner and the first crossing run could not finish
     - minor
     - a deck keeps its first operating point as nodesets and finds the later ones by Newton's method (29 s for the stability bench at typ)
     - every chain bench in CI

1.6 Review of the second release
================================

After the second release the circuits, benches and records were reviewed
again, the drawn OTA with a capacitance and a resistance extraction, and the
updated plan (the redrawn OTA and the RC calibration) by hand. The table
keeps findings 16 to 24 of that review. The calibration's findings belong to
the release that builds it and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - failing case
     - severity
     - fix
     - covered by
   * - 16. At ff, wcs, 1.32 V, -40 C the gain is 21.515 dB in both modes against 21.5, because the Gm PMOS was a plain mirror of the core current and gm_n + gm_p did not follow 1 / R_b (0.6 dB with the resistors, 0.9 dB with temperature, 0.7 dB with supply)
     - serious
     - a constant-gm loop of its own around a second replica inverter, whose gates are raised by I_d R_gm and into whose output a matched I_d flows, holds gm_n + gm_p of one finger at 1 / R_gm, so the gain is 10 R_f / R_gm (ten fingers). The loop has a Tian probe and a margin row of its own, and the startup bench judges it
     - ``ac`` at every corner and at the gain crossings in ``signoff/crossed.toml``, ``constant_gm_pm`` and ``startup`` at every corner, ``doc/crossings.rst``
   * - 17. The noise row at ss, wcs, 1.08 V, 105 C was called out of reach, though 20 % more Gm current had given 7.53 nV/rtHz on the schematic, and the row missed at three more hot crossings (8.11 to 8.58 nV/rtHz)
     - serious
     - with the gain held, the Gm runs at 4.6 mS a side in ten fingers, R_f is 2.22 kohm and C_f 90 units, the TIA sinks are 1.5 times wider, and the OTA's Miller capacitors grow to 1.3 pF for the TIA's larger feedback bank
     - ``noise`` at every corner and at the hot crossings in ``signoff/crossed.toml``, ``doc/crossings.rst``
   * - 18. The drawn OTA's supplies were fed at one end of 650 um rails through single vias, 7 to 14 mV between matched partners and 12 to 35 mV between mirrors and their references, unseen by the capacitance-only extraction
     - serious
     - the OTA is redrawn with vdd and vss entering on its axis, Metal5 spines, a Metal4 rail under each row and via arrays at every source
     - ``make layout-rc`` (the op bench at typ with the OTA extracted with resistance, currents within 2 % of the capacitance-only run), recorded in the README
   * - 19. The coupling between the OTA's halves was unbalanced on its high-impedance nodes (drive to bias_nc 11.6 against 1.0 fF, qfg to pseudo_g 14.4 against 5.0 fF)
     - serious
     - a mirrored wiring channel, each ``_p`` wire and its ``_n`` partner at one height and length, shared nets near the axis, supply shields beside the sensitive nets
     - ``coupling_balance`` row of ``signoff/ota.toml`` (worst imbalance over the larger of 10 % and 0.5 fF)
   * - 20. The OTA took 75,616 um2 in one 680 um row, four times its devices, with partners 166 to 422 um apart and the pair's dummies outside the rescue devices
     - serious
     - three mirrored rows between two capacitor bands, the dummies against the ABBA pair and the rescue devices outside them
     - the area printed by ``signoff/ota.toml`` (at most 25,000 um2), ``doc/ota_layout.png``
   * - 21. The calibration's ramp node carries about 140 fF of fixed capacitance, so every calibrated corner lands about 5 % high
     - serious
     - a half-scale replica with the load designed out of its fixed part, the mirror current steered away during reset
     - not built yet (the calibration's release)
   * - 22. The calibration's accuracy budget does not close (3.78 MHz for a three-sigma sample at slow_cold)
     - serious
     - the replica scaled for 4.00 MHz with the measured loss, a half-step offset in the SAR, systematic lines added linearly, offsets sized for 3 mV at three sigma
     - not built yet
   * - 23. The calibration's controller cannot be reset without its clock, and a code taken on an unsettled bias can leave the corner at 2.50 MHz
     - serious
     - cal low resets every flop asynchronously to the default code, and a start waits for ready
     - not built yet
   * - 24. Logic in the top cell would take CI to 45 to 60 minutes
     - serious
     - the logic runs at transistor level only in the cal and function benches, every other bench holds the default code with tie cells
     - not built yet

The minor findings of the same review were taken in as follows. Every loop
of the stability and loop benches prints its gain margin beside its phase
margin. The op bench prints the headroom of the TIA sinks, the biquad sinks at
node X, the OTAs' folding sinks and their output devices, each held by a row
of the project's own. The long bias, common-mode and settle lines of the top
cell carry wire estimates. The ringing of both stages' common modes during
the supply ramp at fast_hot was traced to the OTA's tail leaving saturation
below about 0.8 V and is not mended (Design failures, section 1.11). The
planted fault no_core_startup stays blind at fast_hot, where the core starts
from leakage, and the bias block now says so.
