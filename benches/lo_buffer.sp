* ============================================================================
* lo_buffer.sp: conduction window of one LO buffer at a switch gate
* ============================================================================

.param t_lo    = {1 / f_lo}
.param t_edge  = {50e-12 / 0.6}
.param t_high  = {t_lo / 4 - t_edge}
.param v_bb    = 0.4

* ---- supply and LO phase, 100 ohm and 50 ps edges (20-80%) ------------------
vsuplo   vddlo   0   {vdd}
vlo      lo_src  0   pulse(0 {vdd} {0.25 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
rlo      lo_src  in  100

xdut     in  g  vddlo  0  devmfrx_lo_buffer

* ---- one mixer switch and its gate route ------------------------------------
* The route is the macro's extracted gate-net capacitance, to vss and to other
* nets together, lumped to ground.
vbb      bb  0   {v_bb}
xsw      bb  g   bb  0   sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=30
+        ad=17.4 as=18.56 pd=128.7 ps=137.28 nrd=0.0024 nrs=0.0024
croute   g   0   75f

* ---- switch threshold replica -----------------------------------------------
* The same replica as the conversion bench's, on at vdd with its channel at
* the baseband level.
xrep     bb  vddlo  bb  0   sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=30
+        ad=17.4 as=18.56 pd=128.7 ps=137.28 nrd=0.0024 nrs=0.0024

.csparam flo_value = {f_lo}

.save v(g) v(bb)

.control
op
let vth_switch = @m.xrep.msky130_fd_pr__nfet_01v8[vth]
set vth_value = $&vth_switch

* Six periods settle the buffer from rest, and the last four are recorded. A
* step limit of 5 ps matches the conversion bench.
tran 1p 10n 6n 5p
let g  = v(g)
let bb = v(bb)
linearize g bb
let flo = 0 * time + flo_value
let vth = 0 * time + $vth_value
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo_buffer.dat g bb flo vth
.endc
.end
