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

The figures below are at the typical corner (tt, 1.8 V, 27 C), from the
benches of `signoff run signoff/devmfrx.toml` (`make check`), run one by one
with `signoff sim`, with the extracted netlist
of the drawn I-channel TIA in both channels and the mixer, LO buffers and bias
block from their schematics with estimated wire loads. The sign-off prints
these rows as met on the schematic, because those three blocks are not drawn.
The datasheet gives every corner and sets the schematic figures beside the
extracted ones.

| Figure | tt | Limit | Source |
|---|---|---|---|
| Conversion gain, 1 GHz LO, 10 MHz IF | 33.73 dB | at least 26 dB | conversion bench, extracted TIA |
| Conversion gain, 0.5 GHz LO | 33.36 dB | at least 26 dB | conversion bench, extracted TIA |
| S11, 1 GHz LO | -12.44 dB | at most -8 dB | conversion bench, extracted TIA |
| S11, 0.5 GHz LO | -11.71 dB | at most -8 dB | conversion bench, extracted TIA |
| Image rejection under mismatch, 1 GHz LO | median 46.1 dB, worst 35.5 dB, 40 of 40 samples at least 30 dB | at least 30 dB in 95% (own row) | short mismatch bench, extracted TIA |
| Image rejection under mismatch, whole receiver, 1 GHz LO | median 42.6 dB, worst 33.5 dB, 24 of 24 samples | (recorded, `make mismatch`) | conversion bench, extracted TIA, before the start-up repairs |
| Image rejection with perfect matching, 1 GHz LO | 89.5 dB | at least 30 dB | conversion bench, extracted TIA |
| Differential output offset I, Q (mean -/+ 3 sigma, 40 samples) | -10.2 to 10.8 mV, -11.6 to 10.8 mV | within 50 mV (own rows) | short mismatch bench, extracted TIA |
| Power including LO buffers, 1 GHz LO | 18.19 mW | at most 24 mW | conversion bench, extracted TIA |
| Output ripple at f_lo, 1 GHz LO (differential peak) | 28.8 mV | none | conversion bench, extracted TIA |
| RF pin emission at 4 f_lo, 1 GHz LO | -40.0 dBm | none | conversion bench, extracted TIA |
| RF pin emission at f_lo under mismatch, 1 GHz LO | median -61.6 dBm, worst -55.9 dBm, 24 samples | none | `make mismatch`, conversion bench, extracted TIA, before the start-up repairs |
| IF bandwidth, 1 GHz LO | 142.2 MHz | at least 50 MHz | bandwidth bench, extracted TIA |
| In-band peaking | 0 dB | at most 2 dB | bandwidth bench, extracted TIA |
| Estimated DSB NF, 10 MHz IF | 3.96 dB | at most 6.5 dB | noise bench, extracted TIA |
| Estimated DSB NF, 1 MHz IF | 5.21 dB | at most 6.5 dB (own row) | noise bench, extracted TIA |
| Estimated DSB NF, 1 MHz IF, under mismatch | worst 5.37 dB (6.35 dB at ss_hot), 40 of 40 samples at most 6.5 dB at every corner | at most 6.5 dB in 95% (own row) | noise bench, extracted TIA |
| NF rise with nc_en low | 4.56 dB | at least 2 dB | noise bench, extracted TIA |
| Neutralising loop margin (NC on, off) | 10.64, 16.20 dB | at least 6 dB | stability bench, extracted TIA |
| CMFB phase margin (NC on, off) | 85.0, 53.7 deg | at least 45 deg | stability bench, extracted TIA |
| Operating point within 2% after power-up | 3.61 us | at most 30 us | startup bench, extracted TIA |
| Settling (ready) time after power-up | 10.60 us | at most 30 us (own row) | startup bench, extracted TIA |
| Settling (ready) time after nc_en rises | 4.56 us | at most 30 us (own row) | enable_edge bench, extracted TIA |
| Settling (ready) time after a supply loss, worst case | 10.28 us | at most 30 us (own row) | supply_loss bench, extracted TIA |
| Ready time after a 200 us supply ramp | 18.13 us (19.74 us at ff_cold) | at most 30 us (own row) | startup bench, extracted TIA |
| Ready time after ibias arrives 50 us late | 10.17 us (19.86 us at ff_cold) | at most 30 us (own row) | startup bench, extracted TIA |
| Ready time after a 0.18 V supply step, and after the step back | 12.33, 7.30 us (15.01 us worst) | at most 30 us (own rows) | supply_step bench, extracted TIA |
| Ready time over the start-up matrix (112 runs, four corners) | 21.3 us worst, no miss | 30 us | `make startup-matrix`, schematic |
| Peak of settle under a strong tone or blocker | 0.57 mV (0.73 mV worst) | at most 100 mV (own row) | strong_signal bench, extracted TIA |
| Model gain against transistors, 0.5 and 1 GHz LO | 0.30, 0.11 dB | at most 1 dB | model bench, model and extracted TIA |
| Model gain, 0.5 and 1 GHz LO | 33.66, 33.84 dB | at least 26 dB (own row) | model bench, model |
| Model in-band IIP3, 1 GHz LO | -10.6 dBm | at least -18 dBm (stretch) | model bench, model |

