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
resistors, which keep their noise low down to 1 MHz IF, and a pulse from the
bias block bypasses those resistors for about 10 us after power-up, after
nc_en rises and after any loss or dip of the supply, so the gates settle at
once. Nothing is trimmed.

The I-channel TIA is drawn in Magic (Section 8), and its extracted netlist
stands in for both TIAs in the sign-off run, from which Sections 4 to 7 take
their figures unless they name another run. The mixer, the LO buffers and the
bias block are simulated from their schematics with estimated wire loads.
A timed real-number SystemVerilog model of the receiver (Section 10) takes its
parameters from block runs at each corner and matches the transistors' gain
within 0.33 dB.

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
     - 48 units of 25 x 25 um (61 pF), bottom plate on rf
   * -
     - Switches, nfet_01v8
     - W 120 um, L 0.15 um, 30 fingers: 10 ohm at tt
   * -
     - C_N, cap_mim_m3_1
     - 8 units of 25 x 25 um (10.1 pF) per baseband node
   * - devmfrx_lo_buffer
     - Two inverters
     - 15/5 um then 42/14 um (pfet/nfet); first stage skewed to widen the
       conduction window at the slow corners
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
       each bypassed by an nfet_01v8 of W 1 um while settle is high
   * -
     - C_ntr
     - 0.206 pF (10 x 10 um), from each output to the other half's baseband
       node
   * -
     - CM sense, CMFB
     - 2 x 2.3 kohm (res_high_po_1p41); nfet_01v8_lvt pair with
       pfet_01v8_lvt load, 20 uA tail, 13.6 pF compensation (8 units of
       29 x 29 um), vdd/2 reference divider
   * - devmfrx_bias
     - Mirrors of ibias
     - 20 uA to each common-gate replica and CMFB tail, 40 uA to each
       auxiliary bias diode, gated by nc_en
   * -
     - Bypass pulse
     - 0.25 uA into a 5 pF MIM capacitor, two inverters and a NOR with
       nc_en_b; settle is high until the capacitor reaches the first
       inverter's threshold, 8.6 to 12 us
   * -
     - Re-arm
     - an nfet empties the capacitor while nc_en is low; a supply detector
       (pfet_01v8 with its gate at vss against a 0.6 uA mirror of ibias)
       empties it while vdd is below 1.20 to 1.35 V

Every resistor is drawn at one of the kit's widths and simulated with that
width's model, because Magic extracts a drawn resistor under its width's name.
A meander's schematic length is the length Magic extracts from the kit's
generator, which is slightly shorter than the generator's own total.

With nc_en low the bias block stops both auxiliary currents and clamps the
nfet gate bias to vss and the pfet gate bias to vdd, so the auxiliary pair is
off, and settle stays low so the gate resistors stay in the noise path as
with NC on. When nc_en rises, or when the supply returns from below the
detector's trip voltage, the capacitor starts from empty and the pulse fires
in full. The detector adds 0.8 to 0.9 uA of static current.

4. Operating point
------------------

The operating point below is the separate operating point of the start-up
bench (``signoff run signoff/devmfrx.toml``, extracted TIA, LO at rest).

.. list-table::
   :header-rows: 1

   * - Corner
     - V(bb) (V)
     - Output CM (V)
     - M2N gate (V)
     - M2P gate (V)
     - Supply current (mA)
   * - tt (1.8 V, 27 C)
     - 0.390
     - 0.901
     - 0.714
     - 0.750
     - 8.17
   * - ss_hot (1.62 V, 85 C)
     - 0.332
     - 0.819
     - 0.728
     - 0.637
     - 7.93
   * - ss_cold (1.62 V, -40 C)
     - 0.394
     - 0.816
     - 0.764
     - 0.431
     - 7.33
   * - ff_cold (1.98 V, -40 C)
     - 0.443
     - 0.987
     - 0.707
     - 0.852
     - 8.35

5. Performance
--------------

