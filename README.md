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

The datasheet, `doc/datasheet.rst`, describes the filter for its users. This
file gives the results of the latest runs, how to set up and run the
project, and its open items.

## 1. Results

The tables below give the worst figure at each corner. They were printed by
`tools/results_table.py` from the values of the run of `.ci/run` on a clean
clone of commit ee9a71e (2026-12-21). Every chain figure simulates the
extracted OTA in both the TIA and the biquad, while the Gm cell, the bias
block and the banks are schematics with estimated wire loads. The netlist
column says so for each row.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Passband gain at 100 kHz, narrow (dB) | 18.5 to 21.5 | extracted ota, rest schematic | 19.94 | 19.95 | 20.00 |
| Passband gain at 100 kHz, wide (dB) | 18.5 to 21.5 | extracted ota, rest schematic | 19.94 | 19.95 | 20.00 |
| -3 dB corner, narrow (MHz) | 3 to 5 | extracted ota, rest schematic | 3.82 | 3.16 | 4.66 |
| Wide over narrow corner | 2.4 to 2.6 | extracted ota, rest schematic | 2.504 | 2.497 | 2.510 |
| In-band IM3, narrow (dBc) | at most -55 | extracted ota, rest schematic | -73.7 | -72.2 | -67.6 |
| In-band IM3, wide (dBc) | at most -55 | extracted ota, rest schematic | -72.4 | -71.2 | -66.9 |
| Out-of-band IIP3 (dBVp) | at least -10 | extracted ota, rest schematic | 14.6 | 6.0 | 8.7 |
| Input noise at 1 MHz (nV/rtHz) | at most 8 | extracted ota, rest schematic | 6.47 | 6.08 | 6.95 |
| Supply current (mA) | at most 10, typ only | extracted ota, rest schematic | 5.55 |  |  |
| Selectivity, 1 MHz over 20 MHz (dB) | at least 30 | extracted ota, rest schematic | 42.3 | 46.9 | 37.3 |
| TIA differential phase margin (deg) | at least 50 | extracted ota, rest schematic | 69.9 | 72.2 | 65.9 |
| TIA common-mode phase margin (deg) | at least 50 | extracted ota, rest schematic | 70.4 | 71.6 | 67.1 |
| Biquad differential phase margin (deg) | at least 50 | extracted ota, rest schematic | 70.7 | 72.0 | 68.1 |
| Biquad common-mode phase margin (deg) | at least 50 | extracted ota, rest schematic | 65.2 | 66.1 | 63.1 |
| Start-up settling after a 1 or 100 us supply ramp, worst case (us) | at most 100 | extracted ota, rest schematic | 18.7 | 43.2 | 10.6 |
| Model against transistors, in-band IM3 (dB) | at most 3 | model and extracted ota, rest schematic | 0.80 | 0.33 | 0.36 |
| SFDR in 100 kHz, narrow, stretch (dB) | at least 74 | model | 78.2 | 78.1 | 75.6 |

Every row of the specification is met at every corner in that run,
including the model's agreement with the transistors' in-band IM3 (at most
0.80 dB apart). The stretch rows are met too: the in-band IM3 at typ
(-62 dBc) at -73.7 dBc narrow and -72.4 dBc wide, and the model's SFDR
(74 dB) at 75.6 dB at worst. The gain lies within 0.1 dB of 20 dB at the
three corners, because the Gm's transconductance follows 1 / R_gm
(section 3). The supply current is held at typ by the specification and runs
from 3.45 mA (slow_cold) to 8.85 mA (fast_hot), as the own rows below show.
Every row of the project's own is met too, and every configuration ended
with `SIGNOFF PASS`.