The settling time is the ready time: the later of the operating point within
2% and the end of the bypass of the auxiliary gate resistors. The bypass holds
while the supply, the reference or the auxiliary gates' bias moves, so the
receiver starts in any order of its supplies, reference and nc_en (datasheet,
Section 7). The image rejection and the output offset
are set by mismatch; the datasheet (Section 5.3) sets the whole-receiver
samples beside the short bench that CI samples, and gives the ripple and
emission at every corner (Section 5.4).

The drawn TIA (`signoff run signoff/devmfrx_tia.toml`) is 51,497 um2 with
3,862 fF of extracted wiring capacitance, passes DRC and LVS, and keeps a
neutralising loop margin of 8.85 dB at its worst corner on its own. With both
outputs held at 0 V for 10 us and released, its output common mode and supply
current are back within 2% in 0.74 us at the worst corner (own row, at most
10 us).

## Set-up

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog
(iverilog and vvp), Verilator, the SKY130 kit under `$PDK_ROOT`, Python 3 with
the packages in requirements.txt (matplotlib is needed only by `make plots`),
and `signoff`, the project's sign-off command. `make layout` draws the TIA into
build/layout. The main job, the conversion bench at the typical corner, prints
gain, S11, image rejection and power:

```
make conversion
```

The tests, which are the CI check, build every netlist from its schematic,
draw the TIA, run the measurement tests and run `signoff run` whole on each
configuration in signoff/ (the receiver and the drawn TIA), then print
signoff/pending:

```
make check
```

`signoff` judges what the project builds, and only the last line SIGNOFF PASS
is a sign-off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which holds every row and part of the specification not met
or not built yet; it is empty now. `make crossings`, `make startup-matrix`,
`make schematic-run`, `make mismatch`, `make noise-shares`, `make nf-sweep`,
`make iip3`, `make ntr-sweep`, `make layout-png`, `make model-lint` and
`make plots` are longer or optional runs outside CI; their results are
recorded in sweeps/ and doc/. `make plots`
reads the last `make check` run's values.csv and bandwidth records.

## Contents

| Path | What it holds |
|---|---|
| xschem/ | Leaf cells: mixer, LO buffer, TIA, bias |
| spice/devmfrx.spice | Top level with estimated wire loads |
| layout/ | Magic Tcl script of the I-channel TIA and its PNG view |
| model/ | Real-number SystemVerilog model and its testbench |
| benches/ | ngspice decks: conversion, bandwidth, noise, stability, start-up in any order, supply step, strong signals, enable edge, supply loss, short mismatch, output release of the drawn TIA, the model's block runs, two-tone, NF sweep |
| measure/ | Measurement code run after the benches (measure/post.py BENCH), and the model bench |
| tests/ | Tests of the measurement code and of the model, test inputs and planted faults |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| sweeps/ | Runs outside CI and their records: crossings, start-up matrix, C_ntr sweep, noise shares, two-tone IIP3, whole-receiver mismatch; the CPU table of a CI run |
| doc/ | Datasheet, design review, design failures, plots |
