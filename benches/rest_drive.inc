* ============================================================================
* rest_drive.inc: receiver with the LO at rest, for settling runs
* ============================================================================

* ---- solver ------------------------------------------------------------------
* KLU solves the flat macro's transients about a quarter faster than the
* default sparse solver, with the same figures to the last printed digit.
* These benches run no .noise, which KLU breaks.
.option klu

* The deck gives vsup, vsuplo, vsupref, the reference current into ref_in and
* en_src their waveforms.

* ---- reference and enable source impedances ---------------------------------
* The sense source carries the reference current alone, so its arrival can be
* timed apart from the 1 Mohm path.
rref     vref    ibias   1meg
vrefsense ref_in ibias   0
ren      en_src  nc_en   1k

* ---- LO at rest, RF source idle ---------------------------------------------
rlo0     lo_0    0   100
rlo90    lo_90   0   100
rlo180   lo_180  0   100
rlo270   lo_270  0   100
rrf      rf      0   50

* ---- receiver and next-stage loads ------------------------------------------
xdut     rf lo_0 lo_90 lo_180 lo_270 bbi_p bbi_n bbq_p bbq_n ibias nc_en
+        vdd vddlo 0   devmfrx
cl_ip    bbi_p  0  0.5p
cl_in    bbi_n  0  0.5p
cl_qp    bbq_p  0  0.5p
cl_qn    bbq_n  0  0.5p

* ---- auxiliary gate probes ----------------------------------------------------
* The settling runs watch the four auxiliary gates of each TIA. A sourced
* control file names no inner net, since a drawn macro's extraction names
* them apart from the schematic, so these sources copy each gate onto a node
* of the testbench. They draw no current.
bprobe_g2np_i  probe_g2np_i  0  v = v(xdut.xtiai.g2np)
bprobe_g2pp_i  probe_g2pp_i  0  v = v(xdut.xtiai.g2pp)
bprobe_g2nn_i  probe_g2nn_i  0  v = v(xdut.xtiai.g2nn)
bprobe_g2pn_i  probe_g2pn_i  0  v = v(xdut.xtiai.g2pn)
bprobe_g2np_q  probe_g2np_q  0  v = v(xdut.xtiaq.g2np)
bprobe_g2pp_q  probe_g2pp_q  0  v = v(xdut.xtiaq.g2pp)
bprobe_g2nn_q  probe_g2nn_q  0  v = v(xdut.xtiaq.g2nn)
bprobe_g2pn_q  probe_g2pn_q  0  v = v(xdut.xtiaq.g2pn)
