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
     - a supply-slope detector holds the timer at zero while VDD rises, and covers ramps of up to 100 us. A 1 ms ramp (1.2 mV/us) gives it about 0.12 uA, less than the timer's 0.5 uA, so ``settle`` falls at 0.54 V and the chain settles 188 us after the ramp at typ, beyond the start-up row (a run by hand of the chain with the extracted OTA and the source common mode at 0, on the circuits of commits ee9a71e to 424d24f, which do not differ). Not mended: the datasheet holds the start-up row to ramps of 100 us or faster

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

1.5 Transient convergence and bench copies
==========================================

These were met while the transient figures were checked for convergence and
the benches against the cells. Each run is at typ unless a corner is named.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Out-of-band intercept of 6.59 dBVp at -24 dBVp with reltol 1e-5, against 8.96 dBVp with reltol 1e-4
     - the 0.5 ns maximum step held at reltol 1e-4, but a tighter tolerance let ngspice vary the step, and a varying step leaves a numerical product beside the real one, 65 to 80 dB under the tones
     - the step is held at 0.25 ns, where reltol 1e-4 and 1e-5 both leave it uniform and give the same figure within 0.01 dB
   * - Intercepts of 9.1 dBVp at -18 dBVp and 12.4 dBVp at -12 dBVp
     - at -12 dBVp the product no longer grows 3 dB for each dB of input
     - the bench drives -30 and -24 dBVp, and the measurement fails when the two intercepts lie more than 1 dB apart
   * - The stability bench's copy of the top cell lacked the two 40 fF wire loads on the TIA outputs
     - the copy is kept by hand, and nothing compared it with the top cell
     - the wire loads are added, and a test compares every instance of the top cell with the bench's copy

The out-of-band runs below were made to find a converged and cubic figure.
The hand runs used the oob deck that signoff wrote at typ from commit 7d48483,
with only the options line, the tone level and the step changed, and were
measured in a 1 us window from 1 to 2 us. The last rows are the oob bench of
commit dc08004 through ``signoff sim``, where the deck runs both levels.

.. list-table::
   :header-rows: 1

   * - tone level (dBVp)
     - reltol
     - maximum step (ns)
     - time points in 2 us
     - intercept (dBVp)
     - run
   * - -30
     - 1e-4
     - 0.5
     - 4009
     - 8.97
     - ``signoff sim`` at 7d48483, 8 us record
   * - -30
     - 1e-7
     - 0.5
     - 16842
     - 8.17
     - hand
   * - -24
     - 1e-4
     - 0.5
     - 4012
     - 8.96
     - hand
   * - -24
     - 1e-5
     - 0.5
     - 4366
     - 6.59
     - hand
   * - -24
     - 1e-6
     - 0.5
     - 8579
     - 7.75
     - hand
   * - -24
     - 1e-7
     - 0.5
     - 18522
     - 8.68
     - hand
   * - -24
     - 1e-5
     - 0.25
     - 8023
     - 8.96
     - hand
   * - -18
     - 1e-4
     - 0.5
     - 4016
     - 9.11
     - hand
   * - -18
     - 1e-5
     - 0.5
     - 4660
     - 8.35
     - hand, 3 us record
   * - -18
     - 1e-6
     - 0.5
     - 9613
     - 8.82
     - hand, 3 us record
   * - -18
     - 1e-7
     - 0.5
     - 20700
     - 9.05
     - hand
   * - -18
     - 1e-5
     - 0.25
     - 8033
     - 9.11
     - hand
   * - -12
     - 1e-5
     - 0.5
     - 5600
     - 12.35
     - hand, 3 us record
   * - -12
     - 1e-6
     - 0.5
     - 12020
     - 12.45
     - hand, 3 us record
   * - -30 and -24
     - 1e-4
     - 0.25
     - 8008 and 8009
     - 8.97 and 8.96
     - oob bench at dc08004
   * - -30 and -24
     - 1e-5
     - 0.25
     - 8017 and 8023
     - 8.97 and 8.96
     - oob bench at dc08004, configuration copied with reltol 1e-5
   * - -30 and -24
     - 1e-4
     - 0.25
     - 8009 and 8009
     - 3.18 and 3.13
     - oob bench at dc08004, slow_cold
   * - -30 and -24
     - 1e-4
     - 0.25
     - 8008 and 8008
     - 13.43 and 13.16
     - oob bench at dc08004, fast_hot
   * - -30 and -24
     - 1e-5
     - 0.25
     - 8014 and 8018
     - 3.18 and 3.13
     - oob bench at dc08004, configuration copied with reltol 1e-5, slow_cold
   * - -30 and -24
     - 1e-4
     - 0.125
     - 16008 and 16008
     - 8.97 and 8.96
     - the deck that signoff wrote at typ from dc08004, run by hand with the step halved
   * - -36 and -30
     - 1e-4
     - 0.25
     - 8008 and 8008
     - 8.99 and 8.97
     - the same deck run by hand with both levels 6 dB lower, so the numerical floor lies well under the product at -30 dBVp

The in-band IM3 and the selectivity were checked the same way at typ through
``signoff sim`` on commit dc08004, once with the configuration's reltol of 1e-4
and once with a copy of the configuration at 1e-5. Neither moved by more than
0.01 dB, so both stand as they are.

.. list-table::
   :header-rows: 1

   * - figure
     - reltol 1e-4
     - reltol 1e-5
   * - in-band IM3, narrow (dBc)
     - -71.252
     - -71.254
   * - in-band IM3, wide (dBc)
     - -72.615
     - -72.620
   * - selectivity (dB)
     - 42.203
     - 42.202

With the wire loads added, the stability bench on commit d78f65a at typ gave
66.3 and 60.6 deg for the TIA's differential and common-mode loops, 66.4 and
55.5 deg for the biquad's, and 73.3 and 56.7 deg for the sink replica and Gm
bias loops.

1.6 Start-up margin and small source common-mode steps
======================================================

