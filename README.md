# devmfrx

devmfrx is a mixer-first I/Q receiver front end for 0.5 to 1 GHz in SKY130,
for a sub-1 GHz radio chip. A single-ended 50 ohm RF input drives a 4-phase 25%
passive mixer of nfet_01v8 switches with N-path capacitors, and each
differential baseband channel is a current-mirror TIA with baseband noise
cancellation: a common-gate main path sets the input match, an AC-coupled
complementary common-source auxiliary path cancels the main path's noise at
the output, and neutralising capacitors give positive capacitive feedback for
a wide, second-order IF response. It runs from one 1.62 to 1.98 V supply with
no LNA and no trimming. A timed real-number SystemVerilog model
(model/devmfrx.sv) takes its parameters from block runs at each corner for
chip-level simulation. The datasheet is doc/datasheet.rst.

```
               vddlo                                  vdd
                 |                                     |
 lo_0..lo_270 --[ lo_buffer x4 ]-- g_0..g_270          |
                                                       |
 rf --||--+--[sw 0  ]-- bb_0   --+--[ TIA I ]-- bbi_p, bbi_n
     Cdc  +--[sw 180]-- bb_180 --+
          +--[sw 90 ]-- bb_90  --+--[ TIA Q ]-- bbq_p, bbq_n
          +--[sw 270]-- bb_270 --+
                each bb node: C_N to vss
 ibias, nc_en --[ bias ]-- bias currents to both TIAs
```

## Results

The figures below are at the typical corner (tt, 1.8 V, 27 C), from the final
CI run (`signoff run` on each configuration in signoff/, `make check`). Every
bench that holds the receiver simulates one flat extraction of the drawn
macro; the benches that hold a leaf alone simulate that leaf's extraction.
The datasheet gives every corner.

| Figure | tt | Limit | Source |
|---|---|---|---|
| Conversion gain, 1 GHz LO, 10 MHz IF | 33.77 dB | at least 26 dB | conversion bench, extracted macro |
| Conversion gain, 0.5 GHz LO | 33.40 dB | at least 26 dB | conversion bench, extracted macro |
| S11, 1 GHz LO | -10.12 dB (-8.68 dB at ss_hot) | at most -8 dB | conversion bench, extracted macro |
| S11, 0.5 GHz LO | -10.57 dB | at most -8 dB | conversion bench, extracted macro |
| Image rejection under mismatch, 1 GHz LO | median 43.0 dB, worst 32.8 dB, 40 of 40 samples at least 30 dB | at least 30 dB in 95% (own row) | short mismatch bench, drawn leaves |
| Image rejection under mismatch, whole receiver, 1 GHz LO | median 42.6 dB, worst 33.5 dB, 24 of 24 samples | (recorded, `make mismatch`) | conversion bench, extracted TIA, before the start-up repairs and the macro |
| Image rejection with perfect matching, 1 GHz LO | 87.0 dB | at least 30 dB | conversion bench, extracted macro |
| Differential output offset I, Q (mean -/+ 3 sigma, 40 samples) | -10.8 to 9.7 mV, -13.2 to 11.0 mV | within 50 mV (own rows) | short mismatch bench, drawn leaves |
| Power including LO buffers, 1 GHz LO | 21.33 mW | at most 24 mW | conversion bench, extracted macro |
| Output ripple at f_lo, 1 GHz LO (differential peak) | 28.6 mV | none | conversion bench, extracted macro |
| RF pin emission at 4 f_lo, 1 GHz LO | -40.0 dBm | none | conversion bench, extracted macro |
| RF pin emission at f_lo, 1 GHz LO | -75.2 dBm with nominal devices; under mismatch median -61.6 dBm, worst -55.9 dBm, 24 samples | none | conversion bench, extracted macro; `make mismatch`, conversion bench, extracted TIA, before the start-up repairs and the macro |
| IF bandwidth, 1 GHz LO | 135.1 MHz | at least 50 MHz | bandwidth bench, extracted macro |
| In-band peaking | 0 dB | at most 2 dB | bandwidth bench, extracted macro |
| Estimated DSB NF, 10 MHz IF | 4.15 dB (5.10 dB at ss_hot) | at most 6.5 dB | noise bench, extracted TIA and bias block |
| Estimated DSB NF, 1 MHz IF | 5.44 dB (6.47 dB at ss_hot) | at most 6.5 dB (own row) | noise bench, extracted TIA and bias block |
| Estimated DSB NF, 1 MHz IF, under mismatch | worst 5.62 dB, 40 of 40 samples at most 6.5 dB; fails at ss_hot: worst 6.61 dB, 21 of 40 samples at most 6.5 dB | at most 6.5 dB in 95% (own row) | noise bench, extracted TIA and bias block |
| NF rise with nc_en low | 4.69 dB | at least 2 dB | noise bench, extracted TIA and bias block |
| Neutralising loop margin (NC on, off) | 10.64, 16.22 dB | at least 6 dB | stability bench, extracted TIA and bias block |
| CMFB phase margin (NC on, off) | 85.0, 53.7 deg | at least 45 deg | stability bench, extracted TIA and bias block |
| Operating point within 2% after power-up | 3.63 us | at most 30 us | startup bench, extracted macro |
| Settling (ready) time after power-up | 8.66 us (12.52 us at ff_cold) | at most 30 us (own row) | startup bench, extracted macro |
| Settling (ready) time after nc_en rises | 5.70 us | at most 30 us (own row) | enable_edge bench, extracted macro |
| Settling (ready) time after a supply loss, worst case | 8.53 us | at most 30 us (own row) | supply_loss bench, extracted macro |
| Ready time after a 200 us supply ramp | 14.20 us (16.91 us at ss_cold) | at most 30 us (own row) | startup bench, extracted macro |
| Ready time after ibias arrives 50 us late | 10.24 us | at most 30 us (own row) | startup bench, extracted macro |
| Ready time after a 0.18 V supply step, and after the step back | 5.48, 5.52 us (6.08 us worst) | at most 30 us (own rows) | supply_step bench, extracted macro |
| Ready time over the start-up matrix (112 runs, four corners) | 21.3 us worst, no miss | 30 us | `make startup-matrix`, schematic, before the macro |
| Peak of settle under a strong tone or blocker | 0.45 mV (0.58 mV worst) | at most 100 mV (own row) | strong_signal bench, extracted TIA and bias block |
| Model gain against transistors, 0.5 and 1 GHz LO | 0.05, 0.11 dB | at most 1 dB | model bench, model and extracted macro |
| Model gain, 0.5 and 1 GHz LO | 33.46, 33.88 dB | at least 26 dB (own row) | model bench, model |
| Model in-band IIP3, 1 GHz LO | -10.2 dBm | at least -18 dBm (stretch) | model bench, model |

