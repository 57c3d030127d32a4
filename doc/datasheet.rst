devmfrx datasheet
=================

1. Design
---------

devmfrx is a mixer-first quadrature receiver front end for 0.5 to 1 GHz in
SKY130, on one 1.62 to 1.98 V supply. There is no LNA. The single-ended RF pin
is AC-coupled to a 4-phase 25% passive mixer of nfet_01v8 switches, and each
baseband node holds an N-path capacitor (cap_mim_m3_1) to ground. The 0 and
180 degree nodes feed the I-channel TIA, the 90 and 270 degree nodes the
Q-channel TIA. Both TIAs are the same cell.

::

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

Each TIA is a current-mirror transimpedance stage with baseband noise
cancellation, after "A Baseband-Noise-Cancelling Mixer-First CMOS Receiver
Frontend Attaining 220 MHz IF Bandwidth With Positive-Capacitive-Feedback
TIA" (Wang et al., Section II). In each half circuit a common-gate nfet (M1)
takes the baseband current, and its input resistance with a resistor sink sets
the match. Its drain current is mirrored 1:4 by a pfet_01v8_lvt mirror into the
output. A complementary common-source pair (M2N, M2P) senses the same baseband
node through coupling capacitors and drives the same output in antiphase to
M1's noise, so the noise of the main path cancels at the output (Wang et al.,
eqs. 6 and 7). The auxiliary transconductance is set above the exact
cancelling value, as in the reference.

A capacitor from each output to the other half's baseband node (C_ntr) gives
the positive capacitive feedback of Wang et al., Section II.C, which widens the
IF band and steepens the roll-off. A resistive common-mode sense and a
five-transistor amplifier drive the output sinks (M5), which carry the main
path's DC current, so the output common mode holds whether or not the
auxiliary path is biased. The auxiliary gates are biased through large
resistors, which keep their noise low down to 1 MHz IF. The bias block
bypasses those resistors while the supply, the reference or the gates' own
bias moves, and for a few microseconds after, so the gates follow at once
whatever the order of supplies, reference and nc_en; the receiver is ready
when the bypass ends (Section 7). A servo on each
TIA's outputs steers the two halves' pfet gate biases apart, so the
differential output offset under mismatch stays within a few mV. Nothing is
trimmed.

The whole receiver is drawn in Magic as one macro with both channels
(Section 8), and every bench that holds the receiver simulates its flat
extraction. The tables of Sections 4, 5 and 7 and the layout figures come
from the final CI run; other figures name the run that made them. A timed real-number SystemVerilog model of the
receiver (Section 10) takes its parameters from block runs at each corner and
matches the transistors' gain within 0.29 dB.

2. Ports
--------

The top level ``devmfrx`` (spice/devmfrx.spice) has the ports below. lo_90 is
lo_0 delayed by a quarter period, and so on. With this order a tone above the
LO appears at -f_IF in I + jQ, so Q leads I by 90 degrees.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - rf
     - input
     - RF input, 50 ohm single-ended, AC-coupled inside
   * - lo_0, lo_90, lo_180, lo_270
     - input
     - 25% LO phases in time order, rail to rail, from a 100 ohm source
   * - bbi_p, bbi_n
     - output
     - I baseband, differential, for a 0.5 pF load each
   * - bbq_p, bbq_n
     - output
     - Q baseband, differential, for a 0.5 pF load each
   * - ibias
     - input
     - 20 uA reference current sunk by the IP
   * - nc_en
     - input
     - High enables noise cancellation; low removes the auxiliary bias
   * - vdd
     - supply
     - Mixer, TIAs and bias, 1.62 to 1.98 V
   * - vddlo
     - supply
     - LO buffers, same range
   * - vss
     - ground
     - Common ground

The TIA cell brings out two pairs of nets that the top level joins: the
neutralising capacitors' baseband plates (nt_p, nt_n, joined to in_p, in_n)
and the common-mode sense (cms joined to cmi). They are ports only so that the
stability bench can break those loops on a bare TIA.

The drawn macro (Section 8) has every port as a pin at its edge, as listed
below, with the origin at its lower left corner. Its abstract is
lef/devmfrx.lef (``make lef``, written by Magic from the macro), and
xschem/devmfrx.sym is a symbol with the pins in port order whose netlist is
the SPICE top level, so a chip schematic can place the receiver when its
library path holds xschem/. The leaves' netlists come from ``make netlists``
(build/xschem) or from the macro's extraction.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 46

   * - Pin
     - Edge
     - Layer
     - Place (um)
   * - rf
     - bottom
     - met5
     - x 417.9 to 421.9, a 4 um strap on the mixer's axis
   * - lo_0, lo_90, lo_180, lo_270
     - top
     - met4
     - x 374.9, 404.9, 434.9, 464.9, one above each buffer
   * - vddlo
     - top
     - met4
     - x 360.4 to 363.4
   * - bbi_p, bbi_n
     - left
     - met4
     - y 358.7 and 361.2
   * - bbq_p, bbq_n
     - right
     - met4
     - y 358.7 and 361.2
   * - ibias, nc_en
     - bottom
     - met4
     - x 389.9 and 449.9
   * - vdd
     - bottom
     - met5
     - x 283.4 and 556.4, one in each gap beside the mixer
   * - vss
     - bottom
     - met5
     - x 287.9 and 551.9, one in each gap beside the mixer

3. Blocks
---------

Each leaf cell is an xschem schematic with the reason for every size beside
the device. The main sizes are listed below. The currents, transconductances
and on-resistance in this table are design values from block simulations made
while sizing, which no bench of the project reruns; the measured figures are
in Sections 4 to 7.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Device
     - Size and reason
   * - devmfrx_mixer
     - Cdc, cap_mim_m3_1
     - 33 units of 30 x 30 um (60.1 pF), bottom plate on rf
   * -
     - Switches, nfet_01v8
     - W 120 um, L 0.15 um, 30 fingers: 10 ohm at tt
   * -
     - C_N, cap_mim_m3_1
     - 8 units of 25 x 25 um (10.1 pF) per baseband node
   * - devmfrx_lo_buffer
     - Two inverters
     - 24/8 um then 96/32 um (pfet/nfet), sized for the drawn gate route
       (75 fF); first stage skewed to widen the conduction window at the slow
       corners
   * - devmfrx_tia
     - M1, nfet_01v8_lvt
     - W 75 um, L 0.25 um, 0.15 mA, gm1 + gmb about 3.3 mS
   * -
     - Sink R1, res_high_po_2p85
     - 2.7 kohm (L 22.6 um), baseband node near 0.4 V
   * -
     - M3 / M4, pfet_01v8_lvt
     - W 24 / 96 um, L 0.5 um (N = 4)
   * -
     - M2N / M2P
     - nfet_01v8_lvt W 84 um and pfet_01v8 W 300 um, L 0.25 um, about
       1.3 mA, gm2 about 27 mS at tt
   * -
     - C_c, cap_mim_m3_1
     - 5 units of 30 x 30 um (9.1 pF, nfet gate) and 7 units (12.7 pF, pfet
       gate) per half
   * -
     - R_g, res_high_po_0p35
     - 3.6 Mohm (L 3584 um, nfet gate) and 2.6 Mohm (L 2624 um, pfet gate),
       each bypassed while settle is high by a transmission gate of
       nfet_01v8_lvt and pfet_01v8_lvt, W 2 um L 0.5 um, at most 17 kohm
       from 0.4 to 1.0 V at ss_cold (0.22 us with 12.7 pF). Each half has
       its own inverter (pfet_01v8 W 2 um, nfet_01v8 W 1 um) for the pfets'
       gates
   * -
     - CG gate filter
     - 0.36 Mohm (res_high_po_0p35, L 353.5 um) with 1.8 pF (CCG), a corner
       near 0.2 MHz, so the bias chain's flicker noise does not reach the M1
       gates
   * -
     - C_ntr
     - 0.206 pF (10 x 10 um), from each output to the other half's baseband
       node
   * -
     - CM sense, CMFB
     - 2 x 2.3 kohm (res_high_po_1p41); nfet_01v8_lvt pair with
       pfet_01v8_lvt load, 20 uA tail, 13.6 pF compensation (8 units of
       29 x 29 um), vdd/2 reference divider
   * -
     - Offset servo
     - nfet_01v8_lvt pair W 16 um L 0.5 um (4 fingers, 40 uA tail) on the
       outputs; the M2P bias diode split into two pfet_01v8 of W 10 um
       L 0.25 um, one for each half's gate bias, each joined to the common
       diode node through 4.8 kohm (res_high_po_1p41); the pair's crossed
       drains move the two biases apart. A catch pair of nfet_01v8_lvt
       (W 8 um L 0.5 um, gates on vref) on the same tail feeds the two biases
       equally, so each bias carries 20 uA at any output common mode. Loop
       gain 11 to 21 below a few kHz, single pole from R_g and C_c
   * - devmfrx_bias
     - Mirrors of ibias
     - 20 uA to each common-gate replica and CMFB tail, 40 uA to each
       auxiliary bias diode, gated by nc_en
   * -
     - CG mirrors MPCGI, MPCGQ, pfet_01v8
     - W 40 um, L 4 um from a master of their own (MP0B): their mismatch
       sets the I/Q gain difference, so they have 16 times the first cut's
       area
   * -
     - Bypass timer
     - 0.45 uA into one 30 x 30 um MIM unit (1.8 pF), two inverters and a
       NOR with nc_en_b; settle is high while any reset holds the capacitor
       empty and for 2.2 to 3.1 us after the last reset ends
   * -
     - Resets
     - nc_en low; the supply detector (pfet_01v8 with its gate at vss
       against 2.5 Mohm of res_high_po_0p35) while vdd is below 1.08 to
       1.23 V; the reference detector (an ibias mirror against two lvt
       pull-ups with their gates at vss) while ibias is below 13 to 48% of
       20 uA; the movement detector
   * -
     - Movement detector
     - a replica of bp_aux_i (pfet_01v8 diode, 2 uA from ibias, gated by
       nc_en) lifted by an lvt follower into track; its copy lags through
       4 Mohm and one MIM unit (6.9 to 11.4 us); two window comparators
       (nfet_01v8 pairs W 6 L 8, offset sigma 1.0 mV) reset the timer while
       track and copy differ by more than 6.7 to 11.9 mV, and two snap
       comparators close lvt switches across the 4 Mohm beyond 20 to 35 mV

