* ============================================================================
* noise_shares.sp: TIA output noise by device group, schematic only
* ============================================================================

.param nc_on = 1

.include $ROOT/benches/tia_drive.inc

* ---- source EMF ------------------------------------------------------------
vsig_p   sig_p    0        dc 0 ac 0.5
vsig_n   sig_n    0        dc 0 ac -0.5

* ---- TIA under test --------------------------------------------------------
xtia  bb_p bb_n out_p out_n bb_p bb_n cm cm bn_cg_i bn_aux_i bp_aux_i bn_cm_i settle vdd vss
+     devmfrx_tia
cl_p     out_p    vss      0.5p
cl_n     out_n    vss      0.5p

.control
op
source $ROOT/benches/source_290k.ctl
noise v(out_p,out_n) vsig_p lin 1 10meg 10meg 1
setplot noise1
let out_total  = onoise_spectrum^2
let out_source = onoise_rs_p^2 + onoise_rs_n^2

* Device names are the schematic's, so this deck never runs on the extracted TIA.
* ---- output noise power by device group ------------------------------------
let part_switch  = onoise.m.xsw1_p.msky130_fd_pr__nfet_01v8^2 + onoise.m.xsw2_p.msky130_fd_pr__nfet_01v8^2
+                + onoise.m.xsw3_p.msky130_fd_pr__nfet_01v8^2 + onoise.m.xsw4_p.msky130_fd_pr__nfet_01v8^2
+                + onoise.m.xsw1_n.msky130_fd_pr__nfet_01v8^2 + onoise.m.xsw2_n.msky130_fd_pr__nfet_01v8^2
+                + onoise.m.xsw3_n.msky130_fd_pr__nfet_01v8^2 + onoise.m.xsw4_n.msky130_fd_pr__nfet_01v8^2
let part_m1      = onoise.m.xtia.xm1p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xtia.xm1n.msky130_fd_pr__nfet_01v8_lvt^2
let part_sink    = onoise_r.xtia.xr1p.x0.rbody^2 + onoise_r.xtia.xr1p.x0.rhead^2
+                + onoise_r.xtia.xr1n.x0.rbody^2 + onoise_r.xtia.xr1n.x0.rhead^2
let part_mirror  = onoise.m.xtia.xm3p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xtia.xm3n.msky130_fd_pr__pfet_01v8_lvt^2
+                + onoise.m.xtia.xm4p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xtia.xm4n.msky130_fd_pr__pfet_01v8_lvt^2
let part_aux     = onoise.m.xtia.xm2np.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xtia.xm2nn.msky130_fd_pr__nfet_01v8_lvt^2
+                + onoise.m.xtia.xm2pp.msky130_fd_pr__pfet_01v8^2 + onoise.m.xtia.xm2pn.msky130_fd_pr__pfet_01v8^2
let part_rg      = onoise_r.xtia.xrgnp.x0.rbody^2 + onoise_r.xtia.xrgnp.x0.rhead^2
+                + onoise_r.xtia.xrgnn.x0.rbody^2 + onoise_r.xtia.xrgnn.x0.rhead^2
+                + onoise_r.xtia.xrgpp.x0.rbody^2 + onoise_r.xtia.xrgpp.x0.rhead^2
+                + onoise_r.xtia.xrgpn.x0.rbody^2 + onoise_r.xtia.xrgpn.x0.rhead^2
let part_m5_rcm  = onoise.m.xtia.xm5p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xtia.xm5n.msky130_fd_pr__nfet_01v8_lvt^2
+                + onoise_r.xtia.xrcp.x0.rbody^2 + onoise_r.xtia.xrcp.x0.rhead^2
+                + onoise_r.xtia.xrcn.x0.rbody^2 + onoise_r.xtia.xrcn.x0.rhead^2

* ---- shares at 10 MHz -------------------------------------------------------
let noise_share_source = out_source/out_total
let noise_share_switch = part_switch/out_total
let noise_share_m1     = part_m1/out_total
let noise_share_sink   = part_sink/out_total
let noise_share_mirror = part_mirror/out_total
let noise_share_aux    = part_aux/out_total
let noise_share_rg     = part_rg/out_total
let noise_share_m5_rcm = part_m5_rcm/out_total
let noise_share_rest   = 1 - noise_share_source - noise_share_switch - noise_share_m1
+                      - noise_share_sink - noise_share_mirror - noise_share_aux
+                      - noise_share_rg - noise_share_m5_rcm

echo noise_share_source = $&noise_share_source
echo noise_share_switch = $&noise_share_switch
echo noise_share_m1 = $&noise_share_m1
echo noise_share_sink = $&noise_share_sink
echo noise_share_mirror = $&noise_share_mirror
echo noise_share_aux = $&noise_share_aux
echo noise_share_rg = $&noise_share_rg
echo noise_share_m5_rcm = $&noise_share_m5_rcm
echo noise_share_rest = $&noise_share_rest
.endc

.end
