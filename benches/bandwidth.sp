* ============================================================================
* bandwidth.sp: multi-tone IF response at 1 GHz LO
* ============================================================================

.include $ROOT/benches/receiver_drive.inc

.param f_step  = 5e6
.param n_tones = 40
.param p_dbm   = -65
.param v_tone  = {sqrt(8 * 50 * 1e-3 * pow(10, p_dbm / 10))}

* Schroeder phases keep the crest factor of the 40 tones near that of one.
.func phase(k) {-180 * k * (k - 1) / n_tones}

* ---- RF tones, f_lo + 5 to 200 MHz, -65 dBm each from 50 ohm ----------------
vtone1   rf_emf  tone1   dc 0 sin(0 {v_tone} {f_lo +  1 * f_step} 0 0 {phase(1)})
vtone2   tone1   tone2   dc 0 sin(0 {v_tone} {f_lo +  2 * f_step} 0 0 {phase(2)})
vtone3   tone2   tone3   dc 0 sin(0 {v_tone} {f_lo +  3 * f_step} 0 0 {phase(3)})
vtone4   tone3   tone4   dc 0 sin(0 {v_tone} {f_lo +  4 * f_step} 0 0 {phase(4)})
vtone5   tone4   tone5   dc 0 sin(0 {v_tone} {f_lo +  5 * f_step} 0 0 {phase(5)})
vtone6   tone5   tone6   dc 0 sin(0 {v_tone} {f_lo +  6 * f_step} 0 0 {phase(6)})
vtone7   tone6   tone7   dc 0 sin(0 {v_tone} {f_lo +  7 * f_step} 0 0 {phase(7)})
vtone8   tone7   tone8   dc 0 sin(0 {v_tone} {f_lo +  8 * f_step} 0 0 {phase(8)})
vtone9   tone8   tone9   dc 0 sin(0 {v_tone} {f_lo +  9 * f_step} 0 0 {phase(9)})
vtone10  tone9   tone10  dc 0 sin(0 {v_tone} {f_lo + 10 * f_step} 0 0 {phase(10)})
vtone11  tone10  tone11  dc 0 sin(0 {v_tone} {f_lo + 11 * f_step} 0 0 {phase(11)})
vtone12  tone11  tone12  dc 0 sin(0 {v_tone} {f_lo + 12 * f_step} 0 0 {phase(12)})
vtone13  tone12  tone13  dc 0 sin(0 {v_tone} {f_lo + 13 * f_step} 0 0 {phase(13)})
vtone14  tone13  tone14  dc 0 sin(0 {v_tone} {f_lo + 14 * f_step} 0 0 {phase(14)})
vtone15  tone14  tone15  dc 0 sin(0 {v_tone} {f_lo + 15 * f_step} 0 0 {phase(15)})
vtone16  tone15  tone16  dc 0 sin(0 {v_tone} {f_lo + 16 * f_step} 0 0 {phase(16)})
vtone17  tone16  tone17  dc 0 sin(0 {v_tone} {f_lo + 17 * f_step} 0 0 {phase(17)})
vtone18  tone17  tone18  dc 0 sin(0 {v_tone} {f_lo + 18 * f_step} 0 0 {phase(18)})
vtone19  tone18  tone19  dc 0 sin(0 {v_tone} {f_lo + 19 * f_step} 0 0 {phase(19)})
vtone20  tone19  tone20  dc 0 sin(0 {v_tone} {f_lo + 20 * f_step} 0 0 {phase(20)})
vtone21  tone20  tone21  dc 0 sin(0 {v_tone} {f_lo + 21 * f_step} 0 0 {phase(21)})
vtone22  tone21  tone22  dc 0 sin(0 {v_tone} {f_lo + 22 * f_step} 0 0 {phase(22)})
vtone23  tone22  tone23  dc 0 sin(0 {v_tone} {f_lo + 23 * f_step} 0 0 {phase(23)})
vtone24  tone23  tone24  dc 0 sin(0 {v_tone} {f_lo + 24 * f_step} 0 0 {phase(24)})
vtone25  tone24  tone25  dc 0 sin(0 {v_tone} {f_lo + 25 * f_step} 0 0 {phase(25)})
vtone26  tone25  tone26  dc 0 sin(0 {v_tone} {f_lo + 26 * f_step} 0 0 {phase(26)})
vtone27  tone26  tone27  dc 0 sin(0 {v_tone} {f_lo + 27 * f_step} 0 0 {phase(27)})
vtone28  tone27  tone28  dc 0 sin(0 {v_tone} {f_lo + 28 * f_step} 0 0 {phase(28)})
vtone29  tone28  tone29  dc 0 sin(0 {v_tone} {f_lo + 29 * f_step} 0 0 {phase(29)})
vtone30  tone29  tone30  dc 0 sin(0 {v_tone} {f_lo + 30 * f_step} 0 0 {phase(30)})
vtone31  tone30  tone31  dc 0 sin(0 {v_tone} {f_lo + 31 * f_step} 0 0 {phase(31)})
vtone32  tone31  tone32  dc 0 sin(0 {v_tone} {f_lo + 32 * f_step} 0 0 {phase(32)})
vtone33  tone32  tone33  dc 0 sin(0 {v_tone} {f_lo + 33 * f_step} 0 0 {phase(33)})
vtone34  tone33  tone34  dc 0 sin(0 {v_tone} {f_lo + 34 * f_step} 0 0 {phase(34)})
vtone35  tone34  tone35  dc 0 sin(0 {v_tone} {f_lo + 35 * f_step} 0 0 {phase(35)})
vtone36  tone35  tone36  dc 0 sin(0 {v_tone} {f_lo + 36 * f_step} 0 0 {phase(36)})
vtone37  tone36  tone37  dc 0 sin(0 {v_tone} {f_lo + 37 * f_step} 0 0 {phase(37)})
vtone38  tone37  tone38  dc 0 sin(0 {v_tone} {f_lo + 38 * f_step} 0 0 {phase(38)})
vtone39  tone38  tone39  dc 0 sin(0 {v_tone} {f_lo + 39 * f_step} 0 0 {phase(39)})
vtone40  tone39  0       dc 0 sin(0 {v_tone} {f_lo + 40 * f_step} 0 0 {phase(40)})
rrf      rf_emf  rf      50

* ---- parameter vectors ------------------------------------------------------
.csparam flo_value = {f_lo}
.csparam fstep_value = {f_step}
.csparam ntones_value = {n_tones}

.save v(rf) v(bbi_p) v(bbi_n)

.control
* One whole period of the 5 MHz grid after 150 ns, with the conversion
* bench's start and step limit.
tran 5p 352n 150n 10p
let rf     = v(rf)
let ip     = v(bbi_p)
let in     = v(bbi_n)
linearize rf ip in
let flo    = 0 * time + flo_value
let fstep  = 0 * time + fstep_value
let ntones = 0 * time + ntones_value
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bandwidth.dat rf ip in flo fstep ntones
.endc
.end
