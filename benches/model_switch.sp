* ============================================================================
* model_switch.sp: switch conductance, LO windows and mixer capacitors
* ============================================================================

* v_bb, the TIA's input operating point, is set by the model bench's
* wrapper deck.
.param v_probe = 1m
.param t_lo    = {1 / f_lo}
.param t_edge  = {50e-12 / 0.6}
.param t_high  = {t_lo / 4 - t_edge}

* ---- supplies ---------------------------------------------------------------
vsuplo   vddlo   0   {vdd}

* ---- LO buffers, 100 ohm and 50 ps edges, as in the receiver ----------------
vlo0     lo0_src   0  pulse(0 {vdd} {0.00 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo90    lo90_src  0  pulse(0 {vdd} {0.25 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo180   lo180_src 0  pulse(0 {vdd} {0.50 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
vlo270   lo270_src 0  pulse(0 {vdd} {0.75 * t_lo} {t_edge} {t_edge} {t_high} {t_lo})
rlo0     lo0_src   lo_0    100
rlo90    lo90_src  lo_90   100
rlo180   lo180_src lo_180  100
rlo270   lo270_src lo_270  100
xbuf0    lo_0      g_0     vddlo 0   devmfrx_lo_buffer
xbuf90   lo_90     g_90    vddlo 0   devmfrx_lo_buffer
xbuf180  lo_180    g_180   vddlo 0   devmfrx_lo_buffer
xbuf270  lo_270    g_270   vddlo 0   devmfrx_lo_buffer

* ---- mixer with its gate wire loads -------------------------------------------
* The pin's wire load is left off, so the AC run at rf sees C_dc alone.
* bb_0 and bb_180 sit v_probe above and below the baseband level so that a
* DC sweep of g_0 sees the switch conductance with g_180 held on.
vrf      rf      0     dc 0 ac 0
vbb0     bb_0    0     dc {v_bb + v_probe / 2} ac 0
vbb90    bb_90   0     dc {v_bb} ac 0
vbb180   bb_180  0     dc {v_bb - v_probe / 2}
vbb270   bb_270  0     dc {v_bb}
xmix     rf gate_0 gate_90 gate_180 gate_270 bb_0 bb_90 bb_180 bb_270 0   devmfrx_mixer
cw_g0    gate_0  0     12f
cw_g90   gate_90 0     12f
cw_g180  gate_180 0    12f
cw_g270  gate_270 0    12f

* The gates are driven by the buffers in the transient and by vgate sources
* in the DC and AC runs. Each pair is selected by a 1 milliohm or 1 gigohm
* switch resistor, set by the parameter drive.
.param drive = 1
rsel0    g_0     gate_0    {drive > 0.5 ? 1m : 1g}
rsel90   g_90    gate_90   {drive > 0.5 ? 1m : 1g}
rsel180  g_180   gate_180  {drive > 0.5 ? 1m : 1g}
rsel270  g_270   gate_270  {drive > 0.5 ? 1m : 1g}
vgate0   gset_0   0   dc 0
vgate90  gset_90  0   dc 0
vgate180 gset_180 0   dc {vdd}
vgate270 gset_270 0   dc 0
rset0    gset_0   gate_0    {drive > 0.5 ? 1g : 1m}
rset90   gset_90  gate_90   {drive > 0.5 ? 1g : 1m}
rset180  gset_180 gate_180  {drive > 0.5 ? 1g : 1m}
rset270  gset_270 gate_270  {drive > 0.5 ? 1g : 1m}

.csparam vdd_level = {vdd}
.csparam gate_top  = {vdd + 0.3}
.csparam t_stop    = {12 * t_lo}
.csparam t_start   = {8 * t_lo}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---- switch conductance against gate voltage ---------------------------------
* The sweep runs past vdd because the buffer's edges overshoot.
alterparam drive = 0
reset
dc vgate0 0 $&gate_top 0.01
let conductance = -i(vbb0) / (v(bb_0) - v(xmix.rfi))
let gate = v(gate_0)
wrdata model_switch_dc.dat gate conductance

* ---- N-path capacitor, switch off ---------------------------------------------
alter vgate0 dc = 0
alter vbb90 ac = 1
ac lin 1 10meg 10meg
let c_n = imag(-i(vbb90)) / (2 * pi * 10e6)
echo "c_n = $&c_n"

* ---- common node, every switch off -----------------------------------------------
* C_dc and the common node's own capacitance in series
alter vbb90 ac = 0
alter vrf ac = 1
alter vgate180 dc = 0
ac lin 1 10meg 10meg
let c_series = imag(-i(vrf)) / (2 * pi * 10e6)
echo "c_series = $&c_series"
alter vgate180 dc = $&vdd_level

* ---- DC-block capacitor, two switches on ---------------------------------------
alter vgate0 dc = $&vdd_level
ac lin 1 10meg 10meg
let z_rf  = v(rf) / (-i(vrf))
let c_dc  = -1 / (2 * pi * 10e6 * imag(z_rf))
echo "c_dc = $&c_dc"

* ---- gate waveforms from the buffers --------------------------------------------
alterparam drive = 1
reset
tran 1p $&t_stop $&t_start
let g0 = v(gate_0)
linearize g0
wrdata model_switch_tran.dat g0
.endc

.end