The chain model gives the figures below, each from its block benches at the
corner, beside the transistors' own figures. They were printed on commit
b89bb09, with the extracted OTA and the rest schematic, by `signoff sim
signoff/binquad.toml BENCH --corner C --samples 0 -j 2` for the model and
agreement benches, and for the ac, noise and oob benches where a transistor
figure stands beside the model's. Its circuits are those of the CI run
above. The SFDR is two thirds of the narrow in-band IIP3 less the input noise
in 100 kHz, both in dBVp, with the noise taken at its density at 1 MHz.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Model IM3 against the transistors, worse mode (dB) | at most 3 | 0.80 | 0.33 | 0.36 |
| In-band IM3, narrow, model and transistors (dBc) |  | -73.8 and -73.7 | -72.3 and -72.2 | -67.4 and -67.6 |
| In-band IM3, wide, model and transistors (dBc) |  | -73.2 and -72.4 | -71.6 and -71.2 | -67.2 and -66.9 |
| In-band IM3 at the TIA outputs, narrow, model and transistors (dBc) |  | -73.0 and -72.4 | -71.2 and -70.8 | -67.3 and -67.0 |
| SFDR in 100 kHz, narrow (dB) | at least 74, stretch | 78.2 | 78.1 | 75.6 |
| In-band IIP3, narrow (dBVp) |  | 6.5 | 5.8 | 3.3 |
| Input noise in 100 kHz at 1 MHz (dBVp) |  | -110.8 | -111.3 | -110.1 |
| Passband gain at 100 kHz, narrow, model and transistors (dB) |  | 19.95 and 19.94 | 19.95 and 19.95 | 20.01 and 20.00 |
| -3 dB corner, narrow, model and transistors (MHz) |  | 3.814 and 3.816 | 3.160 and 3.164 | 4.657 and 4.661 |
| -3 dB corner, wide, model and transistors (MHz) |  | 9.51 and 9.56 | 7.86 and 7.90 | 11.65 and 11.70 |
| Narrow corner with the RC product x1.226 and x0.801 (MHz) |  | 3.12 and 4.75 | 2.58 and 3.93 | 3.80 and 5.81 |
| Input noise at 1 MHz, model and transistors (nV/rtHz) |  | 6.48 and 6.47 | 6.08 and 6.08 | 6.95 and 6.95 |
| Out-of-band IIP3, model and transistors (dBVp) |  | 14.2 and 14.6 | 5.9 and 6.0 | 8.9 and 8.7 |
| TIA and biquad output range (V differential peak) |  | 1.31 and 1.37 | 1.18 and 1.23 | 1.44 and 1.50 |
| Equal in-band tones where a stage clips (dBVp) |  | -23.3 | -24.1 | -22.6 |
| 20 MHz blocker where a stage clips, alone and beside full-scale tones (dBVp) |  | -3.3 and -8.4 | -2.7 and -8.5 | -4.2 and -8.7 |

The blocker point of the agreement bench, the model's own gain row and the
Gm cell's noise against level were added since. The table below was printed
on commit a869290, with the extracted OTA and the rest schematic, by `make
sweeps` for the model bench (`signoff sim signoff/binquad.toml model
--corner C --samples 0 -j 1` at each corner) and by `signoff sim
signoff/binquad.toml agreement --corner C --samples 0 -j 1` for the
agreement bench. The model's other figures there equal those of the table
above within 0.01 dB. The blocker point lies 3 dB under the level at which
the model's first stage clips beside full-scale tones (section 4), and the
Gm cell's noise is its own devices' alone, input-referred, with its gates
held at the full-scale tones' peak (31 mV a side). The blocker rows were
printed again on commit b6b9f0a by the same agreement command, after the
blocker runs had moved from 2 ns to 1 ns steps (Design failures, section
1.13).

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Passband gain at 100 kHz, narrow, model (dB) | 18.5 to 21.5, own row | 19.95 | 19.95 | 20.01 |
| Model IM3 against the transistors with a 20 MHz blocker, narrow (dB) | at most 3, own row | 0.59 | 0.51 | 0.44 |
| Blocker point (dBVp) |  | -11.4 | -11.5 | -11.7 |
| In-band IM3 at the blocker point, model and transistors (dBc) |  | -63.5 and -62.9 | -66.5 and -67.1 | -56.7 and -56.3 |
| Tone change at the blocker point, model and transistors (dB) |  | +0.04 and +0.04 | +0.34 and +0.34 | -0.11 and -0.11 |
| Gm cell's own input noise at 1 MHz, idle and at the tones' peak (nV/rtHz) |  | 3.73 and 3.77 | 3.30 and 3.35 | 4.27 and 4.31 |

The Gm cell's noise rises by 0.08 to 0.13 dB at the tones' peak, so the
model keeps the idle .noise for its noise and its SFDR. At the blocker
point the transistors' in-band IM3 is -62.9 dBc at typ, -67.1 dBc at
slow_cold and -56.3 dBc at fast_hot, under the -55 dBc that the
specification asks without a blocker. The model's blocker sweeps
(`doc/sweeps.rst`, `doc/sweeps_blocker_im3.png`, `make sweeps` on ee9a71e)
put -55 dBc near -11 dBVp at fast_hot and near -9 dBVp at typ and
slow_cold, while the first stage clips at -8.4 to -8.7 dBVp. The
out-of-band intercept sweep stays within 0.02 dB of its 20 MHz figure from
12 to 40 MHz, because the Gm cell's cubic is measured at 20 and 38 MHz only.

