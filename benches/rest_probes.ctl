*ng_script
* ============================================================================
* rest_probes.ctl: monitored signals of the settling runs
* ============================================================================

* Signals named m_ are held to 2% of the operating point; the rest time the
* events and the bypass pulse.

let vsup     = v(vdd)
let ven      = v(nc_en)
let vsettle  = v(xdut.settle)
let iref     = i(vrefsense)
let m_idd    = -i(vsup) - i(vsuplo) - i(vsupref)
let m_ocm_i  = (v(bbi_p) + v(bbi_n)) / 2
let m_ocm_q  = (v(bbq_p) + v(bbq_n)) / 2
let m_bb0    = v(xdut.bb_0)
let m_bb90   = v(xdut.bb_90)
let m_bb180  = v(xdut.bb_180)
let m_bb270  = v(xdut.bb_270)
let m_g2np_i = v(probe_g2np_i)
let m_g2pp_i = v(probe_g2pp_i)
let m_g2nn_i = v(probe_g2nn_i)
let m_g2pn_i = v(probe_g2pn_i)
let m_g2np_q = v(probe_g2np_q)
let m_g2pp_q = v(probe_g2pp_q)
let m_g2nn_q = v(probe_g2nn_q)
let m_g2pn_q = v(probe_g2pn_q)

set probes = ( vsup ven vsettle iref m_idd m_ocm_i m_ocm_q m_bb0 m_bb90 m_bb180 m_bb270 m_g2np_i m_g2pp_i m_g2nn_i m_g2pn_i m_g2np_q m_g2pp_q m_g2nn_q m_g2pn_q )
