Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, each hunting one kind of failure by hand
calculation. A second reading of the plan later added case L1. The table below
keeps each failing case, its severity, what was done and the run that covers
it. Results are from the benches of signoff/devmfrx.toml at the four locked
corners, run with ``signoff sim`` on the netlists of the last repairs (the
same runs that ``signoff run`` makes), with the extracted netlist of the drawn
TIA in both channels and the other blocks from their schematics, unless the
last column names another run.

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
       ss_hot, 0.001 at tt. startup row: 0.76 to 1.07 us, met (14.4 to
       27.1 us with the first R_g and no bypass). power_up_bypass row:
       release at 8.55 to 12.04 us.
   * - R2
     - C_N of 4 pF does not hold charge through the 1.5 ns off time at
       0.5 GHz, so gain and S11 fall at ss_hot.
     - high
     - C_N 10.1 pF, Cdc 61 pF, the Cdc bottom plate (0.2 pF) placed on the rf
       pin and carried in its wire load.
     - gain row at 0.5 GHz, ss_hot: 31.65 dB (limit 26). s11 row at 0.5 GHz,
       ss_hot: -10.13 dB (limit -8). Both met.
   * - R3
     - With lo_90 a quarter period after lo_0 a tone above the LO lands at
       -f_IF, so a figure taking +f_IF as wanted passes a swapped Q.
     - medium
     - Image rejection is the -f_IF bin of I + jQ over its +f_IF bin.
     - function_typical row: 84.4 dB at tt. function row: 83.9 dB worst
       (ss_hot, 1 GHz), both with perfect matching (case V5 for mismatch). Measurement tests: Q = -sin gives over +60 dB, Q = +sin
       under -60 dB, Q = 0 gives 0 dB. The swapped-phase fault is caught.
   * - R4
     - Slow LO edges at ss_cold leave the switch conducting for 17% of the
       period, a 2.5 to 3 dB gain loss.
     - high
     - Two-inverter buffer with fan-out 2.8 and 2.1 and a strong last pfet,
       first stage skewed to widen the pulse. The model's threshold at the
       baseband level is 0.86 V at ss_cold (turn-on near 1.26 V), higher than
       the plan's 1.1 V.
     - conversion bench, 1 GHz: conduction 22.8% at ss_cold, overlap 0.35% at
       ff_cold (printed as conduction_pct and overlap_pct). At the
       crossings (``make crossings``, schematic) conduction stays within 24.2
       to 25.5% and overlap under 0.48%. The model takes its window from a
       block run of buffer and switch at each corner (case M2 below):
       21.3 to 24.9% of the period.
   * - R5
     - C_c of 1 pF against the gate and its Miller part divides the auxiliary
       signal to about 0.6, so gain at ss_hot falls to 26.1 dB.
     - high
     - C_c at least ten times the gate's capacitance with its Miller part
       (0.86 pF and 1.21 pF), divider 0.91.
     - gain row at ss_hot: 31.65 dB, met.
   * - R6
     - The mirror's uncancelled noise was left out of the budget, which gives
       6.3 to 6.7 dB at ss_hot.
     - high
     - I1 0.15 mA with N = 4 (at the plan's power), pfet_01v8_lvt mirror at
       L 0.5 um, lvt common-gate and auxiliary nfets for low flicker noise,
       per-device noise printed by a schematic bench (``make noise-shares``).
     - nf row: 4.87 dB at ss_hot, 3.96 dB at tt, met. nf_mismatch: 1 in
       every sample at every corner.
   * - R7
     - The fast corner had low passives, so ff and cold with high capacitance,
       the neutralising loop's worst case, never ran.
     - medium
     - The locked corners cross process and passives.
     - tia_stability at ff_cold: 9.12 dB, met. ``make crossings``
       (sweeps/crossings.txt, schematic) runs conversion, stability, noise,
       start-up, enable-edge and supply-loss benches at ten crossings; no
       row is missed, and the least margins are 7.97 dB (ss, 1.98 V, -40 C)
       and 53.9 degrees (fs, -40 C).
   * - R8
     - C_ntr of 0.3 pF gives a neutralising loop gain of 0.52 to 0.63 and up
       to 3.1 dB of peaking; on an auxiliary gate it latches.
     - high
     - C_ntr 0.206 pF from each output to the other half's baseband node,
       never on an auxiliary gate.
     - tia_stability row: 8.97 dB worst (ss_cold), met. peaking 0 dB at every
       corner. ``make ntr-sweep`` (sweeps/ntr_sweep.txt, schematic): at half
       C_ntr the margin is 13.9 dB worst; at twice C_ntr it is 3.2 dB at
       ss_cold, below the limit, so the drawn C_ntr must stay well below
       twice its value (case D3). The CMFB margin holds at 48.8 degrees even
       then.
   * - R9
     - With nc_en low r_out rises 1.8 times, and neither the CMFB margin nor
       the neutralising loop was run in that state.
     - medium
     - Both states print under the same figure names; the CMFB amplifier has
       lvt loads, a 20 uA tail and 13.6 pF compensation for the NC-off r_out
       (case D4).
     - cmfb_stability row: 51.2 degrees worst (ff_cold, NC off), met. The
       neutralising loop has more margin with NC off (14.0 to 18.7 dB), not
       less as the finding expected.
   * - R10
     - Forty equal-phase tones at -50 dBm overload the outputs, and a
       drooping response makes a peaking figure negative.
     - medium
     - Schroeder phases, -65 dBm per tone, peaking taken over the in-band
       points with 10 MHz included.
     - if_bandwidth: 132.5 MHz worst (ss_hot). if_flatness: 0 dB at every
       corner. Measurement tests cover a drooping response (exactly 0 dB).
   * - R11
     - A settling figure whose final values come from the same short run
       passes however long the settling takes.
     - medium
     - Final values from a separate operating point, whose supply current is
       itself held to the static budget, and a 62 us run.
     - startup row met; startup_reference_current row: 7.23 to 8.49 mA
       against 6.0 to 11.1 mA, met. The enable-edge and supply-loss benches
       (cases V2, V3) are judged the same way.
   * - R12
     - The CPU budget left out the planted faults' reruns and the start-up
       run.
     - medium
     - Faults aimed at function_typical at tt, start-up with the LO at rest.
       The model's fault reruns the model bench at every corner and LO.
     - ``make check`` (tests and both configurations, faults included) took
       18 min 20 s on 8 cores (102 CPU-minutes) with the extracted TIA; the
       later receiver took 250 CPU-minutes, and case B3 brought CI back
       within its budget.
   * - R13
     - A DC sweep of the TIA cannot see the AC-coupled auxiliary path, so a
       model fitted to it misses gain and IIP3.
     - medium
     - The model takes its gain from an AC run and its transfer curve from a
       block transient at 10 MHz with stepped amplitudes.
     - model_agreement row: 0.34 dB worst, met. model_iip3: -13.9 dBm worst,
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
     - low_if_nf: 6.21 dB at ss_hot, 5.20 dB at tt (9.15 and 7.51 dB before
       the change), met. low_if_droop: within 0.03 dB, met. Under mismatch
       the 1 MHz NF is printed, not held, and stays at or below 6.40 dB
       (case V9).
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
     - The record first moved from 100 to 300 ns, in the conversion and the
       bandwidth benches alike; to shorten the runs (case B3) the LO drive
       now starts with lo_0 high, so one switch holds the common node at the
       operating point, and the record starts 150 ns after the LO. The drift
       across the record (the common mode's mean over the last tenth less
       the first tenth, worse of I and Q) is printed as cm_drift_mv.
     - conversion_settled row (at most 2 mV): 1.20 mV worst (ss_hot,
       0.5 GHz, extracted), met at every corner. On the schematic at tt,
       the 300 ns start raised the nominal image rejection from 86.8 to
       109.2 dB; with the 150 ns record it is 83.9 to 87.6 dB over the
       corners, the residue of what still settles, far above the figure
       that mismatch sets (case V5).
   * - V2
     - With nc_en low the auxiliary gates follow their clamped bias lines.
       When nc_en rises they return through R_g and C_c alone, because the
       bypass pulse fires only at power-up.
     - high
     - An nfet empties the power-up ramp capacitor while nc_en is low, and
       the pulse chain ends in a NOR with nc_en_b, so the bypass fires on the
       enable edge.
     - enable_edge bench: the operating point returns in 0.90 to 2.36 us
       (145 to 261 us before the change, schematic); the enable_settling row
       (at most 30 us) now judges the ready time, 8.38 to 11.89 us, met
       (case V7).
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
       supply for 10 us): the operating point returns in 0.68 to 5.79 us,
       the bypass firing in every case; the supply_loss_settling row now
       judges the ready time, 8.34 to 11.86 us, met (case V7).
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
       low_if_droop rows run on the extracted TIA: 4.87 dB, 40 of 40, 4.56 dB,
       6.21 dB and 0.03 dB worst, all met.
   * - D3
     - The neutralising loop has about 2.3 dB of margin to spare, some 60 fF
       of extra coupling from an output to the other half, and a strap across
       the other half's capacitors would add 13 to 20 fF.
     - high
     - Each half's C_c units sit over its own half, both C_ntr sit on the
       axis, and the outputs never cross each other or run beside the other
       half's baseband, neutralising or auxiliary-gate nets.
     - output_coupling row of signoff/devmfrx_tia.toml (at most 20 fF):
       9.78 fF, of which 9.69 fF is Magic's met3 to met4 overlap under the
       C_ntr unit itself and the rest the offset servo's tracks.
       tia_stability on the drawn TIA alone: 8.84 dB worst (ss_cold), met.
   * - D4
     - The CMFB margin (49.5 degrees, ff_cold, NC off) was taken with bare
       outputs, and the drawn wiring could take its spare.
     - medium
     - Before drawing, 50 fF on each output and 15 fF on the mirror node
       gave 48.4 degrees. The first extracted TIA gave 46.1 degrees, because
       each output carries 119 fF of drawn wiring, so the compensation went
       from 6 to 8 MIM units (10.2 to 13.6 pF).
     - cmfb_stability row: 51.2 degrees worst (ff_cold, NC off), extracted,
       and 55.0 degrees on the schematic, met.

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
     - model_agreement row: 0.09 to 0.34 dB over the four corners and both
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
     - model_agreement row as above. The window is 21.3 to 24.9% over the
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
       0.34 dB worst, met.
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
     - model_iip3 (stretch, at least -18 dBm): -13.9 dBm worst (ss_hot),
       -10.6 dBm at tt. ``make iip3`` on the transistors at tt gives
       -9.7 dBm at -40 dBm per tone; at -45 dBm per tone a residue near
       -67 dBc in the IM3 bins gives -12.3 dBm (the datasheet, Section 10).
   * - M6
     - A slip in a circuit that the model does not follow.
     - medium
     - The planted fault narrow_switches draws the switches at a tenth of
       their width. The model's r_on follows from 9.56 to 92.1 ohm at tt.
     - model_gain row (at least 26 dB) fails at ss_hot with the fault, where
       the model reads 23.98 dB; the model still agrees with the transistors
       within 0.2 dB.

