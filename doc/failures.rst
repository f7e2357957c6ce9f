.. ------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------

=====================
1. Design failures
=====================

Each failure below was met in simulation while the first cut of a block was
built. The cause and the fix are given for each.

1.1 Bandwidth banks
===================

The bank failures below came from ac benches of the bank alone.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Off-state capacitance over 1 % of the wide bank
     - a single-finger switch puts 0.95 fF/um of drain junction on the bank
     - even finger counts with the drain on the shared middle diffusion (0.69 fF/um)
   * - R_on higher than the 0.3 ns rule allows
     - narrow fingers have a higher threshold (3.0 kohm um at 1 um fingers)
     - fingers kept near 10 um (1.95 kohm um)
   * - Off-state figure too high
     - the drain-to-bulk capacitance was counted as bank capacitance
     - the current that arrives at the low side is measured apart from the total
   * - Ratio steps of 0.065 for one unit of C_f
     - a 413 fF unit was too coarse for centring the ratio
     - a 206.7 fF unit, one sixtieth of C_f
   * - An ascii raw file cut mid-number read as a valid shorter value
     - the reader accepted a last line with no newline
     - the data section must end on a newline, else the file is rejected
   * - Wide-mode IM3 of -37 dBc with a linear amplifier in place of the OTA
     - the off switch's inner node floated near 0.2 V and followed the output, so each negative peak took it below ground and the switch conducted
     - a small PMOS tie from the inner node to the bank's high side, on in the wide mode, holds the inner node at the high side's DC level (-85 dBc with the same amplifier)

1.2 Transconductor and bias
===========================

These were met in the Gm cell and bias benches at the three corners.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Gm noise of 6.3 nV/rtHz
     - flicker noise of L = 0.5 um inverters with 10 pF coupling
     - longer devices with more gate area, and 27 pF coupling so that the gate divider stays under 0.3 dB
   * - Leftover current of 4.9 uA and a saturated replica loop
     - replica fingers of another width than the main devices
     - every replica is exactly one finger of the device that it copies
   * - Too little trim range on the Gm bias
     - the PMOS carries about 35 % more current at its real drain voltage than in a diode replica
     - a replica inverter held at vicm by an amplifier that drives vbn
   * - A non-dominant pole near 0.4 MHz in the Gm bias loop
     - the 54 pF of Gm gates that ``settle`` connects to vbn
     - the loop's dominant pole placed on vbn
   * - 6.8 mV offset of the sink replica amplifier
     - short devices in the amplifier
     - pair L of 2 um and load L of 4 um
   * - 53 deg margin of the sink replica loop at slow_cold
     - too little capacitance on the amplifier output
     - 3 pF on vsink_drv
   * - 15 mV error on the Gm gates at slow_cold after pre-charge
     - minimum-size transmission gates
     - 2 um NMOS and 4 um PMOS switches
   * - The core started without its start-up device at every corner
     - a PMOS gate held low from the all-zero start, and coupling onto core_ng
     - a 5 Mohm bleeder and two 2 pF capacitors; the core still starts from leakage at fast_hot
   * - ``settle`` fell 53 us after the ramp at slow_cold
     - timer capacitor of 8 pF
     - 3.5 pF
   * - ``settle`` released the gates in the middle of a slow ramp
     - a timer alone does not see the supply still rising
     - a supply-slope detector holds the timer at zero while VDD rises

1.3 OTA
=======

These were met in the OTA's own loop benches, in both positions.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Folding nodes at 70 mV, sinks in triode, 38 dB of gain
     - cascode bias diode too strong
     - a 0.3 um diode that puts the folding nodes near 0.25 V
   * - Outputs latched near VDD after power-up at slow_cold
     - 8 um rescue devices passed only 77 uA
     - 32 um rescue devices and sinks above half the tail
   * - Output common-mode offsets of 30 to 60 mV over the corners
     - the load current that a diode-loaded CMFB must carry drifts against its standing current
     - a folding-half replica sets the fixed share, and a slow trim integrator removes the rest (now about 1 mV)
   * - Mirror ratios off by up to 24 %
     - mixed finger widths in one mirror family
     - one finger width per family (12 um PMOS, 4 um NMOS)
   * - HD3 of -15 dBc at slow_cold
     - a difference-pair CMFB saturated at full swing and opened the common-mode loop at each peak
     - capacitive sense for the fast path, with slow trim pairs
   * - Common-mode margin of 18 to 28 deg
     - an RC integrator on the CMFB output
     - separate fast and slow paths
   * - A second crossover at 2.7 GHz with negative margin
     - nulling resistor of l = 5 um
     - l = 3 um
   * - 51 dB and 45 deg at fast_hot
     - load cascode in triode with the drive node at 0.9 V
     - smaller output PMOS, wider cascode and a resized cascode bias

1.4 Chain
=========

