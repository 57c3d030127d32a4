Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, each hunting one kind of failure by hand
calculation. A second reading of the plan later added case L1. The table below
keeps each failing case, its severity, what was done and the run that covers
it. Results are from ``signoff run signoff/devmfrx.toml`` at the four locked
corners, with the extracted netlist of the drawn TIA in both channels and the
other blocks from their schematics, unless the last column names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and result so far
   * - R1
     - Auxiliary gates coupled through 1 pF and biased through R_g: the gate
       resistors add 6 to 12 to the noise factor at 10 MHz, and a large enough
       R_g settles in 17 us.
     - high
     - C_c of 9.1 pF (nfet gate) and 12.7 pF (pfet gate). R_g first 0.45
       and 0.33 Mohm, then 3.6 and 2.6 Mohm for case L1, with a pulse from
       the bias block that bypasses R_g, so settling no longer rests on
       R_g C_c (now about 36 us). Start-up runs with the LO at rest against
       a 30 us limit.
     - ``make noise-shares`` (schematic): share of R_g at 10 MHz 0.002 at
       ss_hot, 0.001 at tt. startup row: 0.73 to 0.95 us, met (14.4 to
       27.1 us with the first R_g and no bypass). power_up_bypass row:
       release at 8.6 to 12.0 us.
   * - R2
     - C_N of 4 pF does not hold charge through the 1.5 ns off time at
       0.5 GHz, so gain and S11 fall at ss_hot.
     - high
     - C_N 10.1 pF, Cdc 61 pF, the Cdc bottom plate (0.2 pF) placed on the rf
       pin and carried in its wire load.
     - gain row at 0.5 GHz, ss_hot: 31.63 dB (limit 26). s11 row at 0.5 GHz,
       ss_hot: -10.09 dB (limit -8). Both met.
   * - R3
     - With lo_90 a quarter period after lo_0 a tone above the LO lands at
       -f_IF, so a figure taking +f_IF as wanted passes a swapped Q.
     - medium
     - Image rejection is the -f_IF bin of I + jQ over its +f_IF bin.
     - function_typical row: 106.5 dB at tt. function row: 96.6 dB worst
       (ss_hot, 0.5 GHz). Measurement tests: Q = -sin gives over +60 dB, Q = +sin
       under -60 dB, Q = 0 gives 0 dB. The swapped-phase fault is caught.
   * - R4
     - Slow LO edges at ss_cold leave the switch conducting for 17% of the
       period, a 2.5 to 3 dB gain loss.
     - high
     - Two-inverter buffer with fan-out 2.8 and 2.1 and a strong last pfet,
       first stage skewed to widen the pulse. The model's threshold at the
       baseband level is 0.86 V at ss_cold (turn-on near 1.26 V), higher than
       the plan's 1.1 V.
     - conversion bench, 1 GHz: conduction 22.9% at ss_cold, overlap 0.46% at
       ff_cold (printed as conduction_pct and overlap_pct). At the
       crossings (``make crossings``, schematic) conduction stays within 24.2
       to 25.5% and overlap under 0.48%. The model takes its window from a
       block run of buffer and switch at each corner (case M2 below):
       21.4 to 24.9% of the period.
   * - R5
     - C_c of 1 pF against the gate and its Miller part divides the auxiliary
       signal to about 0.6, so gain at ss_hot falls to 26.1 dB.
     - high
     - C_c at least ten times the gate's capacitance with its Miller part
       (0.86 pF and 1.21 pF), divider 0.91.
     - gain row at ss_hot: 31.63 dB, met.
   * - R6
     - The mirror's uncancelled noise was left out of the budget, which gives
       6.3 to 6.7 dB at ss_hot.
     - high
     - I1 0.15 mA with N = 4 (at the plan's power), pfet_01v8_lvt mirror at
       L 0.5 um, lvt common-gate and auxiliary nfets for low flicker noise,
       per-device noise printed by a schematic bench (``make noise-shares``).
     - nf row: 4.86 dB at ss_hot, 3.95 dB at tt, met. nf_mismatch: 1 in
       every sample at every corner.
   * - R7
     - The fast corner had low passives, so ff and cold with high capacitance,
       the neutralising loop's worst case, never ran.
     - medium
     - The locked corners cross process and passives.
     - tia_stability at ff_cold: 8.92 dB, met. ``make crossings``
       (sweeps/crossings.txt, schematic) runs conversion, stability, noise,
       start-up, enable-edge and supply-loss benches at ten crossings; no
       row is missed, and the least margins are 7.82 dB (ss, 1.98 V, -40 C)
       and 54.0 degrees (fs, -40 C).
   * - R8
     - C_ntr of 0.3 pF gives a neutralising loop gain of 0.52 to 0.63 and up
       to 3.1 dB of peaking; on an auxiliary gate it latches.
     - high
     - C_ntr 0.206 pF from each output to the other half's baseband node,
       never on an auxiliary gate.
     - tia_stability row: 8.76 dB worst (ss_cold), met. peaking 0 dB at every
       corner. ``make ntr-sweep`` (sweeps/ntr_sweep.txt, schematic): at half
       C_ntr the margin is 13.8 dB worst; at twice C_ntr it is 3.1 dB at
       ss_cold, below the limit, so the drawn C_ntr must stay well below
       twice its value (case D3). The CMFB margin holds at 48.9 degrees even
       then.
   * - R9
     - With nc_en low r_out rises 1.8 times, and neither the CMFB margin nor
       the neutralising loop was run in that state.
     - medium
     - Both states print under the same figure names; the CMFB amplifier has
       lvt loads, a 20 uA tail and 13.6 pF compensation for the NC-off r_out
       (case D4).
     - cmfb_stability row: 51.8 degrees worst (ff_cold, NC off), met. The
       neutralising loop has more margin with NC off (13.8 to 18.5 dB), not
       less as the finding expected.
   * - R10
     - Forty equal-phase tones at -50 dBm overload the outputs, and a
       drooping response makes a peaking figure negative.
     - medium
     - Schroeder phases, -65 dBm per tone, peaking taken over the in-band
       points with 10 MHz included.
     - if_bandwidth: 138.0 MHz worst (ss_hot). if_flatness: 0 dB at every
       corner. Measurement tests cover a drooping response (exactly 0 dB).
   * - R11
     - A settling figure whose final values come from the same short run
       passes however long the settling takes.
     - medium
     - Final values from a separate operating point, whose supply current is
       itself held to the static budget, and a 62 us run.
     - startup row met; startup_reference_current row: 7.33 to 8.35 mA
       against 6.0 to 11.1 mA, met. The enable-edge and supply-loss benches
       (cases V2, V3) are judged the same way.
   * - R12
     - The CPU budget left out the planted faults' reruns and the start-up
       run.
     - medium
     - Faults aimed at function_typical at tt, start-up with the LO at rest.
       The model's fault reruns the model bench at every corner and LO.
     - ``make check`` (tests and both configurations, faults included) took
       18 min 20 s on 8 cores (102 CPU-minutes) with the extracted TIA.
   * - R13
     - A DC sweep of the TIA cannot see the AC-coupled auxiliary path, so a
       model fitted to it misses gain and IIP3.
     - medium
     - The model takes its gain from an AC run and its transfer curve from a
       block transient at 10 MHz with stepped amplitudes.
     - model_agreement row: 0.33 dB worst, met. model_iip3: -14.4 dBm worst,
       met (case M5 below).
   * - L1
     - The auxiliary path is AC coupled, so at low IF the gate resistors'
       noise, which rises as 1/f^2 below 10 MHz, raises NF; no row looked
       below 5 MHz and the user had no lower IF limit.
     - high
     - The datasheet gives 1 MHz as the lowest IF, and two rows of the
       project's own hold it: NF at 1 MHz and gain droop at 1 MHz. R_g went
       from 0.45 and 0.33 Mohm to 3.6 and 2.6 Mohm, eight times, which
       lowers the gate resistors' noise eight times, and a pulse bypasses
       R_g for 8.6 to 12 us after power-up so the start-up limit still
       holds. The cost is 12.4 mm of res_high_po 0.35 um wide for each TIA
       (case V4). The suggested 2.5e-15
       s F (0.1 added to F at 1 MHz) was not needed for 6.5 dB.
     - low_if_nf: 6.22 dB at ss_hot, 5.20 dB at tt (9.15 and 7.51 dB before
       the change), met. low_if_droop: within 0.02 dB, met.
       power_up_bypass and startup rows met.

The plan's remarks on the resistor sink were borne out: the sink's own noise
term is R_sb^2/(4 R_s R_sink) rather than 4 R_s/R_sink, which is why the sink
is 2.7 kohm and the main-path current 0.15 mA. The NF estimate assumes ideal
25% commutation, so it cannot see LO gaps or overlap; the conversion bench
prints both.

Review of the landed receiver and of the layout plan
----------------------------------------------------

The first landed receiver was then read as at a design review, from its
netlists, its conversion waveforms and a set of runs outside the project's
benches, and the layout plan was read against the TIA netlist, the benches and
the kit's Magic generators. The table below keeps those cases in the same form.
Extracted figures are from ``signoff run signoff/devmfrx.toml`` as above, and
the schematic figures from ``signoff sim signoff/devmfrx.toml ... --schematic``
on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and result so far
   * - V1
     - The conversion run's operating point is taken with the LO at rest, so
       the mixer's common node floats near 0.1 V, and the output common mode
       was still rising by 30 to 47 mV across the measured IF period.
     - medium
     - The record starts at 300 ns instead of 100 ns, in the conversion and
       the bandwidth benches alike. The drift across the record (the common
       mode's mean over the last tenth less the first tenth, worse of I and
       Q) is printed as cm_drift_mv.
     - conversion_settled row (at most 2 mV): 0.96 mV worst (ss_cold,
       0.5 GHz), met at every corner. On the schematic at tt, image rejection
       rose from 86.8 to 109.2 dB and gain moved by less than 0.01 dB.
   * - V2
     - With nc_en low the auxiliary gates follow their clamped bias lines.
       When nc_en rises they return through R_g and C_c alone, because the
       bypass pulse fires only at power-up.
     - high
     - An nfet empties the power-up ramp capacitor while nc_en is low, and
       the pulse chain ends in a NOR with nc_en_b, so the bypass fires on the
       enable edge.
     - enable_edge bench, enable_settling row (at most 30 us): 1.4 to 2.0 us,
       met (145 to 261 us before the change, schematic).
   * - V3
     - The ramp capacitor discharges only through a junction, so a short loss
       of supply or a dip to half supply does not re-arm the pulse, and the
       receiver took up to 146 us to settle.
     - high
     - A supply detector (a pfet with its gate at vss against a 0.6 uA
       mirror of ibias, and an lvt inverter) empties the ramp while vdd is
       below 1.20 to 1.35 V (a DC sweep of the bias block alone, made
       outside the project's benches).
     - supply_loss bench at three cases (0 V for 1 us and 10 us, half
       supply for 10 us), supply_loss_settling row: 0.52 to 4.34 us, met, the
       bypass firing in every case. At the crossings 0.31 to 1.17 us.
   * - V4
     - The review table gave about 25 mm of res_high_po for each TIA, and a
       failure note blamed binning by total width for a model abort.
     - low
     - The four gate resistors hold 2 x (3584 + 2624) um, 12.4 mm a TIA, and
       are drawn as 12,416 um of 0.35 um poly in four meanders. The abort was
       reproduced only without ``ngbehavior=hsa``; under ``hsa`` the device
       runs, so its cause in the sizing run is unknown.
     - doc/failures.rst; LVS of the drawn TIA.
   * - D1
     - The TIA's resistors used the generic res_high_po model, while Magic
       extracts drawn resistors under their width-specific names, and the kit
       draws no 1 um or 2 um resistor.
     - high
     - Every resistor takes a kit width (0.35, 1.41 or 2.85 um) and its
       width-specific model, with the length resized to keep its value. In
       the models that the sign-off loads the generic and width-specific
       models give the same value (100.5 kohm for 100 um at 0.35 um, tt), so
       the 13% difference seen elsewhere did not appear here.
     - lvs of signoff/devmfrx_tia.toml: match. Every row rerun on the
       schematic and met.
   * - D2
     - The noise bench read device noise by inner instance names, which
       extraction renumbers, so every NF row would fail on the extracted TIA.
     - high
     - The locked NF figures use only the bench's own source resistors. The
       per-device shares come from a separate schematic bench,
       ``make noise-shares``, recorded in sweeps/noise_shares.txt.
     - nf, nf_mismatch, nf_rise_without_cancellation, low_if_nf and
       low_if_droop rows run on the extracted TIA: 4.86 dB, 40 of 40, 4.57 dB,
       6.22 dB and 0.02 dB worst, all met.
   * - D3
     - The neutralising loop has about 2.3 dB of margin to spare, some 60 fF
       of extra coupling from an output to the other half, and a strap across
       the other half's capacitors would add 13 to 20 fF.
     - high
     - Each half's C_c units sit over its own half, both C_ntr sit on the
       axis, and the outputs never cross each other or run beside the other
       half's baseband, neutralising or auxiliary-gate nets.
     - output_coupling row of signoff/devmfrx_tia.toml (at most 20 fF):
       9.69 fF, all of it Magic's met3 to met4 overlap under the C_ntr unit
       itself; routes add under 0.01 fF. tia_stability on the drawn TIA alone:
       8.62 dB worst (ss_cold), met.
   * - D4
     - The CMFB margin (49.5 degrees, ff_cold, NC off) was taken with bare
       outputs, and the drawn wiring could take its spare.
     - medium
     - Before drawing, 50 fF on each output and 15 fF on the mirror node
       gave 48.4 degrees. The first extracted TIA gave 46.1 degrees, because
       each output carries 119 fF of drawn wiring, so the compensation went
       from 6 to 8 MIM units (10.2 to 13.6 pF).
     - cmfb_stability row: 51.8 degrees worst (ff_cold, NC off), extracted,
       and 55.1 degrees on the schematic, met.

Two findings went beyond the review. The drawn TIA's own stability row is
judged on the TIA alone, with its four bias currents from the testbench,
because every cell that a configuration of kind analog simulates must be
drawn and the bias block is not. That bench gives the same margins as the
receiver's within 0.35 dB and 0.7 degrees. Magic also counts the met3 to met4
overlap inside every MIM unit as wiring capacitance, about 4.5% of each
capacitor and 2.6 pF of the cell's 3.75 pF, so the extracted figures carry
that small excess.

Review of the real-number model
-------------------------------

The model was then read for each way in which it could disagree with the
transistors. The table below keeps those cases. Agreement figures are from the
model bench of ``signoff run signoff/devmfrx.toml``, which extracts every
parameter at the corner it judges, runs the model in Icarus and runs the whole
receiver with the conversion bench's drive. The earlier figures quoted in the
fourth column come from the same bench run with ``signoff sim`` before each
fix, or from a scratch Python copy of the model's equations where that is said.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and result so far
   * - M1
     - A parameter taken at another corner. The switch resistance runs from
       6.2 to 13.4 ohm over the corners and the TIA's cubic term from -0.012
       to -0.16 per V2. The model with typical parameters (33.86 dB at 1 GHz)
       stands 2.05 dB above the transistors at ss_hot (31.81 dB).
     - high
     - The model bench runs every block at the corner of the row it prints,
       through that corner's header, in the same command. No parameter is
       kept between runs or taken from the receiver run it is compared with.
     - model_agreement row: 0.10 to 0.33 dB over the four corners and both
       LOs, met. The parameters of each corner are listed in the datasheet.
   * - M2
     - The conduction window. The gate is above the switch's threshold for
       24.8% of the period at tt and 1 GHz, but the conductance tapers over
       each edge. A rectangular window of that width read 0.2 dB high, and
       one of the mean conductance over its peak (21.7%) 0.85 dB low (scratch
       Python copy, tt, 1 GHz).
     - medium
     - The window is that of a rectangular switch of the peak on-resistance
       that passes the same mean current from the 50 ohm source, found from
       the buffer's gate waveform through a DC sweep of the mixer's own
       switch. The step is split at every window edge.
     - model_agreement row as above. The window is 21.1 to 24.9% over the
       corners, printed as model.window_pct.
   * - M3
     - The TIA's input at LO rates. Taken as r_in with a negative capacitance
       fitted at 10 MHz, the baseband node discharged through r_in during the
       1.5 ns hold at 0.5 GHz. The TIA's input is a resistance in series with
       about 280 nH up to its resonance near 250 MHz.
     - high
     - The TIA input is modelled as r_in in series with l_in, both from the
       10 MHz input impedance, and the mixer's common node gets its own
       capacitance (c_x, 0.29 to 0.35 pF).
     - First model run: 1.51 dB at ff_cold and 0.5 GHz, missed, and 0.45 to
       0.55 dB at tt and ss_cold at 0.5 GHz. After the fix, model_agreement:
       0.33 dB worst, met.
   * - M4
     - Two windows that meet within one step. At ff_cold the window is 24.9%
       and adjacent windows are 2 ps apart, less than the 31 ps step at
       0.5 GHz. Charging each switch by its share of the step turned both on
       for the whole step and shorted two N-path capacitors.
     - medium
     - Each step is split at the window edges inside it, and the roll-off is
       stepped once on the step's mean input.
     - Before the fix: 0.41 dB low at ff_cold and 0.5 GHz with 64 steps,
       0.28 dB high with 256. After it, 64 and 256 steps differ by at most
       0.19 dB (scratch runs of the model bench's parameters at six corner
       and LO pairs). The model's own tests hold I and Q within 0.05 dB with
       windows off the step grid.
   * - M5
     - The TIA's curve at large swing. A DC sweep cannot see the AC-coupled
       auxiliary path, and the curve sets the model's IIP3.
     - medium
     - The curve comes from a 10 MHz transient of the TIA with the mixer's
       on-state source at eight levels up to 1.3 V differential (1.25 dB of
       compression), fitted with the fundamental and the signed third
       harmonic together.
     - model_iip3 (stretch, at least -18 dBm): -14.4 dBm worst (ss_hot),
       -11.3 dBm at tt. ``make iip3`` on the transistors at tt gives -9.8 and
       -10.0 dBm at -45 and -40 dBm per tone.
   * - M6
     - A slip in a circuit that the model does not follow.
     - medium
     - The planted fault narrow_switches draws the switches at a tenth of
       their width. The model's r_on follows from 9.56 to 92.1 ohm at tt.
     - model_gain row (at least 26 dB) fails at ss_hot with the fault, where
       the model reads 23.98 dB; the model still agrees with the transistors
       within 0.2 dB.

The model is 0.1 to 0.33 dB above the transistors at every corner. The cause
of that offset was not isolated. The model leaves out the switches' off-state
conductance, the charge that the LO edges inject and the TIA's negative input
resistance above its resonance.
