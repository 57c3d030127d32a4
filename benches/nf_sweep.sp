* ============================================================================
* nf_sweep.sp: TIA noise figure against IF, cancellation on and off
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
noise v(out_p,out_n) vsig_p dec 10 1meg 100meg 1

* ---- cancellation off ------------------------------------------------------
alter vnc dc 0
op
noise v(out_p,out_n) vsig_p dec 10 1meg 100meg 1

* ---- both curves on one grid -----------------------------------------------
* Each noise analysis leaves a spectrum plot and an integrated one, so the
* spectra are noise1 (on) and noise3 (off).
setplot noise3
let nf_off_db = 10*log10(onoise_spectrum^2/(onoise_rs_p^2 + onoise_rs_n^2)) + 10*log10(pi^2/8)
setplot noise1
let nf_on_db  = 10*log10(onoise_spectrum^2/(onoise_rs_p^2 + onoise_rs_n^2)) + 10*log10(pi^2/8)
let nf_off_db = noise3.nf_off_db

* index 10 is 10 MHz
let nf_10mhz_db = nf_on_db[10]
echo nf_10mhz_db = $&nf_10mhz_db

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata nf_sweep.dat nf_on_db nf_off_db

.endc

.end
