* ============================================================================
* devmfrx.spice: receiver top level
* ============================================================================

.subckt devmfrx rf lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n ibias nc_en
+ vdd vddlo vss

* ---- LO buffers ------------------------------------------------------------
xbuf0    lo_0    g_0    vddlo vss   devmfrx_lo_buffer
xbuf90   lo_90   g_90   vddlo vss   devmfrx_lo_buffer
xbuf180  lo_180  g_180  vddlo vss   devmfrx_lo_buffer
xbuf270  lo_270  g_270  vddlo vss   devmfrx_lo_buffer

* ---- mixer -----------------------------------------------------------------
xmix     rf g_0 g_90 g_180 g_270 bb_0 bb_90 bb_180 bb_270 vss   devmfrx_mixer

* ---- baseband --------------------------------------------------------------
* The neutralising plates (nt) and the CM sense (cms, cmi) are joined here, so
* the stability bench can break those loops on a bare TIA.
xtiai    bb_0  bb_180 bbi_p bbi_n bb_0  bb_180 cm_i cm_i
+        bn_cg_i bn_aux_i bp_aux_i bn_cm_i settle vdd vss   devmfrx_tia
xtiaq    bb_90 bb_270 bbq_p bbq_n bb_90 bb_270 cm_q cm_q
+        bn_cg_q bn_aux_q bp_aux_q bn_cm_q settle vdd vss   devmfrx_tia

* ---- bias ------------------------------------------------------------------
xbias    ibias nc_en bn_cg_i bn_aux_i bp_aux_i bn_cm_i
+        bn_cg_q bn_aux_q bp_aux_q bn_cm_q settle vdd vss   devmfrx_bias

.ends devmfrx
