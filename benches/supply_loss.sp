* ============================================================================
* supply_loss.sp: settling after a loss of vdd and vddlo, LO at rest
* ============================================================================

* ---- loss cases -------------------------------------------------------------
* 1: 0 V for 1 us, 2: 0 V for 10 us, 3: half supply for 10 us. The time is
* spent at the low level, between 200 ns edges.
.param loss_case  = 1
.param loss_time  = {loss_case == 1 ? 1u : 10u}
.param loss_level = {loss_case == 3 ? 0.5 * vdd : 0}
.param t_fall     = 2u
.param t_ramp     = 200n
.param t_low      = {t_fall + t_ramp}
.param t_rise     = {t_low + loss_time}
.param t_back     = {t_rise + t_ramp}

* A slow recovery is timed to its end with a longer record (--at t_after=300u).
.param t_after    = 62u

.include $ROOT/benches/rest_drive.inc

* ---- vdd and vddlo lost, reference current and nc_en held -------------------
vsup     vdd     0   dc {vdd} pwl(0 {vdd} {t_fall} {vdd} {t_low} {loss_level} {t_rise} {loss_level} {t_back} {vdd})
vsuplo   vddlo   0   dc {vdd} pwl(0 {vdd} {t_fall} {vdd} {t_low} {loss_level} {t_rise} {loss_level} {t_back} {vdd})
vsupref  vref    0   {vdd}
iref     vref    ref_in  20u
ven      en_src  0   {vdd}

* ---- record: twice the 30 us limit after the return -------------------------
.tran 10n {t_back + t_after}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
source $ROOT/benches/rest_probes.ctl
wrdata supply_loss_op.dat $probes

run
source $ROOT/benches/rest_probes.ctl
linearize $probes
wrdata supply_loss.dat $probes
.endc
.end