Every resistor is drawn at one of the kit's widths and simulated with that
width's model, because Magic extracts a drawn resistor under its width's name.
A meander's schematic length is the length Magic extracts from the kit's
generator, which is slightly shorter than the generator's own total.

With nc_en low the bias block stops both auxiliary currents and clamps the
nfet gate bias to vss and the pfet gate bias to vdd, so the auxiliary pair is
off, and settle stays low so the gate resistors stay in the noise path as
with NC on. When nc_en rises the capacitor starts from empty and the pulse
fires in full.

The bypass answers the supply and the reference at any time, not once at
power-up. The pfet auxiliary gates follow a supply-referred bias through a
36 us time constant, so the movement detector holds the bypass while the
replica of that bias moves faster than about 0.8 to 1.04 mV/us (a 1 ms ramp
moves it at 1.62 mV/us or more) and until its copy has caught up. A fast step
closes the snap switches, so only the last 20 to 35 mV of the step decays
through the 4 Mohm. The replica is watched in place of bp_aux_i itself because a tone
at the output's 1 dB compression level shifts bp_aux_i by about 30 mV, which
would fire the bypass, lower the gain and end the pulse again for as long as
the tone lasts. In steady operation track and copy are equal, so a window
comparator whose offset exceeded its window would hold the bypass for good;
the window is at least 6.7 times the offset sigma. The supply and reference
detectors need no reference current to read absent. The control adds 5.2 to
7.3 uA of static current.

4. Operating point
------------------

The operating point below is the separate operating point of the start-up
bench in the final CI run (``signoff run``, extracted macro, LO at rest).

.. list-table::
   :header-rows: 1

   * - Corner
     - V(bb) (V)
     - Output CM (V)
     - M2N gate (V)
     - M2P gate (V)
     - Supply current (mA)
   * - tt (1.8 V, 27 C)
     - 0.391
     - 0.901
     - 0.714
     - 0.751
     - 8.21
   * - ss_hot (1.62 V, 85 C)
     - 0.332
     - 0.818
     - 0.728
     - 0.642
     - 7.84
   * - ss_cold (1.62 V, -40 C)
     - 0.394
     - 0.816
     - 0.763
     - 0.436
     - 7.18
   * - ff_cold (1.98 V, -40 C)
     - 0.445
     - 0.987
     - 0.707
     - 0.851
     - 8.52

5. Performance
--------------

5.1 Every row at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives every row of the specification and of the project at
each corner. All figures are from the final CI run of
``signoff run signoff/devmfrx.toml`` (``make check``), on the flat extraction
of the drawn macro wherever a bench holds the receiver, and on the drawn
leaves' own extractions where it holds a leaf alone (noise, stability, strong
signal, mismatch and the model's block runs). values.csv labels these rows as
met on the extraction, all but low_if_nf_mismatch, which misses at ss_hot.
Rows marked "own row" are the project's own, kept in signoff/devmfrx.toml.
The last column is the smallest distance to the limit over the corners and
LOs.
The mismatch rows run 40 samples with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 16 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Worst margin
   * - Conversion gain, 0.5 GHz LO (dB)
     - 33.40
     - 31.68
     - 33.87
     - 34.34
     - at least 26
     - 5.68
   * - Conversion gain, 1 GHz LO (dB)
     - 33.77
     - 31.85
     - 34.08
     - 34.87
     - at least 26
     - 5.85
   * - S11, 0.5 GHz LO (dB)
     - -10.57
     - -9.34
     - -10.89
     - -11.20
     - at most -8
     - 1.34
   * - S11, 1 GHz LO (dB)
     - -10.12
     - -8.68
     - -9.99
     - -10.73
     - at most -8
     - 0.68
   * - IF bandwidth, 1 GHz LO (MHz)
     - 135.1
     - 125.9
     - 133.5
     - 150.2
     - at least 50
     - 75.9
   * - In-band peaking (dB)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - at most 2
     - 2.00
   * - Estimated DSB NF, 10 MHz IF (dB)
     - 4.15
     - 5.10
     - 3.80
     - 3.23
     - at most 6.5
     - 1.40
   * - Estimated DSB NF, 1 MHz IF (dB)
     - 5.44
     - 6.47
     - 5.07
     - 4.48
     - at most 6.5 (own row)
     - 0.03
   * - Mismatch samples with NF at most 7 dB
     - 40 of 40
     - 40 of 40
     - 40 of 40
     - 40 of 40
     - at least 95%
     - 5 points
   * - Mismatch samples with NF at 1 MHz IF at most 6.5 dB
     - 40 of 40
     - 21 of 40
     - 40 of 40
     - 40 of 40
     - at least 95% (own row)
     - missed by 42.5 points at ss_hot
   * - NF rise with nc_en low (dB)
     - 4.69
     - 5.20
     - 4.19
     - 4.05
     - at least 2 (tt)
     - 2.69
   * - Image rejection with perfect matching, 1 GHz LO (dB)
     - 87.0
     - 85.5
     - 69.8
     - 59.7
     - at least 30
     - 29.7
   * - Mismatch samples with image rejection at least 30 dB, 1 GHz LO
     - 40 of 40
     - (not sampled)
     - (not sampled)
     - (not sampled)
     - at least 95% (own row, tt)
     - 5 points
   * - Mismatch samples with settle low at the operating point
     - 40 of 40
     - (not sampled)
     - (not sampled)
     - (not sampled)
     - at least 95% (own row, tt)
     - 5 points
   * - Differential output offset I, mean -/+ 3 sigma of 40 samples (mV)
     - -10.79 to 9.73
     - (not sampled)
     - (not sampled)
     - (not sampled)
     - within 50 (own row, tt)
     - 39.2
   * - Differential output offset Q, mean -/+ 3 sigma of 40 samples (mV)
     - -13.18 to 11.01
     - (not sampled)
     - (not sampled)
     - (not sampled)
     - within 50 (own row, tt)
     - 36.8
   * - Power at 1 GHz LO (mW)
     - 21.33
     - 17.97
     - 16.68
     - 24.81
     - at most 24 (tt)
     - 2.67
   * - Output CM drift across the conversion record, worse LO (mV)
     - 1.10
     - 1.39
     - 0.76
     - 1.00
     - at most 2 (own row)
     - 0.61
   * - Neutralising loop margin, worse of NC on and off (dB)
     - 10.64
     - 12.63
     - 8.99
     - 9.12
     - at least 6
     - 2.99
   * - CMFB phase margin, worse of NC on and off (deg)
     - 53.7
     - 60.0
     - 54.4
     - 51.1
     - at least 45
     - 6.1
   * - Operating point within 2% after power-up (us)
     - 3.63
     - 2.83
     - 4.40
     - 4.53
     - at most 30
     - 25.47
   * - End of the power-up bypass (us)
     - 8.84
     - 7.17
     - 7.99
     - 12.70
     - 2 to 25 (own row)
     - 5.17
   * - Settling time (ready) after power-up (us)
     - 8.66
     - 6.99
     - 7.81
     - 12.52
     - at most 30 (own row)
     - 17.48
   * - Settling time (ready) after nc_en rises (us)
     - 5.70
     - 4.98
     - 4.54
     - 6.18
     - at most 30 (own row)
     - 23.82
   * - Settling time (ready) after a supply loss, worst of three cases (us)
     - 8.53
     - 6.34
     - 6.51
     - 21.39
     - at most 30 (own row)
     - 8.61
   * - Ready time after a 200 us supply ramp (us)
     - 14.20
     - 10.15
     - 16.91
     - 12.73
     - at most 30 (own row)
     - 13.09
   * - Ready time after ibias arrives 50 us late (us)
     - 10.24
     - 5.78
     - 5.30
     - 6.86
     - at most 30 (own row)
     - 19.76
   * - Ready time after a 0.18 V supply step (us)
     - 5.48
     - 5.54
     - 5.50
     - 5.66
     - at most 30 (own row)
     - 24.34
   * - Ready time after the step back (us)
     - 5.52
     - 5.57
     - 5.05
     - 6.08
     - at most 30 (own row)
     - 23.92
   * - Peak of settle under a strong tone or blocker, worse case (mV)
     - 0.45
     - 0.33
     - 0.58
     - 0.50
     - at most 100 (own row)
     - 99.42
   * - Gain at 1 MHz against 10 MHz IF, TIA with the mixer's source (dB)
     - -0.003
     - 0.013
     - -0.016
     - -0.013
     - at least -1 (own row)
     - 0.984
   * - Supply current of the start-up operating point (mA)
     - 8.21
     - 7.84
     - 7.18
     - 8.52
     - 6.0 to 11.1 (own row)
     - 1.18
   * - Model gain against transistors, 0.5 GHz LO (dB)
     - 0.05
     - 0.13
     - 0.29
     - 0.16
     - at most 1
     - 0.71
   * - Model gain against transistors, 1 GHz LO (dB)
     - 0.11
     - 0.19
     - 0.24
     - 0.14
     - at most 1
     - 0.76
   * - Model gain, 0.5 GHz LO (dB)
     - 33.46
     - 31.81
     - 34.14
     - 34.49
     - at least 26 (own row)
     - 5.81
   * - Model gain, 1 GHz LO (dB)
     - 33.88
     - 32.05
     - 34.29
     - 34.99
     - at least 26 (own row)
     - 6.05
   * - Model in-band IIP3, 1 GHz LO (dBm)
     - -10.16
     - -13.46
     - -10.69
     - -2.30
     - at least -18 (stretch)
     - 4.54

