* ============================================================================
* mismatch.sp: I/Q balance and output offsets of short blocks
* ============================================================================

.param f_if    = 10e6
.param t_lo    = {1 / f_lo}
.param t_edge  = {50e-12 / 0.6}
.param t_high  = {t_lo / 4 - t_edge}

* ---- mixer on-state source of one baseband node ------------------------------
* As in mixer_source.inc, 4*R_s and four switches in series with C_N, but
* with no DC block. The running mixer passes a DC difference between its
* baseband nodes as it passes the IF, which ties the TIA inputs and so sets
* how much of the M1 and bias mismatch reaches the output. Only the common
* mode of all four nodes floats, as behind C_dc.
.param w_sw  = 120
.param nf_sw = 30
.param ad_sw = {int((nf_sw+1)/2)*w_sw/nf_sw*0.29}
.param as_sw = {int((nf_sw+2)/2)*w_sw/nf_sw*0.29}
.param pd_sw = {2*int((nf_sw+1)/2)*(w_sw/nf_sw+0.29)}
.param ps_sw = {2*int((nf_sw+2)/2)*(w_sw/nf_sw+0.29)}

.subckt mismatch_source sig bb vdd vss
rs       sig      sw0      200
xsw1     sw0 vdd sw1 vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw2     sw1 vdd sw2 vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw3     sw2 vdd sw3 vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
xsw4     sw3 vdd bb  vss sky130_fd_pr__nfet_01v8 L=0.15 W={w_sw} nf={nf_sw}
+        ad={ad_sw} as={as_sw} pd={pd_sw} ps={ps_sw} nrd={0.29/w_sw} nrs={0.29/w_sw}
cn       bb       vss      10p
.ends mismatch_source

* ---- supplies and bias -----------------------------------------------------
vdd      vdd      0        {vdd}
vss      vss      0        0
vsuplo   vddlo    0        {vdd}
iref     vdd      ibias    20u
rref     vdd      ibias    1meg
vnc      nc_drv   0        {vdd}
rnc      nc_drv   nc_en    1k

xbias    ibias nc_en bn_cg_i bn_aux_i bp_aux_i bn_cm_i
+        bn_cg_q bn_aux_q bp_aux_q bn_cm_q settle vdd vss   devmfrx_bias

* ---- I and Q TIAs, EMF about a common floating node ---------------------------
vsig0    sig_0    sig_cm   dc 0 ac 0.5
vsig180  sig_180  sig_cm   dc 0 ac -0.5
vsig90   sig_90   sig_cm   dc 0 ac 0.5
vsig270  sig_270  sig_cm   dc 0 ac -0.5
xsrc0    sig_0    bb_0     vdd vss   mismatch_source
xsrc180  sig_180  bb_180   vdd vss   mismatch_source
xsrc90   sig_90   bb_90    vdd vss   mismatch_source
xsrc270  sig_270  bb_270   vdd vss   mismatch_source

xtiai    bb_0  bb_180 bbi_p bbi_n bb_0  bb_180 cm_i cm_i
+        bn_cg_i bn_aux_i bp_aux_i bn_cm_i settle vdd vss   devmfrx_tia
xtiaq    bb_90 bb_270 bbq_p bbq_n bb_90 bb_270 cm_q cm_q
+        bn_cg_q bn_aux_q bp_aux_q bn_cm_q settle vdd vss   devmfrx_tia
cl_ip    bbi_p    vss      0.5p
cl_in    bbi_n    vss      0.5p
cl_qp    bbq_p    vss      0.5p
cl_qn    bbq_n    vss      0.5p