These were met in the chain's startup, cmstep and stability benches while the
start-up margin at slow_cold and the recovery from small source common-mode
steps were mended. The start-up figures are for the 100 us ramp.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Start-up of 92.1 us (source common mode 0) and 79.6 us (VDD) at slow_cold, the biquad's output common mode 150 mV low and its trim at VDD for about 90 us after the ramp
     - the CMFB sense node kept the charge of the ramp and sat 90 mV above ibn, so the fast path drove its loads with far more than its 30 uA and the trim ran out of range at zero current. The fast loop then held the sense node while its pseudo-resistor leaked about 1 nA, and the output common mode crept up at 1.45 mV/us
     - the sense node returns to ibn while ``settle`` is high (the three attempts below). On commit 4fd201a the startup bench gives 39.9 us at slow_cold with the 100 us ramp, and 43.2 us with the 1 us ramp, where the settle timer sets the figure
   * - First attempt: a settle-gated NMOS of 0.15 by 10 um from the sense node to ibn gave 39.9 us at slow_cold, but at typ with the 1 us ramp the chain's common mode oscillated with a 7 us period and ``settle`` never fell
     - at typ the switch's low resistance opened the fast loop over a wide band, the common-mode loops oscillated, and each swing of the TIA's input common mode below the lower alarm tap restarted the timer
     - a return device gated from the pseudo-resistor's own bias (cm_pg) at 15 times its W / L, so its resistance follows the pseudo-resistor over the corners, in series with a settle switch. It was later replaced by a triode NMOS with its gate on VDD (section 1.9)
   * - Second attempt: the operating point failed at slow_cold, and ngspice's transient fallback left ``settle`` high
     - the inner node between the return device on the sense node and the switch on ibn floated while ``settle`` was low
     - the switch on the sense node and the return device on ibn, so the inner node follows ibn
   * - Third attempt: timestep too small just before ``settle`` fell, at typ and fast_hot with the 100 us ramp and the source common mode at 0 or VDD
     - the step collapsed at the settle edge beside the Gm coupling capacitors, whose model puts a 1.5 ps node behind a 55 mohm series resistance. A 10 pA current tolerance with a 50 ns maximum step mended the 100 us ramps and then failed at typ with the 1 us ramp, and a final settle inverter of 0.5 um length did not help
     - the startup bench at a 10 pA current tolerance and a 30 ns maximum step
   * - Recovery of 187 us (step to 0.46 VDD) and 194 us (0.44 VDD) from a source common mode of 0.45 VDD at slow_cold
     - a step of 1 % of VDD moves each Gm gate by 10.8 mV, the inverters push about 35 uA of common-mode current into the virtual grounds, and the TIA's input common mode stays off until the 108 us input time constant has run out, while the step is too small to trip the alarm
     - an input common-mode loop in the bias block drives the TIA's sink gates from the sensed virtual-ground common mode against vicm (0.47 and 0.47 us at slow_cold, 7.4 us at worst over every step and corner, loop margin 68.8 deg at slow_cold, all on commit 50ef2dd)
   * - The operating point failed at slow_cold with the input common-mode loop closed
     - dynamic gmin stepping with its default factor of 10 did not converge
     - a gmin factor of 2 in the configuration's simulator options
   * - Recovery of 48.2 us at fast_hot after a step of +5 % of VDD (to 0.50 VDD)
     - the Gm's common-mode current took the TIA's sinks to zero, so the loop ran out of range, while the virtual grounds settled at 0.19 V, just above the lower alarm tap at 0.14 VDD (0.185 V), and the alarm did not trip
     - alarm taps at 0.20 and 0.34 VDD, 0.07 VDD either side of vicm, so every step past the sinks' range trips the alarm (2.5 us)
   * - In-band IM3 of -42.0 dBc in the wide mode at slow_cold
     - the wide mode's operating point failed with the gmin factor of 2, and ngspice's transient fallback left ``settle`` high with the Gm gates shorted to their bias. A nodeset on the settle timer alone, or the default gmin factor, mended one mode and broke the other
     - every bench gives Newton's method a charged settle timer as a nodeset (1.0 V), and the transient fallback runs for 100 us, so the chain has powered up with ``settle`` low when it is used. The startup bench takes each QFG gate's offset from its bias node in the operating point rather than its level, so a fallback there reads as the bias node itself
   * - Timestep too small in the cmstep bench at typ after the step to VDD
     - the same collapse at the settle edge that the alarm's timer restart brings
     - the cmstep bench at a 10 pA current tolerance and a 30 ns maximum step

1.7 OTA layout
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

1.8 Chain with the drawn OTA
============================