5.1 Every row at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives every row of the specification and of the project at
each corner. All figures are from ``signoff run signoff/devmfrx.toml``
(``make check``) with the extracted netlist of the drawn I-channel TIA in both
channels and the other blocks from their schematics with the estimated wire
loads of the top level. The sign-off prints these rows as met on the
schematic, because the mixer, the LO buffers and the bias block are not drawn.
Rows marked "own row" are the project's own, kept in signoff/devmfrx.toml. The
last column is the smallest distance to the limit over the corners and LOs.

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
     - 33.37
     - 31.63
     - 33.69
     - 34.31
     - at least 26
     - 5.63
   * - Conversion gain, 1 GHz LO (dB)
     - 33.74
     - 31.81
     - 33.73
     - 34.85
     - at least 26
     - 5.81
   * - S11, 0.5 GHz LO (dB)
     - -11.70
     - -10.09
     - -11.78
     - -12.81
     - at most -8
     - 2.09
   * - S11, 1 GHz LO (dB)
     - -12.41
     - -10.28
     - -11.58
     - -13.68
     - at most -8
     - 2.28
   * - IF bandwidth, 1 GHz LO (MHz)
     - 148.2
     - 138.0
     - 146.8
     - 164.1
     - at least 50
     - 88.0
   * - In-band peaking (dB)
     - 0
     - 0
     - 0
     - 0
     - at most 2
     - 2
   * - Estimated DSB NF, 10 MHz IF (dB)
     - 3.95
     - 4.86
     - 3.62
     - 3.07
     - at most 6.5
     - 1.64
   * - Estimated DSB NF, 1 MHz IF (dB)
     - 5.20
     - 6.22
     - 4.86
     - 4.25
     - at most 6.5 (own row)
     - 0.28
   * - Mismatch samples with NF at most 7 dB
     - 40 of 40
     - 40 of 40
     - 40 of 40
     - 40 of 40
     - at least 95%
     - 5 points
   * - NF rise with nc_en low (dB)
     - 4.57
     - 5.10
     - 4.06
     - 3.92
     - at least 2 (tt)
     - 2.57
   * - Image rejection, 1 GHz LO (dB)
     - 106.5
     - 99.4
     - 106.1
     - 107.8
     - at least 30
     - 69.4
   * - Power at 1 GHz LO (mW)
     - 18.09
     - 15.56
     - 14.44
     - 20.65
     - at most 24 (tt)
     - 5.91
   * - Output CM drift across the conversion record, worse LO (mV)
     - 0.62
     - 0.45
     - 0.96
     - 0.79
     - at most 2 (own row)
     - 1.04
   * - Neutralising loop margin, worse of NC on and off (dB)
     - 10.45
     - 12.46
     - 8.76
     - 8.92
     - at least 6
     - 2.76
   * - CMFB phase margin, worse of NC on and off (deg)
     - 54.5
     - 61.0
     - 55.2
     - 51.8
     - at least 45
     - 6.8
   * - Settling after power-up (us)
     - 0.73
     - 0.76
     - 0.95
     - 0.89
     - at most 30
     - 29.05
   * - End of the power-up bypass (us)
     - 10.23
     - 8.55
     - 11.03
     - 12.04
     - 2 to 25 (own row)
     - 6.55
   * - Settling after nc_en rises (us)
     - 1.63
     - 2.00
     - 1.80
     - 1.42
     - at most 30 (own row)
     - 28.0
   * - Settling after a supply loss, worst of three cases (us)
     - 0.83
     - 0.98
     - 4.34
     - 0.80
     - at most 30 (own row)
     - 25.66
   * - Gain at 1 MHz against 10 MHz IF, TIA with the mixer's source (dB)
     - 0.01
     - 0.02
     - -0.00
     - 0.00
     - at least -1 (own row)
     - 1.00
   * - Supply current of the start-up operating point (mA)
     - 8.17
     - 7.93
     - 7.33
     - 8.35
     - 6.0 to 11.1 (own row)
     - 1.33
   * - Model gain against transistors, 0.5 GHz LO (dB)
     - 0.32
     - 0.24
     - 0.10
     - 0.33
     - at most 1
     - 0.67
   * - Model gain against transistors, 1 GHz LO (dB)
     - 0.12
     - 0.18
     - 0.17
     - 0.20
     - at most 1
     - 0.80
   * - Model gain, 0.5 GHz LO (dB)
     - 33.69
     - 31.86
     - 33.79
     - 34.65
     - at least 26 (own row)
     - 5.86
   * - Model gain, 1 GHz LO (dB)
     - 33.86
     - 31.99
     - 33.90
     - 35.05
     - at least 26 (own row)
     - 5.99
   * - Model in-band IIP3, 1 GHz LO (dBm)
     - -11.30
     - -14.43
     - -11.88
     - -5.21
     - at least -18 (stretch)
     - 3.57

