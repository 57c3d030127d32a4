* ============================================================================
* mixer_ron.sp: on-resistance of each mixer path, rf to bb
* ============================================================================

* v_bb is near the TIA input level, 0.39 V at tt and 0.33 V at ss_hot.
.param v_bb  = 0.4
.param f_ac  = 10e6

* ---- source and baseband nodes ----------------------------------------------
* The baseband nodes sit on ideal sources at the TIA input level, so the real
* part of the impedance seen from the pin is the on path alone: C_dc adds only
* a reactance at 10 MHz.
vrf      rf      0     dc 0 ac 1
vbb0     bb_0    0     dc {v_bb}
vbb90    bb_90   0     dc {v_bb}
vbb180   bb_180  0     dc {v_bb}
vbb270   bb_270  0     dc {v_bb}

* ---- gates through the LO buffer's 100 ohm output ----------------------------
vg0      gs_0    0     dc 0
vg90     gs_90   0     dc 0
vg180    gs_180  0     dc 0
vg270    gs_270  0     dc 0
rg0      gs_0    g_0   100
rg90     gs_90   g_90  100
rg180    gs_180  g_180 100
rg270    gs_270  g_270 100

xmix     rf g_0 g_90 g_180 g_270 bb_0 bb_90 bb_180 bb_270 0   devmfrx_mixer

.csparam vdd_level = {vdd}
.csparam f_probe   = {f_ac}

.control
set worst = 0
foreach phase 0 90 180 270
    alter vg$phase dc = $&vdd_level
    ac lin 1 $&f_probe $&f_probe
    let ron = real(v(rf) / (-i(vrf)))
    echo "ron_{$phase}_ohm = $&ron"
    if ron > $worst
        set worst = "$&ron"
    end
    alter vg$phase dc = 0
end
echo "ron_max_ohm = $worst"
.endc

.end
