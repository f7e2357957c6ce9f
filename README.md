# Binquad

Binquad is a fully differential third-order baseband channel filter for the
receive path of a wireless transceiver, in IHP SG13G2 at 1.08 to 1.32 V and
-40 to 105 C. An AC-coupled inverter transconductor drives the virtual ground
of a TIA with RC feedback, and a single-amplifier Rauch biquad follows, so the
blockers are removed while the internal nodes still swing little. The static
pin `wide` selects a 10 MHz corner in place of 4 MHz by switching cap_cmim
banks. Every current comes from one constant-gm reference, so the gain is a
ratio of rppd resistors. The OTAs are folded, with class-AB quasi-floating-gate
outputs and their own common-mode feedback. The OTA is drawn, and every chain
bench simulates its extracted netlist in both positions.

```
          +----------+  i   +----------------+        +-----------------+
 inp  o--||  Gm      |----->| TIA  Rf || Cf  |--x  x->| Rauch biquad    |----o outp
 inn  o--|| inverters|----->| OTA + CMFB     |--x  x->| OTA + CMFB      |----o outn
          +----------+ vicm +----------------+ VDD/2  +-----------------+  2 pF
              ^  ^          sinks at the virtual       sinks at node X
              |  |          grounds                         |
          +---------------------------------------------------------+
          | bias: constant-gm core (rppd) and start-up, settle,     |
          |       vocm, vicm, sink replica, Gm and OTA biases        |
          +---------------------------------------------------------+
   wide o---- cap_cmim banks in the TIA and the biquad (2.5 : 1)
```

## 1. Results

The tables below give the worst figure at each corner. They were printed by
`tools/results_table.py` from the values of the run of `.ci/run` on a clean
clone of commit c31387d (2026-12-20), which ended with `SIGNOFF OPEN` for the
chain, `SIGNOFF OPEN` for the kept crossings and `SIGNOFF PASS` for the drawn
OTA, and exit status 0. Every chain figure simulates the extracted OTA in both
the TIA and the biquad, while the Gm cell, the bias block and the banks are
schematics with estimated wire loads. The netlist column says so for each row.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Passband gain at 100 kHz, narrow (dB) | 18.5 to 21.5 | extracted ota, rest schematic | 20.01 | 19.74 | 19.97 |
| Passband gain at 100 kHz, wide (dB) | 18.5 to 21.5 | extracted ota, rest schematic | 20.01 | 19.74 | 19.97 |
| -3 dB corner, narrow (MHz) | 3 to 5 | extracted ota, rest schematic | 3.83 | 3.18 | 4.68 |
| Wide over narrow corner | 2.4 to 2.6 | extracted ota, rest schematic | 2.511 | 2.507 | 2.508 |
| In-band IM3, narrow (dBc) | at most -55 | extracted ota, rest schematic | -71.5 | -67.6 | -69.5 |
| In-band IM3, wide (dBc) | at most -55 | extracted ota, rest schematic | -70.8 | -67.7 | -69.6 |
| Out-of-band IIP3 (dBVp) | at least -10 | extracted ota, rest schematic | 8.6 | 3.1 | 14.2 |
| Input noise at 1 MHz (nV/rtHz) | at most 8 | extracted ota, rest schematic | 6.84 | 6.55 | 7.37 |
| Supply current (mA) | at most 10, typ only | extracted ota, rest schematic | 5.11 |  |  |
| Selectivity, 1 MHz over 20 MHz (dB) | at least 30 | extracted ota, rest schematic | 42.2 | 46.9 | 37.2 |
| TIA differential phase margin (deg) | at least 50 | extracted ota, rest schematic | 64.3 | 69.0 | 56.2 |
| TIA common-mode phase margin (deg) | at least 50 | extracted ota, rest schematic | 69.6 | 71.3 | 66.9 |
| Biquad differential phase margin (deg) | at least 50 | extracted ota, rest schematic | 64.6 | 66.9 | 60.3 |
| Biquad common-mode phase margin (deg) | at least 50 | extracted ota, rest schematic | 63.2 | 64.3 | 61.1 |
| Start-up settling, worst case (us) | at most 100 | extracted ota, rest schematic | 18.7 | 43.2 | 10.9 |

Every row of the specification is met at every corner except the model's
agreement row, whose bench is not built yet. The stretch rows for in-band
IM3 at typ (-62 dBc) are met, at -71.5 dBc narrow and -70.8 dBc wide. The
SFDR stretch row needs the model and is not measured. The supply current is
held at typ by the specification and runs from 3.09 mA (slow_cold) to 8.19 mA
(fast_hot), as the own row below shows.

