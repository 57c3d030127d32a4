* ============================================================================
* macro_rest.sp: both channels of the drawn macro at rest
* ============================================================================

.include $ROOT/benches/rest_drive.inc

* ---- supplies, reference and nc_en ------------------------------------------
vsup     vdd      0   {vdd}
vsuplo   vddlo    0   {vdd}
vsupref  vref     0   {vdd}
iref     vref     ref_in  20u
ven      en_src   0   {vdd}

* ---- operating point ---------------------------------------------------------
* The two TIAs are one cell, so their output common modes differ only by what
* the macro's wiring and bias routes add.
.control
op
let cm_i     = 500 * (v(bbi_p) + v(bbi_n))
let cm_q     = 500 * (v(bbq_p) + v(bbq_n))
let cm_delta = abs(cm_i - cm_q)
let i_supply = -1000 * (i(vsup) + i(vsuplo))
echo "cm_i_mv = $&cm_i"
echo "cm_q_mv = $&cm_q"
echo "cm_difference_mv = $&cm_delta"
echo "supply_ma = $&i_supply"
.endc

.end
