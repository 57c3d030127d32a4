Design failures
===============

Each entry gives what failed, where it was seen, the cause and the fix. The
runs were block simulations at the named corner made while the cells were
sized.

1. Mixer
--------

**Switch on-resistance too high.** With switches of W 64 um the on-resistance
was 19 ohm at tt and 31 ohm at ss_hot, and the pin-to-baseband factor was 2.9 dB
at 1 GHz against a budget of 4.5 dB. The kit's nfet_01v8 is about half as
strong as the first cut assumed. The switches are now W 120 um in 30 fingers
(10 ohm at tt).

**Model abort in a two-finger device.** An nfet_01v8 of W 6 um, L 0.15 um and
nf 2 stopped ngspice at ff_cold with "u0 at current temperature is not
positive" in a sizing run. The abort was reproduced only with ngspice started
without ``ngbehavior=hsa``, where it bins the device by its total width: the
operating point then fails at ff, 1.98 V, -40 C. Under ``hsa``, which the
sign-off runs use, the same device runs at ff_cold with and without mismatch
(ten seeds), and the exact u0 message was not reproduced, so its cause in that
run is unknown. Every final size was run at all four corners, and that pairing
is not used.

**Source and drain joined in the drawn switches.** The first extraction of the
drawn mixer found the common-node and baseband strips of every switch half on
one net. The layout helpers placed the strips at a pitch of l + 0.29 um, but
the kit's generators keep fingers at least 0.48 um apart, so at L 0.15 um each
via pad fell 0.04 um further off its strip per finger until it reached the
next one. The generator stretches the finger pitch of a multi-finger device
with a gate under 0.185 um to 0.48 um, and the helpers now do the same.

2. LO buffer
------------

**Pulse too wide.** A first chain with a weak first pfet gave a 34% pulse at
half supply and 4% overlap of adjacent phases, because the slow falling edge of
the first stage delayed the switch's turn-off. The first pfet is now about
three times the nfet.

**Conduction too short at ss.** The switch conducts only above 1.26 V at
ss_cold (the model's threshold at the baseband level is 0.86 V, not the 0.7 V
first assumed), so balanced edges gave about 21% conduction. The first stage is
skewed to widen the pulse at half supply to about 27%, which gives 22.9%
conduction at ss_cold and 0.4% overlap at ff_cold.

**Conduction too short on the drawn route.** The buffer was sized for an
estimated 12 fF of gate route, but the macro's extraction gives each gate net
about 74 fF (52 fF to vss, since the mixer's gate lanes run between vss
shields, and 22 fF to other nets). With that load the window at ss_cold fell to
20.9% on the buffer bench and 21.4% in the receiver. Both inverters were
scaled up at the same 3 to 1 pfet/nfet ratio, to 24/8 um and 96/32 um, which
gives 23.5% at ss_cold at 1 GHz, 23.2% at 1.1 GHz and 24.9% at ff_cold.

3. TIA
------

**Flicker noise at 10 MHz.** With nfet_01v8 for M1, M2N and M5 the estimated NF
was 13 dB at tt, because their flicker noise at 10 MHz exceeded the thermal
noise by four times in amplitude at L 0.15 um. These devices are now
nfet_01v8_lvt, whose flicker noise is about twenty times lower.

**Output resistance too low.** With the auxiliary pair at L 0.15 um the output
resistance was 410 ohm and the TIA gain 22 dB. At L 0.25 um the pair gives
1.3 kohm, and the CM sense resistors bring the total to 0.8 kohm.

**NF at ss_hot.** With I1 = 0.3 mA and N = 2 the NF was 6.6 dB at ss_hot, led by
the auxiliary pair, the mirror and the DC sink. I1 = 0.15 mA, N = 4 and a
2.7 kohm sink at the same power give 4.9 dB.

**Replica mismatch.** V(bb) reached 0.54 V at ff_cold, because DIBL at
L 0.15 um set the diode replica of M1 apart from M1 itself. Both are now
L 0.25 um.