These were met with the blocks joined in the chain benches.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Quasi-floating gates left 60 mV off their bias after start-up, the start-up figure over 147 us at typ
     - a settle reset of the CMFB sense node opened the fast common-mode loop, so the chain oscillated with a 5 us period while ``settle`` was high and the output stage moved when it fell
     - the sense node is held only by its pseudo-resistor (start-up 19 us at typ)
   * - Wide-mode gain of 9.5 dB at slow_cold in the ac bench
     - the DC operating point failed, and ngspice's transient fallback left ``settle`` high, so the Gm gates were shorted to their bias
     - a 1 Tohm shunt on every node (``rshunt``) gives the pseudo-resistor nodes a pivot, and the true operating point converges
   * - TIA differential margin of 49 deg at fast_hot
     - 0.9 pF Miller capacitors put the crossover too close to the output pole with the chain's real loads
     - 1.0 pF Miller capacitors (58 deg at fast_hot, the narrow corner moves by 0.1 %)
   * - Recovery after a source common-mode step took 591 to 960 us
     - the Gm gates relax through 4 Mohm into 27 pF (108 us), and the virtual grounds sit near 1.15 V until they do; the OTAs hold their outputs at VDD / 2 and do not latch
     - a common-mode alarm in the bias block compares the TIA input common mode with taps of the vicm divider and re-runs the pre-charge (the four attempts below)
   * - First attempt: 203 us at typ with the alarm ORed into ``settle``
     - ``settle`` fell as soon as the common mode re-entered the window, with the gates still about 15 mV off
     - the alarm restarts the timer, so ``settle`` stays high for a whole timer period
   * - Second attempt: the operating point failed at typ and slow_cold, and ngspice's transient fallback left ``settle`` high
     - a DC path from the alarm to the timer closes a loop through ``settle`` and the pre-charge switches that Newton's method does not resolve
     - the alarm's rising edge is coupled to the timer's discharge device through 1 pF, and the alarm reaches ``settle`` through the timer alone
   * - Third attempt: still 203 us at typ
     - switching 108 pF of kicked gates onto vbn pulled it to 10 mV, and its 4 uA amplifier had not slewed it back when ``settle`` fell
     - 12 uA in the amplifier (recovery 1.9 to 5.8 us over the corners, loop margin 56.7 deg at worst)
   * - Timestep too small at slow_cold in the common-mode step bench
     - a 1 us maximum step across the pre-charge events
     - 100 ns maximum step

1.5 OTA layout
==============

These were met while the OTA was drawn with `layout/ota.py` and checked with
`signoff run signoff/ota.toml --only drc,lvs` and the loop bench at typ.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - LVS found ``outp`` and ``ibn`` shorted to the substrate
     - the pSD of each NMOS group's tap ring was drawn as one box over the whole group, so every NMOS source and drain became a substrate tap
     - pSD only over the four sides of the ring
   * - Three Gat.b errors (poly space 0.18 um) at the pseudo-resistors and the CMFB pseudo-resistor
     - the kit draws the gate of a 0.15 um finger ending 0.075 um below the gate bar, which left a notch
     - the gate bar starts where the kit's gate ends
   * - LVS counted one cap_cmim, one NMOS and one PMOS too few on ``outn`` and ``senn``
     - the rule that names a mirrored partner by its _p ending missed ``out_pp``, ``out_np`` and ``cm_cp``, so the left devices were drawn in both halves at half size
     - an explicit partner table for those three names
   * - Long parallel tracks coupled ``cmfb_out`` to ``drive_n`` by 15.5 fF and ``cm_cap`` to ``cmfb_out`` by 10.3 fF, a Miller path around the CMFB amplifier (Magic's extraction on commit 17618a7)
     - the tracks were stacked in alphabetical order, so fast nodes ran side by side
     - a track order that gives each fast node quiet neighbours and puts ``cm_cap`` between the supplies, with 0.8 um between tracks (0.1 fF and 0.8 fF in the extraction of commit 1be8093)
   * - The loop bench's DC operating point failed at typ and slow_cold on the extracted OTA (dynamic and true gmin stepping and source stepping), though the schematic converges, and margins of 65 to 70 deg were printed from ngspice's transient fallback
     - the fallback is too short for the settle timer, so settle stays high and the reset switches short the quasi-floating gates; the extracted junction areas alone tip the convergence (stripped of them, the same netlist converged at typ), and 10 Gohm shunts, gmin 1e-11, itl1 500, vntol 1e-5, KLU and node sets did not cure slow_cold
     - where Newton's method fails, the operating point is the end of a 300 us start-up with a 10 us supply ramp (``optran``), and the bench voids its margins if settle is still high (full run on commit 0bff326, every corner settled)
   * - The start-up operating point stopped with a time step too small at slow_cold in the wide mode
     - 1 us steps across the start-up events
     - 100 ns steps
