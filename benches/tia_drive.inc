* ============================================================================
* tia_drive.inc: bias block, Q dummies and mixer source for a bare TIA
* ============================================================================

* ---- supplies and bias -----------------------------------------------------
vdd      vdd      0        {vdd}
vss      vss      0        0
iref     vdd      ibias    20u
rref     vdd      ibias    1meg
vnc      nc_drv   0        {nc_on * vdd}
rnc      nc_drv   nc_en    1k

xbias ibias nc_en bn_cg_i bn_aux_i bp_aux_i bn_cm_i bn_cg_q bn_aux_q bp_aux_q bn_cm_q settle vdd vss
+     devmfrx_bias

* ---- Q bias lines: the TIA's own input devices ----------------------------
* Each Q line ends in a copy of the device that it feeds in the TIA, so the
* bias block works at its real output voltages without a second TIA to solve.
xdq_cg   bn_cg_q  bn_cg_q  sr_q  vss  sky130_fd_pr__nfet_01v8_lvt L=0.25 W=10 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xrq_cg   sr_q     vss      vss   sky130_fd_pr__res_high_po_2p85 L=165.81
xdq_an   bn_aux_q bn_aux_q vss   vss  sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3 nf=1
+        ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xdq_ap   bp_aux_q bp_aux_q vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xdq_cm   bn_cm_q  bn_cm_q  vss   vss  sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.include $ROOT/benches/mixer_source.inc
