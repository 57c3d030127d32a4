* ============================================================================
* mixer_source.inc: the mixer's on-state source for a bare TIA
* ============================================================================

* The mixer's on-state source drives bb_p and bb_n: 4*R_s from sig_p and
* sig_n, a DC block, 4*R_on from four switches in series, and C_N. The noise
* decks put rs_p and rs_n at 290 K with source_290k.ctl after their first op.

* ---- mixer switch, as drawn in the mixer cell ------------------------------
.param w_sw  = 120
.param nf_sw = 30
.param ad_sw = {int((nf_sw+1)/2)*w_sw/nf_sw*0.29}
.param as_sw = {int((nf_sw+2)/2)*w_sw/nf_sw*0.29}
.param pd_sw = {2*int((nf_sw+1)/2)*(w_sw/nf_sw+0.29)}
.param ps_sw = {2*int((nf_sw+2)/2)*(w_sw/nf_sw+0.29)}

* ---- mixer on-state source, p side -----------------------------------------
rs_p     sig_p    src_p    200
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
rs_n     sig_n    src_n    200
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

