* ============================================================================
* supply_step.sp: ready time after an in-range supply step and back
* ============================================================================

* ---- step of 0.18 V in 1 us, within 1.62 to 1.98 V --------------------------
* Down from 1.8 and 1.98 V, up from 1.62 V. The held supply lasts twice the
* 30 us limit after the step, and the record as long after the step back.
.param v_held  = {vdd > 1.7 ? vdd - 0.18 : vdd + 0.18}
.param t_step  = 2u
.param t_edge  = 1u
.param t_hold  = 62u
.param t_back  = {t_step + t_edge + t_hold}
.param t_stop  = {t_back + t_edge + 62u}

.include $ROOT/benches/rest_drive.inc

* ---- vdd, vddlo, the reference's supply and nc_en stepped together ----------
vshape   shape      0  dc {vdd} pwl(0 {vdd} {t_step} {vdd} {t_step + t_edge} {v_held}
+                                  {t_back} {v_held} {t_back + t_edge} {vdd})
esup     sup_drv    0  shape 0  1
esuplo   suplo_drv  0  shape 0  1
esupref  supref_drv 0  shape 0  1
een      en_src     0  shape 0  1
vsup     vdd      sup_drv     0
vsuplo   vddlo    suplo_drv   0
vsupref  vref     supref_drv  0
iref     vref     ref_in      20u

.csparam held_value    = {v_held}
.csparam nominal_value = {vdd}
.csparam t_back_value  = {t_back}
.csparam t_stop_value  = {t_stop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---- operating points at the held supply and at the nominal one -------------
alter vshape dc = $&held_value
op
source $ROOT/benches/rest_probes.ctl
wrdata supply_step_held_op.dat $probes

alter vshape dc = $&nominal_value
op
source $ROOT/benches/rest_probes.ctl
wrdata supply_step_op.dat $probes

* ---- step and step back ------------------------------------------------------
tran 20n $&t_stop_value
source $ROOT/benches/rest_probes.ctl
linearize $probes
let t_back = 0 * time + t_back_value
wrdata supply_step.dat $probes t_back
.endc
.end
