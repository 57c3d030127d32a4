* ============================================================================
* two_tone.sp: whole-receiver two-tone intermodulation
* ============================================================================

.include $ROOT/benches/receiver_drive.inc

.param f_first  = {f_lo + 10e6}
.param f_second = {f_lo + 11e6}
.param p_dbm    = -40
.param v_tone   = {sqrt(8 * 50 * 1e-3 * pow(10, p_dbm / 10))}

* ---- RF tones, p_dbm each from one 50 ohm source ----------------------------
vtone1   rf_emf  tone1   dc 0 sin(0 {v_tone} {f_first})
vtone2   tone1   0       dc 0 sin(0 {v_tone} {f_second})
rrf      rf_emf  rf      50

* ---- parameter vectors ------------------------------------------------------
.csparam flo_value     = {f_lo}
.csparam ffirst_value  = {f_first}
.csparam fsecond_value = {f_second}
.csparam ptone_value   = {p_dbm}

.save v(rf) v(bbi_p) v(bbi_n)

.control
* One whole period of the 1 MHz tone spacing after 300 ns.
tran 5p 1.302u 300n
let rf      = v(rf)
let ip      = v(bbi_p)
let in      = v(bbi_n)
linearize rf ip in
let flo     = 0 * time + flo_value
let ffirst  = 0 * time + ffirst_value
let fsecond = 0 * time + fsecond_value
let ptone   = 0 * time + ptone_value
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata two_tone.dat rf ip in flo ffirst fsecond ptone
.endc
.end