The model's wide corner lies 0.4 to 0.6 % under the ac bench's, and its
in-band IM3 in the wide mode 0.3 to 0.8 dB under the transistors'. The
block figures that the model is built from are below.

| Block figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Gm (mS) | 4.465 | 4.102 | 4.926 |
| Gm cubic, full scale, 6 dB under and out of band (mA/V^3) | 0.66, 1.34, 0.19 | 0.54, 0.96, 1.40 | 2.13, 3.52, 0.84 |
| R_f and biquad R (ohm) | 2232 and 3330 | 2431 and 3627 | 2041 and 3045 |
| C_f, C1, C2, narrow (pF) | 17.86, 35.73, 3.970 | 19.63, 39.26, 4.362 | 16.10, 32.20, 3.578 |
| TIA amplifier DC gain (dB) and gain-bandwidth (MHz), narrow | 60.6 and 214 | 61.6 and 161 | 58.0 and 279 |
| Biquad amplifier DC gain (dB) and gain-bandwidth (MHz), narrow | 63.1 and 221 | 64.5 and 167 | 59.6 and 287 |
| Stage cubic, TIA and biquad, narrow (mV/V^3 at the amplifier input) | 0.100 and 0.164 | 0.079 and 0.148 | 0.216 and 0.239 |
| Amplifier input noise at 1 MHz, TIA and biquad (nV/rtHz) | 12.0 and 12.0 | 10.9 and 10.9 | 13.4 and 13.3 |

The rows of the project's own configuration hold the headroom, the bias
errors, the bias loops, the recovery from source common-mode steps and the
supply current at every corner. They are described in section 5.

| Figure | Limit | Netlist | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| OTA tail margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 222 | 152 | 287 |
| OTA pair margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 407 | 490 | 287 |
| QFG gate offset from its bias (mV) | at most 30 | extracted ota, rest schematic | 0.13 | 0.15 | 0.20 |
| Stage input common mode error (mV) | at most 15 | extracted ota, rest schematic | 0.7 | 0.9 | 0.8 |
| Gm leftover current (uA) | at most 4.5 | extracted ota, rest schematic | 0.94 | 0.19 | 2.55 |
| TIA sink margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 129 | 141 | 102 |
| Biquad sink margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 150 | 157 | 129 |
| OTA folding sink margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 96 | 93 | 104 |
| OTA output NMOS margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 443 | 419 | 465 |
| OTA output PMOS margin over saturation (mV) | at least 30 | extracted ota, rest schematic | 388 | 378 | 394 |
| Sink replica loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 81.9 | 82.2 | 81.6 |
| Gm bias loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 86.2 | 88.2 | 86.0 |
| Constant-gm loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 86.0 | 85.2 | 92.3 |
| Input common-mode loop phase margin (deg) | at least 50 | extracted ota, rest schematic | 72.3 | 68.3 | 78.2 |
| Recovery after a common-mode step (us) | at most 20 | extracted ota, rest schematic | 3.9 | 6.3 | 2.8 |
| Supply current at every corner (mA) | at most 10 | extracted ota, rest schematic | 5.55 | 3.45 | 8.85 |
| Passband gain at 100 kHz, narrow, model (dB) | 18.5 to 21.5 | model and extracted ota, rest schematic | 19.95 | 19.95 | 20.01 |
| Model against transistors, IM3 with a 20 MHz blocker (dB) | at most 3 | model and extracted ota, rest schematic | 0.59 | 0.51 | 0.44 |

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
| Extracted OTA, TIA common-mode loop margin (deg) | at least 50 | layout | 70.4 | 71.6 | 67.1 |
| Worst partner coupling imbalance (of its allowance) | at most 1 | layout | 0.88 | 0.88 | 0.88 |

The allowance of a coupling is the larger of 10 % of its value and 0.5 fF.
Each partner net (drive, fold, QFG gate, Miller node, output, sense input and
input) is compared with its mirror against every third net, and the worst
case is miller_p against miller_n to vdd (1.82 and 2.27 fF). In the same run
`signoff/ota.toml` found zero DRC errors and an LVS match, an area of 24,221
um2 (163.3 by 148.3 um), and the planted layout fault `pair_well_on_vdd`
caught by LVS.

