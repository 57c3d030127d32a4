* ============================================================================
* output_release.sp: outputs pulled low, then released, drawn TIA
* ============================================================================

.param t_pull    = 2u
.param t_release = 12u
.param t_after   = 62u
.param nc_on     = 1

.include $ROOT/benches/tia_alone.inc

* ---- TIA with its loops closed as in the receiver ----------------------------
vsig_p   sig_p    0        0
vsig_n   sig_n    0        0
xtia     bb_p bb_n out_p out_n bb_p bb_n cm cm bn_cg_i bn_aux_i bp_aux_i bn_cm_i
+        settle vdd vss   devmfrx_tia
cl_p     out_p    vss      0.5p
cl_n     out_n    vss      0.5p

* ---- pull-down on both outputs -----------------------------------------------
* The switches close while vfree is low, so its dc value gives the operating
* point with the outputs free.
vfree    free     0        dc {vdd} pwl(0 {vdd} {t_pull} {vdd} {t_pull + 5n} 0
+                                   {t_release} 0 {t_release + 5n} {vdd})
spull_p  out_p    vss      0 free   pull
spull_n  out_n    vss      0 free   pull
.model pull sw vt=-0.8 vh=0 ron=20 roff=1e12

.tran 10n {t_release + t_after}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
source $ROOT/benches/output_release_probes.ctl
wrdata output_release_op.dat $probes

run
source $ROOT/benches/output_release_probes.ctl
linearize $probes
wrdata output_release.dat $probes
.endc
.end