* ---- LO phases, 100 ohm and 50 ps edges, into the buffers --------------------
vlo0     lo0_src   0  pulse(0 {vdd} {0.00 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo90    lo90_src  0  pulse(0 {vdd} {0.25 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo180   lo180_src 0  pulse(0 {vdd} {0.50 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo270   lo270_src 0  pulse(0 {vdd} {0.75 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
rlo0     lo0_src   lo_0    100
rlo90    lo90_src  lo_90   100
rlo180   lo180_src lo_180  100
rlo270   lo270_src lo_270  100
xbuf0    lo_0      g_0     vddlo vss   devmfrx_lo_buffer
xbuf90   lo_90     g_90    vddlo vss   devmfrx_lo_buffer
xbuf180  lo_180    g_180   vddlo vss   devmfrx_lo_buffer
xbuf270  lo_270    g_270   vddlo vss   devmfrx_lo_buffer

* ---- mixer with its gate wire loads, baseband held ---------------------------
* The baseband sources take the I TIA's input level before the transient.
rrf      rf        0       50
xmix     rf g_0 g_90 g_180 g_270 mb_0 mb_90 mb_180 mb_270 vss   devmfrx_mixer
cw_g0    g_0       vss     12f
cw_g90   g_90      vss     12f
cw_g180  g_180     vss     12f
cw_g270  g_270     vss     12f
vmb0     mb_0      0       0.4
vmb90    mb_90     0       0.4
vmb180   mb_180    0       0.4
vmb270   mb_270    0       0.4

* ---- switch threshold replica -----------------------------------------------
* The model's own threshold of a switch-sized device at the baseband level.
vrep_s   rep_s     0       0.4
xrep     rep_s vddlo rep_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=30
+        ad=17.4 as=18.56 pd=128.7 ps=137.28 nrd=0.0024 nrs=0.0024

.csparam flo_value = {f_lo}
.csparam fif_value = {f_if}
.csparam t_stop    = {12 * t_lo}
.csparam t_start   = {4 * t_lo}
.csparam supply_value = {vdd}

.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(bb_0) v(bb_180)
+ v(sig_0) v(sig_180) v(sig_90) v(sig_270) v(g_0) v(g_90) v(g_180) v(g_270)
+ v(settle)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---- TIA offsets and baseband level ------------------------------------------
op
let off_i = v(bbi_p) - v(bbi_n)
let off_q = v(bbq_p) - v(bbq_n)
let v_bb  = (v(bb_0) + v(bb_180)) / 2
wrdata mismatch_op.dat off_i off_q v_bb
set bb_value = $&v_bb

* A detector offset beyond its window would hold the bypass on.
let settle_low = v(settle) lt supply_value / 2
echo settle_low = $&settle_low

* ---- TIA gains at the IF ------------------------------------------------------
ac lin 1 $&fif_value $&fif_value
let gain_i = v(bbi_p, bbi_n) / v(sig_0, sig_180)
let gain_q = v(bbq_p, bbq_n) / v(sig_90, sig_270)
let gi_re  = real(gain_i)
let gi_im  = imag(gain_i)
let gq_re  = real(gain_q)
let gq_im  = imag(gain_q)
wrdata mismatch_ac.dat gi_re gi_im gq_re gq_im

* ---- conduction windows at the switch gates ----------------------------------
* The TIAs and the bias block are powered down first. Idle but powered, they
* took some mismatch samples to 30 Newton iterations a step beside the
* switching buffers, and the windows need none of them. Bypass skips the
* idle devices' evaluation, which is most of the time with an extracted TIA.
alter vmb0 dc = $bb_value
alter vmb90 dc = $bb_value
alter vmb180 dc = $bb_value
alter vmb270 dc = $bb_value
alter vrep_s dc = $bb_value
alter vdd dc = 0
alter iref dc = 0
option bypass=1
tran 5p $&t_stop $&t_start

* The replica's channel is held at the baseband level, so its threshold at
* the last time point is the switches' own.
let vth_switch = @m.xrep.msky130_fd_pr__nfet_01v8[vth]
set vth_value = $&vth_switch
let g0   = v(g_0)
let g90  = v(g_90)
let g180 = v(g_180)
let g270 = v(g_270)
linearize g0 g90 g180 g270
let bb   = 0 * time + $bb_value
let vth  = 0 * time + $vth_value
let flo  = 0 * time + flo_value
wrdata mismatch_lo.dat g0 g90 g180 g270 bb vth flo
.endc
.end
