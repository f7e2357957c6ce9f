# Binquad

Binquad is a fully differential third-order baseband channel filter for the
receive path of a wireless transceiver, in IHP SG13G2 at 1.08 to 1.32 V and
-40 to 105 C. An AC-coupled inverter transconductor drives the virtual ground
of a TIA with RC feedback, and a single-amplifier Rauch biquad follows, so the
blockers are removed while the internal nodes still swing little. The static
pin `wide` selects a 10 MHz corner in place of 4 MHz by switching cap_cmim
banks. Every current comes from one constant-gm reference, so the gain is a
ratio of rppd resistors. The OTAs are folded, with class-AB quasi-floating-gate
outputs and their own common-mode feedback.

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

The table below gives the worst figure at each corner for the rows of the
specification. The figures were printed by `tools/results_table.py` from the
values of `signoff run signoff/binquad.toml` in the run of `.ci/run` on a
clean clone of commit 2254765 (2026-12-19). Every figure is schematic,
because no block is drawn yet. The in-band IM3 rows ask for the extracted OTA
and run on its schematic until it is drawn. The narrow and wide responses at
typ are plotted in `doc/response_typ.png` (ac bench at typ, same commit).

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Passband gain at 100 kHz, narrow (dB) | 18.5 to 21.5 | 20.01 | 19.74 | 19.96 |
| Passband gain at 100 kHz, wide (dB) | 18.5 to 21.5 | 20.01 | 19.74 | 19.96 |
| -3 dB corner, narrow (MHz) | 3 to 5 | 3.84 | 3.20 | 4.62 |
| Wide over narrow corner | 2.4 to 2.6 | 2.511 | 2.507 | 2.510 |
| In-band IM3, narrow (dBc) | at most -55 | -71.3 | -71.6 | -65.9 |
| In-band IM3, wide (dBc) | at most -55 | -72.6 | -70.3 | -70.9 |
| Out-of-band IIP3 (dBVp) | at least -10 | 9.0 | 3.2 | 13.4 |
| Input noise at 1 MHz (nV/rtHz) | at most 8 | 6.73 | 6.43 | 7.34 |
| Supply current (mA) | at most 10, typ only | 5.14 |  |  |
| Selectivity, 1 MHz over 20 MHz (dB) | at least 30 | 42.2 | 46.9 | 37.2 |
| TIA differential phase margin (deg) | at least 50 | 66.6 | 71.3 | 57.9 |
| TIA common-mode phase margin (deg) | at least 50 | 60.7 | 61.0 | 57.7 |
| Biquad differential phase margin (deg) | at least 50 | 66.4 | 68.7 | 61.9 |
| Biquad common-mode phase margin (deg) | at least 50 | 55.5 | 56.0 | 54.2 |
| Start-up settling, worst case (us) | at most 100 | 22.6 | 92.1 | 10.6 |

Every row of the specification is met at every corner on the schematic except
the model's agreement row, whose bench is not built yet. The worst in-band IM3
of the eight mismatch samples at typ is -66.9 dBc, and their ratios lie from
2.511 to 2.513. The stretch rows for in-band IM3 at typ (-62 dBc) are met. The SFDR stretch row
needs the model and is not measured.

The rows of the project's own configuration hold the headroom and bias
errors. They are listed in section 5.

## 2. Setting up and running

The project needs the machine's own tools, which no package registry serves:
ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs every bench
of the chain at the typical corner and prints its figures, and the second
passes the tests.

```
make bench
make test
```

`make signoff` runs the whole sign-off (every corner, the mismatch samples and
the planted faults), and `bash .ci/run` is what CI runs.

`make crossings` runs the chain's shorter benches once at each crossing corner
of `crossings/binquad.toml`, the combinations of process, passives, supply and
temperature that the specification allows and the sign-off corners do not
reach. It makes six runs at a time (`JOBS=N` changes that) and writes
`doc/crossings.rst`. CI does not run it.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in `cells/`.

| block | file | contents |
|---|---|---|
| binquad | cells/binquad.spice | top level: Gm cell, TIA, biquad, bias |
| tia | cells/tia.spice | OTA, R_f, C_f banks, sinks at the virtual grounds |
| biquad | cells/biquad.spice | OTA, R1 to R3, C1 and C2 banks, sinks at node X |
| gm_cell | cells/gm_cell.spice | coupling capacitors, rhigh bias resistors, pre-charge switches, inverters |
| ota | cells/ota.spice | folded PMOS pair, class-AB QFG output, Miller and nulling R, CMFB |
| cap_bank | cells/cap_bank.spice | switched cap_cmim units, wide-mode tie and gate inverter |
| bias | cells/bias.spice | constant-gm core and start-up, settle timer, dividers, replica loops |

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
models, corner and cells. The IM3, intercept and selectivity figures are
computed from the decks' raw files by the `binquad` package
(`python3 -m binquad.measure`).