Image rejection is the nominal figure with no mismatch; the mismatch run
samples the noise bench only. At 0.5 GHz it is 96.6 dB worst (ss_hot), so the
function row's worst margin is 66.6 dB. The power figures at ss_hot, ss_cold
and ff_cold are printed for information, since the limit applies at tt. The
model rows come from the model itself (Section 10); their transistor side is
the same run as the conversion gain rows.

.. figure:: if_response.png

   Conversion gain from the RF pin to the I output against IF, 1 GHz LO, at
   the four corners (bandwidth bench of ``signoff run``, extracted TIA; made
   by ``make plots``).

5.2 Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below sets each row beside its value with the TIA from its
schematic, as schematic / extracted. The schematic figures are from
``make schematic-run`` (``signoff sim ... --schematic``) on the same netlists,
and the extracted ones from Section 5.1. The drawn wiring adds about 120 fF to
each TIA output, which costs 20 to 23 MHz of IF bandwidth and 3 to 4 degrees of
CMFB margin, while the neutralising loop's margin is 0.35 to 0.5 dB larger.
Gain, S11 and NF move by less than 0.1 dB.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, 0.5 GHz LO (dB)
     - 33.39 / 33.37
     - 31.67 / 31.63
     - 33.76 / 33.69
     - 34.29 / 34.31
   * - Gain, 1 GHz LO (dB)
     - 33.78 / 33.74
     - 31.88 / 31.81
     - 33.81 / 33.73
     - 34.84 / 34.85
   * - S11, 0.5 GHz LO (dB)
     - -11.68 / -11.70
     - -10.06 / -10.09
     - -11.78 / -11.78
     - -12.83 / -12.81
   * - S11, 1 GHz LO (dB)
     - -12.41 / -12.41
     - -10.27 / -10.28
     - -11.57 / -11.58
     - -13.71 / -13.68
   * - IF bandwidth (MHz)
     - 170.3 / 148.2
     - 158.1 / 138.0
     - 167.6 / 146.8
     - 187.4 / 164.1
   * - In-band peaking (dB)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - NF, 10 MHz IF (dB)
     - 3.95 / 3.95
     - 4.84 / 4.86
     - 3.60 / 3.62
     - 3.08 / 3.07
   * - NF, 1 MHz IF (dB)
     - 5.23 / 5.20
     - 6.24 / 6.22
     - 4.84 / 4.86
     - 4.29 / 4.25
   * - Mismatch samples with NF at most 7 dB
     - 40 / 40
     - 40 / 40
     - 40 / 40
     - 40 / 40
   * - NF rise with nc_en low (dB)
     - 4.55 / 4.57
     - 5.09 / 5.10
     - 4.05 / 4.06
     - 3.88 / 3.92
   * - Image rejection, 1 GHz LO (dB)
     - 108.5 / 106.5
     - 104.2 / 99.4
     - 111.4 / 106.1
     - 120.6 / 107.8
   * - Power at 1 GHz LO (mW)
     - 18.09 / 18.09
     - (tt row)
     - (tt row)
     - (tt row)
   * - Output CM drift, worse LO (mV)
     - 0.55 / 0.62
     - 0.38 / 0.45
     - 0.92 / 0.96
     - 0.72 / 0.79
   * - Neutralising loop margin (dB)
     - 10.07 / 10.45
     - 12.10 / 12.46
     - 8.27 / 8.76
     - 8.57 / 8.92
   * - CMFB phase margin (deg)
     - 58.0 / 54.5
     - 64.6 / 61.0
     - 58.5 / 55.2
     - 55.1 / 51.8
   * - Settling after power-up (us)
     - 0.69 / 0.73
     - 0.72 / 0.76
     - 0.91 / 0.95
     - 0.84 / 0.89
   * - End of the power-up bypass (us)
     - 10.24 / 10.23
     - 8.55 / 8.55
     - 11.03 / 11.03
     - 12.04 / 12.04
   * - Settling after nc_en rises (us)
     - 1.57 / 1.63
     - 1.90 / 2.00
     - 1.77 / 1.80
     - 1.38 / 1.42
   * - Settling after a supply loss, worst case (us)
     - 0.85 / 0.83
     - 0.96 / 0.98
     - 4.22 / 4.34
     - 0.81 / 0.80

6. Noise
--------

The noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The noise bench drives the
TIA from the mixer's on-state equivalent source at each input (4 R_s at 290 K
in series with four switch transistors of the mixer's own size, with C_N) and
runs .noise at 1 and 10 MHz. The DSB figure is
10 log10(F_bb) + 10 log10(pi^2/8), the second term being the harmonic-folding
excess of an ideal 25% mixer (0.91 dB). It assumes ideal commutation, so it
cannot see LO gaps or overlap. The conversion bench prints both: the switches
conduct for 22.9% of the period at ss_cold (against a model threshold of
0.86 V at the baseband level) and adjacent phases overlap for 0.46% at
ff_cold, both at 1 GHz. The locked NF rows read only the bench's own source
resistors, so they run on the extracted TIA as on the schematic.

The shares of the output noise at 10 MHz with nc_en high are listed below.
They are read by the schematic's device names, which extraction renumbers, so
they come from ``make noise-shares`` on the schematic (sweeps/noise_shares.txt).

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
   * - Source (4 R_s)
     - 0.50
     - 0.40
   * - Switch on-resistance
     - 0.08
     - 0.12
   * - Auxiliary pair
     - 0.21
     - 0.24
   * - Mirror M3, M4
     - 0.10
     - 0.11
   * - DC sink
     - 0.05
     - 0.06
   * - Output sink and CM sense
     - 0.04
     - 0.05
   * - M1 (cancelled)
     - 0.02
     - 0.01
   * - Gate resistors R_g
     - 0.001
     - 0.002

.. figure:: noise_shares.png

   Shares of the output noise at 10 MHz by device group at the four corners
   (``make noise-shares``, schematic; made by ``make plots``).

The auxiliary path is AC coupled, with a high-pass corner near 4 kHz set by
R_g and C_c with the gate's own capacitance. The lowest IF given for this
receiver is 1 MHz. There the gain is within 0.03 dB of its 10 MHz value, and
the estimated NF is 5.20 dB at tt and 6.22 dB at ss_hot (rows low_if_droop
and low_if_nf, extracted TIA). Below 10 MHz the gate resistors' noise referred
to the baseband node rises as 1/f^2 and falls as 1/(R_g C_c^2), which is why
R_g is 3.6 and 2.6 Mohm. With the first-cut 0.45 and 0.33 Mohm the NF at 1 MHz
was 9.15 dB at ss_hot. The four gate resistors of a TIA hold 12.4 mm of
res_high_po 0.35 um wide, drawn as four meanders under the capacitor field.

The estimated NF against IF is plotted below with cancellation on and off
(``make nf-sweep``, the noise bench's source and formula at 10 points per
decade, extracted TIA). Its 10 MHz points equal the noise bench's nf_db at
every corner. With cancellation on the NF is lowest near 10 MHz (3.07 to
4.86 dB) and rises to 4.22 to 7.13 dB at 100 MHz, as the auxiliary path's
gain rolls off. At ss_hot it passes 6.5 dB between 79 and 100 MHz. The NF rows
are held at 10 MHz and at 1 MHz, so the figure above 79 MHz at ss_hot is
information only. With cancellation off the NF is 7.0 to 10.0 dB at 10 MHz.

.. figure:: nf_vs_if.png

   Estimated DSB NF against IF, cancellation on (solid) and off (dashed), at
   the four corners (``make nf-sweep``, extracted TIA; made by
   ``make plots``). The dotted grey line is the 6.5 dB limit at 10 MHz.

7. Stability and start-up
-------------------------

The stability bench breaks each loop with a Tian probe on a bare TIA with the
mixer's on-state source and its load: the neutralising loop differentially at
nt_p and nt_n, and the CMFB loop between cms and cmi. Both loops are run with
nc_en high and low. In the receiver's configuration the TIA takes its bias
from the bias block's schematic. The neutralising loop gain is positive
feedback, and its margin below unity is least at ss_cold (8.76 dB, extracted), 5 to 6 dB larger with the auxiliary
path off, because the loop then has less gain. The CMFB loop crosses unity
once, and its phase margin is least with NC off at ff_cold (51.8 degrees,
extracted), where the output common-mode pole is lowest.

``make ntr-sweep`` runs the stability bench on the schematic with C_ntr at half
and twice its value (sweeps/ntr_sweep.txt). At half C_ntr the neutralising
margin is at least 13.8 dB. At twice C_ntr it falls to 3.1 dB at ss_cold,
below its limit, while the CMFB margin holds at 48.9 degrees, so the drawn
C_ntr and its wiring must stay well below twice 0.206 pF (Section 8).