These were met when the chain's benches first simulated the extracted OTA, at
the crossings and at typ.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - The op bench printed no tail or pair margin with the extracted OTA
     - the extracted netlist numbers the fingers as Magic finds them, so the schematic's device names for ``@n...[vdss]`` no longer exist
     - the margins are read from one probe finger of the tail and of the pair in the bench, each terminal driven from its node's voltage in the amplifier (219 and 409 mV at typ on commit 5d0c59e against 222 and 407 mV on the schematic)
   * - The operating point of the op bench failed at the crossing ss, bcs, 1.08 V, -40 C with every node at NaN, and ngspice stopped with a time step too small
     - the transient operating point started from the NaN that the failed gmin and source stepping left (``optran 1 1 1``, ngspice's default)
     - ``optran 0 0 0``, so the transient runs with no Newton iteration or stepping before it, and converged at that crossing. An earlier version of this note had the flags' sense reversed
   * - The stability bench at slow_cold and the loop bench at typ had each run for more than 11 CPU minutes, unfinished, on commit 5d0c59e
     - with the extracted OTA nearly every operating point falls back to the 300 us start-up transient, and each ``reset`` between probe injections found it again (22 in the stability bench)
     - the probes, the tones and the mode pin are switched by ``alter``. This alone did not help, because every analysis still finds its own operating point, and the cost fell only with the clean 100 us start-up fallback below; a stability run remains about 25 operating points (19 CPU minutes at typ on commit f8493e2)
   * - The wide mode's operating point failed at the crossing ss, bcs, 1.08 V, -40 C in the ac bench, after the narrow mode had converged
     - gmin and source stepping failed and left NaN behind them, and the transient fallback then started from it
     - the transient fallback runs with no stepping before it (``optran 0 0 0``), and the wide mode converged there (ratio 2.522, ac bench at that crossing on commit 61f9dbe)
   * - The planted CMFB fault patched only ``cells/ota.spice``, which the chain no longer simulates
     - the chain takes the OTA from its layout, and a schematic that differs from it fails LVS, which is no catch
     - the fault swaps the trim pairs' gates in the schematic and the layout script alike, and rebuilds the layout (``make layout``)
   * - In the CI run on commit 314df12 the stability bench printed none of its margins, at every corner
     - its figures were first made after an analysis, so they lived in that analysis's plot and the closing print in a later plot could not find them; the margins themselves were computed and logged
     - every figure is made before the first analysis
   * - In the same run the cmstep bench at typ (all eight steps) and one mismatch sample of the narrow IM3 stopped with a time step too small in the start-up that stands in for the operating point
     - 100 ns steps at cmstep's 10 pA current tolerance, and in that sample
     - the two decks take 50 ns steps in that start-up (cmstep at typ then recovers in 5.9 and 7.4 us after steps to 0 and VDD)
   * - With every operating point a 100 us start-up transient, the stability bench took 19 CPU minutes at typ (25 operating points) and CI took 77 minutes on commit ed43d6f
     - Newton's method fails from a cold start, and gmin stepping stalls near 86 nS at typ, where gmin outweighs the pseudo-resistors (about 30 nS) and pulls the quasi-floating gates to 0.08 V. The schematic converges only through dynamic gmin stepping, and fails in the same way once its 48-finger tail or sinks are split into single fingers as in the extraction. From a full set of nodesets taken from a solved point, Newton's method converges in a few iterations
     - a deck that runs more than one analysis solves its first operating point by the start-up transient, writes every node with ``wrnodev``, and loads itself again with those nodes as nodesets (``benches/keep_op.sh``), trying Newton's method before the transient from then on. The stability bench then takes 29 s at typ, with every margin within 0.2 deg of the CI run on commit 314df12, and the loop bench 33 s. The seed is unchanged, so a mismatch sample keeps its draw (output offset -4.571 and -4.564 mV before and after the reload in sample 1 of the im3 bench)
   * - After the nodeset reload, the stability bench at slow_cold printed -820 deg for every stage loop in the wide mode
     - Newton's method from the narrow mode's nodesets failed after the mode switch, and ngspice's transient fallback then found the right node voltages but left the next ac solving with its supply ramp at zero (every gm near 1e-13 S, loop gain -55 dB). The banks' switched plates and switch gates, which move with the mode pin, were among the nodesets
     - those nodes get no nodeset, and the reloaded deck runs Newton's method alone (``optran 1 0 0 0``), so an operating point that it cannot find stops the run rather than passing a dead linearization on. Every stage margin is then printed at slow_cold (54.3 deg worst, biquad common mode), and the oob bench raises its tones by ``alter``, because ``reset`` had dropped the reloaded deck's Newton setting

1.9 Crossings
=============

These were found by running the chain's benches at the crossings of
``crossings/binquad.toml`` on commit 7520765 and after it, one bench at one
crossing (``signoff sim crossings/binquad.toml BENCH --corner CROSSING``).

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - The stability bench stopped at ss, bcs, 1.08 V, -40 C with a time step too small in its start-up operating point, every node NaN
     - 100 ns steps in the start-up transient, as had stopped cmstep and one im3 sample before
     - every bench takes 50 ns steps there (commit af3b2bb), and the bench then runs at that crossing
   * - The Gm bias loop had 49.7 deg at ff, bcs, 1.32 V, -40 C (own row, at least 50)
     - with the smaller passives and the fast devices its crossover rose to 11.2 MHz, into the phase of the replica and mirror nodes
     - 0.6 kohm of rppd (w 2 um, l 4 um) in series with the loop's 20 pF capacitor puts a zero near 15 MHz: 79.7 deg there at 13.1 MHz, 84.6 deg at typ, and the slow_cold recovery unchanged at 13.0 us (commit aa31e2a)
   * - The common-mode loops missed 50 deg at three crossings: TIA 48.0 and biquad 47.3 deg at ff, bcs, 1.08 V, 105 C, and biquad 48.8 deg at ss, bcs, 1.08 V, -40 C
     - the stage's feedback network carries the output common mode to the OTA inputs and the tail (0.77 of it at that crossing), and the 576 um tail couples it into ibp through its gate-drain capacitance. ibp, held only by the 10 uA diode and its gates, moves, so the tail current falls as the output common mode rises, and the folding side cancelled two thirds of the in-phase CMFB current. The bcs passives shrink the sense and Miller capacitors and raise the currents, so the crossover rises up this feedthrough
     - 3.9 pF of cap_cmim from ibp to VDD in the OTA, drawn beside the trim capacitor at no cost in area (commit 1d52a31). The worst common-mode margin over the corners and crossings is then 58.0 deg (biquad, ff, bcs, 1.08 V, 105 C), and no differential margin moved by more than 0.01 deg
   * - Narrow in-band IM3 of -52.95 dBc at the crossing ss, wcs, 1.08 V, 105 C
     - the biquad's sinks at node X sat 2 mV over their saturation voltage there (0.294 V against 0.292 V at 133 uA, W/L 13), and the 35 mV full-scale swing at X took them out of saturation on each negative peak. Node by node the TIA output held -66.9 dBc and node X fell to -49.8 dBc, and 30 % more current in the biquad's OTA moved the figure by 0.4 dB
     - sinks at W/L 40 (w = 240 um, l = 6 um) and the replica finger alike, 84 mV over saturation there: -67.35 dBc (``im3_narrow`` at that crossing, with the sinks of commit 87c2579), and -69.4 dBc at fast_hot against -62.5 before
   * - Input noise of 8.89 nV/rtHz at the same crossing, 8.87 with the wider sinks
     - per device, input-referred: the Gm inverters 5.3, the biquad's OTA 4.2 (folding sinks 2.2, trim and fixed loads of l = 0.3 um 2.1 and 1.9, pair 1.8, mostly flicker), R2 3.3, the biquad sinks 2.7 and the TIA's OTA 2.4, at a gain of 19.2 dB. R2's noise reaches the output with 2 + j w C1 R1 times the signal's gain, and the OTA's noise with 2.4 times, so both outweigh R1 and R3
     - not mended; the three attempts below, none kept
   * - First attempt: 8.69 nV/rtHz
     - 15 % less current in the biquad OTA's folding sinks and loads (``xmibn2`` w = 8.5 um), so that they weigh less against the pair. More tail current is no help: ``ibp`` also feeds the folding cascodes' bias, and 40 % more left them 65 mV across at this crossing
     - not kept: the row still misses, and the fast CMFB path loses the same 15 % of its current where the biquad's common-mode margin is 50.3 deg at fast_hot
   * - Second attempt: 8.53 nV/rtHz
     - the first, and R2 as two units in parallel with C1 at 240 and 96 units and C2 at 30 and 12 for the same pole pair; R2's share falls by 0.76 and the OTA's rises by 1.09
     - not kept: 28 pF more capacitance for 0.16 nV/rtHz
   * - Third attempt: 8.14 nV/rtHz on the schematic
     - the second, and in the OTA the fixed and trim loads at l = 1 um and the folding sinks at l = 2 um with the same W/L, against their flicker
     - not drawn, because the schematic already misses. With 20 % more Gm current as well the crossing gives 7.53 nV/rtHz, but the gain at typ rises to 21.1 dB against its limit of 21.5
   * - At ss, bcs, 1.08 V, -40 C a source common-mode step to 0.40 VDD recovered in 66.1 us and one to 0 in 58.9 us (own row, at most 20)
     - the step trips the low alarm, and while settle is high the TIA OTA's CMFB sense node cm_cap dips to 0.08 V and then charges to 0.52 V against its settled 0.41 V. Its settle-gated return was a pseudo-resistor, which conducts hard below ibn and only nanoamperes above, so it pumped cm_cap up rather than back. After settle fell cm_cap kept its 110 mV for about 60 us, the trim integrator ran to the rail against it, and the TIA output common mode sat 100 to 240 mV low
     - the return is a long NMOS with its gate on VDD (w 0.15 um, l 30 um), 0.5 to 2 Mohm over the corners, which empties cm_cap in under 1 us and keeps the fast loop closed (commit 68012ca): 7.7 us worst of the eight steps at that crossing, 4.0 us for the step to 0.40 VDD


1.10 Time of a CI run
=====================

These were met while the CI run was brought toward its 30-minute aim. The
figures before come from the CI run on a clean clone of 5cfe499. The figures
after come from the decks that signoff wrote in that run, copied and run by
hand one at a time with only the change named (folder ``runs/speed`` beside
the project, not kept), except where ``signoff sim`` is named.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - CI took 47 minutes (2,829 s) on 5cfe499 and 45 minutes (2,706 s) on 046d73b, against 30
     - 76 chain runs each began with the configuration's 100 us start-up transient in 50 ns steps (about 32 s of a cmstep run at typ, alone). The startup bench ran that start-up once more before its uic ramp, which does not use it, and a third time for its QFG reference. The startup and cmstep transients ran 150 us after the ramp and 200 us after the step in 30 ns steps where the rows judge 100 and 20 us, im3 ran 15 us a mode in 2 ns steps and function 6 us. The two other configurations waited for the chain's, whose fault reruns kept only four cores busy
     - every deck polishes the start-up point by Newton's method from its nodes (below), so the start-up runs 50 us; the startup bench runs Newton's method alone before its ramp (which returns at once under uic), takes its reference by Newton's method from the ramp's last point, and runs 110 us after the ramp in 100 ns steps; cmstep runs 100 us in 100 ns steps; im3 runs 10 us in 4 ns steps with a 5 us window; function 2.5 us with a 1 us window; ``.ci/run`` runs the chain's configuration on every core and the other two beside it on two. Figures, alone at typ: startup with a 100 us ramp 212 to 82 s (settling 15.119 to 15.116 us), im3 275 to 126 s, cmstep to 0 V 100 to 64 s (recovery 5.916 to 5.911 us). The CI run on c31387d took 18.5 minutes (1,113 s)
   * - CI took 34 minutes (2,034 s) in the landing's run on b7b6907, against 30
     - Magic writes each of the OTA's 297 MOS fingers as its own device, so every chain run evaluated about 600 PSP devices in its two OTAs. The configuration's start-up and operating point alone took 35.5 s of the op bench's 42.6 s at typ (a deck of the CI run on 144c532, by hand)
     - ``binquad/fingers.py`` merges the parallel fingers of Magic's extraction into 57 devices with m and the mean of their junctions (``make extracted``), and every configuration simulates that netlist, which the OTA configuration's pex check holds to the schematic and to Magic's capacitance. The same op deck took 15.8 s with the same figures within 0.03 mV, and the im3 bench at typ 52 s through ``signoff sim`` with its IM3 within 0.003 dB. ``.ci/run`` on a clean clone of 6cd9970, with the model, agreement and transfer benches added, took 21 minutes (1,271 s) while ``make layout-rc`` shared the machine for 13 minutes
   * - The decks with one analysis (op, noise, function, cmstep) took the start-up transient's last point as their operating point, and the startup bench took its QFG reference from it, though slow nodes had not settled by 100 us
     - the pseudo-resistors and the 108 us input time constant
     - the polished point is the exact one. The op bench's QFG offset at typ is 0.16 mV there against 1.46 mV before, and its Gm leftover current 1.10 against 0.79 uA; cmstep's recovery after the step to 0 at ss, bcs, 1.08 V, -40 C is 3.84 us against 4.36 us; the startup bench's settling at fast_hot with the 1 us ramp is 10.88 us against 11.50 us (only the QFG group moved). The ac figures at slow_cold and the stability margins at ss, bcs, 1.08 V, -40 C did not move in the fourth digit with the 50 us start-up
   * - Seen, not mended: at fast_hot with the 100 us ramp and the source common mode at VDD, both stages' output common modes oscillate at 3 to 7 MHz with 0.4 to 0.55 V peak to peak from 44.5 to 58 us, while VDD rises from 0.58 to 0.76 V
     - traced as far as the OTAs' common-mode loops: in both OTAs the CMFB sense node and the load gate (``cm_cap``, ``cmfb_out``) swing 0.25 to 0.36 V and the tail 0.1 to 0.2 V, while vbn, vbp, vocm, the core and the OTA bias current nodes move under 25 mV and vicm and the TIA sink gates up to 36 mV. ``settle`` follows VDD during the ramp, so the QFG gates are tied to their bias and the sense nodes to their return while it runs. The cause, the OTA's tail out of saturation below about 0.8 V, is given in section 1.11 (the same deck at c31387d run by hand to 10 us after the ramp with these nodes written)
     - it stops before the supply reaches its range, and the start-up row is met there (6.9 us after the ramp). It takes 6,900 of that run's 8,950 time points
   * - In the CI run on 508e658 the planted fault ``no_core_startup`` was not caught: at typ and slow_cold its startup runs stopped with an ngspice error, which signoff counts as no value rather than a failed row
     - the reference operating point was looked for by Newton's method from the ramp's last point, where the core had never started, and Newton's method failed there
     - the bench looks for the reference only when every group but the QFG gates has settled at the end of the run; otherwise it prints that the chain has not settled and gives no figure, as before. With the fault applied to a copy, ``signoff sim`` of the startup bench at typ gave no figure in all four runs and no error, and without it 18.74 and 15.12 us as before. The CI run on c31387d caught the fault again

The shortened transients were checked at typ as in section 1.5, from the
decks of the CI run on 5cfe499 run by hand. The im3 bench in 4 ns steps over
10 us, measured over its last 5 us, gave -71.536 and -70.803 dBc (narrow and
wide) at reltol 1e-4, -71.534 and -70.799 dBc at 1e-5, and -71.535 and -70.802
dBc in 2 ns steps; 8 ns steps gave -71.555 and -70.819 dBc. In the 15 us
record of that CI run, 5 us windows ending at 10 and at 15 us differ by 0.12
dB, so the figure carries that much from where the window falls. The function
bench's 6 us record of that run gives 42.2256 dB over 1 us windows from 1 to 2
us and from 5 to 6 us and over the 4 us window. The bench as it now stands
gave 42.2277 dB at typ in the CI run on c31387d, and 42.2259 dB with that
run's deck at reltol 1e-5.

1.11 Constant-gm Gm bias and the hot crossings
==============================================

These were met while the Gm bias was turned into a constant-gm loop and the
input noise was brought under 8 nV/rtHz at the hot crossings. Unless a run is
named, the figures come from ``signoff sim`` of one bench at one corner on the
working tree, the OTA extracted from the layout of that time. The corners
named ss_wcs_1v08_105 and the like are the crossings of the same name in
``crossings/binquad.toml`` (ss, wcs passives, 1.08 V, 105 C).

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - In the first cut of the constant-gm loop, the start-up transient at typ ended with the feed gate at VDD, vbp at 0.19 V and both replicas pinned, and the ac bench found no operating point
     - the loop compared the shifted replica with vicm. While the replica loop was still out of range both replica outputs sat at a rail, the loop read that as too little transconductance and raised the feed current without bound
     - a fixed part of the feed current from the core (xmfeed_f) and a trim part that a series device limits to six core units (xmflim), so the loop can move the Gm current only from 0.4 to 2.8 times its typical value
   * - With the limit, the two loops then swapped control in a relaxation oscillation of about 40 us period (typ, 80 us of the chain's start-up with the nodes written)
     - above the replica loop's bandwidth the shifted replica followed every change of the PMOS current tenfold, so the constant-gm loop's gain rose there and its crossover met the replica loop's
     - the constant-gm amplifier compares the two replica outputs, which move alike while the replica loop slews, with a 2 uA tail, 4 by 4 um inputs and 10 pF: 89.8 deg at 231 kHz at typ. Over the sixteen combinations of the extremes and sf and fs, gm times R_gm of one finger lies from 10.03 to 10.07 (ten fingers), against a spread of 0.6 dB (resistors), 0.9 dB (temperature) and 0.7 dB (supply) before
   * - Input noise of 8.15 nV/rtHz at ss_wcs_1v08_105 and 8.01 at ss_wcs_1v32_105 with the gain held and gm R_f = 10 at 1.25 times the Gm (R_f 2.67 kohm)
     - per device, input-referred at ss_wcs_1v08_105: the Gm inverters 4.94, the biquad's OTA 3.83, R2 3.02, the biquad sinks 2.49, the TIA's OTA 2.36 and R1 with R3 1.84. The biquad's 5.8 nV/rtHz does not fall with the Gm, so the front end must
     - ten inverter fingers (the replica is one) at 4.6 mS a side, R_f 2.22 kohm and C_f 90 units, the TIA sinks 1.5 times wider: 7.78, 7.65 and 7.52 nV/rtHz at ss_wcs_1v08_105, ff_wcs_1v08_105 and ss_wcs_1v32_105, 6.38 at typ
   * - TIA differential margin of 50.5 deg at ff_bcs_1v32_m40 (52.5 with the OTA schematic) and 52.6 deg at fast_hot, with a gain margin of 2.2 dB
     - the 18.6 pF feedback bank raised the loop's feedback factor at its crossover near 400 MHz, where the loop gain runs within 3 dB of unity up to 1 GHz (with the old 12.4 pF bank and the new R_f: 54.8 deg; with 1 or 2 pF more at the virtual grounds or switches twice as wide: unchanged)
     - Miller capacitors of 1.3 pF (29.7 um) and nulling resistors of 2 um: 66.1 deg and 5.5 dB there on the schematic OTA, 67.7 deg worst over the three corners (1.2 pF with 2 um gave 62.0 deg, 1.4 pF with 3 um 74.7 deg but 2.4 dB)
   * - Gm leftover current of 6.68 uA at fast_hot (own row, at most 4.5)
     - three parts: 0.3 uA of the NMOS shift current left on the replica amplifier's output (4 mV of replica offset); the amplifier's systematic offset, with its output 84 mV under its mirror's diode; and the PMOS gates 3.2 mV over vbp from junction and gate leakage through 4 Mohm, which the replica does not see (8 uA less PMOS current)
     - the shift current returns through a copy of its own source, the amplifier's loads are 4 um wide, the PMOS halves of the pre-charge switches sit in wells on their bias node, and the gate resistors are 2 Mohm: 2.68 uA at fast_hot, 1.95 at typ
   * - Under mismatch at typ the passband gain spread over 18.67, 19.77 and 21.19 dB in three fixed-seed samples of the ac bench (sigma 1.27 dB), with each Gm finger at 201 to 333 uA against 267 uA (make mismatch with three samples on 08f8555 of a side branch, and the same sample decks by hand with current probes)
     - the constant-gm loop compares two single-finger replica inverters whose gates differ by only 10.4 mV (I_d of 5 uA through R_gm). Their threshold mismatch (about 1.6 mV sigma for the NMOS finger, 0.6 mV for the PMOS) is a tenth of that shift, while the loop's test current and shift stayed within 4 %
     - I_d of about 20 uA from four-finger sources, for a shift of 41.7 mV: the same three samples gave 19.54 to 20.14 dB (sigma 0.31), and the gain is 19.94, 19.95 and 20.00 dB at typ, slow_cold and fast_hot against 20.06, 20.09 and 20.02 dB before (signoff sim of the ac bench on 5023371 with the change). The square terms of the NMOS and PMOS currents cancel in the balanced inverter, so the fourfold shift costs only 0.1 dB of gain. The loop's margin at typ is 86.0 deg
   * - The startup bench at slow_cold (both source common modes, 1 and 100 us ramps) and the cmstep bench at slow_cold (steps to 0, 0.4, 0.5 and VDD) stopped with a time step too small, each time at the first fall of settle or in the ramp's common-mode ringing below 0.8 V
     - Newton's method failed there in 100 ns steps. A voltage tolerance of 0.1 uV moved the failures to other runs, gmin changed nothing, and the weaker settle drivers passed two of three failing decks
     - 50 ns steps in both benches: the three failing decks pass, and the startup and cmstep rows at typ, slow_cold and fast_hot all give figures (43.2 us and 11.0 us worst)
   * - At ss, wcs, 1.32 V, -40 C and ss, bcs, 1.32 V, -40 C the ac, im3 and stability benches stopped after the narrow mode
     - in the wide mode the inner plate of the C1 banks at node X is held only by the PMOS tie, which is off at ss and -40 C, so that node sat on about 0.1 nS of leakage and Newton's method hopped 0.1 to 0.5 mV there without converging, also from the wide mode's own start-up
     - an NMOS half beside the tie (xtie_n, gate on wide): Newton's method converges from the narrow nodesets in about 3 s, and the three benches run at both crossings
   * - At ss and ff, wcs, 1.32 V, -40 C every bench stopped in its operating point (make crossings on 6c7de02), and with a 10 us supply ramp and the source common mode at VDD the startup bench found the output common mode unsettled 110 us after the ramp
     - after a 10 us ramp the biquad OTA's CMFB trim integrator sits at VDD when settle falls (41 us after the ramp there), and with its 0.25 uA tails it takes about 60 us more to bring the output common mode back (0.582 V against 0.660 V at the end of the configuration's 50 us start-up). Newton's method diverges from that point, also after a 70 us start-up, with a 1 us ramp in the start-up, with gmin or source stepping, 1 Tohm shunts lowered tenfold or tighter pivoting. Ramps of 1 and 100 us settle in 41 to 44 us there. Traced further in a hand run of the startup deck at ss (both OTAs' nodes written), the trim at VDD is a symptom: while settle is high the biquad OTA's common mode relaxes with a 2.75 us period, its output rising at 0.28 V/us from 0.3 to 0.9 V and falling to 0 V within 0.2 us. The settle-gated return of the sense node (one 0.15 by 30 um NMOS, 0.69 Mohm there) high-passes the fast path, and below that corner the trim integrator alone holds the common mode against the positive path through the biquad's feedback network and the tail's conductance. On each rise the return carries the sense current, so cm_cap sits 80 mV over ibn, and settle falls with that charge on it. After the 1 us ramp settle fell where the trim could take the fast path's extra current. After the 10 us ramp it fell with the biquad's input common mode 90 mV under vicm, the trim ran out of range at VDD, and the stage crept back through that positive path, not at the trim's slew
     - the return is three NMOS in series (0.15 um wide, 28, 30 and 32 um long, 1.6 to 4 Mohm over corners against 0.54 to 0.97 Mohm for one), which lowers that corner threefold, so nothing relaxes and cm_cap is back at ibn long before settle falls (the attempts below). On commit eb703b0, ``signoff sim`` of the startup bench with the 10 us ramp gives 41.07 us at ss, wcs, 1.32 V, -40 C and 17.28 us at ff, wcs, 1.32 V, -40 C, with the source common mode at 0 and at VDD, where the settle timer sets the figure and the output common mode is within 10 mV 1.23 to 1.30 us (ss) and 0.32 to 1.11 us (ff) after the ramp. From the configuration's own 50 us start-up (a copy of ``signoff/crossed_cold.toml`` with that start-up) Newton's method converges at both crossings in the ac and op benches, and the ac bench gives 20.11 dB, 3.169 MHz and a ratio of 2.498 at ss and 20.10 dB, 3.173 MHz and 2.503 at ff
   * - First attempt, in hand runs of the startup deck at ss, wcs, 1.32 V, -40 C with the return lengthened: one device of 0.15 by 300 um left the output common mode unsettled until 16.6 us after the ramp, and one of 0.15 by 60 um relaxed once after the ramp before it settled (3.3 us)
     - with ten times the resistance the fast path let the TIA's output common mode creep back at only 0.03 V/us while its trim was out of range after the ramp, and twice the resistance left little margin
     - 0.15 by 90 um, which settles in 1.3 us at ss and 0.3 us at ff, wcs, 1.32 V, -40 C, clear of both
   * - Second attempt: one 0.15 by 90 um device in the layout made the OTA 277.9 by 148.3 um (41,215 um2)
     - the device stands alone in the CMFB group's top line, whose width its length sets
     - three devices in series, one a line (``up4`` to ``up6``)
   * - Third attempt: with the three devices 26, 28 and 30 um long the layout script found no rail for the ibn lead of ``cm_pseudo``
     - the leads of stacked single-finger devices lie on the same columns and block each other's rails
     - lengths of 28, 30 and 32 um, whose leads fall 1 um apart: 161.9 by 148.3 um (24,010 um2)
   * - With that layout the cmstep bench at slow_cold recovered in 10.95 us after the step to VDD against 6.55 us before (typ 6.47 against 4.04 us)
     - the wider CMFB group moved rep_need's pin 1 um to the right, and its riser out of the bottom band then found the nearest free place on the other side, 1.2 um beside the settle riser over about 50 um (3.9 fF between them against 0.05 fF). The fall of settle then kicked the fixed loads' gate, and the output common mode dipped 11.3 mV against 1.7 mV, out of its 10 mV band. The same deck with the three returns at 10 um each, the old resistance, gave the same 10.95 us, so the longer return was not the cause
     - settle's riser keeps 3 um from the others, like a shielded net's (0.9 fF to rep_need): 4.66 and 6.55 us at slow_cold after the steps to 0 and VDD, as before, and 163.3 by 148.3 um (24,221 um2)
   * - The planted fault no_core_startup cannot fail the start-up row at fast_hot, while the bias block said that only xmstart starts the core
     - at fast_hot the core's devices conduct below threshold, where K = 4 gives the loop a gain above one, so the core has no zero-current state there. A stronger bleeder (down to 0.5 Mohm, 8 % of the core current), a diode-connected hold, and holds gated by start_kick either did not hold it at fast_hot or slowed or stopped the normal start at slow_cold
     - not mended: the comment says that the core starts without xmstart at fast_hot (at about 0.3 V of a 100 us ramp, 1.3 us after a 1 us ramp), and the fault is caught at typ and slow_cold
   * - At fast_hot, during the 100 us supply ramp with the source common mode at VDD, both OTAs' common modes ring at 7 to 11 MHz (up to 0.6 V peak to peak) while VDD is 0.67 to 0.73 V; typ and slow_cold ring below 0.70 and 0.82 V
     - below about 0.8 V the OTA tail leaves saturation (at 0.70 V, fast_hot, 98 mV across it against 171 mV of saturation voltage, gds a third of gm), so the input pair follows its input common mode, and the stage's feedback carries the output common mode back to those inputs as a positive path that outweighs the fast CMFB, whose loads are out of saturation too. The TIA's common-mode margin is 51 deg at 0.90 V, 20 deg at 0.80 V and -27 deg at 0.70 V; an ideal tail current at 0.70 V gave 99 deg, the same with the tail's own conductance beside it -5 deg
     - not mended: it lies below the 1.08 V minimum, nothing latches, and every row is met. A cure needs tail headroom at 0.65 V (a lower vicm, another tail or pair) or a low-supply hold, each of which moves the headroom and noise rows