The rows of the project's own configuration hold the headroom, the bias
errors, the bias loops, the recovery from source common-mode steps and the
supply current at every corner. They are described in section 5.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| OTA tail margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 219 | 150 | 284 |
| OTA pair margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 407 | 490 | 287 |
| QFG gate offset from its bias (mV) | at most 30 | extracted ota, rest schematic | 0.16 | 0.22 | 0.21 |
| Stage input common mode error (mV) | at most 15 | extracted ota, rest schematic | 3.6 | 3.0 | 4.1 |
| Gm leftover current (uA) | at most 4.5 | extracted ota, rest schematic | 1.10 | 0.48 | 3.19 |
| Sink replica loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 81.9 | 82.2 | 81.6 |
| Gm bias loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 84.6 | 86.6 | 82.3 |
| Input common-mode loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 73.1 | 69.1 | 78.9 |
| Recovery after a common-mode step (us) | at most 20 | extracted ota, rest schematic | 7.1 | 11.6 | 5.4 |
| Supply current at every corner (mA) | at most 10 | extracted ota, rest schematic | 5.11 | 3.09 | 8.19 |

The drawn OTA is judged on its own by `signoff/ota.toml`, which runs the
kit's DRC and LVS on its layout, Tian's probe in the TIA's loops around its
extracted netlist, with the real bias block, Gm cell and biquad around it, and
the coupling balance of its extracted wiring. The figures below are from
`signoff run signoff/ota.toml` on the redrawn layout, which ended with
`SIGNOFF PASS`.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Extracted OTA, TIA differential loop margin (deg) | at least 50 | layout | 70.0 | 72.3 | 65.9 |
| Extracted OTA, TIA common-mode loop margin (deg) | at least 50 | layout | 70.7 | 71.9 | 67.3 |
| Worst partner coupling imbalance (of its allowance) | at most 1 | layout | 0.89 | 0.89 | 0.89 |

The allowance of a coupling is the larger of 10 % of its value and 0.5 fF.
Each partner net (drive, fold, QFG gate, Miller node, output, sense input and
input) is compared with its mirror against every third net, and the worst
case is miller_p against miller_n to vdd (1.82 and 2.27 fF). In the same run
`signoff/ota.toml` found zero DRC errors and an LVS match, an area of
23,672 um2 (159.6 by 148.3 um), and the planted layout fault
`pair_well_on_vdd` caught by LVS. The chain rows above were measured on the
first layout and have not been rerun in CI on this one. At typ, `signoff sim`
of the chain's ac and stability benches with the redrawn OTA gives 20.01 dB in
both modes, 3.831 and 9.621 MHz (ratio 2.511), and margins of 64.4 and 70.7
deg (TIA) and 64.7 and 64.5 deg (biquad).

`make layout-rc` runs the op bench at typ twice, with the OTA extracted with
capacitance only and with wiring resistance as well, and compares the
currents of its devices. On the layout of the run above, the tail currents
moved by -0.3 %, the folding sinks by -0.8 to -0.9 % and the output devices
by -0.8 to -1.2 % in both amplifiers (out_np of the TIA from 554.6 to
548.3 uA), within the 2 % that the layout must hold. The output devices had
moved by -4.4 to -5.9 %: their sources sat 2.3 mV above the QFG diode's,
behind one strap at the finger's end with three vias, and their drains 62 mV
below the output PMOS drains, behind single vias and a riser 45 um from them.
In the resistance extraction the output NMOS sources now sit 0.25 mV above
the QFG diode's, the sinks 0.18 mV above bias_n's and the tail 0.06 mV below
bias_p's, and vss and vdd reach the rows 2.6 and 2.1 mV from their pins
instead of 10.5 and 5.4 mV.

The layout is shown in `doc/ota_layout.png` (made by `make layout-png`). It
is symmetric about one vertical axis, with three rows of devices between two
bands of capacitors. The NMOS row holds the folding sinks, their cascodes and
the output NMOS beside their references inside a double guard ring, the middle
row holds the input pair and its tail, and the upper row the cascoded loads
and the output PMOS. The input pair is an ABBA common centroid with the
dummies against it and the rescue devices outside them, in its own n-well
tied to the tail. vdd and vss enter at the top edge on the axis and run down
the axis, vdd on Metal5 and vss on a TopMetal1 strap over its Metal5 strips,
with a Metal4 rail under each row. The output devices have straps over half
their fingers with via arrays to the rail, and the QFG diode's source strap
joins theirs. The `_p` and
`_n` wires share a track height and run the same length, and the sensitive
ones lie between supply shields.