`make layout-rc` runs the op bench at typ twice, with the OTA extracted with
capacitance only and with wiring resistance as well, and compares the
currents of its devices. Both runs take Magic's own extraction, finger by
finger. On commit 6cd9970, whose layout is that of the CI run above, the tail currents
moved by -0.35 %, the folding sinks by -0.8 to -0.9 % and the output devices
by -0.8 to -1.2 % in both amplifiers (out_np of the TIA from 554.6 to
548.4 uA, 1.19 % at worst), within the 2 % that the layout must hold. It
took 13 minutes beside a CI run. The output devices had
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
same run. The narrow IM3 of the eight samples lies from -76.0 to -71.1 dBc,
and the corner ratio from 2.502 to 2.507. Thirty samples of the narrow IM3,
the ac bench and the op bench are recorded in `doc/mismatch.rst`
(`make mismatch` on commit bf825bc): IM3 -71.1 dBc at worst, gain 19.96 dB
mean with 0.30 dB sigma (20.54 dB at worst), ratio 2.504 with 0.0014 sigma. Each merged OTA device draws once,
with the kit's sigma divided by the square root of its finger count. The
bank units are one instance each with `m`, and such copies share one draw,
so a bank's capacitance error is that of a single unit rather than the
average over its units. The ratio's mismatch figure is therefore
pessimistic.

The crossings of process, passives, supply and temperature that the
specification allows beyond the sign-off corners are recorded in
`doc/crossings.rst`, from `make crossings` on commit 1c8b188 (the circuits
and benches of the CI run; later commits add the model's benches and change
records and documents). It runs the ac, noise, op, stability, narrow im3,
cmstep and startup benches at all sixteen combinations of ss and ff, wcs and
bcs passives, 1.08 and 1.32 V, -40 and 105 C, less the two sign-off corners,
and at sf and fs. Every bench gives its figures at every crossing, and every
row is met: gain 19.82 to 20.09 dB, narrow corner 3.11 to 4.73 MHz, ratio
2.494 to 2.515, narrow IM3 -58.2 dBc at worst (ss, bcs, 1.08 V, 105 C), noise
7.81 nV/rtHz at worst (ss, wcs, 1.08 V, 105 C), stage margins 55.6 deg and
bias loop margins 60.3 deg at worst, start-up 38.8 us after a 100 us supply
ramp and recovery 5.9 us at worst, and every headroom row 44.2 mV or more.

The crossings where a run had stopped or a row had missed keep the bench that
failed there in CI, through `signoff/crossed.toml`. In the CI run above they
gave the figures below (worst over the crossings named).

| Figure | Limit | Crossings | Worst |
|---|---|---|---|
| Passband gain, both modes (dB) | 18.5 to 21.5 | ss bcs 1.08 V 105 C, ss bcs 1.32 V -40 C, ss and ff wcs 1.32 V -40 C | 19.87 to 20.02 |
| -3 dB corner, narrow (MHz), and ratio | 3 to 5, 2.4 to 2.6 | the same | 3.17 to 4.73, 2.498 to 2.511 |
| In-band IM3, both modes (dBc) | at most -55 | ss wcs 1.08 V 105 C, ss bcs 1.32 V -40 C | -63.5 (wide, ss wcs 1.08 V 105 C) |
| Input noise at 1 MHz (nV/rtHz) | at most 8 | ss wcs and bcs 1.08 V 105 C, ss wcs 1.32 V 105 C, ff wcs 1.08 V 105 C | 7.81 (ss wcs 1.08 V 105 C) |
| Stage loop margins, four loops, both modes (deg) | at least 50 | ss bcs 1.08 V -40 C, ff bcs 1.08 V 105 C, ff bcs 1.32 V -40 C, ss bcs 1.32 V -40 C | 60.0 (biquad common mode, ff bcs 1.08 V 105 C) |
| Bias loop margins, four loops (deg) | at least 50 | the same | 65.5 (input common mode, ff bcs 1.32 V -40 C) |
| TIA sink margin over saturation (mV) | at least 30 | ss wcs 1.08 V 105 C, ff bcs 1.08 V 105 C | 51.1 (ff bcs 1.08 V 105 C) |
| Recovery after a common-mode step (us) | at most 20 | ss bcs 1.08 V -40 C | 4.3 |
| Start-up settling after a 10 us supply ramp (us) | at most 100 | ss wcs 1.32 V -40 C | 41.1 |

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
`signoff/crossed.toml` for the crossings kept in CI and `signoff/ota.toml`
for the drawn OTA. The chain's configuration may use every core, and the
other two run beside it, one after the other, three runs at a time
(`signoff run -j 3`); each log is printed whole when its run has ended. The
run of `.ci/run` on a clean clone of commit ee9a71e with an empty HOME took
20 minutes (1,213 s, 2026-12-21) on 8 cores with nothing else running: the
chain's configuration took 986 s for its rows and 203 s for its three
planted faults, and the crossed configuration 436 s. All three ended with
`SIGNOFF PASS`. The same run on a clean clone of f93eea9 (since ee9a71e:
the model tests write their own raw files, the records share one table
writer, the block benches share two helpers, and documents) took 1,234 s
with every figure the same. The chain's runs simulate the OTA with its parallel
fingers merged (section 1), which makes each run about 2.7 times faster. The
CI run on 144c532, before the merge, took 52 minutes on a shared machine.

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