The start-up bench ramps every supply and the reference current from 0 in
200 ns with the LO held low, and times the last excursion of the output common
modes, the baseband nodes, the eight auxiliary gate voltages and the supply
current beyond 2% of their values in a separate operating point. The gate
resistors alone would give time constants near 36 us, beyond the 30 us limit,
so the bias block holds them bypassed for 8.6 to 12 us after power-up. Every
monitored signal then settles within 0.95 us of the supply reaching 90%.

The same judgement is made after two other events. The enable-edge bench holds
nc_en low, so the auxiliary gates sit at their clamped levels, then raises it
through its 1 kohm source; the receiver settles within 2.0 us of the edge. The
supply-loss bench takes vdd and vddlo to 0 V for 1 us and for 10 us, and to
half supply for 10 us, with ibias and nc_en held up; the bypass fires in every
case and the receiver settles within 4.34 us of the supply returning to 90%
(ss_cold, where the W 1 um bypass switch has the least gate drive). A supply
return faster than about 50 ns, which would leave the detector too little
time to empty the capacitor, was not run.

8. Layout
---------

The I-channel TIA is drawn by one Magic Tcl script (layout/devmfrx_tia.tcl,
``make layout``) that places the kit's device generators and wires them
explicitly. The two half circuits are mirror images about one vertical axis.
M1P, M1N and the replica M1R form a two-row common-centroid quad with end
dummies, each M3/M4 mirror is one 22-finger row with M3's fingers among M4's
and a dummy at each end, and the CMFB pair and its loads are interleaved with
dummies. Each half's coupling capacitors sit over its own half, the two C_ntr
sit on the axis, and the outputs never cross each other or run beside the
other half's baseband, neutralising or auxiliary-gate nets. CCMP fills the
centre of the capacitor field, and CREF and CCG sit in the lower corners. Every
device has its own guard ring, and the core has a substrate ring.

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
     - 3,750 fF, of which about 2.6 pF is Magic's met3 to met4 overlap inside
       the MIM units
   * - Output coupling to the other half (own row, at most 20 fF)
     - 9.69 fF
   * - Neutralising loop margin, drawn TIA alone, worst (at least 6 dB)
     - 8.62 dB (ss_cold)

The drawn TIA's own row is judged on the TIA alone, with its four bias
currents from the testbench at the bias block's nominal values, because the
bias block is not drawn; its margins agree with the receiver's within 0.35 dB.
The 9.69 fF of output coupling is the met3 to met4 overlap under the other
half's C_ntr unit itself, and the routes add under 0.01 fF. Magic counts that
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
cover (``make crossings``, sweeps/crossings.txt, schematic): ff at 1.62 V and
85 C with low passives, ss at 1.98 V and -40 C with high passives, sf and fs at
1.8 V and -40, 27 and 85 C, and tt with passives high and low. Conversion at
both LOs, stability, noise, start-up, the enable edge and the three
supply-loss cases meet every row there. The least margins are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at a crossing
     - Where
   * - Conversion gain (dB)
     - 31.04
     - ff, 1.62 V, 85 C, 0.5 GHz
   * - S11 (dB)
     - -10.38
     - ff, 1.62 V, 85 C, 0.5 GHz
   * - Estimated NF, 10 MHz and 1 MHz IF (dB)
     - 4.57 and 5.90
     - ff, 1.62 V, 85 C
   * - Neutralising loop margin (dB)
     - 7.82
     - ss, 1.98 V, -40 C
   * - CMFB phase margin (deg)
     - 54.0
     - fs, -40 C
   * - Switch conduction and overlap (%)
     - 24.2 and 0.47
     - ff 1.62 V 85 C, and sf -40 C, 1 GHz
   * - Settling after nc_en rises (us)
     - 5.21
     - fs, 85 C
   * - End of the power-up bypass (us)
     - 8.18 to 12.91
     - ff 1.62 V 85 C to ss 1.98 V -40 C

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