Mismatch is drawn with signoff's fixed seeds at typ, eight samples, in the
same run. The narrow IM3 of the eight samples lies from -72.1 to -70.0 dBc,
and the corner ratio from 2.510 to 2.513. In the extracted OTA every finger is
a device of its own with its own draw. The bank units are one instance each
with `m`, and such copies share one draw, so a bank's capacitance error is
that of a single unit rather than the average over its units. The ratio's
mismatch figure is therefore pessimistic.

The crossings of process, passives, supply and temperature that the
specification allows beyond the sign-off corners are recorded in
`doc/crossings.rst`, from `make crossings` on commit 8cde029 (the circuits of
the CI run, with the benches as they were before the changes of Design
failures, section 1.10). Every row that those benches measure is met at all seven
crossings, with start-up in 23.9 us at worst and common-mode recovery in 9.1
us at worst, except the input noise at ss, wcs, 1.08 V, 105 C (8.87 nV/rtHz
against 8), which is on the pending list after three attempts (section 6).
The crossings where a run stopped or a row missed keep the bench that failed
there in CI, through `signoff/crossed.toml`. In the CI run above they gave the
figures below (worst over the crossings named).

| Figure | Limit | Crossings | Worst |
|---|---|---|---|
| Stage loop margins, four loops, both modes (deg) | at least 50 | ss bcs 1.08 V -40 C, ff bcs 1.08 V 105 C, ff bcs 1.32 V -40 C | 54.3 (TIA differential, ff bcs 1.32 V -40 C) |
| Bias loop margins, three loops (deg) | at least 50 | the same | 66.1 (input common mode, ff bcs 1.32 V -40 C) |
| Recovery after a common-mode step (us) | at most 20 | ss bcs 1.08 V -40 C | 7.2 |
| In-band IM3, narrow (dBc) | at most -55 | ss wcs 1.08 V 105 C | -67.4 |
| Input noise at 1 MHz (nV/rtHz) | at most 8 | ss wcs 1.08 V 105 C | 8.88, not met |

## 2. Setting up and running

The project needs the machine's own tools, which no package registry serves:
ngspice 45 with OSDI, KLayout with its Python module, Magic and netgen, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list,
`signoff/pending`.

Two commands do all the set-up on a fresh machine. The first draws the OTA,
runs every bench of the chain at the typical corner and prints its figures,
and the second passes the tests.

```
make bench
make test
```

`make signoff` runs the chain's whole sign-off (every corner, the mismatch
samples and the planted faults), and `bash .ci/run` is what CI runs. It signs
off three configurations: `signoff/binquad.toml` for the chain,
`signoff/crossed.toml` for the crossings kept in CI and `signoff/ota.toml` for
the drawn OTA. The chain's configuration may use every core, and the other two
run beside it, one after the other, two runs at a time (`signoff run -j 2`);
each log is printed whole when its run has ended. The run of `.ci/run` on a
clean clone of commit c31387d took 18.5 minutes on 8 cores (1,113 s,
2026-12-20), against the 30 minutes that CI aims at: the tests and the layout
11 s, the chain's configuration 1,102 s (its rows 803 s and its two planted
faults 298 s), and beside it the kept crossings 444 s and the OTA 126 s. The
run on 5cfe499 had taken 47 minutes. Design failures, section 1.10, says what
was shortened and what each change moved.

`make crossings` runs the chain's shorter benches once at each crossing corner
of `crossings/binquad.toml`, the combinations of process, passives, supply and
temperature that the specification allows and the sign-off corners do not
reach. It makes six runs at a time (`JOBS=N` changes that) and writes
`doc/crossings.rst`. CI does not run it. `python3 tools/crossings.py --logs`
writes the record again from the logs that a run left in `build/crossings`.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The OTA is also
drawn by `layout/ota.py`, a KLayout script that places the kit's PCells and
writes `build/gds/ota.gds` (`make layout`).