1.12 OTA redraw
===============

These were met while the OTA was redrawn in three mirrored rows. The last
row is the resistance run that ``make layout-rc`` makes: the op bench at typ
with the OTA extracted with wiring resistance as well as capacitance, against
the capacitance-only run. Its final figures come from that target on commit
dec0828 (the layout of the CI run on 144c532): tail -0.34 and -0.35 %,
folding sinks -0.79 to -0.86 %, output devices -0.82 to -1.19 % (TIA and
biquad), every current within the 2 % that the layout must hold.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Lead pins of narrow devices had a Via2 with no Metal2 under it
     - the via stack drew no pad for one level
     - an explicit Metal2 pad
   * - Minimum Metal3 area, Via4 spacing, TopMetal1 spacing and off-grid boxes in DRC
     - very short rails, Via4 arrays at 0.4 um pitch, a TopMetal1 strap 1.54 um from the capacitor plates, coordinates off the 5 nm grid
     - rails at least 0.6 um long, 0.5 um Via4 pitch, a narrower strap, every box snapped to the grid
   * - outp with outn and senp with senn shorted, cm_cap shorted to vdd (LVS)
     - partner port tracks on one level got full-width spans, and a capacitor riser landed on the hold capacitor's plate
     - spans mirrored from the left net only, top-band capacitors no longer land in the bottom band, capacitors claimed before their risers
   * - Coupling imbalance of up to 1.8 times its allowance (miller_n to cm_pg and qfg_bias), and 1.44 after the larger Miller capacitors (ibp's lead 2.5 um beside the miller_p riser)
     - bottom-band risers beside the n-side capacitor leads, supply strips off the axis, the hold capacitor's lead beside one Miller riser
     - nets change risers in the sinks row, shared risers and both supply strips mirrored about the axis, the ibp lead midway between the senp and miller_p risers: 0.89 of the allowance
   * - Output device currents -4.4 to -5.9 % with wiring resistance, against 2 %
     - the output NMOS sources sat 2.3 mV above the QFG diode's, behind one strap at the end of a 13 um finger with three vias per level, vss reached the rows 10.5 mV under its pin through 100 um of 1.2 um Metal5, and the output NMOS drains sat 62 mV under the PMOS drains behind single vias and a 45 um riser
     - straps over half the fingers with via arrays, the QFG diode's source on the output source straps, a TopMetal1 vss strap over the spine, several drain rails with Via2 columns and 1.5 um output risers: 0.25 mV between the output NMOS and their reference, -1.19 % at worst

1.13 Block benches and the chain model
======================================

These were met while the block benches and the chain model were built and
run at typ through ``signoff sim``, and in hand runs of the same decks.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - The Gm bench's second in-band level ran at the first level's amplitudes, and the run stopped on the log's errors
     - ngspice keeps a ``let`` vector in the plot that was current when it was made, so the tone sizes of the first ac were gone once a transient had run, and each ``alter`` of the next level failed
     - every level sizes its tones from its own three-point ac just before its ``alter`` lines
   * - ``setplot noise1`` failed after the bench's earlier ac runs
     - ngspice had no plot of that name after the bench's earlier analyses
     - the spectrum plot is current after ``noise`` and is written at once, and the reader checks its plot name
   * - The output-range run failed with a record 4 ns shorter than its window
     - a one-period slice of the ramp ended on the last time point before the period's end
     - each slice starts a tenth of a period early, and the extractor takes its last whole period
   * - The model's out-of-band intercept was 6.1 dBVp at typ against 15.3 dBVp from the oob bench in the CI run on 144c532
     - the Gm cell's in-band cubic was carried to 20 and 38 MHz, but its lower product at 0.8 MHz is three times its upper one at 1.4 MHz, so the in-band coefficient holds a part that depends on the tones' spacing
     - the Gm bench measures the cubic with the oob bench's tones as well (20 and 38 MHz, -30 dBVp, 0.25 ns steps), and the intercept uses it: 14.9 dBVp at typ and 6.2 dBVp at slow_cold (model bench on 8a29c75)
   * - The model's wide corner at fast_hot was 10.89 MHz, a ratio of 2.338 against the ac bench's 2.510
     - each bank was fitted as C with a series resistance at 1 MHz, and C1 in the wide mode at fast_hot looks like 124 ohm in series there (about 1 ohm at typ), which the fit carried to 10 MHz
     - the elements bench sweeps 10 kHz to 100 MHz and the model keeps each bank's admittance as measured: 11.65 MHz and 2.501 (model bench on 7339c5b)
   * - With the TIA's blocker response from the TIA bench, where an ideal current drives it, the model's in-band IM3 at the agreement's blocker point (-11.5 dBVp at 20 MHz) was -60.7 dBc at slow_cold against -66.2 dBc from the transistors, 5.5 dB apart (agreement bench on fdd2fd2)
     - the TIA bench's blocker run gave -62.6 dBc at the TIA outputs, while the Gm bench's run at the same blocker, with the real Gm cell driving the same TIA, gave -67.8 dBc there with the Gm cell's own products included. The TIA's fitted cubic with the blocker came out 3.7 times larger from the ideal drive. Why the drive matters was not traced, and the Gm cell's output admittance at the virtual grounds and its even-order current are the likely causes
     - the TIA's blocker response is taken from the Gm bench's own blocker run, as its outputs less its transimpedance times the probed Gm current, and the TIA bench's blocker run was dropped: 1.60 dB at slow_cold (agreement bench on a869290)
   * - The planted R_b slip (the core's R_b at twice its length) left the model's narrow gain at 19.99 dB at typ and 19.94 dB at fast_hot, against 19.95 and 20.01 dB without it, and at slow_cold the Gm bench found no operating point (the model's block benches without their noise, range and out-of-band runs, on a copy of 1c8b188 with the patch)
     - the gain is 10 R_f / R_gm, which the Gm's constant-gm loop holds whatever the core current, and R_b only sets the currents of that loop. At slow_cold the chain with the slip does not settle, as before
     - the planted fault is a slip of R_gm in the same bias cell, drawn at twice its length on both gate shifts. The same kind of run with that slip gave a model gain of 15.82 dB at typ (Gm 2.78 against 4.47 mS). The Gm falls to 0.62 of its value rather than half, perhaps held by the trim's range (0.4 to 2.8 times the typical Gm current), which was not traced. The own row model_gain_narrow (18.5 to 21.5 dB) holds the model's gain, and the whole model bench at typ on a copy of a869290 with the patch missed it at 15.82 dB
   * - In the first Gm noise level run the input noise of the Gm bench's circuit less the source rose from 3.94 to 8.09 nV/rtHz at slow_cold with the gates moved to the tones' peak, and its gain fell by 0.66 dB (model bench on fdd2fd2)
     - the TIA's part rose from 2.16 to 7.37 nV/rtHz while the Gm cell's own rose from 3.30 to 3.35. A static differential output puts the TIA's class-AB stage where no 1 MHz swing does, because its quasi-floating gates hold their bias at DC, and the IM3 of -70.8 dBc at the TIA outputs rules out a 0.66 dB loss at the peak of the real swing
     - only the Gm cell's own devices are kept from that run, referred by the gain at each point, which cancels the TIA's share of the gain
   * - At fast_hot the model's in-band IM3 at the agreement's blocker point (-11.7 dBVp at 20 MHz) was -54.4 dBc against -57.8 dBc from the transistors, 3.42 dB apart (agreement bench on 6cd9970)
     - the blocker runs in 2 ns steps had not converged, in the chain or in the Gm bench. ngspice varied their step (7155 points in 10 us), and a varying step leaves a numerical product beside the real one (section 1.5). The chain's blocker deck of that run was rerun by hand at fast_hot with 0 V probes at the Gm cell's outputs and the TIA outputs saved. In 2 ns steps it read -53.9 dBc at the TIA outputs, as the Gm bench's own TIA outputs did, and -57.6 dBc at the output, as if the biquad added products half as large as the TIA's and opposed to them. In 1 ns and 0.5 ns steps, where the step stays uniform, it read -56.3 dBc at both, within 0.02 dB between the two steps, and the biquad's own products came to 2 % of those at the TIA outputs. The TIA's own products (its outputs less the transimpedance times the probed current) fell to a ninth, while the model held those of the Gm bench's 2 ns run. The biquad's response to the blocker and the TIA's load were not at fault. At reltol 1e-5 the deck read -56.8 dBc in 2 ns and in 1 ns steps alike, but the step varied there too (16330 points), and a run at that tolerance with a uniform step was not made
     - the Gm bench's and the chain's blocker runs take 1 ns steps: 0.59 dB at typ, 0.51 dB at slow_cold and 0.44 dB at fast_hot (-56.7 against -56.3 dBc), agreement bench on b6b9f0a at each corner