`make mismatch` runs 30 fixed-seed mismatch samples at typ of the narrow IM3,
the ac bench and the op bench, and writes `doc/mismatch.rst` with the worst
sample, the mean and the sigma of each figure, and the commit, commands and
date of the run. `SAMPLES=N` changes the count and `JOBS=N` the runs at a
time. The narrow IM3 runs as the crossings configuration's `im3_narrow` bench,
because the post-script of the sign-off bench also reads the wide record that
`narrow_only=1` leaves out. A run that fails or prints no figure stops the
target with a non-zero exit, and no record is written. With three samples
and two runs at a time it took 3.3 minutes on commit 08f8555. CI does not
run it.

`make plots` draws the datasheet's plots into `doc/` from runs of its own in
`build/plots`, each at two runs at a time: the response of both modes at typ,
slow_cold and fast_hot (`response.png`), the narrow IM3 against the output
level of each tone from 12 dB under to 3 dB over full scale (`im3_level.png`),
the input noise density (`noise.png`) and a start-up from a 100 us supply
ramp (`startup.png`), all but the first at typ. Each plot names the commit
that it was made from in its title, and `make plot-response`, `plot-im3`,
`plot-noise` and `plot-startup` redraw one of them. The plots in `doc/` come
from `make plots` on commit e7dd6e0, which took 4.8 minutes. Below full scale
the narrow IM3 rises by 1.2 to 1.5 dB for each dB of output level, not by the
2 dB of a cubic product: -89.8, -82.5 and -73.6 dBc at 12 dB under, 6 dB under
and at full scale. The decks that signoff wrote for the two lower levels in
the same sweep on commit 4b554bf (the same im3 deck), run by hand at reltol
1e-5, gave -89.7 and -82.4 dBc, so the slope is not a numerical floor.

`make sweeps` runs the model bench at typ, slow_cold and fast_hot through
`signoff sim` into `build/sweeps` (two runs at a time, `SWEEP_JOBS=N` changes
that) and writes its blocker and intercept sweeps to `doc/sweeps.rst`, with
three plots beside it (`sweeps_blocker_im3.png`, `sweeps_blocker_gain.png`
and `sweeps_intercept.png`). The record and the plots name the commit and the
command, and a run that fails or leaves a figure missing stops the target
with no record written. CI does not run it.

The chain model runs as two command benches of the chain's configuration,
for example at typ:

```
signoff sim signoff/binquad.toml model --corner typ --samples 0
signoff sim signoff/binquad.toml agreement --corner typ --samples 0
```

