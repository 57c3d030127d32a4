* ============================================================================
* noise.sp: TIA noise figure estimate, cancellation on and off
* ============================================================================

.param nc_on = 1

.include $ROOT/benches/tia_drive.inc

* ---- source EMF ------------------------------------------------------------
vsig_p   sig_p    0        dc 0 ac 0.5
vsig_n   sig_n    0        dc 0 ac -0.5

* ---- TIA under test --------------------------------------------------------
xtia  bb_p bb_n out_p out_n bb_p bb_n cm cm bn_cg_i bn_aux_i bp_aux_i bn_cm_i settle vdd vss
+     devmfrx_tia
cl_p     out_p    vss      0.5p
cl_n     out_n    vss      0.5p

.control

* ---- cancellation on -------------------------------------------------------
op
source $ROOT/benches/source_290k.ctl
noise v(out_p,out_n) vsig_p dec 1 1meg 10meg 1
setplot noise1
let out_total  = onoise_spectrum^2
let out_source = onoise_rs_p^2 + onoise_rs_n^2
let nf_on      = 10*log10(out_total/out_source) + 10*log10(pi^2/8)

* index 0 is 1 MHz, index 1 is 10 MHz
let nf_db              = nf_on[1]
let nf_within_7db      = nf_on[1] le 7
let nf_1mhz_db         = nf_on[0]
let nf_1mhz_within_6p5db = nf_on[0] le 6.5
set nf_on_db = "$&nf_db"

echo nf_db = $&nf_db
echo nf_within_7db = $&nf_within_7db
echo nf_1mhz_db = $&nf_1mhz_db
echo nf_1mhz_within_6p5db = $&nf_1mhz_within_6p5db

* ---- gain droop at low IF --------------------------------------------------
ac dec 1 1meg 10meg
let gain_db       = db(v(out_p,out_n)/v(sig_p,sig_n))
let droop_1mhz_db = gain_db[0] - gain_db[1]
echo droop_1mhz_db = $&droop_1mhz_db

* ---- cancellation off ------------------------------------------------------
alter vnc dc 0
op
noise v(out_p,out_n) vsig_p lin 1 10meg 10meg 1
let nf_off     = 10*log10(onoise_spectrum^2/(onoise_rs_p^2 + onoise_rs_n^2)) + 10*log10(pi^2/8)
let nf_rise_db = nf_off - $nf_on_db
echo nf_rise_db = $&nf_rise_db

.endc

.end