The image rejection in the conversion rows is the figure of perfect matching,
59.7 to 87.0 dB over the corners and both LOs; it is limited by what still
settles in the 100 ns record, and it is not the receiver's image rejection,
which mismatch sets (Section 5.3). The mismatch and offset rows are sampled at
tt alone, within CI's time. The power figures at ss_hot, ss_cold and ff_cold
are printed for information, since the limit applies at tt. The model rows
come from the model itself (Section 10); their transistor side is the model
bench's own whole-receiver run of the conversion bench, at a 20 ps step limit,
which moves the gain by about 0.02 dB against the conversion rows' 10 ps.

The settling time is the ready time: the later of the operating point coming
within 2% (the locked start-up row, at most 4.53 us after power-up) and the
end of the bypass pulse, which is the later event after power-up at every
corner (Section 7).

.. figure:: if_response.png

   Conversion gain from the RF pin to the I output against IF, 1 GHz LO, at
   the four corners (bandwidth bench of ``signoff run``, extracted macro;
   made by ``make plots``).

5.2 Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below sets each figure on the schematics beside its value on the
drawn macro, as schematic / extracted. The schematic figures are from
``make schematic-run`` (every leaf from its schematic, the top level with the
estimated wire loads of benches/wire_loads.inc), and the extracted ones from
the final CI run, where every bench that holds the receiver simulates the
flat extraction of the macro and the noise and stability benches the drawn
TIA and bias block. Both are on the same netlists. The schematic NF rows
come from the noise bench of ``make schematic-run`` run alone
(``signoff sim signoff/devmfrx.toml noise`` with the same flags, nominal
devices), with the source at 290 K.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, 0.5 GHz LO (dB)
     - 33.45 / 33.40
     - 31.81 / 31.68
     - 34.03 / 33.87
     - 34.28 / 34.34
   * - Gain, 1 GHz LO (dB)
     - 33.94 / 33.77
     - 32.15 / 31.85
     - 34.38 / 34.08
     - 34.88 / 34.87
   * - S11, 0.5 GHz LO (dB)
     - -11.78 / -10.57
     - -10.24 / -9.34
     - -12.27 / -10.89
     - -12.77 / -11.20
   * - S11, 1 GHz LO (dB)
     - -12.70 / -10.12
     - -10.68 / -8.68
     - -12.73 / -9.99
     - -13.67 / -10.73
   * - Image rejection, perfect matching, 1 GHz LO (dB)
     - 87.9 / 87.0
     - 87.0 / 85.5
     - 87.8 / 69.8
     - 89.6 / 59.7
   * - Power, 1 GHz LO (mW)
     - 19.88 / 21.33
     - 16.91 / 17.97
     - 15.63 / 16.68
     - 22.89 / 24.81
   * - Conduction window at the gates, 1 GHz LO (%)
     - 24.75 / 24.23
     - 24.31 / 23.48
     - 24.47 / 23.63
     - 25.04 / 24.65
   * - IF bandwidth (MHz)
     - 163.7 / 135.1
     - 154.1 / 125.9
     - 163.1 / 133.5
     - 180.1 / 150.2
   * - NF, 10 MHz IF (dB)
     - 4.15 / 4.15
     - 5.08 / 5.10
     - 3.78 / 3.80
     - 3.24 / 3.23
   * - NF, 1 MHz IF (dB)
     - 5.47 / 5.44
     - 6.504 / 6.47
     - 5.05 / 5.07
     - 4.51 / 4.48
   * - Neutralising loop margin, worse of NC on and off (dB)
     - 10.20 / 10.64
     - 12.21 / 12.63
     - 8.43 / 8.99
     - 8.71 / 9.12
   * - CMFB phase margin, worse of NC on and off (deg)
     - 57.1 / 53.7
     - 63.7 / 60.0
     - 57.8 / 54.4
     - 54.3 / 51.1
   * - Ready time after power-up (us)
     - 13.89 / 8.66
     - 15.91 / 6.99
     - 15.69 / 7.81
     - 21.63 / 12.52
   * - Ready time after nc_en rises (us)
     - 5.84 / 5.70
     - 3.76 / 4.98
     - 8.13 / 4.54
     - 8.23 / 6.18

The drawn macro costs 0.9 to 2.9 dB of S11, mostly from the C_dc bottom plate
on the RF pin (495 fF to substrate against 222 fF estimated, Section 8), and
at most 0.3 dB of gain. The drawn TIA's output wiring takes 28 to 30 MHz of
IF bandwidth and 3.2 to 3.7 degrees of CMFB margin, as before the leaves were
drawn, and the drawn bias block ends the start-up bypass sooner than its
schematic (Section 7). Its gate routes carry 88 fF against 12 fF estimated,
which the resized LO buffers drive (design review, D6), and the larger gate
and route capacitance adds 1.0 to 1.9 mW of power. Nominal image rejection is
lower at the cold corners because the drawn mixer is not an exact mirror
image (Section 5.4); mismatch sets the receiver's image rejection in either
case (Section 5.3). On the schematics the 1 MHz NF at ss_hot is 6.504 dB,
0.004 dB above the 6.5 dB of the project's row low_if_nf, which is judged on
the drawn TIA and bias block (6.47 dB, met).

5.3 Mismatch: image rejection and output offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Image rejection and the differential output offset are set by device
mismatch, so they are judged on mismatch samples, never on the nominal run.
CI samples a short bench (benches/mismatch.sp) 40 times at tt and 1 GHz. The
bias block and the I and Q TIAs, each input fed by the mixer's on-state source
with no DC block (the running mixer ties each baseband node to the mean of the
four through about 4 (R_s + R_sw), some 240 ohm), give the TIAs' gain and
phase difference at 10 MHz and each TIA's output offset at the operating point.
The four LO buffers driving the switch gates give the conduction windows'
amplitude, phase and width differences over 8 LO periods. The image rejection
of a sample is (1 + 2 g cos t + g^2) / (1 - 2 g cos t + g^2) of the I/Q
amplitude ratio g and the phase error t of the whole path.

``make mismatch`` runs 24 whole-receiver samples of the conversion bench at tt
and 1 GHz with the extracted TIA beside the short bench's 40, and records both
in sweeps/mismatch.txt. The conversion record ends 252 ns after the LO starts,
before the offset servo has acted (its closed-loop time constant is near
2.5 us, from its high-pass at 60 to 71 kHz, Section 6), so the same 24 samples run again with the bias block's bypass
held on (sweeps/hold_bypass.py). That shortens the servo's time constant to
nanoseconds without moving the operating point, since no DC current flows in
R_g, and only those runs' offsets are read; their gain (24.1 dB at tt) is
that of the receiver while bypassed, not its own.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, tt, 1 GHz LO
     - Whole receiver, 24 samples
     - Short bench, 40 samples
   * - Image rejection, median (dB)
     - 42.6
     - 44.5
   * - Image rejection, worst sample (dB)
     - 33.5
     - 33.8
   * - Samples with image rejection at least 30 dB
     - 24 of 24
     - 40 of 40 (own row, at least 95%)
   * - I/Q gain difference, sigma (dB)
     - 0.185
     - 0.135
   * - Output offset I, settled, mean -/+ 3 sigma (mV)
     - -8.2 to 6.5
     - -9.9 to 9.7 (own row, within 50)
   * - Output offset Q, settled, mean -/+ 3 sigma (mV)
     - -9.9 to 9.7
     - -8.4 to 9.3 (own row, within 50)
   * - Output offset I and Q in the first 252 ns after the LO starts,
       mean -/+ 3 sigma (mV)
     - -47.4 to 49.3 and -61.3 to 63.4
     - (not simulated)

