* ============================================================================
* stability_loops.inc: Tian probes and runs on a bare TIA's two loops
* ============================================================================

* ---- probe amplitudes and cancellation state -------------------------------
.param vac_ntr = 0
.param iac_ntr = 0
.param vac_cm  = 0
.param iac_cm  = 0
.param nc_on   = 1

* ---- source EMF, quiet ------------------------------------------------------
vsig_p   sig_p    0        0
vsig_n   sig_n    0        0

* ---- TIA under test, both loops broken -------------------------------------
xtia  bb_p bb_n out_p out_n a_p a_n cms cmi bn_cg_i bn_aux_i bp_aux_i bn_cm_i settle vdd vss
+     devmfrx_tia
cl_p     out_p    vss      0.5p
cl_n     out_n    vss      0.5p

* ---- loop probes ----------------------------------------------------------
vprobe_p  a_p  bb_p  dc 0 ac {vac_ntr}
iprobe_p  0    bb_p  dc 0 ac {iac_ntr}
vprobe_n  a_n  bb_n  dc 0 ac {-vac_ntr}
iprobe_n  0    bb_n  dc 0 ac {-iac_ntr}
vprobe_cm cms  cmi  dc 0 ac {vac_cm}
iprobe_cm 0    cmi  dc 0 ac {iac_cm}

.control
option numdgt=12
set wr_singlescale
set wr_vecnames

* ---- cancellation on -------------------------------------------------------
alterparam nc_on=1
alterparam vac_ntr=1
reset
ac dec 50 1meg 10g
set plot_ntr_on_v = $curplot
let ntr_on_a_re = real(i(vprobe_p))
let ntr_on_a_im = imag(i(vprobe_p))
let ntr_on_b_re = real(v(bb_p))
let ntr_on_b_im = imag(v(bb_p))

alterparam vac_ntr=0
alterparam iac_ntr=1
reset
ac dec 50 1meg 10g
set plot_ntr_on_i = $curplot
let ntr_on_c_re = real(i(vprobe_p))
let ntr_on_c_im = imag(i(vprobe_p))
let ntr_on_d_re = real(v(bb_p))
let ntr_on_d_im = imag(v(bb_p))

alterparam iac_ntr=0
alterparam vac_cm=1
reset
ac dec 50 1meg 10g
set plot_cmfb_on_v = $curplot
let cmfb_on_a_re = real(i(vprobe_cm))
let cmfb_on_a_im = imag(i(vprobe_cm))
let cmfb_on_b_re = real(v(cmi))
let cmfb_on_b_im = imag(v(cmi))

alterparam vac_cm=0
alterparam iac_cm=1
reset
ac dec 50 1meg 10g
set plot_cmfb_on_i = $curplot
let cmfb_on_c_re = real(i(vprobe_cm))
let cmfb_on_c_im = imag(i(vprobe_cm))
let cmfb_on_d_re = real(v(cmi))
let cmfb_on_d_im = imag(v(cmi))

* ---- cancellation off ------------------------------------------------------
alterparam nc_on=0
alterparam iac_cm=0
alterparam vac_ntr=1
reset
ac dec 50 1meg 10g
set plot_ntr_off_v = $curplot
let ntr_off_a_re = real(i(vprobe_p))
let ntr_off_a_im = imag(i(vprobe_p))
let ntr_off_b_re = real(v(bb_p))
let ntr_off_b_im = imag(v(bb_p))

alterparam vac_ntr=0
alterparam iac_ntr=1
reset
ac dec 50 1meg 10g
set plot_ntr_off_i = $curplot
let ntr_off_c_re = real(i(vprobe_p))
let ntr_off_c_im = imag(i(vprobe_p))
let ntr_off_d_re = real(v(bb_p))
let ntr_off_d_im = imag(v(bb_p))

alterparam iac_ntr=0
alterparam vac_cm=1
reset
ac dec 50 1meg 10g
set plot_cmfb_off_v = $curplot
let cmfb_off_a_re = real(i(vprobe_cm))
let cmfb_off_a_im = imag(i(vprobe_cm))
let cmfb_off_b_re = real(v(cmi))
let cmfb_off_b_im = imag(v(cmi))

