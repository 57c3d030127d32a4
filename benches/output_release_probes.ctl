*ng_script
* ============================================================================
* output_release_probes.ctl: monitored signals of the output release run
* ============================================================================

* Signals named m_ are held to 2% of the operating point; vfree times the
* release, and the M2P gates show how far the low state moved their bias.

let vfree   = v(free)
let m_idd   = -i(vdd)
let m_ocm   = (v(out_p) + v(out_n)) / 2
let g2pp    = v(xtia.g2pp)
let g2pn    = v(xtia.g2pn)

set probes = ( vfree m_idd m_ocm g2pp g2pn )
