* ============================================================================
* conversion.sp: whole-receiver conversion transient
* ============================================================================

.include $ROOT/benches/receiver_drive.inc

.param f_if    = 10e6
.param f_rf    = {f_lo + f_if}
.param p_dbm   = -50
.param v_emf   = {sqrt(8 * 50 * 1e-3 * pow(10, p_dbm / 10))}

* A step limit of 10 ps holds gain, S11 and the conduction window at their
* 5 ps values; 20 ps moves the gain by about 0.02 dB and the window by 0.1%.
.param t_step_max = 10p

* ---- RF source --------------------------------------------------------------
vrf      rf_emf  0       dc 0 sin(0 {v_emf} {f_rf})
rrf      rf_emf  rf_src  50
vrfsense rf_src  rf      0

* ---- switch threshold replica -----------------------------------------------
* The model's own threshold of a switch-sized device, on at vdd, with its
* channel held at the baseband node's operating point.
vrep_s   rep_s   0   0.4
xrep     rep_s vdd rep_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=30
+        ad=17.4 as=18.56 pd=128.7 ps=137.28 nrd=0.0024 nrs=0.0024

* ---- parameter vectors ------------------------------------------------------
.csparam flo_value = {f_lo}
.csparam fif_value = {f_if}
.csparam step_value = {t_step_max}

.save v(rf) i(vrfsense) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
+ v(xdut.g_0) v(xdut.g_90) v(xdut.g_180) v(xdut.g_270)
+ v(xdut.bb_0) v(xdut.bb_90) v(xdut.bb_180) v(xdut.bb_270)
+ i(vsup) i(vsuplo) i(vsupref) v(vdd) v(rep_s)

.control
op
let bb_dc = v(xdut.bb_0)
set bb_value = $&bb_dc
alter vrep_s dc = $bb_value
op
let vth_switch = @m.xrep.msky130_fd_pr__nfet_01v8[vth]
set vth_value = $&vth_switch
echo "switch threshold $vth_value V at $bb_value V"

* The switches' gate charge lifts each baseband node while it conducts, which
* no operating point holds, so the output common mode settles for about
* 150 ns after the LO starts. The IF period on record starts there.
tran 5p 252n 150n $&step_value
let rf    = v(rf)
let irf   = i(vrfsense)
let ip    = v(bbi_p)
let in    = v(bbi_n)
let qp    = v(bbq_p)
let qn    = v(bbq_n)
let g0    = v(xdut.g_0)
let g90   = v(xdut.g_90)
let g180  = v(xdut.g_180)
let g270  = v(xdut.g_270)
let bb0   = v(xdut.bb_0)
let bb90  = v(xdut.bb_90)
let bb180 = v(xdut.bb_180)
let bb270 = v(xdut.bb_270)
let idd   = -i(vsup)
let iddlo = -i(vsuplo)
let iref  = -i(vsupref)
let vsup  = v(vdd)
linearize rf irf ip in qp qn g0 g90 g180 g270 bb0 bb90 bb180 bb270 idd iddlo iref vsup
let flo   = 0 * time + flo_value
let fif   = 0 * time + fif_value
let vth   = 0 * time + $vth_value
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata conversion.dat rf irf ip in qp qn g0 g90 g180 g270 bb0 bb90 bb180 bb270 idd iddlo iref vsup flo fif vth
.endc
.end
