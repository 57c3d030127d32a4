* ============================================================================
* bias_alone.sp: output currents of the bias block into TIA loads
* ============================================================================

* ---- power-up and record ----------------------------------------------------
* Supplies, reference and nc_en rise together in 200 ns as in the receiver
* benches. The currents are averaged over the last 2 us, long after settle
* has fallen.
.param t_ramp  = 200n
.param t_stop  = 60u
.param t_avg   = 2u

* ---- supplies, reference and enable -----------------------------------------
vsup     vdd      0        pwl(0 0 {t_ramp} {vdd})
vsupref  vref     0        pwl(0 0 {t_ramp} {vdd})
vss      vss      0        0
iref     vref     ibias    pwl(0 0 {t_ramp} 20u)
rref     vref     ibias    1meg
ven      en_src   0        pwl(0 0 {t_ramp} {vdd})
ren      en_src   nc_en    1k

xdut     ibias nc_en bn_cg_i bn_aux_i bp_aux_i bn_cm_i bn_cg_q bn_aux_q bp_aux_q
+        bn_cm_q settle vdd vss  devmfrx_bias

* ---- TIA loads, each behind a 0 V sense source -------------------------------
* bn_cg: the CG replica, 2 fingers of M1 on its 19 kohm sink
* bn_aux: the nfet auxiliary bias diode M6N
* bp_aux: the two pfet auxiliary bias diodes M6PP and M6PN, gates on the node
* bn_cm: the CMFB tail diode M7
.subckt tia_load cg aux_n aux_p cm vdd vss
xm1r     cg       cg       sr       vss  sky130_fd_pr__nfet_01v8_lvt L=0.25 W=10 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16
xr1r     vss      sr       vss           sky130_fd_pr__res_high_po_2p85 L=165.81
xm6n     aux_n    aux_n    vss      vss  sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3 nf=1
+        ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6pp    aux_p    aux_p    vdd      vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6pn    aux_p    aux_p    vdd      vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7      cm       cm       vss      vss  sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

vcg_i    bn_cg_i   cg_i     0
vaux_n_i bn_aux_i  aux_n_i  0
vaux_p_i aux_p_i   bp_aux_i 0
vcm_i    bn_cm_i   cm_i     0
xload_i  cg_i aux_n_i aux_p_i cm_i vdd vss  tia_load

vcg_q    bn_cg_q   cg_q     0
vaux_n_q bn_aux_q  aux_n_q  0
vaux_p_q aux_p_q   bp_aux_q 0
vcm_q    bn_cm_q   cm_q     0
xload_q  cg_q aux_n_q aux_p_q cm_q vdd vss  tia_load

.csparam t_stop_value = {t_stop}
.csparam t_from_value = {t_stop - t_avg}
.csparam t_late_value = {t_stop - t_avg - 10u}
.csparam half_vdd     = {vdd / 2}

.control
set noaskquit
tran 20n $&t_stop_value

* ---- currents over the window, and their errors from nominal ----------------
let worst = 0
foreach name cg_i cm_i cg_q cm_q aux_n_i aux_p_i aux_n_q aux_p_q
  meas tran i_$name avg i(v$name) from=$&t_from_value to=$&t_stop_value
  let nominal = 20u
  if $name ne cg_i and $name ne cm_i and $name ne cg_q and $name ne cm_q
    let nominal = 40u
  end
  let error = 100 * abs(i_$name / nominal - 1)
  if error > worst
    let worst = error
  end
  let ua = i_$name * 1e6
  echo "ua_$name = $&ua"
end

* ---- settle must have fallen 10 us before the window ------------------------
* A release later than that, or settle left high, fails the row.
meas tran t_release when v(settle) = $&half_vdd fall=last
meas tran v_settle find v(settle) at=$&t_stop_value
if t_release > $&t_late_value
  let worst = 1000
end
if v_settle > 0.1
  let worst = 1000
end
let release_us = t_release * 1e6
echo "settle_release_us = $&release_us"
echo "worst_error_pct = $&worst"
.endc
.end
