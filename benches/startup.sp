* ============================================================================
* startup.sp: power-up settling with the LO at rest
* ============================================================================

.include $ROOT/benches/rest_drive.inc

* ---- supplies ramped from 0 in 200 ns ---------------------------------------
* The dc values give the powered operating point; the transient starts at 0 V.
vsup     vdd     0   dc {vdd} pwl(0 0 200n {vdd})
vsuplo   vddlo   0   dc {vdd} pwl(0 0 200n {vdd})
vsupref  vref    0   dc {vdd} pwl(0 0 200n {vdd})
iref     vref    ibias   dc 20u pwl(0 0 200n 20u)
ven      en_src  0   dc {vdd} pwl(0 0 200n {vdd})

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
source $ROOT/benches/rest_probes.ctl
wrdata startup_op.dat $probes

* Twice the 30 us limit, plus the ramp.
tran 10n 62u
let v_half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_release when v(xdut.settle)=$&v_half fall=1
let por_release_us = t_release * 1e6
echo "por_release_us = $&por_release_us"
source $ROOT/benches/rest_probes.ctl
linearize $probes
wrdata startup.dat $probes
.endc
.end
