* ============================================================================
* enable_edge.sp: settling after nc_en rises, LO at rest
* ============================================================================

* A slow recovery is timed to its end with a longer record (--at t_after=300u).
.param t_edge  = 2u
.param t_after = 62u

.include $ROOT/benches/rest_drive.inc

* ---- supplies held, nc_en raised at t_edge in 5 ns -------------------------
* The dc value of ven gives the operating point with cancellation on. The
* transient starts from its own operating point with nc_en low, which is the
* state after a long hold: the gate bias lines clamped and the auxiliary
* gates at the rails.
vsup     vdd     0   {vdd}
vsuplo   vddlo   0   {vdd}
vsupref  vref    0   {vdd}
iref     vref    ref_in  20u
ven      en_src  0   dc {vdd} pwl(0 0 {t_edge} 0 {t_edge + 5n} {vdd})

* ---- record: twice the 30 us limit after the edge ---------------------------
.tran 10n {t_edge + t_after}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
source $ROOT/benches/rest_probes.ctl
wrdata enable_edge_op.dat $probes

run
source $ROOT/benches/rest_probes.ctl
linearize $probes
wrdata enable_edge.dat $probes
.endc
.end
