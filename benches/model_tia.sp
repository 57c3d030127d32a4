* ============================================================================
* model_tia.sp: TIA block runs for the model's parameters
* ============================================================================

.param nc_on  = 1
.param f_test = 10e6
.param t_test = {1 / f_test}

.include $ROOT/benches/tia_drive.inc

* ---- source EMF, AC and stepped 10 MHz tone -----------------------------------
* Each level lasts four test periods and changes at a zero crossing of the
* tone. The AC sources are short circuits in the transient.
vac_p    sig_p    tone_p   dc 0 ac 0.5
vac_n    sig_n    tone_n   dc 0 ac -0.5
vlevel   level    0        pwl(
+        0n 2m  400n 2m  400.001n 4m  800n 4m
+        800.001n 8m  1200n 8m  1200.001n 16m  1600n 16m
+        1600.001n 24m  2000n 24m  2000.001n 32m  2400n 32m
+        2400.001n 40m  2800n 40m  2800.001n 48m  3200n 48m)
btone_p  tone_p   0        v = v(level) * sin(2 * pi * f_test * time)
btone_n  tone_n   0        v = -v(level) * sin(2 * pi * f_test * time)

* ---- TIA under test, pin currents probed -------------------------------------
vpin_p   bb_p     tin_p    0
vpin_n   bb_n     tin_n    0
xtia  tin_p tin_n out_p out_n tin_p tin_n cm cm bn_cg_i bn_aux_i bp_aux_i bn_cm_i settle vdd vss
+     devmfrx_tia
cl_p     out_p    vss      0.5p
cl_n     out_n    vss      0.5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---- operating point ----------------------------------------------------------
op
let v_bb  = (v(bb_p) + v(bb_n)) / 2
let v_cm  = (v(out_p) + v(out_n)) / 2
echo "v_bb = $&v_bb"
echo "v_cm = $&v_cm"

* ---- small signal ---------------------------------------------------------------
ac lin 1 10meg 10meg
let vin_d   = v(bb_p) - v(bb_n)
let iin_d   = i(vpin_p) - i(vpin_n)
let zin_re  = real(vin_d / iin_d)
let zin_im  = imag(vin_d / iin_d)
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"

ac dec 40 1meg 3g
let gain_re = real(v(out_p, out_n) / (v(bb_p) - v(bb_n)))
let gain_im = imag(v(out_p, out_n) / (v(bb_p) - v(bb_n)))
wrdata model_tia_ac.dat gain_re gain_im

* ---- stepped tone -----------------------------------------------------------------
tran 1n 3.2u 0 1n
let out_d = v(out_p) - v(out_n)
let bb_d  = v(bb_p) - v(bb_n)
let emf_d = v(tone_p) - v(tone_n)
linearize out_d bb_d emf_d
wrdata model_tia_tran.dat out_d bb_d emf_d
.endc

.end
