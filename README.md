# Binquad

Binquad is a fully differential third-order baseband channel filter for the
receive path of a wireless transceiver, in IHP SG13G2 at 1.08 to 1.32 V and
-40 to 105 C. An AC-coupled inverter transconductor drives the virtual ground
of a TIA with RC feedback, and a single-amplifier Rauch biquad follows, so the
blockers are removed while the internal nodes still swing little. The static
pin `wide` selects a 10 MHz corner in place of 4 MHz by switching cap_cmim
banks. Every current comes from one constant-gm reference, and the Gm
inverters are biased by a constant-gm loop of their own, so the gain is a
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
          |       vocm, vicm, sink replica, Gm constant-gm loop     |
          +---------------------------------------------------------+
   wide o---- cap_cmim banks in the TIA and the biquad (2.5 : 1)
```

## 1. Results

The tables below give the worst figure at each corner. They were printed by
`tools/results_table.py` from the values of the run of `.ci/run` on a clean
clone of commit 144c532 (2026-12-20). Every chain figure simulates the
extracted OTA in both the TIA and the biquad, while the Gm cell, the bias
block and the banks are schematics with estimated wire loads. The netlist
column says so for each row.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Passband gain at 100 kHz, narrow (dB) | 18.5 to 21.5 | extracted ota, rest schematic | 20.06 | 20.09 | 20.02 |
| Passband gain at 100 kHz, wide (dB) | 18.5 to 21.5 | extracted ota, rest schematic | 20.06 | 20.09 | 20.02 |
| -3 dB corner, narrow (MHz) | 3 to 5 | extracted ota, rest schematic | 3.82 | 3.16 | 4.66 |
| Wide over narrow corner | 2.4 to 2.6 | extracted ota, rest schematic | 2.504 | 2.497 | 2.510 |
| In-band IM3, narrow (dBc) | at most -55 | extracted ota, rest schematic | -73.6 | -72.2 | -67.6 |
| In-band IM3, wide (dBc) | at most -55 | extracted ota, rest schematic | -72.3 | -71.2 | -66.8 |
| Out-of-band IIP3 (dBVp) | at least -10 | extracted ota, rest schematic | 15.3 | 6.2 | 8.7 |
| Input noise at 1 MHz (nV/rtHz) | at most 8 | extracted ota, rest schematic | 6.41 | 6.00 | 6.95 |
| Supply current (mA) | at most 10, typ only | extracted ota, rest schematic | 5.51 |  |  |
| Selectivity, 1 MHz over 20 MHz (dB) | at least 30 | extracted ota, rest schematic | 42.3 | 46.9 | 37.3 |
| TIA differential phase margin (deg) | at least 50 | extracted ota, rest schematic | 69.9 | 72.2 | 65.9 |
| TIA common-mode phase margin (deg) | at least 50 | extracted ota, rest schematic | 70.5 | 71.7 | 67.2 |
| Biquad differential phase margin (deg) | at least 50 | extracted ota, rest schematic | 70.7 | 72.0 | 68.1 |
| Biquad common-mode phase margin (deg) | at least 50 | extracted ota, rest schematic | 65.4 | 66.3 | 63.2 |
| Start-up settling, worst case (us) | at most 100 | extracted ota, rest schematic | 18.7 | 43.2 | 10.6 |

Every row of the specification is met at every corner except the model's
agreement row, whose bench is not built yet. The stretch rows for in-band
IM3 at typ (-62 dBc) are met, at -73.6 dBc narrow and -72.3 dBc wide. The
SFDR stretch row needs the model and is not measured. The gain lies within
0.1 dB of 20 dB at the three corners, because the Gm's transconductance
follows 1 / R_gm (section 3). The supply current is held at typ by the
specification and runs from 3.43 mA (slow_cold) to 8.76 mA (fast_hot), as the
own row below shows.

The rows of the project's own configuration hold the headroom, the bias
errors, the bias loops, the recovery from source common-mode steps and the
supply current at every corner. They are described in section 5.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| OTA tail margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 222 | 152 | 287 |
| OTA pair margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 407 | 490 | 287 |
| QFG gate offset from its bias (mV) | at most 30 | extracted ota, rest schematic | 0.16 | 0.22 | 0.21 |
| Stage input common mode error (mV) | at most 15 | extracted ota, rest schematic | 0.7 | 0.9 | 0.8 |
| Gm leftover current (uA) | at most 4.5 | extracted ota, rest schematic | 0.81 | 0.22 | 2.09 |
| TIA sink margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 129 | 141 | 102 |
| Biquad sink margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 150 | 157 | 129 |
| OTA folding sink margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 96 | 93 | 104 |
| OTA output NMOS margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 443 | 419 | 465 |
| OTA output PMOS margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 388 | 378 | 394 |
| Sink replica loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 81.9 | 82.2 | 81.6 |
| Gm bias loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 86.0 | 88.1 | 85.7 |
| Constant-gm loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 89.9 | 89.6 | 91.9 |
| Input common-mode loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 72.4 | 68.4 | 78.2 |
| Recovery after a common-mode step (us) | at most 20 | extracted ota, rest schematic | 4.1 | 6.5 | 2.9 |
| Supply current at every corner (mA) | at most 10 | extracted ota, rest schematic | 5.51 | 3.43 | 8.76 |

The drawn OTA is judged on its own by `signoff/ota.toml`, which runs the
kit's DRC and LVS on its layout, Tian's probe in the TIA's loops around its
extracted netlist, with the real bias block, Gm cell and biquad around it, and
the coupling balance of its extracted wiring. In the same CI run it ended
with `SIGNOFF PASS`.

Magic writes each of the OTA's 297 MOS fingers as its own device.
`make extracted` merges the parallel fingers of that extraction into 57
devices, each with its finger count as m and the mean of its fingers'
junction areas and perimeters (`binquad/fingers.py`), and every configuration
simulates the merged netlist. The pex check of `signoff/ota.toml` holds it to
the schematic and to Magic's capacitance. The op bench at typ took 19 s
through `signoff sim` on commit cb3be3d, against 42.6 s for the same deck with
Magic's netlist, with its figures within 0.03 mV, and the im3 bench at typ
gave -73.632 and -72.330 dBc against -73.630 and -72.328 dBc in the CI run on
144c532. Mismatch draws one sample for each merged device, with the kit's
sigma divided by the square root of m, in place of one for each finger.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Extracted OTA, TIA differential loop margin (deg) | at least 50 | layout | 69.9 | 72.2 | 65.9 |
| Extracted OTA, TIA common-mode loop margin (deg) | at least 50 | layout | 70.5 | 71.7 | 67.2 |
| Worst partner coupling imbalance (of its allowance) | at most 1 | layout | 0.89 | 0.89 | 0.89 |

The allowance of a coupling is the larger of 10 % of its value and 0.5 fF.
Each partner net (drive, fold, QFG gate, Miller node, output, sense input and
input) is compared with its mirror against every third net, and the worst
case is miller_p against miller_n to vdd (1.82 and 2.27 fF). In the same run
`signoff/ota.toml` found zero DRC errors and an LVS match, an area of 23,672
um2 (159.6 by 148.3 um), and the planted layout fault `pair_well_on_vdd`
caught by LVS.

`make layout-rc` runs the op bench at typ twice, with the OTA extracted with
capacitance only and with wiring resistance as well, and compares the
currents of its devices. On the layout of commit dec0828, the one of the CI run
above, the tail currents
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
same run. The narrow IM3 of the eight samples lies from -75.4 to -72.0 dBc,
and the corner ratio from 2.502 to 2.506. In the extracted OTA every finger is
a device of its own with its own draw. The bank units are one instance each
with `m`, and such copies share one draw, so a bank's capacitance error is
that of a single unit rather than the average over its units. The ratio's
mismatch figure is therefore pessimistic.

The crossings of process, passives, supply and temperature that the
specification allows beyond the sign-off corners are recorded in
`doc/crossings.rst`, from `make crossings` on commit 6c7de02 (the circuits
and benches of the CI run; later commits change comments and documents only).
It runs the ac, noise, op, stability, narrow im3, cmstep and startup benches
at all sixteen combinations of ss and ff, wcs and bcs passives, 1.08 and
1.32 V, -40 and 105 C, less the two sign-off corners, and at sf and fs. At
fourteen of them every row is met: gain 19.91 to 20.11 dB, narrow corner
3.11 to 4.73 MHz, ratio 2.494 to 2.515, narrow IM3 -58.3 dBc at worst (ss,
bcs, 1.08 V, 105 C), noise 7.83 nV/rtHz at worst (ss, wcs, 1.08 V, 105 C),
stage margins 55.8 deg and bias loop margins 60.4 deg at worst, start-up
38.8 us and recovery 6.2 us at worst, and every headroom row 44.6 mV or
more. At ss and ff with wcs passives, 1.32 V and -40 C every bench stopped in
its operating point, because the start-up transient that gives it ends before
the biquad's common mode has recovered (Design failures, section 1.11). Run
from a 150 us start-up through `signoff/crossed_cold.toml`, the same benches
give there 20.10 and 20.11 dB, 5.82 and 5.95 nV/rtHz, narrow IM3 of -74.3 and
-75.9 dBc, stage margins of 68.8
deg and bias loop margins of 60.4 deg at worst, and headroom of 100 mV or
more (`signoff sim` on 144c532). A 10 us supply ramp at ss, wcs, 1.32 V,
-40 C leaves the output common mode unsettled after 110 us, which stands on
the pending list.

The crossings where a run stopped or a row missed keep the bench that failed
there in CI, through `signoff/crossed.toml` and `signoff/crossed_cold.toml`.
In the CI run above they gave the figures below (worst over the crossings
named).

| Figure | Limit | Crossings | Worst |
|---|---|---|---|
| Passband gain, both modes (dB) | 18.5 to 21.5 | ss bcs 1.08 V 105 C, ss bcs 1.32 V -40 C, ss and ff wcs 1.32 V -40 C | 19.91 to 20.11 |
| -3 dB corner, narrow (MHz), and ratio | 3 to 5, 2.4 to 2.6 | the same | 3.17 to 4.73, 2.498 to 2.511 |
| In-band IM3, both modes (dBc) | at most -55 | ss wcs 1.08 V 105 C, ss bcs 1.32 V -40 C | -63.6 (wide, ss wcs 1.08 V 105 C) |
| Input noise at 1 MHz (nV/rtHz) | at most 8 | ss wcs and bcs 1.08 V 105 C, ss wcs 1.32 V 105 C, ff wcs 1.08 V 105 C | 7.83 (ss wcs 1.08 V 105 C) |
| Stage loop margins, four loops, both modes (deg) | at least 50 | ss bcs 1.08 V -40 C, ff bcs 1.08 V 105 C, ff bcs 1.32 V -40 C, ss bcs 1.32 V -40 C | 60.1 (biquad common mode, ff bcs 1.08 V 105 C) |
| Bias loop margins, four loops (deg) | at least 50 | the same | 65.6 (input common mode, ff bcs 1.32 V -40 C) |
| TIA sink margin over saturation (mV) | at least 30 | ss wcs 1.08 V 105 C, ff bcs 1.08 V 105 C | 51.0 (ff bcs 1.08 V 105 C) |
| Recovery after a common-mode step (us) | at most 20 | ss bcs 1.08 V -40 C | 4.4 |
| Start-up after a 10 us ramp (us) | at most 100 | ss wcs 1.32 V -40 C | not settled 110 us after the ramp, on the pending list |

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
off four configurations: `signoff/binquad.toml` for the chain,
`signoff/crossed.toml` and `signoff/crossed_cold.toml` for the crossings kept
in CI and `signoff/ota.toml` for the drawn OTA. The chain's configuration may
use every core, and the other three run beside it, one after the other, three
runs at a time (`signoff run -j 3`); each log is printed whole when its run
has ended. The run of `.ci/run` on a clean clone of commit 144c532
took 52 minutes (3,136 s, 2026-12-20) on 8 cores, while `make crossings` and
other bench runs shared the machine for its first 35 minutes: the chain's
configuration took 2,625 s for its rows and 466 s for its planted faults.
Whether CI keeps to its 30-minute aim on an unshared machine was not measured
in that run.

`make crossings` runs the chain's shorter benches once at each crossing corner
of `crossings/binquad.toml`, the combinations of process, passives, supply and
temperature that the specification allows and the sign-off corners do not
reach. It makes six runs at a time (`JOBS=N` changes that) and writes
`doc/crossings.rst`. With eight runs at a time and other runs sharing the
machine it took 110 minutes on commit 6c7de02. CI does not run it. `python3 tools/crossings.py --logs`
writes the record again from the logs that a run left in `build/crossings`.

`make layout-rc` runs the op bench at typ with the OTA extracted with wiring
resistance and compares its currents with the capacitance-only run. CI does
not run it either.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The OTA is also
drawn by `layout/ota.py`, a KLayout script that places the kit's PCells and
writes `build/gds/ota.gds` (`make layout`).

| block | file | contents |
|---|---|---|
| binquad | cells/binquad.spice | top level: Gm cell, TIA, biquad, bias, wire estimates |
| tia | cells/tia.spice | OTA, R_f, C_f banks, sinks at the virtual grounds |
| biquad | cells/biquad.spice | OTA, R1 to R3, C1 and C2 banks, sinks at node X |
| gm_cell | cells/gm_cell.spice | coupling capacitors, rhigh bias resistors, pre-charge switches, ten-finger inverters |
| ota | cells/ota.spice | folded PMOS pair, class-AB QFG output, Miller and nulling R, CMFB with a settle-gated return of its sense node, tail-gate hold capacitor |
| cap_bank | cells/cap_bank.spice | switched cap_cmim units, wide-mode tie and gate inverter |
| bias | cells/bias.spice | constant-gm core and start-up, settle timer, dividers, sink replica loop, Gm replica and constant-gm loops, input common-mode loop, common-mode alarm |

The top cell has the ports below.

| port | direction | function |
|---|---|---|
| inp, inn | input | signal from the mixer, any common mode from 0 to VDD |
| outp, outn | output | signal to the ADC, common mode VDD / 2 |
| wide | input | static CMOS level, 1 selects 10 MHz, 0 selects 4 MHz |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

The Gm inverters are biased by two loops around single-finger replicas in the
bias block. The replica loop drives the NMOS gate bias so that a replica
inverter rests at vicm, the drain voltage that the TIA imposes. The
constant-gm loop trims the current of the PMOS gate bias so that a second
replica, whose gates are raised by I_d R_gm and into whose output a matched
I_d flows, also rests at vicm. Then gm_n + gm_p of one finger is 1 / R_gm, and
the passband gain of the ten-finger inverters into the TIA is 10 R_f / R_gm
(less the input coupling divider), a ratio of two rppd resistors of one
width.

## 4. Benches

The benches are plain ngspice decks in `benches/`, driven from a 100 ohm
differential source and loaded with 2 pF per side. `signoff` supplies the
models, corner and cells, and takes the OTA from its extracted layout. The
IM3, intercept and selectivity figures are computed from the decks' raw files
by the `binquad` package (`python3 -m binquad.measure`), and the OTA's
coupling balance from its extracted netlist (`python3 -m binquad.coupling`).

| bench | configuration | what it does |
|---|---|---|
| ac | binquad | .ac in both modes: passband gain, -3 dB corners and their ratio |
| noise | binquad | .noise in the narrow mode, source resistance noiseless |
| im3 | binquad | two tones at 1.0 and 1.2 MHz sized for 1.2 Vpp out, both modes, 10 us each in 4 ns steps, the last 5 us measured |
| oob | binquad | tones at 20 and 38 MHz, -30 and then -24 dBVp each on a held 0.25 ns step, and .ac at 2 MHz for the referral |
| function | binquad | 1 MHz at -40 dBVp beside a 20 MHz blocker at -20 dBVp, 2.5 us in 0.5 ns steps, the last 1 us measured |
| stability | binquad | Tian's probe in four stage loops, both modes, and in the four bias loops; phase and gain margins |
| startup | binquad | supply ramps of 1 and 100 us from zero with uic, source common mode 0 and VDD, 110 us after the ramp in steps of at most 50 ns, QFG gates against an operating point of the same deck |
| op | binquad | settled operating point: headroom of the OTA tail, pair, folding sinks and output devices from probe fingers, of the TIA and biquad sinks, QFG offsets, Vicm error, Gm leftover current |
| cmstep | binquad | source common-mode steps from 0.45 VDD by +-1, +-2 and +-5 % of VDD and to 0 and VDD after settle, 100 us in steps of at most 50 ns (eight runs) |
| loop | ota | Tian's probe in the TIA's differential and common-mode loops around the extracted OTA, both modes |
| coupling | ota | worst coupling imbalance between the OTA's partner nets in its extracted netlist |

`signoff/crossed.toml` runs the ac, im3, noise, stability, op and cmstep
benches at the crossings named in section 1.

The intercept is given only where the two levels agree within 1 dB, so that
the product is known to be cubic. The op bench cannot name the OTA's devices,
because extraction numbers the fingers as it finds them. It reads the OTA's
margins from one probe finger of each device, whose terminals follow the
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
method from the last point of its ramp, once the chain has settled.

## 5. Own rows

The configuration adds the rows of the second table in section 1 to those of
the specification. The `op_*` rows are read from a settled operating point,
the loop margins from Tian's probe in the stability bench, and the recovery
from the `cmstep` bench, which steps the source common mode from 0.45 VDD by
1, 2 and 5 % of VDD either way and to 0 V and VDD after `settle` has fallen.
An input common-mode loop in the bias block drives the TIA's sink gates from
the sensed virtual-ground common mode, so the Gm's common-mode current after a
small step does not move the TIA's input common mode. A step past the sinks'
range trips a common-mode alarm 0.07 VDD either side of vicm, which re-runs
the pre-charge of the Gm gates, because they would otherwise take several of
their 54 us time constants to return to their bias. The supply current row
holds every corner to the 10 mA that the specification states at typ, because
a user budgets the worst case. The stability and loop benches print each
loop's gain margin beside its phase margin, and no row holds it.

## 6. Open items

`signoff/pending` lists every row not met and every part not built yet. The
chain model with its agreement row, its benches and its planted fault belong
to the next release, and the RC time-constant calibration with its cell,
logic, logic bench, reset test, flow and logic fault to the one after.

At ss and ff with wcs passives, 1.32 V and -40 C the biquad OTA's CMFB trim
integrator sits at VDD when `settle` falls after a 10 us supply ramp, and the
output common mode needs about 60 us more. Ramps of 1 and 100 us settle in 41
to 44 us there, but a 10 us ramp with the source common mode at VDD leaves
the output common mode unsettled 110 us after the ramp, so that row stands on
the pending list, and the benches of those two crossings run from a 150 us
start-up in `signoff/crossed_cold.toml`. A settle-gated hold of the trim node
or more current in the trim integrator is the likely mend, and both change
the OTA and its layout.

These were seen and are not held by any row.

- During a supply ramp both stages' output common modes ring at several MHz
  while VDD passes through about 0.65 to 0.8 V (up to 0.6 V peak to peak at
  fast_hot, below 0.82 V at slow_cold). Below about 0.8 V the OTA's tail
  leaves saturation, the input pair follows its input common mode, and the
  stage feedback closes a positive common-mode path that outweighs the fast
  CMFB (Design failures, section 1.11). It lies below the supply range, and
  the chain settles within the start-up row after it. It is the reason the
  startup and cmstep benches take steps of at most 50 ns with a truncation
  tolerance of 1.
- The planted fault that removes the core's start-up device is caught at typ
  and slow_cold. At fast_hot the core starts from leakage without it.
- The TIA's differential loop has a gain margin of 5 to 8 dB near 1 GHz over
  the three corners (stability bench), the smallest of any loop.
- In the resistance run of the OTA the folding sinks lose 0.8 % of their
  current to the wiring of the folding nodes, within the 2 % that the layout
  must hold.
- The OTA's noise is over its budget (2.9 nV/rtHz in the biquad position and
  1.6 in the TIA at typ, input-referred, on the first cut against 1.5 and
  0.9), which is why the Gm was raised to meet the noise row at the hot
  crossings.

Some block targets of the plan are not reached. No row holds them. They were
measured while the blocks were designed, with block benches that are not part
of this release.

| block target | plan | measured |
|---|---|---|
| OTA DC gain, TIA position | at least 60 dB | 56.4 to 57.9 dB, schematic, first release |
| OTA supply current with CMFB | at most 2.2 mA | 2.23 mA at fast_hot, schematic, first release |
| input high-pass corner | near 4 kHz | about 2.9 kHz, with 27 pF coupling for the gate divider and 2 Mohm |

## 7. Documents

`doc/design_review.rst` keeps the faults found in the plan and in the reviews
of each release, with their fixes and the runs that cover them.
`doc/failures.rst` keeps each design failure met so far, with its cause and
fix, and the convergence runs of the transient figures. `doc/crossings.rst`
holds the figures at every crossing corner, and `doc/ota_layout.png` shows the
drawn OTA.