The whole-receiver column is from the last ``make mismatch`` run, made before
the servo's catch pair, the bypass transmission gates and the 0.36 Mohm CG
gate filter were added, and the short bench's column from a run with them.
The catch pair adds its own mismatch to the servo's and lowers the loop gain,
which widens the short bench's settled offsets from -7.8 to 7.9 mV to -9.9 to
9.7 mV. A sample number draws other devices in another netlist, so the image
rejection samples do not compare one to one. Before these changes the short
bench's gain difference was 0.132 dB sigma against 0.185 dB in the whole
receiver, and it read the median image rejection 4.7 dB high while the worst
samples agreed within 0.1 dB. It carries each switch as four series devices of
the mixer's size, which averages their on-resistance mismatch by two; that
may account for part of the difference, which was not isolated. Before the
repairs (design review, cases V5 and V8: CG mirrors W 10 L 1 and no offset
servo), whole-receiver samples gave a median of 35.0 dB, a worst of 28.5 dB
and one of 23 below 30 dB (extracted TIA), with offsets near 33 mV sigma and
up to 94 mV.

The settled offset, within 10 mV at 3 sigma, is about 1% of the 1 V
differential swing at which the output clips, beside 53 mV of wanted signal at
-50 dBm. At LO start-up the offset reaches about 60 mV at 3 sigma for a few
microseconds, until the servo has removed it.

5.4 LO ripple and emission
~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion bench prints the peak differential and common-mode ripple of
the I output at f_lo and 2 f_lo, and the power that the RF pin delivers into
the 50 ohm source at f_lo to 4 f_lo, from the record's spectrum (final CI run,
extracted macro, nominal devices). The differential ripple at 2 f_lo is under
0.41 mV and the common-mode ripple at f_lo under 0.47 mV at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - LO (GHz)
     - Ripple at f_lo, differential (mV peak)
     - Ripple at 2 f_lo, common mode (mV peak)
     - Emission at 4 f_lo (dBm)
     - Emission at f_lo (dBm)
     - Emission at 2 f_lo and 3 f_lo (dBm)
   * - tt
     - 0.5
     - 62.4
     - 10.79
     - -47.3
     - -78.8
     - -82.4, -85.7
   * - tt
     - 1
     - 28.6
     - 5.28
     - -40.0
     - -75.2
     - -81.6, -79.3
   * - ss_hot
     - 0.5
     - 50.3
     - 8.86
     - -45.7
     - -79.5
     - -83.1, -85.1
   * - ss_hot
     - 1
     - 23.2
     - 4.36
     - -37.1
     - -75.9
     - -81.6, -77.9
   * - ss_cold
     - 0.5
     - 42.3
     - 6.94
     - -51.0
     - -79.8
     - -81.2, -86.5
   * - ss_cold
     - 1
     - 19.7
     - 3.41
     - -41.4
     - -76.0
     - -77.5, -79.9
   * - ff_cold
     - 0.5
     - 79.3
     - 13.5
     - -49.8
     - -78.5
     - -80.0, -85.8
   * - ff_cold
     - 1
     - 36.3
     - 6.61
     - -43.2
     - -75.1
     - -78.4, -81.6