**CMFB phase margin with NC off.** The margin was 25 degrees with the auxiliary
path off, because the output CM pole moved down to about 25 MHz. Separately, the
amplifier's pfet_01v8 load needed a VSG of 1.4 V and pushed the input pair into
triode at ss_cold. The load is now pfet_01v8_lvt, the tail 20 uA and the
compensation 10 pF.

**Neutralising loop margin.** With C_ntr = 0.25 pF the margin was 5.7 dB at
ff_cold, because the gain from baseband node to output is about 30 rather than
20. C_ntr is now 0.206 pF (7.6 dB).

**Coupling capacitor against the Miller load.** C_c = 8 pF was only six times
the pfet gate's capacitance with its Miller part (1.3 pF). C_c is now 12.85 pF
on the pfet gate and 9 pF on the nfet gate.

**NF at low IF.** The estimated NF at 1 MHz IF was 9.15 dB at ss_hot and
7.51 dB at tt, against 6.5 dB, because the auxiliary gate resistors' noise
referred to the baseband node rises as 1/f^2 below 10 MHz. R_g is now eight
times larger (3.6 and 2.6 Mohm, 6.24 dB at ss_hot), and a power-up pulse from
the bias block bypasses it so the gates still settle within the start-up
limit.

**CMFB output load in triode.** At ss_hot the output sink M5 needed a VGS of
1.38 V, which pushed the amplifier's load into triode. M5 is now W 12 um.

**CMFB margin after extraction.** On the first extracted TIA the CMFB phase
margin with NC off fell from 49.8 to 46.1 degrees at ff_cold, because each
output carries 119 fF of drawn wiring, about half of it from drain stripes to
the vdd source stripes inside M4 and M2P. The compensation capacitor is now
8 units (13.6 pF) instead of 6.

**Output offset under mismatch.** In 40 samples of the mismatch bench at tt
with the extracted TIA, the differential output offset reached -83.5 mV at
mean -3 sigma on I and 76.2 mV at mean +3 sigma on Q, against 50 mV. Each
half's auxiliary nfet and pfet take their currents from separate bias diodes,
so their mismatch, with that of M1 and the M3 to M4 mirror, flows into the
0.8 kohm output; M2N alone gave half of the variance. A servo pair on the
outputs now steers the M2P gate bias of the two halves through R_g, and the
same run gives 7.65 mV (I) and 7.85 mV (Q) at 3 sigma.

**Bias noise at 1 MHz under mismatch.** With the offset servo
and the new CG mirrors, 40 mismatch samples of the noise bench gave a 1 MHz NF
up to 7.58 dB at ss_cold (extracted) and 7.72 dB on the schematic, and up to
five samples a corner above 6.5 dB, against 6.00 dB at most before. In the
worst samples the excess is flicker noise of the reference mirror (MN0) and
the CG master (MN1B), common to both halves, which reaches both M1 gates
through the CG gate filter (10 kohm with CCG, a corner near 8.8 MHz); mismatch
turns part of it into differential output, and holding vcg at AC ground
removed it. Two filters were tried. A 0.35 Mohm filter resistor in the TIA
(drawn, DRC and LVS clean) took the worst 1 MHz NF under mismatch to 5.13 dB
at ss_cold and 6.41 dB at ss_hot (extracted), but the start-up run at ss_cold
no longer settled: the supply current was still 17% low at 62 us. A 1 Mohm and
5 pF filter on the CG mirrors' gate line in the bias block, bypassed while
settle is high, gave 5.08 and 6.38 dB, and start-up settled only after 10.5 us
at ss_cold instead of 0.80 us (schematic). In both, the slower CG bias let the
outputs fall to near 0 V within the first microsecond; with the outputs low
the servo pair carries no current, so the M2P gate biases sit about 50 mV
high, M2P stays weak and the outputs recover only as the auxiliary gates
settle. Both were withdrawn at first, and the servo's start-up state became a
case of the design review (V10). A catch pair on the servo's tail, with its
gates on vref, now keeps 20 uA in each bias when the outputs fall, so the
biases move by 2.1 mV at most. With it the 0.36 Mohm filter is back in the
TIA, the worst 1 MHz NF under mismatch was 6.35 dB (ss_hot, extracted) and
start-up settled in 4.52 us at worst.