Each writes its block benches' decks, logs and raw files under its run
folder, in `elements`, `gm`, `tia` and `biquad`, the model bench its Gm noise
level run in `gm_level`, and the agreement bench its chain two-tones in
`chain` and `chain_blocker`.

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
| noise | binquad | .noise in the narrow mode, source resistance noiseless; with spectrum=1 also a sweep from 10 kHz to 10 MHz |
| im3 | binquad | two tones at 1.0 and 1.2 MHz sized for 1.2 Vpp out (tone_vp sets another level), both modes, 10 us each in 4 ns steps, the last 5 us measured |
| oob | binquad | tones at 20 and 38 MHz, -30 and then -24 dBVp each on a held 0.25 ns step, and .ac at 2 MHz for the referral |
| function | binquad | 1 MHz at -40 dBVp beside a 20 MHz blocker at -20 dBVp, 2.5 us in 0.5 ns steps, the last 1 us measured |
| stability | binquad | Tian's probe in four stage loops, both modes, and in the four bias loops; phase and gain margins |
| startup | binquad | supply ramps of 1 and 100 us from zero with uic, source common mode 0 and VDD, 110 us after the ramp in steps of at most 50 ns, QFG gates against an operating point of the same deck |
| op | binquad | settled operating point: headroom of the OTA tail, pair, folding sinks and output devices from probe fingers, of the TIA and biquad sinks, QFG offsets, Vicm error, Gm leftover current |
| cmstep | binquad | source common-mode steps from 0.45 VDD by +-1, +-2 and +-5 % of VDD and to 0 and VDD after settle, 100 us in steps of at most 50 ns (eight runs) |
| loop | ota | Tian's probe in the TIA's differential and common-mode loops around the extracted OTA, both modes |
| coupling | ota | worst coupling imbalance between the OTA's partner nets in its extracted netlist |
| model | binquad | command: the block benches below at the corner, then the chain model's figures and its blocker and intercept sweeps |
| agreement | binquad | command: the same block benches without their noise, noise level and out-of-band runs, the model's in-band IM3, then the im3 bench's own deck at the corner, and the model's IM3 error in the worse mode; the same in the narrow mode with a 20 MHz blocker 3 dB under the model's first stage clip |

The chain model (`binquad/model.py`) is fitted at each corner from block
benches that `binquad/blocks.py` writes and runs in the command bench's own
folder. Each includes the corner's header and netlist from signoff, so the
extracted OTA is simulated, and the model and agreement benches each run all
of them, so no bench reads another's results. The Gm bench's current probes,
the TIA bench's current sources and the biquad bench's voltage drive are
bench fixtures only, and the agreement bench's chain is the im3 bench's deck
with the top cell unchanged.

| block bench | circuit | stimulus | figures |
|---|---|---|---|
| elements | bias block, one of each rppd and cap_bank instance of the TIA and the biquad, each terminal at its common mode in the chain | .ac from 10 kHz to 100 MHz, both modes | R_f, R1 to R3, and each bank's admittance |
| gm | bias block, Gm cell through 0 V probes into the TIA, 100 ohm source | .ac from the pins and into the virtual grounds, .noise at 1 MHz, two tones at 1.0 and 1.2 MHz at full scale and 6 dB under, the full-scale tones with a 20 MHz blocker of -11.5 dBVp in 1 ns steps, tones of the oob bench | Gm and its output admittance, its cubic at each level and out of band, the Gm cell's and the TIA's tone change and cubic with the blocker, noise currents at the virtual grounds, TIA amplifier input noise |
| gm_level | bias block, the Gm cell's devices placed one by one with each side's gate bias on its own DC source, TIA, 100 ohm source | .ac and .noise at 1 MHz with the gates moved by 0, half and all of the full-scale tones' peak, the p side up and the n side down | the Gm cell's own input-referred noise at each point |
| tia | bias block, TIA, biquad, 2 pF loads, current into the virtual grounds | .ac, two tones sized for 0.3 V each at the TIA outputs, both modes, and a 1 MHz tone whose envelope rises to 3 V in 20 us | amplifier DC gain and gain-bandwidth, virtual-ground admittance, cubic, output range |
| biquad | bias block, biquad, 2 pF loads, voltage at the TIA outputs' nets | .ac, .noise at 1 MHz, two tones sized for 0.3 V each at the output, both modes, and the same ramp | amplifier DC gain and gain-bandwidth, admittances at node X and the virtual ground, cubic, output noise of each device group, output range |

Each amplifier is a single pole, DC gain a0 and gain-bandwidth fitted over
0.1 to 5 MHz to its own output over its own input in the stage, and each node
admittance a conductance and capacitance at 1 MHz from the stage's nodal
equations. Each stage's nonlinearity is one cubic at the place where it
arises: the Gm cell's output current as a cubic of the pin voltage, and each
stage's error at its amplifier's input as a cubic of the stage's output
voltage, both complex and measured at the products of the im3 bench's tones.
The model carries each tone to each cubic and each product to the output
through the chain's transfer, and adds the products as phasors. Noise is
summed at the input from the Gm bench's device groups, taken as currents at
the virtual grounds, and from the biquad bench's groups at the output. A
stage clips once the peaks of its tones add up to its output range, the
differential output at which its 1 MHz gain has fallen by 1 dB.