The parameters that the sign-off run extracted are listed below, at 1 GHz LO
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
     - 9.56
     - 13.44
     - 11.14
     - 6.23
   * - window at 0.5 GHz (% of period)
     - 24.17
     - 23.38
     - 22.88
     - 24.91
   * - window at 1 GHz (% of period)
     - 23.61
     - 22.22
     - 21.42
     - 24.92
   * - delay at 1 GHz (ps)
     - 109.5
     - 144.3
     - 155.2
     - 79.8
   * - C_dc (pF)
     - 60.72
     - 53.64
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
     - 286.1
     - 320.0
     - 272.3
     - 252.1
   * - l_in (nH)
     - 276
     - 224
     - 350
     - 278
   * - z_t (kohm)
     - -8.34
     - -8.11
     - -8.74
     - -7.73
   * - f_n (MHz)
     - 634
     - 634
     - 623
     - 729
   * - Q
     - 0.251
     - 0.245
     - 0.246
     - 0.248
   * - a3 (1/V2)
     - -0.058
     - -0.160
     - -0.060
     - -0.012
   * - a5 (1/V4)
     - -0.012
     - 0.018
     - -0.013
     - -0.013
   * - x_max (V)
     - 1.52
     - 1.34
     - 1.60
     - 1.55

The agreement with the transistors is given below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner, LO
     - Transistors (dB)
     - Model (dB)
     - Difference (dB)
   * - tt, 0.5 GHz
     - 33.37
     - 33.69
     - 0.32
   * - tt, 1 GHz
     - 33.74
     - 33.86
     - 0.12
   * - ss_hot, 0.5 GHz
     - 31.63
     - 31.86
     - 0.24
   * - ss_hot, 1 GHz
     - 31.81
     - 31.99
     - 0.18
   * - ss_cold, 0.5 GHz
     - 33.69
     - 33.79
     - 0.10
   * - ss_cold, 1 GHz
     - 33.73
     - 33.90
     - 0.17
   * - ff_cold, 0.5 GHz
     - 34.31
     - 34.65
     - 0.33
   * - ff_cold, 1 GHz
     - 34.85
     - 35.05
     - 0.20

.. figure:: model_agreement.png

   Conversion gain of the model and of the transistors (extracted TIA) at
   10 MHz IF, at each corner and LO, from the last ``signoff run`` (made by
   ``make plots`` from its values.csv). The dashed line is the 26 dB limit.

The model is 0.10 to 0.33 dB above the transistors at every corner. With 256
steps per period in place of 64 the model's gain moves by at most 0.19 dB
(scratch runs of the sign-off parameters at six corner and LO pairs). The
model's in-band IIP3 at tt is -11.3 dBm, against -9.8 and -10.0 dBm from the
transistors at -45 and -40 dBm per tone (``make iip3``, sweeps/iip3.txt,
extracted TIA). The model has no noise, no LO feedthrough, no image from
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
     - 138 to 164 MHz at 1 GHz LO (extracted TIA)
   * - Auxiliary gate bypass
     - Not described
     - A pulse at power-up, on the enable edge and after a supply loss,
       because the gate resistors' 36 us time constant would otherwise set
       the receiver's recovery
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
phasors, S11, image rejection, common-mode drift, multi-tone bandwidth, loop
gains, settling, output coupling, two-tone IIP3 and the model's parameters)
are computed by the Python package in measure/, which has its own tests in
tests/. The model has its own tests in Icarus: the textbook gain of an ideal
25% mixer into a transimpedance, the I/Q order, the transfer curve's
harmonics, the step size, and a missing or garbled parameter file.

Three planted faults are [[fault]] entries, each a patch applied to a copy of
the project. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - swapped_lo_phases
     - The 90 and 270 degree LO phases swapped at the mixer
     - function_typical row (image rejection)
   * - narrow_switches
     - The mixer switches entered at W 12 um in 3 fingers, a tenth of their
       width. The model's r_on rises from 9.56 to 92.1 ohm at tt, and its
       gain falls from 33.86 to 26.76 dB at 1 GHz (23.98 dB at ss_hot).
     - model_gain row, at ss_hot
   * - open_mirror_drain
     - A mirror drain of the drawn TIA left unconnected
     - LVS of the drawn TIA

Nothing is listed in signoff/pending. The following are not covered. The
mixer, the LO buffers and the bias block are not drawn, so their wiring is
estimated, and the sign-off labels the receiver's rows as met on the
schematic. The Q-channel TIA is the I-channel's extracted netlist, and its own
layout and the on-chip generation of the LO phases are later work. The NF is
an estimate (Section 6) and is held only at 1 and 10 MHz. Mismatch is sampled
for the NF alone, so image rejection is the nominal figure. IIP3 on
transistors is run at tt and 1 GHz only, outside CI. The model covers the
receiver with cancellation on, in the IF band (Section 10).
