* ============================================================================
* tia_drive.inc: bias, mixer on-state source and Q dummies for a bare TIA
* ============================================================================

* The mixer's on-state source drives bb_p and bb_n: 4*R_s at 290 K from
* sig_p and sig_n, a DC block, 4*R_on from four switches in series, and C_N.

* ---- mixer switch, as drawn in the mixer cell ------------------------------
.param w_sw  = 120
.param nf_sw = 30
.param ad_sw = {int((nf_sw+1)/2)*w_sw/nf_sw*0.29}
.param as_sw = {int((nf_sw+2)/2)*w_sw/nf_sw*0.29}
.param pd_sw = {2*int((nf_sw+1)/2)*(w_sw/nf_sw+0.29)}
.param ps_sw = {2*int((nf_sw+2)/2)*(w_sw/nf_sw+0.29)}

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

* ---- mixer on-state source, p side -----------------------------------------
rs_p     sig_p    src_p    200 temp=16.85
cblk_p   src_p    sw0_p    1u
xsw1_p   sw0_p vdd sw1_p vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw2_p   sw1_p vdd sw2_p vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw3_p   sw2_p vdd sw3_p vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw4_p   sw3_p vdd bb_p  vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
cn_p     bb_p     vss      10p

* ---- mixer on-state source, n side -----------------------------------------
rs_n     sig_n    src_n    200 temp=16.85
cblk_n   src_n    sw0_n    1u
xsw1_n   sw0_n vdd sw1_n vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw2_n   sw1_n vdd sw2_n vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw3_n   sw2_n vdd sw3_n vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw4_n   sw3_n vdd bb_n  vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
cn_n     bb_n     vss      10p

