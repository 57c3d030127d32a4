* ============================================================================
* strong_signal.sp: bypass held off by strong signals in operation
* ============================================================================

* ---- signal cases ----------------------------------------------------------
* 1: a 10 MHz tone at the output's 1 dB compression level.
* 2: the baseband image of a -20 dBm blocker 150 MHz from a 1 GHz LO.
.param signal_case = 1
.param nc_on       = 1

* The 1 dB compression level is the source EMF a side at which this bench's
* 10 MHz gain falls 1 dB. Stepped-level runs on the schematic TIA gave 38 mV
* at ss_hot, 42 mV at ss_cold, 45 mV at tt and 58 mV at ff_cold, so the level
* is keyed by the corner's supply, with 40 mV at 1.62 V.
.param v_tone      = {vdd < 1.7 ? 40e-3 : (vdd < 1.9 ? 45e-3 : 58e-3)}

* The receiver's gain from the RF pin to the I output at 10 MHz (33.74 dB at
* tt) is 9.75 dB above this bench's gain from its differential EMF (23.99 dB),
* so the 31.6 mV that -20 dBm gives at a matched pin is 97 mV of differential
* EMF, 48.5 mV a side. The source's own 4 R_s and C_N then set the image's
* level at the TIA input. They take the 150 MHz image 4.5 dB below the 10 MHz
* gain, against 3 dB at 141.8 MHz for the receiver, so the EMF is raised 1 dB.
.param v_blocker   = 55e-3

.param f_signal    = {signal_case == 1 ? 10e6 : 150e6}
.param v_signal    = {signal_case == 1 ? v_tone : v_blocker}

* ---- timing ----------------------------------------------------------------
* The signal starts after the bypass control has left the state in which the
* operating point puts it. Any shift that the signal gives the detector's
* track appears at once against its lagging copy, so 8 us of signal covers
* the comparators' response and the minimum on-time. The step is at most a
* 40th of the tone's period and an 8th of the blocker's.
.param t_quiet     = 6u
.param t_signal    = 8u
.param t_stop      = {t_quiet + t_signal}
.param t_print     = {1 / ((signal_case == 1 ? 40 : 8) * f_signal)}

.include $ROOT/benches/tia_drive.inc

* KLU solves this transient faster than the default solver, with the same
* figures; the bench runs no .noise, which KLU breaks.
.option klu

* ---- source EMF ------------------------------------------------------------
vsig_p   sig_p    0        dc 0 sin(0 {v_signal} {f_signal} {t_quiet})
vsig_n   sig_n    0        dc 0 sin(0 {-v_signal} {f_signal} {t_quiet})

* ---- TIA under test --------------------------------------------------------
xtia  bb_p bb_n out_p out_n bb_p bb_n cm cm bn_cg_i bn_aux_i bp_aux_i bn_cm_i settle vdd vss
+     devmfrx_tia
cl_p     out_p    vss      0.5p
cl_n     out_n    vss      0.5p

.csparam t_quiet_value = {t_quiet}
.csparam t_print_value = {t_print}
.csparam t_stop_value  = {t_stop}

.save v(settle) v(out_p) v(out_n)

.control
tran $&t_print_value $&t_stop_value

* ---- peaks while the signal lasts ----------------------------------------------
let signal_on      = time ge t_quiet_value
let settle_peak_mv = 1e3 * vecmax(abs(v(settle)) * signal_on)
let out_peak_v     = vecmax(abs(v(out_p) - v(out_n)) * signal_on)
echo settle_peak_mv = $&settle_peak_mv
echo out_peak_v = $&out_peak_v
.endc
.end