**Bypass switch without gate drive.** The R_g bypass switches were nfet_01v8
of W 1 um. At ss_cold their source sits at 0.77 V and their gate at 1.62 V,
so a gate kicked 0.2 V above its bias, as by a late reference, barely drew the
switch into conduction. Each is now a transmission gate of nfet_01v8_lvt and
pfet_01v8_lvt, W 2 um L 0.5 um, with an inverter in each half for the pfet
gates, and conducts at 17 kohm or less from 0.4 to 1.0 V at ss_cold. At
L 0.5 um the off switches leave the 1 MHz NF unchanged within 0.001 dB.

4. Bias
-------

**Bypass not fired on the enable edge.** With nc_en low the auxiliary gates
follow their clamped bias lines through R_g. When nc_en rose they came back
through R_g and C_c alone and the receiver settled in 145 to 261 us, because the
power-up ramp capacitor kept its charge. An nfet now empties the ramp while
nc_en is low, and a NOR with nc_en_b ends the pulse chain, so the pulse starts
at the edge (1.3 to 1.8 us).

**Pulse not re-armed by a supply loss.** After vdd and vddlo went to 0 V for 1
or 10 us, or to half supply for 10 us, settling took up to 146 us and the pulse
fired in only four of twelve runs, because the ramp capacitor kept enough
charge. A supply detector (a pfet with its gate at vss against a 0.6 uA mirror
of ibias, and an lvt inverter) now empties the ramp while vdd is below 1.20 to
1.35 V, and settling takes 0.43 to 4.2 us.

**Supply detector trip too high.** A first detector of a pfet and an nfet
diode against a pfet mirror tripped at 1.9 to 2.0 V, above the 1.62 V minimum
supply, because pfet_01v8 needs 1.1 to 1.2 V of gate drive at 1 uA. The
detector now compares a pfet with its gate at vss against an nfet mirror of
ibias, which needs no supply headroom of its own.

**Bypass pulse short at ss_cold.** With a 5 us pulse the nfet auxiliary gates
were still 1.2% off when the bypass released after a 10 us loss at ss_cold,
because the W 1 um bypass switch has only 0.85 V of gate drive there (a time
constant near 2 us). The ramp's charging pfet is now L 8 um, which lengthens
the pulse to 8.4 to 12 us.

**One-shot pulse against slow supplies.** The pulse of 8.6 to 12 us fired
once, from the supply detector or the nc_en edge. With a 200 us supply ramp
it ended at 1.25 to 1.44 V, a late reference kicked the gates after it had
ended, and an in-range supply step fired nothing, so the pfet auxiliary gates
lagged their supply-referred bias and the receiver took 100 to 145 us to
settle (design review, cases S1 to S4). The bypass now holds while a replica
of the pfet gate bias moves, and while the supply or the reference is absent.

**Movement detector on the bias line itself.** A behavioural model of the
detector watched bp_aux_i. A 10 MHz tone at the output's 1 dB compression
level moves that line by about 30 mV, so the bypass fired, cut the gain, ended and fired again while the tone lasted. The
detector now watches a replica of the line, a pfet diode on its own mirror of
ibias, which follows vdd, ibias and nc_en but carries none of the TIA's
signal. The peak of settle under the tone and under a blocker image is now
below 1 mV.

**Supply detector blind without the reference.** The detector pulled down
through a mirror of ibias, so with the reference absent it read the supply
as good and a supply loss left the pulse unfired. Its pull-down is now
2.5 Mohm of res_high_po_0p35, and it trips at 1.08 to 1.23 V.

**I/Q gain difference under mismatch.** In 40 samples of the mismatch bench at
tt on the schematic the I/Q gain difference had a sigma of 0.25 dB, and one
sample's image rejection was 29.1 dB. The running mixer ties the four baseband
nodes at DC, so a difference between the I and Q CG currents moves the M1
currents by gm1 times their gate difference, and MPCGI and MPCGQ (W 10 L 1)
gave two thirds of the variance. They are now W 40 L 4 from a master of their
own, which gives 0.14 dB.