The ripple at f_lo lies far above the IF band and is removed by any
anti-alias filter, but it takes up to 79 mV of the output swing (ff_cold,
0.5 GHz). With perfect matching the four phases cancel at f_lo to 3 f_lo,
and only the 4 f_lo product of the four switches' kick-back reaches the RF
pin, at -37.1 dBm worst (ss_hot, 1 GHz): a radio that must keep its antenna
port below that needs a filter between the pin and the antenna. On the drawn
macro the nominal emission at f_lo to 3 f_lo is -75 to -87 dBm, where the
receiver with only the TIA drawn gave -115 to -139 dBm. The drawn mixer's
baseband routes couple unequally to its common node (about 21 fF for bb_0
and bb_90 against 30 fF for bb_180 and bb_270, from the mixer's extraction),
which would leave such a residue; the cause was not isolated. Mismatch breaks the cancellation
further: in the 24 whole-receiver samples of ``make mismatch`` (tt, 1 GHz,
before the macro was drawn) the f_lo emission is -61.6 dBm median and
-55.9 dBm worst.

6. Noise
--------

The noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The noise bench drives the
TIA from the mixer's on-state equivalent source at each input (4 R_s at 290 K
in series with four switch transistors of the mixer's own size, with C_N) and
runs .noise at 1 and 10 MHz. The source resistors are held at 290 K at every
corner: after the first operating point, benches/source_290k.ctl sets their
dtemp to 16.85 C less the circuit temperature, and a known-answer test reads
each resistor alone by .noise at 27, 85 and -40 C as 290.0 K
(tests/test_noise_source.py). The DSB figure is
10 log10(F_bb) + 10 log10(pi^2/8), the second term being the harmonic-folding
excess of an ideal 25% mixer (0.91 dB). It assumes ideal commutation, so it
cannot see LO gaps or overlap. The conversion bench prints both: the switches
conduct for 22.8% of the period at ss_cold (against a model threshold of
0.86 V at the baseband level) and adjacent phases overlap for 0.35% at
ff_cold, both at 1 GHz. The locked NF rows read only the bench's own source
resistors, so they run on the extracted TIA as on the schematic.

The shares of the output noise at 10 MHz with nc_en high are listed below.
They are read by the schematic's device names, which extraction renumbers, so
they come from ``make noise-shares`` on the schematic, with the source at
290 K (sweeps/noise_shares.txt).

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
   * - Source (4 R_s)
     - 0.47
     - 0.38
   * - Switch on-resistance
     - 0.09
     - 0.12
   * - Auxiliary pair
     - 0.22
     - 0.25
   * - Mirror M3, M4
     - 0.11
     - 0.12
   * - DC sink
     - 0.05
     - 0.07
   * - Output sink and CM sense
     - 0.04
     - 0.04
   * - M1 (cancelled)
     - 0.02
     - 0.01
   * - Gate resistors R_g
     - 0.002
     - 0.002

.. figure:: noise_shares.png

   Shares of the output noise at 10 MHz by device group at the four corners
   (``make noise-shares``, schematic, source at 290 K; drawn by
   doc/plot_figures.py, which ``make plots`` runs).

The auxiliary path is AC coupled, with a high-pass corner near 4 kHz set by
R_g and C_c with the gate's own capacitance. The lowest IF given for this
receiver is 1 MHz. There the gain is within 0.03 dB of its 10 MHz value, and
the estimated NF is 5.44 dB at tt and 6.47 dB at ss_hot (rows low_if_droop
and low_if_nf, extracted TIA and bias block). Below 10 MHz the gate resistors'
noise referred to the baseband node rises as 1/f^2 and falls as
1/(R_g C_c^2), which is why R_g is 3.6 and 2.6 Mohm; eight times less R_g put
the 1 MHz NF far above the limit (Design failures, Section 3). The four gate
resistors of a TIA hold 12.4 mm of res_high_po 0.35 um wide, drawn as four
meanders under the capacitor field.
The offset servo's loop, with its gain of 11 to 21 below the R_g C_c pole,
adds a high-pass at 60 to 71 kHz (an AC run of the TIA alone, with no peaking
above it), which leaves 1 MHz untouched. The bypass switches add nothing
measurable when off: removing them moves the 1 MHz NF by 0.0003 dB at tt and
0.0005 dB at ss_hot (noise bench, schematic, nominal devices).

The row low_if_nf holds the nominal 1 MHz NF to 6.5 dB, and the row
low_if_nf_mismatch asks that 95% of 40 mismatch samples at each corner be at
most 6.5 dB. low_if_nf_mismatch fails at ss_hot: 21 of 40 samples are at most
6.5 dB and the worst is 6.61 dB. It is listed in signoff/pending. At tt,
ss_cold and ff_cold every sample meets it. The noise bench's 40 mismatch
samples at each corner (extracted TIA and bias block) are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst 1 MHz NF (dB)
     - Samples above 6.5 dB
   * - tt
     - 5.62
     - 0 of 40
   * - ss_hot
     - 6.61
     - 19 of 40
   * - ss_cold
     - 5.31
     - 0 of 40
   * - ff_cold
     - 4.71
     - 0 of 40

At ss_hot the nominal 1 MHz NF is 6.47 dB, 0.03 dB inside the limit, and the
samples spread about it with a sigma of 0.063 dB (6.37 to 6.61 dB), so about
half of them lie above 6.5 dB. With the first CG gate filter (10 kohm with
1.8 pF, a corner near 8.8 MHz) the worst samples lay above 6.5 dB at every
corner (Design failures, Section 3). The excess was flicker noise of the bias
block's reference mirror (MN0) and CG master (MN1B), common to both halves,
which reached both M1 gates and which mismatch turned in part into
differential output. With the 0.36 Mohm filter the samples' sigma is 0.06 to
0.10 dB at the four corners. The filter slows the CG bias at power-up, which
once held the outputs low at ss_cold (design review, cases V9 and V10) and no
longer does, since the servo's catch pair keeps the M2P bias when the outputs
fall (Section 7).

The estimated NF against IF is plotted below with cancellation on and off
(``make nf-sweep``, the noise bench's source and formula at 10 points per
decade, extracted TIA and bias block, source at 290 K). Its 10 MHz points
equal the noise bench's nf_db at every corner. With cancellation on the NF is
lowest near 12.6 to 15.8 MHz (3.21 to 5.09 dB) and rises to 4.44 to 7.45 dB
at 100 MHz, as the auxiliary path's gain rolls off. At ss_hot it passes
6.5 dB between 63 and 79 MHz (6.13 and 6.69 dB). The NF rows are held at
10 MHz and at 1 MHz, so the figure above 63 MHz at ss_hot is information
only. With cancellation off the NF is 7.3 to 10.3 dB at 10 MHz.
The offset servo's devices take under 0.0001 of the output noise at 10 MHz
(sweeps/noise_shares.txt, the rest of the shares).

.. figure:: nf_vs_if.png

   Estimated DSB NF against IF, cancellation on (solid) and off (dashed), at
   the four corners (``make nf-sweep``, extracted TIA and bias block, source
   at 290 K; drawn by doc/plot_figures.py, which ``make plots`` runs). The dotted grey line is the 6.5 dB limit at 10 MHz.

7. Stability and start-up
-------------------------

The stability bench breaks each loop with a Tian probe on a bare TIA with the
mixer's on-state source and its load: the neutralising loop differentially at
nt_p and nt_n, and the CMFB loop between cms and cmi. Both loops are run with
nc_en high and low. In the receiver's configuration the TIA takes its bias
from the bias block's schematic. The neutralising loop gain is positive
feedback, and its margin below unity is least at ss_cold (8.97 dB,
extracted), 5 to 6 dB larger with the auxiliary path off, because the loop
then has less gain. The CMFB loop crosses unity once, and its phase margin is
least with NC off at ff_cold (51.2 degrees, extracted), where the output
common-mode pole is lowest.

The offset servo is a third loop, differential and slow: the outputs, the
servo pair and its 4.8 kohm loads, R_g and the M2P gates. Its gain is 11 to
21 at DC (a differential current into the outputs of the TIA alone, with the
servo's tail on and off), and its only low pole is that of R_g with C_c and
the gate (near 4.4 kHz), so the closed loop's high-pass sits at 60 to 71 kHz,
three decades below the poles of the output and the mirror, with no peaking.
No bench breaks it. The start-up, enable-edge and supply-loss benches judge
the eight auxiliary gates, which the servo drives, against their operating
point over tens of microseconds, and no run showed the servo ringing or stuck.

The servo's pair draws its tail from the outputs, so with both outputs near
0 V it would carry no current, and the 4.8 kohm loads would let both M2P gate
biases rise by 51 to 68 mV (operating points of the TIA alone). M2P would then
weaken and hold the outputs low until the gates returned through R_g. The
catch pair, two more devices on the same tail with their gates on vref, takes
the tail as the outputs fall and feeds it equally into the two biases, so
each bias carries 20 uA at any output common mode and the shift is at most
2.1 mV. In operation the catch pair takes about 30% of the tail, which lowers
the loop gain from 15 to 29 to 11 to 21. The drawn TIA's own row holds this
(signoff/devmfrx_tia.toml): its bench holds both outputs near 0 V through
20 ohm for 10 us with settle low and times the output common mode and the
supply current back to within 2%. The table below gives both designs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling after the release (us)
     - M2P gate rise at the release (mV)
     - Same, before the catch pair (us, mV)
   * - tt
     - 0.61
     - -1.2
     - 53.3, 13.5
   * - ss_hot
     - 0.67
     - -0.6
     - 46.3, 19.2
   * - ss_cold
     - 0.74
     - -0.8
     - 55.3, 9.3
   * - ff_cold
     - 0.53
     - -1.4
     - 58.6, 9.0

The limit is 10 us, far below R_g C_c (36 us), because a recovery that waits
on the gates takes tens of microseconds.

``make ntr-sweep`` runs the stability bench on the schematic with C_ntr at half
and twice its value (sweeps/ntr_sweep.txt). At half C_ntr the neutralising
margin is at least 13.9 dB. At twice C_ntr it falls to 3.2 dB at ss_cold,
below its limit, while the CMFB margin holds at 48.8 degrees, so the drawn
C_ntr and its wiring must stay well below twice 0.206 pF (Section 8).

The start-up bench ramps every supply and the reference current from 0 in
200 ns with the LO held low, and times the last excursion of the output common
modes, the baseband nodes, the eight auxiliary gate voltages and the supply
current beyond 2% of their values in a separate operating point. The gate
resistors alone would give time constants near 36 us, beyond the 30 us limit,
so the bias block holds them bypassed while the supply, the reference or the
bias lines move (Section 3). Every monitored signal comes within 2% of its
operating point 2.83 to 4.53 us after the supply reaches 90% (the locked
start-up row). The baseband nodes are the last to settle, since the CG gate
filter's 0.65 us time constant delays the CG bias. The receiver is not ready
then: while the bypass lasts R_g is shorted by 1 to 17 kohm, the auxiliary
path's high-pass sits near 5 MHz and the gain at 10 MHz is about 24 dB at tt
instead of 33.7 dB (the held-bypass conversion runs of ``make mismatch``, on
the netlists before the start-up repairs). Each bench therefore prints the
ready time, the later of the operating point within 2% and the end of the
bypass, and this datasheet calls it the settling time. After power-up the
bypass ends 7.17 to 12.70 us after the supply starts (row power_up_bypass)
and the receiver is ready 6.99 to 12.52 us after the supply reaches 90% (row
power_up_ready), on the extracted macro.

The same judgement is made after two other events. The enable-edge bench holds
nc_en low, so the auxiliary gates sit at their clamped levels, then raises it
through its 1 kohm source. The bypass then fires for its minimum on-time or
until the bias lines stop, and the receiver is ready 4.54 to 6.18 us after
the edge (row enable_settling). The supply-loss bench takes vdd and vddlo to
0 V for 1 us and for 10 us, and to half supply for 10 us, with ibias and
nc_en held up. The bypass fires in every case, the operating point returns
within 4.07 us of the supply returning to 90% (ff_cold), and the receiver is
ready 5.87 to 21.39 us after it (row supply_loss_settling). The longest is
the half-supply case at ff_cold, where the movement detector holds the
bypass until its copy has followed the bias lines back.

The start-up bench takes the shape of the supplies and the arrival of the
reference as parameters, and its default is the 200 ns case above. The
project's own rows run it with every supply, ibias and nc_en ramped from 0 in
200 us (row slow_ramp_ready), and with ibias arriving 50 us after supplies
that rise in 20 ns (row late_reference_ready). The supply-step bench moves
vdd, vddlo and the reference's supply by 0.18 V in 1 us within the supply
range (down from 1.8 and 1.98 V, up from 1.62 V), holds them for 62 us and
moves them back, with an operating point at each level (rows
supply_step_ready and supply_step_back_ready). These four rows hold the ready
time to 30 us counted from the last event, which is the supply coming within
1% of its final value, ibias coming within 1% of its own, or nc_en rising
through half supply. The output common mode follows vdd/2 and the pfet gate
biases follow vdd, so neither can settle before the supply does. The results
are listed below (final CI run, extracted macro).

.. list-table::
   :header-rows: 1

   * - Ready time (us)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 200 us supply ramp
     - 14.20
     - 10.15
     - 16.91
     - 12.73
   * - ibias 50 us after the supplies
     - 10.24
     - 5.78
     - 5.30
     - 6.86
   * - 0.18 V supply step
     - 5.48
     - 5.54
     - 5.50
     - 5.66
   * - Step back
     - 5.52
     - 5.57
     - 5.05
     - 6.08

In the two start-up cases the largest supply current after the last event is
at most 0.7% above the operating point (8.58 against 8.52 mA at ff_cold).
These ready times are shorter than those of the receiver with the bias block
from its schematic (10.9 to 13.9 us after a step). The drawn bias block alone
also releases the bypass sooner than its schematic (8.9 against 14.3 us after
power-up at tt), which points at the point where the snap comparators let go
of the copy node; the cause was not analysed further.

``make startup-matrix`` runs the start-up bench at the four corners on the
schematic, outside CI (last run before the leaves were drawn), for supply ramps of 20 ns, 20 us, 200 us and 1 ms, the
reference 0, 50 or 100 us late and nc_en with the supplies or 50 us late in
every combination, and for four single cases: a 10% overshoot that decays in
20 us, a 200 us ramp that stalls for 50 us at 1.2 V, a 10 us reference
dropout and a 10 us supply loss while the reference is still 50 us away. A
late reference rises in 200 ns. sweeps/startup_matrix.txt lists each run's
ready time, lowest output common mode and largest supply current, and lists
as misses every run ready later than 30 us, every output common mode below
0.3 V and every run that gave no figures. The last run of the 112 gave no
miss. The worst ready times are listed below. Each ramp row is the worst of
six runs (the reference with the supplies, 50 or 100 us late, each with nc_en
with the supplies or 50 us late).

.. list-table::
   :header-rows: 1

   * - Worst ready time (us)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Supply ramp 20 ns
     - 10.5
     - 15.8
     - 13.5
     - 13.7
   * - Supply ramp 20 us
     - 10.2
     - 15.8
     - 13.3
     - 16.8
   * - Supply ramp 200 us
     - 18.4
     - 13.2
     - 18.8
     - 21.3
   * - Supply ramp 1 ms
     - 19.3
     - 17.2
     - 20.5
     - 21.2
   * - 10% overshoot decaying in 20 us
     - 17.4
     - 17.6
     - 19.8
     - 20.9
   * - Ramp stalled 50 us at 1.2 V
     - 15.6
     - 10.3
     - 14.9
     - 19.9
   * - Reference out for 10 us
     - 9.9
     - 4.2
     - 13.1
     - 17.8
   * - Supply lost 10 us, reference late
     - 10.2
     - 4.3
     - 13.3
     - 15.4

The lowest output common mode after the bypass ends is 0.815 V (ss_cold,
against 0.816 V at its operating point) over the 112 runs, and the largest
supply current after the last event is 8.61 mA (ff_cold). A supply that
moves more slowly than the movement detector's 0.8 to 1.04 mV/us (a ramp to
1.8 V longer than 1.7 to 2.3 ms, depending on the corner) is
not held by it: the pfet gates then lag their bias by up to the ramp's slope
times 36 us when it ends, and settle through R_g. Such ramps were not run.

The bypass must stay off in operation. The strong-signal bench drives the
bias block and one TIA from the mixer's on-state source with a 10 MHz tone at
the output's 1 dB compression level, and with the baseband image of a
-20 dBm blocker 150 MHz from a 1 GHz LO, each for 8 us after 6 us of rest,
and holds the peak of settle to 100 mV (row bypass_off_in_operation). The
peak is at most 0.73 mV in every case and corner. The derivation of both
levels is given in the deck. Under mismatch the short mismatch bench prints
whether settle is low at its operating point, because a movement detector
whose offset exceeded its window would hold the bypass on: it is low in 40
of 40 samples at tt (row bypass_off_mismatch). Power-up under mismatch was
run once outside CI at ss_cold (40 samples of the start-up bench's default
case, extracted TIA): the bypass ended 9.6 to 20.7 us after the supply
started, every sample was ready within 20.5 us, and the lowest output common
mode was 0.805 V.

8. Layout
---------

The receiver is one macro, ``devmfrx`` (layout/devmfrx.tcl, ``make layout``),
of 839.7 x 481.6 um. The mixer sits on the axis with its RF pin on the bottom
edge, the I TIA on its left and the Q TIA, the same cell flipped, on its
right, so the macro is a mirror image about the mixer's axis except inside the
mixer's common-centroid quad and the bias block. The four LO buffers stand in
a row over the mixer's gate pads, fed from the lo_* pins on the top edge, and
the bias block sits under the mixer. Every leaf keeps met5 free, and the
macro's wires run on met4 across and met5 up and down above the leaves:

- Each TIA net is reached by a via stack onto the TIA's own metal, at a point
  with no other metal above it up to met4, and a met5 drop runs from there
  straight down under the TIA. cms lies under the C_ntr tracks and leaves on
  a met2 stub first.
- Under each TIA, met4 rows run at the heights of the bias block's side pads
  (bn_cg, bn_aux, bp_aux, bn_cm, vdd, vss) and, in the band between the bias
  block and the mixer, settle, the CM join (cms to cmi) and the two baseband
  rows. nt_p and in_p share the bb_0 row, nt_n and in_n the bb_180 row, and
  both rows start at the outer input, so the pair is alike. The Q side is the
  mirror image.
- The baseband pairs rise in the gap between each TIA and the mixer on met5
  to the mixer's side pads. The gap also carries a vss and a vdd strap from
  pins on the bottom edge. vddlo is a separate strap across the buffers from
  its own pin on the top edge, and vss is one net that taps the substrate in
  every leaf.
- Each TIA's outputs rise on met5 over the TIA's own half and run on met4
  along its top edge to the outer edge, so no output route of one channel runs
  beside a baseband route of the other.
- The RF feed is a 4 um met5 strap from the bottom edge over the bias block
  to the mixer's rf pad.

The leaves are drawn by short scripts of their own, which share the drawing
helpers of layout/draw.tcl:

- Mixer (layout/devmfrx_mixer.tcl, 240 x 282 um). C_dc is 33 units of
  30 x 30 um at the bottom, its bottom plate on rf, in seven columns of five
  with the two top units of the centre column left out. The eight switch
  halves (W 60 um, 15 fingers each) stand in that notch, four rows by two,
  with each switch's halves on a diagonal about the common node. The gate
  lanes run on met3 down the axis with vss shields between them, at equal
  length and with the same neighbours, and the four C_N arrays of 4 x 2 units
  sit above C_dc beside their switches.
- LO buffer (layout/devmfrx_lo_buffer.tcl, 18 x 30 um), placed four times.
  The first inverter stands above the last, pfets left of the axis, with
  vddlo and vss straps from edge to edge.
- Bias block (layout/devmfrx_bias.tcl, 220 x 155.6 um). Devices stand in
  three stripes of an NMOS row, a routing channel and a PMOS row. The mirrors
  of ibias are interdigitated rows with dummies at both ends, each output
  centred on the diode it copies and the I and Q outputs of a kind
  interleaved, the comparators' input pairs stand side by side with one
  orientation, and C_por, the movement detector's copy capacitor and the
  high-value res_high_po_0p35 snakes lie in a band along the top.

The figures below are from the final CI run (``signoff run`` on each
configuration, extracted layouts), which also runs DRC (KLayout and Magic, no
violation), LVS (match) and C-only extraction of every drawn block.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 40

   * - Block
     - Area
     - Wiring
     - Own row, worst corner
   * - Macro (signoff/devmfrx_top.toml)
     - 404,443 um2 (839.7 x 481.6 um)
     - 16,038 fF
     - iq_rest_balance, I and Q output common modes at rest, at most 10 mV:
       below 1 nV at every corner
   * - Mixer (signoff/devmfrx_mixer.toml)
     - 67,680 um2 (240 x 282 um)
     - 5,426 fF
     - mixer_on_resistance, highest of the four paths, at most 20 ohm:
       15.35 ohm (ss_hot), 5.01 to 11.84 ohm elsewhere
   * - LO buffer (signoff/devmfrx_lo_buffer.toml)
     - 540 um2 (18 x 30 um)
     - 73 fF
     - gate_window, conduction at a switch gate with 75 fF of route, 1 GHz,
       at least 22%: 22.76% (ss_hot), 24.92% at ff_cold
   * - Bias block (signoff/devmfrx_bias.toml)
     - 34,241 um2 (220 x 155.6 um)
     - 1,717 fF
     - bias_currents, worst error of the eight output currents, at most
       10%: 6.65% (ff_cold)
   * - TIA (signoff/devmfrx_tia.toml)
     - 51,497 um2 (273.9 x 188.1 um)
     - 3,862 fF
     - see below

The macro's wiring includes about 4.5% of every MIM unit (Magic counts the
met3 to met4 overlap inside each unit as wiring), which is most of it. The
macro's own row is a DC figure, so it sees only an open or a resistive
difference between the two channels; LVS and the receiver's rows judge the
rest. The estimated wire loads of the schematic runs are set beside the
macro's extraction below (``make wire-loads``, sweeps/wire_loads.txt), to
vss and to other nets apart. The RF pin carries the C_dc bottom plate
(495 fF to substrate against 222 fF estimated), the gate nets carry the
mixer's shielded lanes, and the MIM overlap puts about 4.5% of C_N on each
baseband net's figure to vss and 4.5% of C_dc and of the TIA's capacitors on
the figures to other nets.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Net
     - Estimate (fF, to vss)
     - Extracted to vss (fF)
     - Extracted to other nets (fF)
   * - rf
     - 222.0
     - 494.6
     - 2670.6
   * - g_0, g_90, g_180, g_270
     - 12.0
     - 53.9 to 55.6
     - 32.5 to 33.9
   * - bb_0, bb_90
     - 15.0
     - 690.4 to 690.6
     - 1078.1 to 1078.2
   * - bb_180, bb_270
     - 15.0
     - 669.7 to 669.8
     - 1093.8 to 1093.9
   * - bbi_p, bbq_p
     - 7.5
     - 40.4
     - 127.3
   * - bbi_n, bbq_n
     - 7.5
     - 49.1
     - 126.4