The settling time is the ready time: the later of the operating point within
2% and the end of the bypass of the auxiliary gate resistors. The bypass holds
while the supply, the reference or the auxiliary gates' bias moves, so the
receiver starts in any order of its supplies, reference and nc_en (datasheet,
Section 7). The image rejection and the output offset
are set by mismatch; the datasheet (Section 5.3) sets the whole-receiver
samples beside the short bench that CI samples, and gives the ripple and
emission at every corner (Section 5.4).

The receiver is drawn as one macro, `devmfrx` (layout/devmfrx.tcl), of
839.7 x 481.6 um (0.404 mm2) with 16,038 fF of extracted wiring, most of it
the met3 to met4 overlap that Magic counts inside each MIM unit. It passes
DRC and LVS (`signoff run signoff/devmfrx_top.toml`), and each leaf is drawn
and signed off in a configuration of its own (mixer 67,680 um2, LO buffer
540 um2, bias block 34,241 um2, TIA 51,497 um2). Every pin lies on the
macro's edge; lef/devmfrx.lef is its abstract and xschem/devmfrx.sym a symbol
whose netlist is the SPICE top level.

```
        vddlo  lo_0 lo_90 lo_180 lo_270                 (top edge)
                [buf][buf][buf][buf]
 bbi_p  +---------+  +-------------------+  +---------+  bbq_p
 bbi_n  |  TIA I  |  |  C_N     C_N      |  |  TIA Q  |  bbq_n
        |         |  |    switch quad    |  | flipped |
        +---------+  |       C_dc        |  +---------+
        bias, CM and +-------------------+  bias, CM and
        baseband rows   [ bias block ]      baseband rows
           vdd vss     ibias  rf  nc_en        vss vdd  (bottom edge)
```

## Set-up

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog
(iverilog and vvp), Verilator, the SKY130 kit under `$PDK_ROOT`, Python 3 with
the packages in requirements.txt (matplotlib is needed only by `make plots`),
and `signoff`, the project's sign-off command. `make layout` draws every leaf
and then the macro into build/layout, and `make lef` refreshes the committed
abstract. The main job, the conversion bench at the typical corner, prints
gain, S11, image rejection and power:

```
make conversion
```

The tests, which are the CI check, build every netlist from its schematic,
draw every block, run the measurement tests and run `signoff run` whole on
each configuration in signoff/ (the receiver, the macro and each drawn leaf),
then print signoff/pending:

```
make check
```

`signoff` judges what the project builds, and only the last line SIGNOFF PASS
is a sign-off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which holds every row and part of the specification not met
or not built yet; it now holds one row, low_if_nf_mismatch, which fails at
ss_hot (datasheet, Section 6), so the receiver's sign-off ends SIGNOFF OPEN.
`make crossings`, `make startup-matrix`, `make schematic-run`, `make wire-loads`, `make mismatch`, `make noise-shares`, `make nf-sweep`,
`make iip3`, `make ntr-sweep`, `make layout-png`, `make model-lint` and
`make plots` are longer or optional runs outside CI; their results are
recorded in sweeps/ and doc/. `make plots`
reads the last `make check` run's values.csv and bandwidth records.

## Contents

| Path | What it holds |
|---|---|
| xschem/ | Leaf cells: mixer, LO buffer, TIA, bias; the macro's symbol |
| spice/devmfrx.spice | Top level |
| layout/ | Magic Tcl scripts of each leaf and of the macro, their shared drawing helpers, and the PNG view |
| lef/ | The macro's abstract, written by Magic (`make lef`) |
| model/ | Real-number SystemVerilog model and its testbench |
| benches/ | ngspice decks: conversion, bandwidth, noise, stability, start-up in any order, supply step, strong signals, enable edge, supply loss, short mismatch, output release of the drawn TIA, each drawn leaf alone and the macro at rest, the model's block runs, two-tone, NF sweep; the estimated wire loads of schematic runs |
| measure/ | Measurement code run after the benches (measure/post.py BENCH), and the model bench |
| tests/ | Tests of the measurement code and of the model, test inputs and planted faults |
| signoff/ | Sign-off configurations (receiver, macro and each drawn leaf), locked limits and the pending list |
| sweeps/ | Runs outside CI and their records: crossings, start-up matrix, C_ntr sweep, noise shares, two-tone IIP3, whole-receiver mismatch; the CPU table of a CI run |
| doc/ | Datasheet, design review, design failures, plots |