alterparam vac_cm=0
alterparam iac_cm=1
reset
ac dec 50 1meg 10g
let cmfb_off_c_re = real(i(vprobe_cm))
let cmfb_off_c_im = imag(i(vprobe_cm))
let cmfb_off_d_re = real(v(cmi))
let cmfb_off_d_im = imag(v(cmi))

* ---- gather into the last plot and write -----------------------------------
let ntr_on_a_re   = {$plot_ntr_on_v}.ntr_on_a_re
let ntr_on_a_im   = {$plot_ntr_on_v}.ntr_on_a_im
let ntr_on_b_re   = {$plot_ntr_on_v}.ntr_on_b_re
let ntr_on_b_im   = {$plot_ntr_on_v}.ntr_on_b_im
let ntr_on_c_re   = {$plot_ntr_on_i}.ntr_on_c_re
let ntr_on_c_im   = {$plot_ntr_on_i}.ntr_on_c_im
let ntr_on_d_re   = {$plot_ntr_on_i}.ntr_on_d_re
let ntr_on_d_im   = {$plot_ntr_on_i}.ntr_on_d_im
let ntr_off_a_re  = {$plot_ntr_off_v}.ntr_off_a_re
let ntr_off_a_im  = {$plot_ntr_off_v}.ntr_off_a_im
let ntr_off_b_re  = {$plot_ntr_off_v}.ntr_off_b_re
let ntr_off_b_im  = {$plot_ntr_off_v}.ntr_off_b_im
let ntr_off_c_re  = {$plot_ntr_off_i}.ntr_off_c_re
let ntr_off_c_im  = {$plot_ntr_off_i}.ntr_off_c_im
let ntr_off_d_re  = {$plot_ntr_off_i}.ntr_off_d_re
let ntr_off_d_im  = {$plot_ntr_off_i}.ntr_off_d_im
let cmfb_on_a_re  = {$plot_cmfb_on_v}.cmfb_on_a_re
let cmfb_on_a_im  = {$plot_cmfb_on_v}.cmfb_on_a_im
let cmfb_on_b_re  = {$plot_cmfb_on_v}.cmfb_on_b_re
let cmfb_on_b_im  = {$plot_cmfb_on_v}.cmfb_on_b_im
let cmfb_on_c_re  = {$plot_cmfb_on_i}.cmfb_on_c_re
let cmfb_on_c_im  = {$plot_cmfb_on_i}.cmfb_on_c_im
let cmfb_on_d_re  = {$plot_cmfb_on_i}.cmfb_on_d_re
let cmfb_on_d_im  = {$plot_cmfb_on_i}.cmfb_on_d_im
let cmfb_off_a_re = {$plot_cmfb_off_v}.cmfb_off_a_re
let cmfb_off_a_im = {$plot_cmfb_off_v}.cmfb_off_a_im
let cmfb_off_b_re = {$plot_cmfb_off_v}.cmfb_off_b_re
let cmfb_off_b_im = {$plot_cmfb_off_v}.cmfb_off_b_im

wrdata stability.dat
+ ntr_on_a_re ntr_on_a_im ntr_on_b_re ntr_on_b_im ntr_on_c_re ntr_on_c_im ntr_on_d_re ntr_on_d_im
+ ntr_off_a_re ntr_off_a_im ntr_off_b_re ntr_off_b_im ntr_off_c_re ntr_off_c_im ntr_off_d_re ntr_off_d_im
+ cmfb_on_a_re cmfb_on_a_im cmfb_on_b_re cmfb_on_b_im cmfb_on_c_re cmfb_on_c_im cmfb_on_d_re cmfb_on_d_im
+ cmfb_off_a_re cmfb_off_a_im cmfb_off_b_re cmfb_off_b_im cmfb_off_c_re cmfb_off_c_im cmfb_off_d_re cmfb_off_d_im

.endc