.. figure:: devmfrx_layout.png

   The receiver macro (``make layout-png`` from the GDS of ``make layout``):
   the I TIA on the left, the mixer with the four buffers above it and the
   bias block below it, the Q TIA on the right.

The I-channel TIA is drawn by one Magic Tcl script (layout/devmfrx_tia.tcl,
``make layout``) that places the kit's device generators and wires them
explicitly. The two half circuits are mirror images about one vertical axis.
M1P, M1N and the replica M1R form a two-row common-centroid quad with end
dummies, each M3/M4 mirror is one 22-finger row with M3's fingers among M4's
and a dummy at each end, and the CMFB pair and its loads are interleaved with
dummies. Each half's coupling capacitors sit over its own half, the two C_ntr
sit on the axis, and the outputs never cross each other or run beside the
other half's baseband, neutralising or auxiliary-gate nets. CCMP fills the
centre of the capacitor field, and CREF and CCG sit in the lower corners. The
offset servo's pair and catch pair share one 8-finger row in each half, as
mirror images beside the C_ntr units, with the catch's two fingers at the
centre of the pair's four and a dummy at each end. The pair's gates take the
half's own output from the top row of gate pads and its drains cross the axis
on a met4 track to the other half's M2P bias. The catch's gates take vref
from the bottom row through one met2 strap under both C_ntr units, and its
drain stays on the half's own bias. The servo's loads lie under the capacitor
field and its tail beside the CMFB tail. The bypass switches and their
inverter form one row below each half's NMOS row, each transmission gate's
pfet beside its nfet with source and drain buses across both, settle on a
strap over the row and settle_b on one under it. Every device has its own
guard ring, the pfets' rings are tied to vdd, and the core has a substrate
ring.