**Long CG mirror out of headroom.** A first CG mirror of W 20 L 8, for a low
gm/I, gave 14.8 uA at ss_cold and 17.2 uA at ss_hot instead of 19 to 20 uA, because
its 0.5 V overdrive left no saturation margin below the CG replica at 1.62 V.
The mirror is now W 40 L 4, at the overdrive of the other mirrors.

5. TIA layout
-------------

**Dummies kept in LVS.** The end dummies first had their gate on the rail and
their outer diffusion on the neighbouring signal net, so LVS counted 11 extra
devices. Only a dummy with all three terminals on one net is dropped, so each
dummy gate is now tied to its outer diffusion.

**Gate pad offsets.** The script assumed the pfet's gate pad offset
(W/2 + 0.32 um) for the nfet too (W/2 + 0.275 um), so vias landed 45 nm off and
left met1 notches. Each pad offset now follows its device type.

**Single-finger switches.** With nf 1 the generator draws gate pads on both
rows, and the bypass switches' met1 source and drain extensions ran into the
top pad, which shorted settle to the auxiliary bias lines. Their source and
drain now leave on met2 at two heights.

**Snake lengths.** Magic extracts a generator's meander shorter than the
generator's own total, which counts 1 um a bend, and R1 first came out 23.64 um
long instead of 22.6 um. Each length was chosen by extraction, and the
schematic carries the extracted length.

**Wire ends and joins.** A met1 drain line stopped 0.28 um short of its bus,
the vcg feed crossed a guard-ring drop and shorted vcg to vss, and the CCMP
bottom plates were not joined to CREF and CCG. Each was found by LVS and fixed
where it occurred.

**MIM spacing to other met3.** The rule that keeps a MIM 1.34 um from unrelated
met3 (capm.11) caught the first spacing between the two C_ntr, and it sets the
via row under the capacitor field 1.45 um below the field.

6. Macro layout
---------------

**Via cuts lost to rounding.** The first macro's LVS left the TIAs' vss and
one bp_aux line open, although every via4 was drawn. A leaf's pad was read as
the centre of its label box, half a grid step off, so some 1.18 um via4
contacts rounded to 1.175 um and Magic wrote no cut into them. Pads are now
read at the label's corner, and each via4 contact is drawn 1.2 um.

**CM sense pad with a notch.** The via that leads cms out of each TIA first
landed on the axis, where the H-shaped met1 pad has a notch, so cms and cmi
stayed apart. The via now sits 1 um off the axis.

**Probes in a sourced control file.** The settling benches read the TIAs'
auxiliary gates in a control file that ngspice sources at run time, where no
inner net is renamed for a flat extraction, so the macro's first start-up
run found no such vector. Behavioural sources in the drive include now copy
each gate onto a testbench node.

7. Benches
----------

**Linearised record held only time.** ngspice 45's ``linearize`` with no
arguments made a plot with the time vector alone, so the record was empty. The
benches now name every vector to be linearised.

**CMFB loop read as regenerative.** With twice C_ntr the stability
measurement refused the CMFB loop as regenerative, because Re T at 1 MHz was
-0.28. The loop is past its dominant pole there, with a phase near -91
degrees, and Re T has either sign. The check now refuses only a phase outside
-180 to 0 degrees at the lowest frequency, and a test covers a loop past its
second pole.

**Parameter columns not constant.** Linearising a constant vector left a
relative error of 1e-11, which the measurement rightly refused. The parameter
columns are now made after linearising, from ``.csparam`` values.

**Conversion record not settled.** The conversion bench's operating point is
taken with the LO at rest, where the mixer's common node floats near 0.1 V.
Charging it through the switches kicked the output common mode up to 1.7 V,
and it was still rising by 30 to 47 mV across the IF period on record. The
record first moved to 300 ns; to shorten the run, the LO drive now starts with
lo_0 high, so at the operating point one switch holds the common node at the
baseband level, and the record starts 150 ns after the LO. The drift is held
by its own row (at most 2 mV; 1.20 mV worst).