| bench | what it does | CPU time at typ |
|---|---|---|
| ac | .ac in both modes: passband gain, -3 dB corners and their ratio | 17 s |
| noise | .noise in the narrow mode, source resistance noiseless | 8 s |
| im3 | two tones at 1.0 and 1.2 MHz sized for 1.2 Vpp out, both modes, 15 us each | 123 s |
| oob | tones at 20 and 38 MHz, -30 and then -24 dBVp each on a held 0.25 ns step, and .ac at 2 MHz for the referral | 124 s |
| function | 1 MHz at -40 dBVp beside a 20 MHz blocker at -20 dBVp | 98 s |
| stability | Tian's probe in four stage loops, both modes, and in the three bias loops | 84 s |
| startup | supply ramps of 1 and 100 us from zero with uic, source common mode 0, 0.5 and 1 VDD (five runs), QFG gates against an operating point of the same deck | 105 s |
| op | settled transient: headroom, QFG offsets, Vicm error, Gm leftover current | 10 s |
| cmstep | source common-mode steps from 0.45 VDD by +-1, +-2 and +-5 % of VDD and to 0 and VDD after settle, 200 us (eight runs) | 141 s |

At slow_cold Newton's method often fails to find the chain's operating point, and
ngspice's transient fallback finds it instead. The configuration runs that
fallback for 100 us, so the chain has powered up with `settle` low, and every
bench gives the settle timer a nodeset. Each such operating point costs about
27 s, so the benches with several operating points run longer at slow_cold
than the times below.

The CPU times are the user time of `signoff sim signoff/binquad.toml BENCH
--corner typ --samples 0`, one ngspice thread a run, on commit 7ab1bf7, for
cmstep on commit c317e6c and for oob on commit dc08004. The oob bench took
120 s at slow_cold on that commit. The intercept is given only where the two
levels agree within 1 dB, so that the product is known to be cubic. The longest single run in CI took 152 s of wall time
(stability at slow_cold, with eight runs sharing the machine). The whole of
`.ci/run` on commit 2254765 took 10 min 8 s of wall time and 63 min of CPU time
on 8 cores, with the corners, the mismatch samples and both planted faults.

## 5. Own rows

The configuration adds the rows below to those of the specification, with
their figures from the same run. The `op_*` rows are read from a settled
transient, the loop margins from Tian's probe in the stability bench, and the
recovery from the `cmstep` bench, which steps the source common mode from
0.45 VDD by 1, 2 and 5 % of VDD either way and to 0 V and VDD after `settle`
has fallen. An input common-mode loop in the bias block drives the TIA's sink
gates, so the Gm's common-mode current after a small step does not move the
TIA's input common mode. A large step trips a common-mode alarm, which re-runs
the pre-charge of the Gm gates, because they would otherwise take several of
their 108 us time constants to return to their bias.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| OTA tail margin over saturation (mV) | at least 30 | 222 | 152 | 286 |
| OTA pair margin over saturation (mV) | at least 30 | 407 | 491 | 283 |
| QFG gate offset from its bias (mV) | at most 30 | 0.13 | 0.15 | 0.21 |
| Stage input common mode error (mV) | at most 15 | 1.2 | 1.4 | 5.4 |
| Gm leftover current (uA) | at most 4.5 | 0.75 | 0.31 | 2.35 |
| Sink replica loop phase margin (deg) | at least 50 | 73.3 | 72.9 | 76.0 |
| Gm bias loop phase margin (deg) | at least 50 | 56.7 | 58.3 | 56.8 |
| Recovery after a common-mode step (us) | at most 300 | 3.2 | 5.8 | 2.9 |

## 6. Open items

`signoff/pending` lists every row not met and every part not built yet. The
chain model and its agreement row, the drawn and extracted OTA with its layout
fault, and the model fault are not built.

Some block targets of the plan are not reached, although every row above is
met. They were measured while the blocks were designed, with block benches
that are not part of this release, and no row holds them.

| block target | plan | measured |
|---|---|---|
| OTA DC gain, TIA position | at least 60 dB | 56.4 to 57.9 dB |
| OTA supply current with CMFB | at most 2.2 mA | 2.23 mA at fast_hot |
| Gm inverter noise, input-referred at 1 MHz | 4.0 nV/rtHz | 4.3 nV/rtHz at typ |
| input high-pass corner | near 4 kHz | about 1.3 kHz, with 27 pF coupling for the gate divider |

The planted fault that removes the core's start-up device is caught at typ and
slow_cold. At fast_hot the core starts from leakage without it.

## 7. Documents

`doc/design_review.rst` keeps the faults found in the plan, with their fixes
and the runs that cover them. `doc/failures.rst` keeps each design failure
met so far, with its cause and fix, and the convergence runs of the transient
figures. `doc/crossings.rst` holds the figures at the crossing corners.