A 20 MHz blocker changes the in-band tones and the in-band cubic of the Gm
cell and of the TIA. Both are measured in the Gm bench with the full-scale
tones and a blocker of -11.5 dBVp at the pins, the TIA's from its outputs
less its transimpedance times the probed Gm current, so that the real Gm cell
drives it. At other blocker levels the model scales each change with the
square of the blocker at that block, as third- and fifth-order terms grow,
and beyond -11.5 dBVp it extrapolates. The biquad's response to the blocker
is left out, because the blocker reaches its output 30 dB or more under the
tones. The out-of-band intercept sweep keeps the Gm cell's cubic measured at
20 and 38 MHz at every tone frequency, so only the chain's transfer follows
the frequency there.

The clip mark uses the 1 dB compression range rather than the plan's range
for -60 dBc in the loop (0.2 V to VDD - 0.2 V per side, 0.68 V differential
peak at slow_cold). That range is a design target, not a measured figure.
The full-scale tones alone take 0.57 V of it at the TIA outputs at slow_cold,
where those outputs measure -70.8 dBc rather than -60, so with it the mark
would fall near the -23 dBVp that design review finding 14 reads, where the
model's IM3 at slow_cold is still -72.6 dBc. The loss of linearity before
the mark shows in the sweep's own IM3 instead, and the agreement bench checks
it against the transistors 3 dB under the mark, where it has risen most.

The Gm cell is AC-coupled, so a DC input cannot move its operating point.
The gm_level run moves each side's gate bias instead, by half the
differential peak of the full-scale tones, and keeps only the Gm cell's own
devices, referred by the gain at that point. The TIA's share of that run is
left out, because a static output puts its class-AB stage where no 1 MHz
swing does (its quasi-floating gates hold their bias at DC).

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

Two own rows hold the chain model. `model_gain_narrow` holds the model's
narrow passband gain to the specification's 18.5 to 21.5 dB, so that the
planted `rgm_slip` fault (R_gm of the Gm's constant-gm loop at twice its
length) fails it, and `model_blocker_im3` holds the model's narrow IM3 with a
20 MHz blocker within 3 dB of the transistors' (design review, finding 14).
The gain row reads the `transfer` bench, the model's passband from the
block benches without their optional runs (about 1.5 minutes a corner),
because each fault reruns its row at every corner. Before that bench,
`signoff sim signoff/binquad.toml model --corner typ --samples 0 -j 1` on a
copy of commit a869290 with the patch applied gave a model gain of 15.82 dB
(Gm 2.78 against 4.47 mS), which misses the row, and the CI runs on 6cd9970
and ee9a71e caught the fault through the transfer bench.

## 6. Open items

`signoff/pending` lists every row not met and every part not built yet. The
chain model, its block benches, its sweeps and its agreement rows are built
(section 4), and the model's blocker row is met at every corner since its blocker runs took 1 ns steps. The RC time-constant
calibration with its cell, logic, logic bench, reset test, flow and logic
fault belongs to the next release.

At ss and ff with wcs passives, 1.32 V and -40 C the biquad's common mode
used to relax while `settle` was high, and after a 10 us supply ramp it was
left unsettled 110 us after the ramp. The CMFB sense node's settle-gated
return is now three long NMOS in series (1.6 to 4.0 Mohm over the corners),
and the chain settles there in 41.1 us, set by the settle timer (Design
failures, section 1.11). Both crossings now run from the chain's own 50 us
start-up in `signoff/crossed.toml`.

These were seen and are not held by any row.

- The Gm cell's third-order products 6 dB under full scale lie about 6 dB
  above those of a cubic (coefficient 1.34 against 0.66 mA/V^3 at typ, Gm
  bench), so the model's in-band IM3 is known to hold at full scale, where
  it is fitted, and reads low for weaker tones. The im3 plot shows the same
  slope in the chain.
- The model and agreement benches take about 12 and 10 minutes of
  single-thread ngspice at each corner (a869290, two runs at a time), on top
  of the chain's own benches, against the 12 minutes that the plan allows
  for a whole corner. With the blocker runs in 1 ns steps the agreement
  bench took 6.5 minutes at fast_hot, 6.8 at typ and 7.0 at slow_cold
  (b6b9f0a, two runs at a time), against 7.7 minutes at fast_hot in 2 ns
  steps (6cd9970).
- The blocker runs take 1 ns steps at reltol 1e-4, which 0.5 ns steps leave
  within 0.02 dB at fast_hot. At reltol 1e-5 ngspice varies the step and
  the chain's blocker IM3 reads 0.5 dB lower, and a run at that tolerance
  with a step that stays uniform was not made (Design failures, section
  1.13).
