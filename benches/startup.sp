* ============================================================================
* startup.sp: power-up settling with the LO at rest
* ============================================================================

* ---- power-up case ----------------------------------------------------------
* The defaults ramp every supply, the reference current and nc_en from 0 in
* 200 ns. An event left at t = 1 s lies beyond the record and never happens.

* supplies: ramp, overshoot, stall and loss
.param t_ramp    = 200n
.param overshoot = 0
.param t_decay   = 20u
.param v_stall   = 1.2
.param t_stall   = 0
.param t_loss    = 1
.param t_lost    = 10u

* reference current: delay and dropout
.param t_ref     = 0
.param t_drop    = 1
.param t_gone    = 10u

* nc_en: delay
.param t_en      = 0

* ---- shape of the supply ----------------------------------------------------
* The ramp runs to the overshoot's peak. A stalled ramp stops at v_stall and
* the rest of it is a second ramp of the same slope, started t_stall later.
.param v_peak    = {(1 + overshoot) * vdd}
.param t_first   = {t_stall > 0 ? t_ramp * v_stall / v_peak : t_ramp}
.param v_first   = {t_stall > 0 ? v_stall : v_peak}
.param t_rest    = {t_stall > 0 ? t_ramp - t_first : t_ramp}
.param t_resume  = {t_stall > 0 ? t_first + t_stall : 1}
.param t_peak    = {t_ramp + t_stall}
.param t_fall    = {overshoot > 0 ? t_peak : 1}

* A late reference rises in 200 ns, as from a bias generator that settles
* after the supplies; otherwise it rises with them.
.param t_ref_up  = {t_ref > 0 ? 200n : t_ramp}

* ---- record: twice the 30 us limit after the last event ---------------------
* The default record ends at 62 us, as before the cases were added. The print
* step also bounds the time step, and it grows with the record, so a 1 ms ramp
* costs about as many steps as the 200 ns one.
.param t_supply  = {max(overshoot > 0 ? t_peak + t_decay : t_peak, t_loss < 1 ? t_loss + 400n + t_lost : 0)}
.param t_current = {max(t_ref + t_ref_up, t_drop < 1 ? t_drop + 400n + t_gone : 0)}
.param t_last    = {max(max(t_supply, t_current), t_en + 10n)}
.param t_stop    = {t_last + 61.8u}
.param t_print   = {max(10n, t_stop / 6200)}

.include $ROOT/benches/rest_drive.inc

* ---- supplies ----------------------------------------------------------------
* The series sources add the events to the ramp, and a loss takes the supply
* to 0 V for t_lost between 200 ns edges. The dc values give the powered
* operating point; the transient starts at 0 V.
vshape   shape    shape_2  dc {vdd} pwl(0 0 {t_first} {v_first})
vresume  shape_2  shape_3  dc 0 pwl(0 0 {t_rest} {v_peak - v_first}) td={t_resume}
vdecay   shape_3  shape_4  dc 0 pwl(0 0 {t_decay} {vdd - v_peak}) td={t_fall}
vloss    shape_4  0        dc 0 pwl(0 0 200n {-vdd} {200n + t_lost} {-vdd} {400n + t_lost} 0)
+                          td={t_loss}

esup     sup_drv    0  shape 0  1
esuplo   suplo_drv  0  shape 0  1
esupref  supref_drv 0  shape 0  1
vsup     vdd      sup_drv     0
vsuplo   vddlo    suplo_drv   0
vsupref  vref     supref_drv  0

* ---- reference current: 20 uA, late by t_ref, out for t_gone from t_drop -----
vrefrise ref_level ref_2    dc 1 pwl(0 0 {t_ref_up} 1) td={t_ref}
vrefdrop ref_2     0        dc 0 pwl(0 0 200n -1 {200n + t_gone} -1 {400n + t_gone} 0)
+                           td={t_drop}
gref     vref     ref_in   ref_level 0  20u

* ---- nc_en: follows the supply from t_en --------------------------------------
ven_gate en_gate  0  dc 1 pwl(0 {t_en > 0 ? 0 : 1} {t_en > 0 ? 10n : 1} 1) td={t_en}
ben      en_src   0  v = v(shape) * v(en_gate)

.csparam t_print_value = {t_print}
.csparam t_stop_value  = {t_stop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
source $ROOT/benches/rest_probes.ctl
wrdata startup_op.dat $probes

tran $&t_print_value $&t_stop_value
source $ROOT/benches/rest_probes.ctl
linearize $probes
wrdata startup.dat $probes
.endc
.end
