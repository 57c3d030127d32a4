* ============================================================================
* tia_alone.inc: testbench bias and mixer source for the drawn TIA
* ============================================================================

* The bias block is not drawn, so the drawn TIA takes its four bias currents
* from the testbench at the bias block's nominal values, each with 1 Mohm in
* parallel as the receiver's reference input has. With nc_on low the
* auxiliary lines are pulled to the rails through 1 kohm, as the bias block's
* clamps do, and settle stays low.

* ---- supplies --------------------------------------------------------------
vdd      vdd      0        {vdd}
vss      vss      0        0

* ---- bias currents ---------------------------------------------------------
icg      vdd      bn_cg_i  20u
rcg      vdd      bn_cg_i  1meg
icm      vdd      bn_cm_i  20u
rcm      vdd      bn_cm_i  1meg
iaux_n   vdd      bn_aux_i {nc_on * 40u}
raux_n   vdd      bn_aux_i 1meg
iaux_p   bp_aux_i vss      {nc_on * 40u}
raux_p   bp_aux_i vss      1meg

* ---- cancellation off: clamps ----------------------------------------------
rclamp_n bn_aux_i vss      {nc_on > 0.5 ? 1e12 : 1e3}
rclamp_p bp_aux_i vdd      {nc_on > 0.5 ? 1e12 : 1e3}
rsettle  settle   vss      1k

.include $ROOT/benches/mixer_source.inc