| block | file | contents |
|---|---|---|
| binquad | cells/binquad.spice | top level: Gm cell, TIA, biquad, bias |
| tia | cells/tia.spice | OTA, R_f, C_f banks, sinks at the virtual grounds |
| biquad | cells/biquad.spice | OTA, R1 to R3, C1 and C2 banks, sinks at node X |
| gm_cell | cells/gm_cell.spice | coupling capacitors, rhigh bias resistors, pre-charge switches, inverters |
| ota | cells/ota.spice | folded PMOS pair, class-AB QFG output, Miller and nulling R, CMFB with a settle-gated return of its sense node, tail-gate hold capacitor |
| cap_bank | cells/cap_bank.spice | switched cap_cmim units, wide-mode tie and gate inverter |
| bias | cells/bias.spice | constant-gm core and start-up, settle timer, dividers, replica loops, input common-mode loop, common-mode alarm |

The top cell has the ports below.

| port | direction | function |
|---|---|---|
| inp, inn | input | signal from the mixer, any common mode from 0 to VDD |
| outp, outn | output | signal to the ADC, common mode VDD / 2 |
| wide | input | static CMOS level, 1 selects 10 MHz, 0 selects 4 MHz |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## 4. Benches

The benches are plain ngspice decks in `benches/`, driven from a 100 ohm
differential source and loaded with 2 pF per side. `signoff` supplies the
models, corner and cells, and takes the OTA from its extracted layout. The
IM3, intercept and selectivity figures are computed from the decks' raw files
by the `binquad` package (`python3 -m binquad.measure`).

| bench | configuration | what it does |
|---|---|---|
| ac | binquad | .ac in both modes: passband gain, -3 dB corners and their ratio |
| noise | binquad | .noise in the narrow mode, source resistance noiseless |
| im3 | binquad | two tones at 1.0 and 1.2 MHz sized for 1.2 Vpp out, both modes, 10 us each in 4 ns steps, the last 5 us measured |
| oob | binquad | tones at 20 and 38 MHz, -30 and then -24 dBVp each on a held 0.25 ns step, and .ac at 2 MHz for the referral |
| function | binquad | 1 MHz at -40 dBVp beside a 20 MHz blocker at -20 dBVp, 2.5 us in 0.5 ns steps, the last 1 us measured |
| stability | binquad | Tian's probe in four stage loops, both modes, and in the three bias loops |
| startup | binquad | supply ramps of 1 and 100 us from zero with uic, source common mode 0, 0.5 and 1 VDD (five runs), 110 us after the ramp, QFG gates against an operating point of the same deck |
| op | binquad | settled transient: headroom from probe fingers of the tail and pair, QFG offsets, Vicm error, Gm leftover current |
| cmstep | binquad | source common-mode steps from 0.45 VDD by +-1, +-2 and +-5 % of VDD and to 0 and VDD after settle, 100 us (eight runs) |
| loop | ota | Tian's probe in the TIA's differential and common-mode loops around the extracted OTA, both modes |

`signoff/crossed.toml` runs the stability, cmstep, noise and narrow-only im3
benches at the crossings named in section 1.

The intercept is given only where the two levels agree within 1 dB, so that
the product is known to be cubic. The op bench cannot name the OTA's devices,
because extraction numbers the fingers as it finds them. It reads the tail
and pair margins from one probe finger of each, whose terminals follow the
amplifier's own node voltages.

Newton's method does not find the chain's operating point from a cold start.
gmin stepping carries the schematic through at typ, but with the extracted OTA
it stalls where gmin outweighs the pseudo-resistors of the quasi-floating
gates. Each deck's first operating point is therefore the end of a 50 us
start-up with a 10 us supply ramp in 50 ns steps, and every bench gives the
settle timer a nodeset. Every deck then writes every node of that point and
loads itself again with them as nodesets (`benches/keep_op.sh`), so each
analysis finds the exact operating point by Newton's method in a few
iterations, in both modes. The copy has no transient fallback, so an operating
point that Newton's method cannot find stops the run. signoff notes for each
bench that an operating point converged only by ngspice's transient fallback:
that is the start-up point, which every deck polishes in this way. The startup
bench alone starts from zero with uic, and finds its QFG reference by Newton's
method from the last point of its ramp, once the chain has settled. The
stability bench takes about 30 s at typ in this way, against 19 minutes when
every analysis went through the start-up transient.

## 5. Own rows

