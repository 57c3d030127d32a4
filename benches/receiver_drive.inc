* ============================================================================
* receiver_drive.inc: supplies, LO phases and loads of the receiver
* ============================================================================

* ---- solver ------------------------------------------------------------------
* KLU solves the flat macro's transients about a quarter faster than the
* default sparse solver, with the same figures to the last printed digit.
* These benches run no .noise, which KLU breaks.
.option klu

.param t_lo    = {1 / f_lo}
.param t_edge  = {50e-12 / 0.6}
.param t_high  = {t_lo / 4 - t_edge}

* ---- supplies and reference -------------------------------------------------
vsup     vdd     0   {vdd}
vsuplo   vddlo   0   {vdd}
vsupref  vref    0   {vdd}
iref     vref    ibias   20u
rref     vref    ibias   1meg
ven      en_src  0   {vdd}
ren      en_src  nc_en   1k

* ---- LO phases, 100 ohm and 50 ps edges (20-80%) ----------------------------
* lo_0 starts high, so at the operating point one switch holds the mixer's
* common node at the baseband level. With every switch off the node floats
* near 0.13 V, and charging it through the switches kicks the output common
* mode. After its first falling edge lo_0 is a 25% pulse a quarter period
* ahead of lo_90.
vlo0     lo0_src   0  pulse({vdd} 0 {t_edge + t_high} {t_edge} {t_edge} {t_lo - t_high - 2 * t_edge} {t_lo})
vlo90    lo90_src  0  pulse(0 {vdd} {0.25 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo180   lo180_src 0  pulse(0 {vdd} {0.50 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo270   lo270_src 0  pulse(0 {vdd} {0.75 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
rlo0     lo0_src   lo_0    100
rlo90    lo90_src  lo_90   100
rlo180   lo180_src lo_180  100
rlo270   lo270_src lo_270  100

* ---- receiver and next-stage loads ------------------------------------------
xdut     rf lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n ibias nc_en
+        vdd vddlo 0   devmfrx
cl_ip    bbi_p  0  0.5p
cl_in    bbi_n  0  0.5p
cl_qp    bbq_p  0  0.5p
cl_qn    bbq_n  0  0.5p