The figures below are from ``signoff run signoff/devmfrx_tia.toml``, which
also runs DRC (KLayout and Magic, no violation), LVS (match) and C-only
extraction, and catches the planted layout fault (a mirror drain left
unconnected).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 51,497 um2 (273.9 x 188.1 um)
   * - Wiring capacitance
     - 3,862 fF, of which about 2.6 pF is Magic's met3 to met4 overlap inside
       the MIM units
   * - Output coupling to the other half (own row, at most 20 fF)
     - 9.72 fF
   * - Neutralising loop margin, drawn TIA alone, worst (at least 6 dB)
     - 8.85 dB (ss_cold)
   * - Output release settling, drawn TIA alone, worst (own row, at most
       10 us)
     - 0.74 us (ss_cold)

The drawn TIA's own row is judged on the TIA alone, with its four bias
currents from the testbench at the bias block's nominal values, because its
configuration holds the TIA alone. Its worst margin is 0.12 dB below the receiver's
(8.97 dB at ss_cold). Of the 9.72 fF of output coupling, 9.69 fF is the met3
to met4 overlap under the other half's C_ntr unit itself, and the servo's
tracks add the rest. Magic counts that
overlap inside every MIM unit, about 4.5% of each capacitor, so the extracted
figures carry that small excess.

.. figure:: devmfrx_tia_layout.png

   The drawn I-channel TIA (``make layout-png`` from the GDS of
   ``make layout``). The capacitor field is at the top, the half circuits
   below it on either side of the axis.

9. Corner crossings
-------------------

Each block's shortest benches were run once, outside CI, at the crossings
that the supply and temperature ranges allow and the locked corners do not
cover (``make crossings``, sweeps/crossings.txt, on the schematics with the
estimated wire loads and the noise source at 290 K): ff at 1.62 V and
85 C with low passives, ss at 1.98 V and -40 C with high passives, sf and fs at
1.8 V and -40, 27 and 85 C, and tt with passives high and low. Conversion at
both LOs, stability, noise, the start-up bench in its three cases (200 ns
power-up, 200 us ramp, ibias 50 us late), the enable edge, the three
supply-loss cases and the supply step meet every row there; the sampled rows
are not run at the crossings. The least margins are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at a crossing
     - Where
   * - Conversion gain (dB)
     - 31.15
     - ff, 1.62 V, 85 C, 0.5 GHz
   * - S11 (dB)
     - -10.53
     - ff, 1.62 V, 85 C, 0.5 GHz
   * - Estimated NF, 10 MHz and 1 MHz IF (dB)
     - 4.79 and 6.15
     - ff, 1.62 V, 85 C
   * - Neutralising loop margin (dB)
     - 7.97
     - ss, 1.98 V, -40 C
   * - CMFB phase margin (deg)
     - 53.2
     - fs, -40 C
   * - Switch conduction and overlap (%)
     - 23.9 and 0.78
     - fs 85 C, and sf -40 C, 1 GHz
   * - Settling (ready) time after power-up and a supply loss (us)
     - 17.93 and 18.83
     - tt with high passives, and fs at 85 C
   * - Settling (ready) time after nc_en rises (us)
     - 16.69
     - sf, 27 C
   * - End of the power-up bypass (us)
     - 10.47 to 18.11
     - tt with low to tt with high passives
   * - Ready time after a 200 us ramp and after ibias 50 us late (us)
     - 19.82 and 13.78
     - fs at 27 C, and fs at 85 C
   * - Ready time after the 0.18 V step and the step back (us)
     - 18.99 and 17.92
     - fs at -40 C, and fs at 27 C
   * - Emission at 4 f_lo (dBm)
     - -36.7
     - fs, 85 C, 1 GHz
   * - Ripple at f_lo, differential (mV peak)
     - 90.4
     - tt with low passives, 0.5 GHz

The power-up bypass is longest with high passives (18.11 us, against the
25 us limit of power_up_bypass). The movement detector's copy time constant
scales with the res_high_po resistance and the MIM capacitance, and the
timer's on-time with the MIM capacitance.

10. Real-number model
---------------------

model/devmfrx.sv is a timed real-number SystemVerilog model of the receiver
for chip-level simulation. It runs in Icarus (``iverilog -g2012``) and passes
``verilator --lint-only --timing -Wall`` without a warning (``make
model-lint``). Its ports are those of the receiver less the supplies, the
reference and nc_en, with the RF input given as the EMF of a 50 ohm source.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Type
     - Function
   * - rf_emf
     - input real
     - EMF of the RF source behind 50 ohm (V)
   * - rf
     - output real
     - RF pin voltage (V)
   * - lo_0 to lo_270
     - input logic
     - 25% LO phases, as at the receiver's LO pins
   * - bbi_p, bbi_n, bbq_p, bbq_n
     - output real
     - baseband outputs, v_cm plus or minus half the differential output (V)

The model steps at a fixed 1/64 of the LO period, with a ``timescale`` of
1 ps / 1 fs. The source drives the common node through 50 ohm and C_dc. The
common node has its own capacitance c_x, and each switch joins it to one
baseband node for a conduction window that starts a fixed delay after its LO
phase rises. Each baseband node holds C_N and feeds its TIA's input, r_in in
series with l_in. Every interval between switch edges is solved by backward
Euler, so two windows that meet within one step never conduct together. Each
TIA multiplies the difference of its two baseband nodes by z_t / r_in, passes
it through a second-order low-pass (f_n, Q) and through an odd transfer curve
(out = u + a3 u^3 + a5 u^5, held beyond x_max).

The parameters come from block runs inside the model bench (measure/model.py,
benches/model_tia.sp and benches/model_switch.sp) at the corner that it
judges, with that corner's models, temperature and supply and the same
netlists as the receiver run.

- The switch's on-resistance is the peak of its conductance, found from the
  gate waveform of an LO buffer driving the mixer (100 ohm, 50 ps edges) and a
  DC sweep of the mixer's own switch at the baseband node's operating point.
  The window is that of a rectangular switch of this resistance that passes
  the same mean current from the 50 ohm source.
- C_N comes from an AC run at a baseband node whose switch is off, c_x from
  one at the RF pin with every switch off, and C_dc from one with two switches
  on.
- r_in and l_in come from the TIA's input impedance at 10 MHz, and z_t, f_n
  and Q from a fit of its voltage gain from 10 MHz to 6 dB below its 10 MHz
  value, with the TIA driven by the mixer's on-state source.
- The transfer curve comes from a 10 MHz transient of the same TIA at eight
  stepped levels up to 1.3 V differential, fitted on the fundamental and the
  signed third harmonic together. A DC sweep cannot be used, because the
  auxiliary path is AC coupled.

The bench then runs the model with the conversion bench's drive (-50 dBm at
f_LO + 10 MHz) and the whole receiver on transistors with the conversion
bench itself, and prints both gains from the RF pin to the I output at 10 MHz
with their absolute difference (model.gain_error_db). At 1 GHz it also runs
two tones at f_LO + 10 and f_LO + 11 MHz, -40 dBm each, and prints the model's
IIP3 referred to the available power per tone.

The plan took the TIA's input as a resistance, the window as the share of the
period in which a switch conducts, and the bandwidth from an AC run of the TIA
alone. The first made the model miss its agreement row by 1.5 dB at ff_cold
and 0.5 GHz, and the second read 0.2 dB high at tt (design review of the
model, cases M2 and M3).
The TIA's input is inductive up to its resonance near 250 MHz, so a resistance
alone drains the baseband node during the hold, and the switch's conductance
tapers over each edge, so a window by time overstates it. The roll-off is
still fitted on the TIA's own voltage gain, with the mixer's on-state source,
and the mixer's poles come from the model's own mixer.