The configuration adds the rows of the table in section 1 to those of the
specification. The `op_*` rows are read from a settled transient, the loop
margins from Tian's probe in the stability bench, and the recovery from the
`cmstep` bench, which steps the source common mode from 0.45 VDD by 1, 2 and
5 % of VDD either way and to 0 V and VDD after `settle` has fallen. An input
common-mode loop in the bias block drives the TIA's sink gates from the sensed
virtual-ground common mode, so the Gm's common-mode current after a small step
does not move the TIA's input common mode. A step past the sinks' range trips
a common-mode alarm 0.07 VDD either side of vicm, which re-runs the pre-charge
of the Gm gates, because they would otherwise take several of their 108 us
time constants to return to their bias. The supply current row holds every
corner to the 10 mA that the specification states at typ, because a user
budgets the worst case.

## 6. Open items

`signoff/pending` lists every row not met and every part not built yet. The
chain model with its agreement row, its benches and its planted fault are not
built. They belong to the next release.

The input noise at the crossing ss, wcs, 1.08 V, 105 C is 8.88 nV/rtHz against
8 (CI run on c31387d; 8.87 before every deck polished its operating point),
and three attempts have not brought it under (best 8.53 nV/rtHz extracted,
8.14 on the schematic). The biquad adds 6.4 nV/rtHz at the input there, most
of it from its OTA, whose folding sinks and short loads outweigh its input
pair, and the Gm gain falls to 19.2 dB, so everything after the Gm cell is
referred through 9.0 in place of 10. Meeting the row needs a folded stage
whose pair carries more of its current and a Gm bias that holds gm R_f at 10
there. The row runs in CI through `signoff/crossed.toml` and stands on the
pending list with its attempts.

These were seen in the crossing work and in the work on CI time, and are not
held by any row yet.

- The drawn OTA's coupling capacitances are not mirrored (for example outn to
  pseudo_g 5.8 fF against 0.06 fF from outp), although its devices,
  junctions and totals to ground are. At ss, wcs, 1.08 V, 105 C this turns
  0.75 % of the TIA's differential swing into common mode and gives a
  second harmonic of -73 dBc at the output, against -109 dBc on the
  schematic. It moves the IM3 by 0.6 dB.
- The Gm cell's own third-order product is about 7 dB worse with the
  extracted OTA than with the schematic at that crossing (-67.5 against
  -74.8 dBc at the Gm output). The cause is not found.
- The TIA's sinks sit at the edge of saturation at that crossing (0.296 V
  against 0.290 V). Their drain is a virtual ground, so this is harmless
  now, but no row holds the sinks' headroom.
- The OTA's noise is over its budget at typ too (2.9 nV/rtHz in the biquad
  position and 1.6 in the TIA, input-referred, against 1.5 and 0.9).
- During the 100 us supply ramp at fast_hot with the source common mode at
  VDD, both stages' output common modes oscillate at 3 to 7 MHz with 0.4 to
  0.55 V peak to peak while VDD rises from 0.58 to 0.76 V (44.5 to 58 us into
  the ramp). It stops before the supply reaches its range, and the chain then
  settles 6.9 us after the ramp. It is in the OTAs' common-mode loops (the
  CMFB sense nodes swing 0.25 to 0.36 V while the bias block's outputs move
  36 mV at most), but which loop starts it is not traced (Design failures,
  section 1.10). Seen in the startup bench's deck of that corner
  from the CI run on 5cfe499, run by hand with the bench changes of c31387d
  and its output written; no row looks at the ramp itself.

Some block targets of the plan are not reached. No row holds them. The first four were measured while the blocks were
designed, with block benches that are not part of this release.

| block target | plan | measured |
|---|---|---|
| OTA DC gain, TIA position | at least 60 dB | 56.4 to 57.9 dB, schematic |
| OTA supply current with CMFB | at most 2.2 mA | 2.23 mA at fast_hot, schematic |
| Gm inverter noise, input-referred at 1 MHz | 4.0 nV/rtHz | 4.3 nV/rtHz at typ |
| input high-pass corner | near 4 kHz | about 1.3 kHz, with 27 pF coupling for the gate divider |

The plan's OTA phase margin of 60 deg at typ is now met, at 64.3 deg
differential and 69.6 deg common mode in the TIA position (extracted, CI run
on c31387d).

The planted fault that removes the core's start-up device is caught at typ and
slow_cold. At fast_hot the core starts from leakage without it.

## 7. Documents

`doc/design_review.rst` keeps the faults found in the plan, with their fixes
and the runs that cover them. `doc/failures.rst` keeps each design failure
met so far, with its cause and fix, and the convergence runs of the transient
figures. `doc/crossings.rst` holds the figures at the crossing corners, and
`doc/ota_layout.png` shows the drawn OTA.
