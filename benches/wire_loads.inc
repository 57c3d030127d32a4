* ============================================================================
* wire_loads.inc: estimated wire loads of the receiver's schematic runs
* ============================================================================

* make splices these lines into the top level of build/wired, which the
* schematic runs take as the receiver (-D top=...). The drawn macro's
* extraction carries its own wiring, and LVS refuses ideal capacitors, so
* spice/devmfrx.spice holds none. Node names are the top level's own.

* ---- wire loads, 0.15 fF/um of route ----------------------------------------
* rf: 150 um plus the Cdc bottom plate
cw_rf     rf      vss   222f
cw_g0     g_0     vss   12f
cw_g90    g_90    vss   12f
cw_g180   g_180   vss   12f
cw_g270   g_270   vss   12f

* ---- wire loads between the mixer, the TIAs and the next stage --------------
cw_bb0    bb_0    vss   15f
cw_bb90   bb_90   vss   15f
cw_bb180  bb_180  vss   15f
cw_bb270  bb_270  vss   15f
cw_bbip   bbi_p   vss   7.5f
cw_bbin   bbi_n   vss   7.5f
cw_bbqp   bbq_p   vss   7.5f
cw_bbqn   bbq_n   vss   7.5f