The parameters that the model bench extracted (``signoff sim
signoff/devmfrx.toml model``, the run that ``signoff run`` makes) are listed below, at 1 GHz LO
except where the LO is named. The on-resistance, the window and its delay come
from the gate waveform, so they depend on the LO (the on-resistance by under
0.2%).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - r_on (ohm)
     - 9.59
     - 13.49
     - 11.24
     - 6.24
   * - window at 0.5 GHz (% of period)
     - 24.16
     - 23.36
     - 22.83
     - 24.90
   * - window at 1 GHz (% of period)
     - 23.59
     - 22.18
     - 21.35
     - 24.90
   * - delay at 1 GHz (ps)
     - 109.6
     - 144.5
     - 155.6
     - 79.9
   * - C_dc (pF)
     - 60.72
     - 53.63
     - 68.22
     - 68.22
   * - c_x (pF)
     - 0.311
     - 0.348
     - 0.348
     - 0.290
   * - C_N (pF)
     - 10.19
     - 9.02
     - 11.45
     - 11.44
   * - r_in (ohm)
     - 282.9
     - 316.5
     - 268.3
     - 249.4
   * - l_in (nH)
     - 264
     - 216
     - 334
     - 265
   * - z_t (kohm)
     - -8.25
     - -8.06
     - -8.63
     - -7.64
   * - f_n (MHz)
     - 621
     - 602
     - 608
     - 725
   * - Q
     - 0.244
     - 0.245
     - 0.238
     - 0.238
   * - a3 (1/V2)
     - -0.050
     - -0.141
     - -0.049
     - -0.007
   * - a5 (1/V4)
     - -0.014
     - 0.009
     - -0.016
     - -0.015
   * - x_max (V)
     - 1.51
     - 1.34
     - 1.60
     - 1.54

The agreement with the transistors is given below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner, LO
     - Transistors (dB)
     - Model (dB)
     - Difference (dB)
   * - tt, 0.5 GHz
     - 33.41
     - 33.46
     - 0.05
   * - tt, 1 GHz
     - 33.77
     - 33.88
     - 0.11
   * - ss_hot, 0.5 GHz
     - 31.68
     - 31.81
     - 0.13
   * - ss_hot, 1 GHz
     - 31.85
     - 32.05
     - 0.19
   * - ss_cold, 0.5 GHz
     - 33.85
     - 34.14
     - 0.29
   * - ss_cold, 1 GHz
     - 34.05
     - 34.29
     - 0.24
   * - ff_cold, 0.5 GHz
     - 34.33
     - 34.49
     - 0.16
   * - ff_cold, 1 GHz
     - 34.85
     - 34.99
     - 0.14

.. figure:: model_agreement.png

   Conversion gain of the model and of the transistors (extracted macro) at
   10 MHz IF, at each corner and LO, from the final CI run (made by
   ``make plots`` from its values.csv). The dashed line is the 26 dB limit.

The model is 0.05 to 0.29 dB above the transistors at every corner (final CI
run, the transistors on the extracted macro at a 20 ps step limit). With 256
steps per period in place of 64 the model's gain moves by at most 0.19 dB
(scratch runs of the sign-off parameters at six corner and LO pairs). The
model's in-band IIP3 at tt is -10.6 dBm, against -9.7 dBm from the
transistors at -40 dBm per tone (``make iip3``, sweeps/iip3.txt, extracted
TIA). At -45 dBm per tone the same run gives -12.3 dBm: its IM3 products lie
only 4.8 dB below those at -40 dBm, not the 10 dB of a third-order product,
so a residue near -67 dBc of the tones sits in those bins at that level. With
the earlier LO start and TIA the two levels gave -9.8 and -10.0 dBm. The
residue's source was not isolated. The model has no noise, no LO feedthrough, no image from
phase errors, no common-mode path and no nc_en, and its switches are open
outside their windows. It represents the receiver with cancellation on, in
the IF band.

11. Changes from the 65 nm design
---------------------------------

The technique was ported from the 65 nm design of Wang et al. The changes
below were made for SKY130, each with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - 65 nm reference
     - SKY130 (this design) and reason
   * - Auxiliary path coupling
     - Inverter auxiliary path on the baseband node
     - AC coupled through C_c and biased through R_g, because the baseband
       node sits near 0.4 V and a DC-coupled inverter does not fit there
   * - Flicker noise
     - Longer channels (120 nm) in the signal path
     - lvt devices for M1, M2N, M3, M4 and M5 and L 0.25 to 0.5 um, because
       nfet_01v8's flicker noise at 10 MHz exceeds its thermal noise
   * - Mirror ratio and currents
     - N = 5.8, gm1 3.5 mS, gm2 41 mS
     - N = 4, gm1 + gmb 3.3 mS at 0.15 mA, gm2 about 27 mS, to meet NF at
       ss_hot within the power limit and the 1.62 V headroom
   * - Auxiliary gate bias
     - Not described
     - R_g of 2.6 to 3.6 Mohm with a power-up bypass, for NF within limit
       down to 1 MHz IF and settling within 30 us
   * - Neutralising capacitors
     - Two, 250 fF and 120 fF
     - One per half, 0.206 pF, sized for 6 dB of loop margin at every corner
       and drawn on the symmetry axis
   * - Output common mode
     - Not described
     - Resistive sense and a five-transistor CMFB driving M5, because the
       output is set by the difference of the mirror and auxiliary currents
   * - Mixer switches
     - Not given
     - W 120 um for 10 ohm; the kit's nfet is about half as strong as first
       assumed
   * - LO phases
     - On-chip divider on its own 1.2 V supply
     - Four external 25% phases through inverter buffers on vddlo; on-chip
       generation is later work
   * - IF bandwidth
     - 220 MHz at 2 GHz LO
     - 132 to 157 MHz at 1 GHz LO (extracted TIA)
   * - Auxiliary gate bypass
     - Not described
     - Held while the supply, the reference or a replica of the pfet gate
       bias moves, and on the enable edge, through transmission gates that
       conduct at every gate level, because
       the gate resistors' 36 us time constant would otherwise set the
       receiver's recovery
   * - Output offset
     - Not described
     - A servo on each TIA's outputs that moves the two halves' M2P gate
       biases apart, because the auxiliary nfet and pfet of each half take
       their 1.3 mA from separate bias diodes and their mismatch gave up to
       94 mV of differential offset. A catch pair keeps its bias currents
       when both outputs fall
   * - Passives
     - Not given
     - MIM arrays of 30 x 30 um units and resistors at the kit's drawn
       widths, so that the layout matches the schematic by device name

12. Verification, faults and what is not covered
------------------------------------------------

The benches are plain ngspice decks run by ``signoff``, the project's
sign-off command, and only its last line SIGNOFF PASS is a sign-off. Each bench
feeds the receiver through real source impedances (50 ohm RF, 100 ohm LO with
50 ps edges, a 20 uA reference with 1 Mohm, nc_en through 1 kohm) and loads
every output with 0.5 pF. Figures that ngspice cannot measure by itself (tone
phasors, S11, image rejection, common-mode drift, LO ripple and emission,
multi-tone bandwidth, loop gains, settling and ready times, I/Q balance and
offsets under mismatch, output coupling, two-tone IIP3 and the model's
parameters)
are computed by the Python package in measure/, which has its own tests in
tests/. The model has its own tests in Icarus: the textbook gain of an ideal
25% mixer into a transimpedance, the I/Q order, the transfer curve's
harmonics, the step size, and a missing or garbled parameter file.

Six planted faults are [[fault]] entries, each a patch applied to a copy of
the project. A slip of a drawn block patches its layout script together with
its schematic, so LVS still matches and the extraction carries it. They are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - swapped_lo_phases
     - The 90 and 270 degree LO phases swapped at the mixer, in the top level
       and in the macro's layout, whose buffers of those phases then sit over
       each other's gate pads
     - function_typical row (image rejection), on the extracted macro
   * - narrow_switches
     - The mixer switches entered at W 12 um in 2 fingers, a tenth of their
       width, in the schematic and the mixer's layout script. The model's
       r_on rises from 8.40 to 80.8 ohm at tt, and its gain at 1 GHz falls
       from 33.88 to 27.19 dB (32.05 to 24.18 dB at ss_hot).
     - model_gain row (the model_fit command, which fits and runs the model
       without the whole receiver), at ss_hot
   * - open_mirror_drain
     - A mirror drain of the drawn TIA left unconnected
     - LVS of the drawn TIA
   * - one_sided_snap
     - The bias block's down-going snap switch on the gate of its up-going
       twin, in the schematic and the bias block's layout script, so after a
       fall of the supply the movement detector's copy returns through
       4 Mohm alone. The ready time after the 0.18 V step is 37.0 us at tt
       and 41.1 us at ff_cold instead of 5.5 and 5.7 us.
     - supply_step_ready row, at tt and ff_cold
   * - open_bias_row
     - The macro's met4 row that carries bn_cm from the bias block to both
       TIAs left out
     - LVS of the macro (signoff/devmfrx_top.toml)

signoff/pending lists one row, low_if_nf_mismatch, which fails at ss_hot
(21 of 40 samples at most 6.5 dB at 1 MHz, against 95%; Section 6); the
sign-off of the receiver is therefore SIGNOFF OPEN. The following are not
covered. The NF is an estimate (Section 6) and is held only at 1 and 10 MHz. Image
rejection, the output offsets and the bypass's state under mismatch are held
on the short mismatch bench at tt and 1 GHz alone; whole-receiver samples run
outside CI (``make mismatch``, Section 5.3), and were last run before the
start-up repairs of Section 7 and before the macro was drawn. The start-up
matrix and the corner crossings run on the schematics outside CI; the matrix
was last run before the macro was drawn. Supply ramps slower than the movement
detector's threshold (about 1.7 ms for 1.8 V) were not run. IIP3 on
transistors is run at tt and 1 GHz only, outside CI. Antenna rules and the
current density of the macro's wires are not checked. The model covers the
receiver with cancellation on, in the IF band (Section 10).