- The model's response to a blocker is measured at one level (-11.5 dBVp)
  and scaled with the blocker's square elsewhere, so its sweeps past that
  level are extrapolations. The biquad's response to a blocker is left out.
  In the chain's hand run at fast_hot in 1 ns steps the biquad's own
  products with the blocker came to 2 % of those that it passed on from
  the TIA outputs.
- The out-of-band intercept sweep carries the Gm cell's cubic measured at 20
  and 38 MHz to every tone pair from 12 to 40 MHz.
- The narrow corner at the RC extremes scales every filter capacitor of the
  bench's corner and keeps the amplifiers as measured there, so only the typ
  figures stand for the extremes of the plan.
- A stage's output range is where its 1 MHz gain has fallen by 1 dB (1.18 V
  differential peak for the TIA at slow_cold), wider than the 0.2 V to
  VDD - 0.2 V per side that the plan gives for -60 dBc in the loop. The clip
  levels that the model prints are therefore those of hard clipping: a
  20 MHz blocker beside full-scale tones clips a stage at -8.5 dBVp at
  slow_cold, where design review finding 14 reads -23 dBVp for the linear
  range. Section 4 gives the reason for that choice.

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
- Over 30 mismatch samples at typ (`make mismatch` on commit bf825bc,
  `doc/mismatch.rst`) the Gm leftover current exceeds the 4.5 uA of its own
  row, which holds it at the corners only, in 13 samples (12.0 uA at worst).
  It comes from the threshold mismatch between the single-finger replica and
  the ten-finger inverters. The input common-mode loop carries it, and the
  stage input common mode stays within 9.8 mV of vicm (limit 15 mV). The
  gain spreads by 0.30 dB (sigma, 19.96 dB mean, 20.54 dB at worst), after
  the constant-gm loop's gate shift was raised from 10.4 to 41.7 mV (Design
  failures, section 1.11).
- A slip that doubles the length of the core's R_b, tried on copies and not
  kept as a fault, cannot move the gain: the model bench's
  block benches without their noise, range and out-of-band runs, on a copy
  of commit 1c8b188 with the patch, gave a model gain of 19.99 dB at typ and
  19.94 dB at fast_hot (19.95 and 20.01 dB without it), and at slow_cold the
  Gm bench found no operating point. The planted fault is therefore
  `tests/faults/rgm_slip.patch`, R_gm of the Gm's constant-gm loop at twice
  its length, which sets the gain (10 R_f / R_gm) and fails the model's own
  gain row. In the transistors, the R_b slip brings the core current at typ
  to 0.4 of its value, and the Gm's constant-gm loop restores the Gm current within 3 %
  through its trim, so the passband gain falls by 0.13 dB (0.19 dB at
  fast_hot) and the narrow corner by 0.5 %. The start-up after a 1 us ramp
  takes 45.1 us at typ. At slow_cold the output common modes swing between 0
  and 0.89 V with a period of about 7 us while settle stays high, so the
  startup bench gives no figure and the ac bench finds no operating point.
  These come from `signoff sim` of the ac and startup benches on a copy of
  commit 03fa324 with the R_b slip applied, the currents from the same ac
  decks run by hand with current probes added.

Some block targets of the plan are not reached. No row holds them. They were
measured while the blocks were designed, with block benches that are not part
of this release.

| block target | plan | measured |
|---|---|---|
| OTA DC gain, TIA position | at least 60 dB | 56.4 to 57.9 dB, schematic, first release |
| OTA supply current with CMFB | at most 2.2 mA | 2.23 mA at fast_hot, schematic, first release |
| input high-pass corner | near 4 kHz | about 2.9 kHz, with 27 pF coupling for the gate divider and 2 Mohm |

## 7. Documents

`doc/datasheet.rst` is the datasheet: description, ports, operation,
electrical characteristics at the sign-off corners, crossings and mismatch,
stability and start-up, the model's agreement and sweeps, and the layout.
`doc/design_review.rst` keeps the faults found in the plan and in the reviews
of each release, with their fixes and the runs that cover them.
`doc/failures.rst` keeps each design failure met so far, with its cause and
fix, and the convergence runs of the transient figures. `doc/crossings.rst`
holds the figures at every crossing corner, `doc/mismatch.rst` the spread
over 30 mismatch samples at typ, and `doc/sweeps.rst` the model's blocker and
intercept sweeps. The plots of `make plots` and `make sweeps` and
`doc/ota_layout.png` (`make layout-png`) are kept in `doc/` for the
datasheet.