The model is 0.09 to 0.34 dB above the transistors at every corner. The cause
of that offset was not isolated. The model leaves out the switches' off-state
conductance, the charge that the LO edges inject and the TIA's negative input
resistance above its resonance.

Repairs of the landed receiver
------------------------------

The receiver with every row met was read again, from its netlists, its
conversion waveforms and runs beyond its own benches: what CI costs, how the
figures that depend on matching hold up, what the LO leaves on the outputs and
the RF pin, and when the receiver is ready after each event. The table keeps
each case in the same form. "Extracted" figures are from ``signoff sim
signoff/devmfrx.toml BENCH`` at the four locked corners on the netlists of
this repair, with the drawn TIA's extraction in both channels and the other
blocks from their schematics, as in ``signoff run``; "schematic" figures add
``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and result so far
   * - B3
     - A fresh clone's CI run took 43 min 36 s on 8 cores and 250
       CPU-minutes of user time, past CI's 120 minutes on a 2-core machine.
       The model bench (8 runs, about 67 CPU-minutes), conversion (8 runs,
       57), bandwidth (4 runs, 39) and the narrow-switch fault (the model
       command again at 8 points, about 65) took most of it.
     - high
     - The LO drive starts with lo_0 high, so at the operating point one
       switch holds the mixer's common node at the baseband level and the
       start-up kick is gone; the conversion and bandwidth records then start
       150 ns after the LO (the transients end at 252 and 352 ns) with a
       10 ps step limit. The model bench's stepped-tone TIA run uses 1 ns
       steps. The narrow-switch fault is caught by model_gain on a new
       command, model_fit, which fits the model and runs it without the
       whole receiver. Whole-receiver mismatch stays in ``make mismatch``.
     - The final CI run (``.ci/run`` in a fresh clone of commit bb1c874
       with an empty HOME, 8 cores, nothing else running) took 16 min 26 s
       and 101.2 CPU-minutes of user time (1.5 of system), against 250
       before: the model bench 29.0 run-minutes, conversion 21.4, bandwidth
       16.7, the short mismatch bench 9.4 and both faults of the receiver
       5.2 (table below). Gain moved by at most
       0.012 dB and S11 by 0.037 dB with the shorter records, and the
       conversion_settled row holds at 1.20 mV worst (ss_hot, 0.5 GHz,
       extracted).
   * - V5
     - Image rejection was quoted as 106.5 dB, the figure of perfect
       matching. Whole-receiver mismatch samples at tt and 1 GHz gave 29.1
       to 67.4 dB, median 36.4 dB, one of 24 under 30 dB (schematic), and
       28.5 to 59 dB, median 35.0 dB, one of 23 under 30 dB (extracted). The
       I/Q gain difference (sigma 0.30 dB) weighs more than the phase.
     - high
     - A short mismatch bench (benches/mismatch.sp): the bias block and the
       I and Q TIAs, each input fed by the mixer's on-state source with no
       DC block, give the TIAs' gain and phase difference at 10 MHz; the four
       buffers and switch gates give the LO windows' phase and width
       differences over 8 LO periods after 4 of lead-in; the standard
       image-rejection formula combines them. Its sensitivities put two thirds of the gain variance
       on the CG mirrors MPCGI and MPCGQ (W 10 L 1), now W 40 L 4 from a
       master of their own (MP0B), which takes the TIAs' gain difference from
       a sigma of 0.25 to 0.14 dB on the schematic.
     - image_rejection_mismatch row (own, at least 30 dB in 95% of 40
       samples at tt, 1 GHz): 40 of 40, 33.6 to 62.9 dB, gain difference
       sigma 0.132 dB, phase error sigma 0.21 degrees (extracted).
       ``make mismatch`` (sweeps/mismatch.txt) sets 24 whole-receiver
       samples beside it: see the datasheet, Section 5.3.
   * - V6
     - The output ripple at f_lo (30 mV peak differential at tt, 1 GHz,
       beside 53 mV of wanted signal at -50 dBm), the common mode at 2 f_lo
       and the RF pin's LO emission went unreported.
     - medium
     - The conversion bench prints ripple_flo_mv, ripple_2flo_mv,
       cm_ripple_flo_mv, cm_ripple_2flo_mv and emission_flo_dbm to
       emission_4flo_dbm (into 50 ohm), read from the record's spectrum at
       the LO harmonics. No row holds them: the specification sets no limit,
       and the ripple lies far above the IF band.
     - conversion bench at every corner (extracted): differential ripple at
       f_lo 20.0 to 34.9 mV at 1 GHz and 44.7 to 76.2 mV at 0.5 GHz; the
       4 f_lo product on the RF pin -52.1 to -36.0 dBm, the f_lo to 3 f_lo
       products under -114 dBm nominal. The datasheet gives every figure
       and the f_lo emission under mismatch.
   * - V7
     - The datasheet called 0.73 us the settling after power-up, while the
       bypass pulse holds R_g shorted by about 3 kohm until 8.6 to 12.9 us,
       with the auxiliary path's high-pass near 5 MHz meanwhile (an NF near
       8 dB at 10 MHz by hand estimate).
     - medium
     - The start-up, enable-edge and supply-loss benches print ready_ns, the
       later of the operating point within 2% and the end of the pulse. The
       enable_settling and supply_loss_settling rows judge ready_ns, and a
       row of the project's own, power_up_ready, holds it after power-up
       (the locked start-up row keeps its own figure). The datasheet calls
       it the settling time.
     - power_up_ready 8.37 to 11.86 us, enable_settling 8.38 to 11.89 us,
       supply_loss_settling 8.34 to 11.86 us (at most 30 us, extracted);
       the end of the pulse is the later event in every run.
   * - V8
     - Nothing printed the output offset. In whole-receiver mismatch samples
       at tt, 1 GHz, extracted, the differential I and Q offsets had a sigma
       near 33 mV, up to 94 mV in 23 samples, beside 53 mV of wanted signal
       at -50 dBm and a clipping level near 1 V differential. Each half's
       auxiliary nfet and pfet (1.3 mA) take their currents from separate
       bias diodes, and the CMFB corrects only the common mode.
     - high
     - The short mismatch bench prints each TIA's differential offset from
       an operating point. Before the fix, 40 samples at tt (extracted) gave
       -83.5 mV at 3 sigma on I and 76.2 mV on Q, M2N alone half of the
       variance. An offset servo now senses the outputs with an lvt pair
       (W 16 L 0.5, 40 uA tail). The M2P bias diode is split into two pfets
       (W 10 L 0.25), one for each half's gate bias, joined to the common
       diode node through 4.8 kohm each, and the pair's crossed drains pull
       on those two gate biases, which reach the M2P gates through R_g. The
       loop gain is near 18 below a few kHz, with the single pole of R_g and
       C_c, so the 1 MHz IF keeps its gain (low_if_droop row).
     - output_offset_i and output_offset_q rows (own, within 50 mV at
       3 sigma of 40 samples at tt): -7.65 and 7.85 mV, sigma 2.4 and
       2.6 mV (extracted). The servo drawn in the TIA: DRC clean, LVS match,
       tia_stability 8.84 dB worst, output_coupling 9.78 fF
       (``signoff run signoff/devmfrx_tia.toml``).
   * - V9
     - Found while checking V8: the noise bench's 40 mismatch samples at each
       corner print the 1 MHz NF, which no row holds under mismatch. With the
       offset servo and the new CG mirrors the worst sample reaches 6.74
       (tt), 7.09 (ss_hot), 7.58 (ss_cold) and 6.95 dB (ff_cold), and 1, 5,
       2 and 1 of 40 samples exceed 6.5 dB (7.72 dB worst on the schematic);
       before them the same bench gave at most 6.00 dB at ss_cold.
     - medium
     - In the worst samples the excess is flicker noise of the bias block's
       MN0 and MN1B, common to both halves, which reached both M1 gates
       through the CG gate filter (10 kohm with CCG, corner near 8.8 MHz).
       An AC current on ibias reached the differential output 290 times more
       strongly in the worst extracted sample at ss_cold than in an ordinary
       one, and holding vcg at AC ground removed it. The TIA's CG gate filter
       is now 0.36 Mohm (res_high_po_0p35, L 353.5 um) with CCG, a corner near
       0.2 MHz. It first broke start-up at ss_cold (case V10) and was
       withdrawn, and it stays in now that V10 is fixed. A 1 Mohm, 5 pF
       bias-side filter was also tried and withdrawn (doc/failures.rst).
     - low_if_nf_mismatch row (own, at most 6.5 dB in 95% of the noise
       bench's 40 samples at every corner, extracted): 40 of 40 at every
       corner, worst 5.37 (tt), 6.35 (ss_hot), 5.03 (ss_cold) and 4.46 dB
       (ff_cold). The nf_mismatch row (10 MHz, at most 7 dB) is met in 40
       of 40 at every corner. Start-up settles in 2.82 to 4.52 us, the CG
       bias being the last to arrive.
   * - V10
     - Found while trying fixes for V9: with the outputs near 0 V the servo
       pair carries no current, so no current flows in its 4.8 kohm loads
       and both M2P gate biases sit about 50 mV above their operating point;
       M2P is then weak and holds the outputs low until the auxiliary gates
       settle. A slower CG bias at power-up (either V9 filter) entered that
       state at ss_cold: the supply current was 17% low at 62 us with the
       TIA filter, and start-up took 10.5 us instead of 0.80 us with the
       bias filter.
     - high
     - A catch pair (nfet_01v8_lvt W 8 L 0.5, gates on vref) shares the
       servo's tail and feeds the two M2P gate biases equally, so each bias
       carries 20 uA at any output common mode. With both outputs at 0 V the
       biases move by at most 2.1 mV instead of 51 to 68 mV (operating points
       of the TIA alone). The catch takes about 30% of the tail in
       operation, so the servo's loop gain is 11 to 21 instead of 15 to 29.
       The bypass switches are now transmission gates (case S2 of the
       start-up review), which conduct at 17 kohm or less from 0.4 to 1.0 V
       at ss_cold.
     - output_release_settling row of the drawn TIA (own, at most 10 us):
       both outputs held near 0 V through 20 ohm for 10 us with settle low,
       then released. Output CM and supply current within 2% in 0.53 to
       0.74 us; before the catch pair 46.3 to 58.6 us, with the M2P gates
       9 to 19 mV high at the release. startup, enable_edge and supply_loss
       met at every corner with the 0.36 Mohm filter (Section 7 of the
       datasheet). 40 mismatch samples of the start-up bench at ss_cold
       (outside CI, extracted): lowest output common mode 0.805 V, every
       sample ready within 20.5 us. output_offset_i and output_offset_q:
       -10.18 to 10.84 mV and -11.60 to 10.82 mV at 3 sigma (extracted).

Start-up in any order
---------------------

The repaired receiver was then run outside its own benches with the supplies
and the reference in the orders that a chip gives them: supply ramps of
20 ns, 20 us and 200 us, the reference or nc_en 50 us late, and in-range
supply steps, at the four corners with the LO at rest and the TIA extracted.
Every case settled within 30 us only when all supplies and the reference rose
together in 200 ns. The plan's answer was read against the netlists by hand
calculation and changed where marked. The table keeps each case in the same
form. Figures are from ``signoff sim signoff/devmfrx.toml BENCH`` at the four
locked corners with the drawn TIA's extraction in both channels and the other
blocks from their schematics; the start-up matrix runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and result so far
   * - S1
     - With vdd, vddlo and the reference's supply ramped from 0 in 200 us
       (ibias and nc_en with them), the bypass pulse ended at 1.25 to 1.44 V
       while the supply still rose. The pfet auxiliary gates follow their
       supply-referred bias only through R_g C_c (36 us) and lagged it by
       about 0.3 V: the supply current peaked at 17.3 mA at tt and 24.2 mA
       at ff_cold, the output common mode sat at 0.13 V at ss_cold, and the
       supply current came within 1% only 100 to 140 us after the ramp.
     - high
     - The one-shot pulse is replaced by a bypass that answers movement of
       the pfet gates' bias at any time. A replica of bp_aux_i in the bias
       block (a pfet diode on its own ibias mirror, carrying none of the
       TIA's signal) drives a copy through 4 Mohm into 1.8 pF (6.9 to
       11.4 us). Two window comparators hold the timer empty while the
       replica and its copy differ by more than 6.7 to 11.9 mV, which keeps
       the bypass on through any ramp faster than 0.8 to 1.04 mV/us and for
       a minimum on-time of 2.2 to 3.1 us after it ends. The first
       behavioural model of this control watched bp_aux_i itself, which a
       strong tone moves by about 30 mV (doc/failures.rst).
     - slow_ramp_ready row (own, at most 30 us after the supply is within
       1%): 12.5 to 19.7 us, worst ff_cold. The lowest output common mode after
       the bypass is within 0.4 mV of its operating point and the largest
       supply current within 0.3%. ``make startup-matrix`` (schematic):
       ramps of 20 ns to 1 ms ready within 21.3 us at every corner.
   * - S2
     - With the supplies up in 20 ns and ibias 50 us later, the CG path's
       turn-on kicked g2np to 0.97 V through C_c at ss_cold; the W 1 um nfet
       bypass switch, its source at 0.77 V, barely conducted, and the
       outputs fell to 0.04 V and recovered through R_g about 90 us later.
     - high
     - The bypass switches are transmission gates of nfet_01v8_lvt and
       pfet_01v8_lvt (W 2 L 0.5) with an inverter in each half, 17 kohm at
       most from 0.4 to 1.0 V at ss_cold and 0.8 pA off at 85 C. A reference
       detector (an ibias mirror against two lvt pull-ups) holds the bypass
       while ibias is below 13 to 48% of 20 uA, and the replica moves when
       the reference arrives, so the bypass ends only after the bias lines
       have stopped.
     - late_reference_ready row (own, at most 30 us after ibias is within
       1%): 10.2 to 19.9 us, worst ff_cold. The start-up matrix runs the
       reference 50 and 100 us late with 20 ns to 1 ms ramps.
   * - S3
     - A supply step of 1.8 to 1.62 V in 1 us at tt took the output common
       mode to 0.29 V and the supply current from 8.2 to 4.2 mA; the step
       back took them to 1.36 V and 12.8 mA and settled in 113 us. The pulse
       fired only once, from the supply detector.
     - high
     - The movement detector answers a step in either direction. Beyond 20
       to 35 mV two snap comparators close lvt switches across the copy's
       4 Mohm, so only the last 20 to 35 mV of a step decays through it.
     - supply_step_ready and supply_step_back_ready rows (own, at most 30 us,
       0.18 V in 1 us, down from 1.8 and 1.98 V and up from 1.62 V): 10.9
       to 13.9 us after the step and 7.3 to 15.0 us after the step back.
       The planted fault one_sided_snap (the down-going snap switch on its
       twin's gate) gives 33.7 us at tt and 37.5 us at ff_cold and fails
       the first row.
   * - S4
     - A reference that dropped out for 10 us and returned kicked the gates
       as in S2, and nothing re-armed the pulse; the supply detector pulled
       down through a mirror of ibias, so without the reference it read
       "supply good".
     - medium
     - The reference detector re-arms the bypass whenever ibias falls away.
       The supply detector's pull-down is 2.5 Mohm of res_high_po_0p35, so it
       needs no reference; it trips at 1.08 to 1.23 V.
     - Start-up matrix: a 10 us dropout and a supply loss while the
       reference is late, at the four corners (schematic): ready 4.2 to 17.8 us after a dropout and 4.3 to 15.4 us
       after the reference that arrives after a loss, with the output common
       mode within 4 mV of its operating point.
   * - S5
     - The plan's first start-up section judged an enable edge at 30 us,
       against the 15 us that the enable plan sets.
     - medium
     - An en edge stays judged at 15 us. The enable does not exist yet, so
       no row holds it; the receiver's nc_en edge keeps its own row
       (enable_settling, at most 30 us).
     - enable_settling row (nc_en edge); the en row comes with the enable.
   * - S6
     - A copy of the supply lagged by the gates' own 36 us, holding the
       bypass while the supply stands above it, holds it after a fast step
       until the copy itself settles: about 124 us at tt for a 58 mV
       threshold (hand calculation), and with no threshold the pulse need
       never end.
     - high
     - Not built. The movement detector's copy of the pfet bias line has a
       time constant of 6.9 to 11.4 us, and a second threshold (20 to
       35 mV) snaps the copy to the replica after a fast step, so only the
       last 20 to 35 mV decays through the copy's resistor.
     - supply_step rows: 7.3 to 15.0 us; start-up matrix (datasheet,
       Section 7).
   * - S7
     - Counted from the supply at 90%, no circuit can be ready within 30 us
       after a ramp longer than about 340 us, because the output common mode
       and the pfet gate biases follow the supply and cannot enter their 2%
       band before it is within 1 to 2% of its final value.
     - medium
     - A supply event counts from the supply within 1% of its final value
       and the reference from ibias within 1% of its final value; after
       several events the ready time counts from the last. The locked
       start-up row keeps its own figure, from the supply at 90%.
     - The ready-time rows and the start-up matrix use that count.

The receiver drawn as one macro
-------------------------------

The mixer, the LO buffer and the bias block were then drawn, each by a short
Magic script with a configuration of its own, and a top-level script
(layout/devmfrx.tcl) placed them with two copies of the TIA into one macro,
``devmfrx``. Every locked row that instantiates the receiver now runs on one
flat extraction of the macro, with every inter-block wire drawn. B1 comes
from the review of the plan. The other cases were found while drawing and on
the first runs of the macro (D10 later), at the four locked corners with
``signoff sim signoff/devmfrx.toml BENCH`` on the extracted macro.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and result so far
   * - B1
     - Once the mixer and the top level are drawn, the faults narrow_switches
       (a patch of the mixer's schematic) and swapped_lo_phases (a patch of
       spice/devmfrx.spice) no longer reach the simulation, which runs on the
       extraction of the layout scripts, and the 13 ideal wire-load
       capacitors of spice/devmfrx.spice fail the macro's LVS.
     - high
     - The wire loads moved to benches/wire_loads.inc, which make splices
       into build/wired/devmfrx.spice, the receiver of every schematic run
       (``--schematic -D top=build/wired/devmfrx.spice``, make's SCHEMATIC
       flags). narrow_switches patches the mixer's schematic and its layout
       script alike (build ``make netlists layout``), and swapped_lo_phases
       the top level and the macro's script alike, which place the 90 and
       270 degree buffers over each other's gate pads, so LVS matches and
       the extraction carries each slip. A new layout slip of the macro,
       open_bias_row (the bn_cm row left out), is caught by the macro's LVS.
     - Final CI run: swapped_lo_phases is caught by function_typical
       (-7.94 dB at tt), narrow_switches by model_gain (24.18 dB at ss_hot),
       one_sided_snap by supply_step_ready (37.0 us at tt, 41.1 us at ff_cold), and
       open_bias_row by the macro's LVS. The macro's LVS matches with no
       ideal element, and the datasheet (Section 8) sets the estimated wire
       loads beside the macro's extraction (``make wire-loads``).
   * - D5
     - The drawn C_dc (33 units of 30 x 30 um, its bottom plate on rf as the
       schematic has it) loads the RF pin with 495 fF to substrate, against
       the 222 fF that the estimate allowed for the route and the plate. With
       the estimate still counted on top, S11 at ss_cold and 1 GHz was
       -8.44 dB, 0.44 dB inside the limit.
     - medium
     - The estimate leaves the extracted runs (B1), and the bottom plate
       stays on rf: on the common node it would be shared between the four
       phases at every edge. The RF feed is a met5 strap of 4 um over the
       bias block, 156 um long.
     - s11 row, final CI run on the extracted macro: -8.68 dB at ss_hot and
       1 GHz is the worst (-10.12 dB at tt), met with 0.68 dB to spare.
   * - D6
     - The mixer's gate lanes run between vss shields, which keep the four
       gates apart (image rejection at ss_hot and 0.5 GHz rose from 65 to
       83 dB with them), and each drawn gate net carries 88 fF of wiring
       against the 12 fF estimate. The conduction window at the switch gates
       fell to 21.36% at ss_cold and 1 GHz, below the 22% that the rows were
       met with and that the LO generator must hold at 1.1 GHz.
     - medium
     - The LO buffer is resized for the drawn route: MP1/MN1 W 24/8 um and
       MP2/MN2 W 96/32 um (from 15/5 and 42/14 um). Its own row is now
       loaded with 75 fF of route. At tt this costs about 2 mW of power.
     - gate_window row (own, at least 22%, buffer alone): 22.76% worst
       (ss_hot) at 1 GHz and 22.32% at 1.1 GHz. Conversion bench on the
       macro at ss_cold and 1 GHz: 23.63% and gain 34.08 dB, against 21.36%
       and 33.33 dB before; no overlap at ff_cold. Power at tt is 21.33 mW
       (power row, at most 24 mW).
   * - D7
     - Drawing the bias block's mirrors as interdigitated rows with dummies
       needs even finger counts in 13 mirror devices. On the schematic the
       bypass then ended 3.3 us later after power-up at tt (14.07 against
       10.78 us).
     - low
     - The finger counts follow the layout, with the same widths and lengths.
       The movement detector's copy node settles sooner on the extraction,
       so the drawn block releases the bypass at 8.9 us at tt.
     - Ready-time rows on the macro, final CI run: power-up 7.0 to 12.5 us,
       200 us ramp 10.2 to 16.9 us, reference 50 us late 5.3 to 10.2 us,
       supply step and back 5.0 to 6.1 us, all at most 30 us.
   * - D8
     - The macro is 839.7 x 481.6 um (0.404 mm2), against the plan's
       0.25 mm2. The bias block (220 x 155.6 um) under the mixer sets the
       height, and under each TIA 156 um of height carries only the bias and
       baseband rows.
     - low
     - Not changed here. The rows keep the I and Q routes mirror images
       and short of the TIAs' sensitive nets; a smaller bias block, or the
       supply decoupling that a chip wants, can fill the space under the
       TIAs.
     - Macro area (devmfrx.area_um2 of the top-level configuration).
   * - D9
     - With nominal devices the RF pin's emission at f_lo rose from
       -136.5 dBm (TIA alone drawn) to -75.2 dBm on the macro at tt and
       1 GHz, and the f_lo to 3 f_lo products to -75 to -87 dBm at every
       corner. The drawn mixer's baseband routes couple unequally to the
       common node (about 21 fF against 30 fF).
     - low
     - Not changed. The residue lies 14 to 20 dB below the f_lo emission
       that mismatch already gives (-61.6 dBm median, -55.9 dBm worst in
       the whole-receiver samples), so a radio filters it alike.
     - Conversion bench printout (datasheet, Section 5.4); whole-receiver
       samples on the macro not run.
   * - D10
     - The noise benches' source sat at 317 K, not 290 K; every NF above
       read 0.15 to 0.27 dB low.
     - medium
     - Source set to 290 K by dtemp (benches/source_290k.ctl).
     - Known-answer test; low_if_nf_mismatch now misses at ss_hot (21 of 40).

CI cost by configuration and bench
----------------------------------

The table below is the one that the last CI run printed at its end
(``.ci/run`` in a fresh clone of commit 607f8de with an empty HOME, 8 cores,
nothing else running; ``sweeps/cpu_table.py`` over signoff's run folders,
build/signoff/NAME). A run is one tool invocation: an ngspice deck and its
post script count as two, and a planted fault counts the runs of its nested
sign-off. Run-minutes are each run's time from its command file to the last
write of its log, and every run is single-threaded. The run took 36 min 54 s
and 225.8 CPU-minutes of user time (``time bash .ci/run``); the netlist
builds, the layouts and the tests are outside the table. Whole-receiver
mismatch samples, corner crossings, the start-up matrix, two-tone IIP3 and
the sweeps run outside CI, in their make targets.

The same circuits ran twice before: on commit 8abc94e in 28 min 28 s and
169.6 CPU-minutes (170.6 run-minutes: conversion 31.0, model 33.1,
bandwidth 23.8, mismatch 19.5), and on commit fc7fdae in 42 min 47 s and
258.7 CPU-minutes. The only bench change since is the noise decks' source
at 290 K, a few control lines before their first analysis (noise 13.2
against 12.1 run-minutes). The other benches, with no change to their
decks or circuits, ran 1.0 to 1.7 times longer than on 8abc94e (conversion
44.6, model 41.0, bandwidth 35.7, mismatch 25.0 run-minutes), which points
at the machine rather than the project.

The 150 CPU-minutes that case B3 set are not met: 225.8 in this run and
169.6 in the fastest of the three. Against
the last run with only the TIA drawn (166.1 run-minutes), the benches now
simulate the drawn leaves' extractions and one flat extraction of the whole
macro. The short mismatch bench, which holds the bias block, both TIAs, the
four buffers and the mixer, grew from 14.7 to 19.5 run-minutes and the
start-up bench from 6.7 to 8.0; the conversion bench took 31.0 run-minutes
against 30.2 and the bandwidth bench 23.8 against 25.1, both now with KLU,
which solves the receiver's transients and the strong-signal bench about a
quarter faster with the same figures to the last printed digit. The model
bench runs its whole receiver at a 20 ps step limit (0.02 dB of gain), which
brought it from 41.4 to 33.1 run-minutes. The drawn leaves' and the macro's
own configurations add about 4 run-minutes, and the faults that now rebuild
the layouts about 3. No row was dropped or run at fewer corners to save time.
What remains to recover it is the conversion bench's 10 ps step limit (a
20 ps limit is 27% faster and moves the gain by 0.02 dB and the conduction
window by 0.1%) and the bandwidth bench's (19% faster, 1.3 MHz less bandwidth
at ss_cold); both were kept, since the receiver's S11 margin at ss_hot is 0.68 dB.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench, fault or check
     - Runs
     - Run-minutes
   * - devmfrx
     - spec/conversion
     - 16
     - 44.6
   * - devmfrx
     - spec/model
     - 8
     - 41.0
   * - devmfrx
     - spec/bandwidth
     - 8
     - 35.7
   * - devmfrx
     - spec/mismatch
     - 80
     - 25.0
   * - devmfrx
     - spec/supply_loss
     - 24
     - 13.4
   * - devmfrx
     - spec/noise
     - 164
     - 13.2
   * - devmfrx
     - spec/startup
     - 24
     - 11.4
   * - devmfrx
     - spec/model_fit
     - 8
     - 6.8
   * - devmfrx
     - faults/swapped_lo_phases
     - 5
     - 5.9
   * - devmfrx
     - faults/narrow_switches
     - 18
     - 5.2
   * - devmfrx
     - spec/strong_signal
     - 8
     - 5.2
   * - devmfrx
     - faults/one_sided_snap
     - 12
     - 4.9
   * - devmfrx
     - spec/enable_edge
     - 8
     - 4.2
   * - devmfrx
     - spec/supply_step
     - 8
     - 3.5
   * - devmfrx
     - spec/stability
     - 8
     - 0.8
   * - devmfrx
     - cells
     - 10
     - 0.4
   * - devmfrx_bias
     - spec/bias_alone
     - 4
     - 0.2
   * - devmfrx_bias
     - drc
     - 2
     - 0.2
   * - devmfrx_bias
     - cells
     - 2
     - 0.0
   * - devmfrx_lo_buffer
     - drc
     - 2
     - 0.1
   * - devmfrx_lo_buffer
     - spec/lo_buffer
     - 8
     - 0.1
   * - devmfrx_lo_buffer
     - cells
     - 2
     - 0.0
   * - devmfrx_mixer
     - drc
     - 2
     - 0.5
   * - devmfrx_mixer
     - cells
     - 2
     - 0.0
   * - devmfrx_mixer
     - spec/mixer_ron
     - 4
     - 0.0
   * - devmfrx_tia
     - spec/output_release
     - 8
     - 0.9
   * - devmfrx_tia
     - drc
     - 2
     - 0.4
   * - devmfrx_tia
     - faults/open_mirror_drain
     - 3
     - 0.4
   * - devmfrx_tia
     - spec/stability
     - 8
     - 0.3
   * - devmfrx_tia
     - cells
     - 2
     - 0.1
   * - devmfrx_tia
     - spec/coupling
     - 4
     - 0.0
   * - devmfrx_top
     - drc
     - 2
     - 1.5
   * - devmfrx_top
     - faults/open_bias_row
     - 3
     - 0.5
   * - devmfrx_top
     - cells
     - 2
     - 0.2
   * - devmfrx_top
     - spec/macro_rest
     - 4
     - 0.2
   * - all
     - every tool run
     - 475
     - 226.7