**Short mismatch bench against the whole receiver.** The first short bench fed
each TIA through the DC-blocked on-state source and gave an I/Q gain sigma of
0.11 dB in 40 samples at tt on the schematic, against 0.30 dB in
whole-receiver samples. The running mixer passes a DC difference between its
baseband nodes as it passes the IF, so the source now has no DC block and only
the common mode of the four nodes floats, which gives 0.25 dB.

**Whole-receiver offset read before the servo acts.** The first
``make mismatch`` gave whole-receiver offsets of -61 to 63 mV at 3 sigma
against -8 to 8 mV on the short bench. The conversion record ends 252 ns
after the LO starts, and the running mixer ties the baseband nodes together,
which moves each TIA's output; the servo, with a time constant near 2 us,
has not yet answered. The same samples now run again with the bypass held on
(sweeps/hold_bypass.py), which settles the servo within nanoseconds without
moving the operating point, and give -10 to 10 mV.

**Cell order in the mismatch table.** The first table refused the whole
receiver beside the short bench as run on different netlists, because
signoff names the schematic cells in no fixed order. The runs are now
compared by their sets of cells.

**Idle TIAs in the LO transient.** Some mismatch samples of the short bench
took 17 to 30 Newton iterations a step and ran for 15 minutes, against three
a step for the same transient without the TIAs. The TIAs and the bias block are powered
down before the LO transient, which needs only the buffers and the switch
gates.

**Late reference as a delayed copy of the ramp.** The start-up bench first
made a late reference a copy of the supply ramp delayed by t_ref. With a
1 ms ramp the reference then never came within 1% inside the record, so the
ready time was undecided. A late reference now rises in 200 ns.

**Noise source at 317 K.** The source resistors of the noise benches carried
temp=16.85 so that their noise would be at 290 K, but ngspice 45 takes a
resistor's instance temp= as 300.15 K plus its value in .noise, so the source
sat at 317 K at every corner. The NF divides by the source's own noise, so
its reference was 9.3% too large and every estimated NF read 0.15 to 0.27 dB
low: the worst 10 MHz NF read 4.86 dB where it is 5.10 dB (ss_hot), and the
project's low-IF mismatch row, shown met with 40 of 40 samples, fails at
ss_hot with 21 of 40. Nothing saw it, because the same wrong noise was both
the reference and part of the total. The resistors now carry no temp=;
benches/source_290k.ctl sets their dtemp from the circuit temperature after
the first operating point, and a known-answer test reads each resistor alone
at 27, 85 and -40 C as 290.0 K. Every NF figure in the earlier entries of
this file was read with the source at 317 K.

8. Real-number model
--------------------

**Window taken as time above threshold.** The first window was the share of
the period in which the gate is above the switch's threshold, 24.8% at tt and
1 GHz. The conductance tapers over each edge, so a rectangle of that width
read 0.2 dB high in a scratch Python copy of the model's equations, and the
mean conductance over its peak (21.7%) read 0.85 dB low. The window is now
that of a rectangle of the peak on-resistance that passes the same mean
current from the 50 ohm source.

**Baseband node drained through r_in.** The first model bench took the TIA's
input as r_in with a negative capacitance at 10 MHz. At 0.5 GHz the node then
discharged through r_in during the 1.5 ns hold, and the model read 1.51 dB low
at ff_cold and 0.45 to 0.55 dB low at tt and ss_cold, missing the agreement
row. The TIA's input is a resistance with about 280 nH in series up to its
resonance near 250 MHz, and the model now takes it so, with the mixer's common
node capacitance (c_x) added.

**Two switches on within one step.** Each switch was first charged with its
share of the step. At ff_cold and 0.5 GHz adjacent windows are 2 ps apart
against a 31 ps step, so both switches conducted over the whole step and the
model read 0.41 dB low with 64 steps, against 0.28 dB high with 256. Each step
is now split at the window edges, and the TIA's roll-off is stepped once on the
step's mean input, which keeps I and Q equal when their edges fall off the step
grid.

**Gate above the DC sweep.** The buffers' rising edges overshoot to 1.87 V at
tt, above the 1.8 V end of the first conductance sweep, and the measurement
refused the record. The sweep now runs to 0.3 V above vdd.
