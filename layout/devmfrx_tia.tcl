# ============================================================================
# devmfrx_tia.tcl: layout of the I-channel TIA
# ============================================================================

# Run from build/layout. The p half is drawn left of the axis (x < 0) and the
# n half is the same code mirrored, so every coordinate below is a p-half one.

drc off
load devmfrx_tia
units microns
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Floor plan
# ============================================================================

# ---- heights ---------------------------------------------------------------
set row_b       5.3     ;# lower row of the M1 quad
set row_a      12.4     ;# upper row of the M1 quad
set row_n      28.0     ;# NMOS row of each half
set row_p      46.0     ;# PMOS row of each half
set y_out      29.5     ;# outputs cross to the neutralising capacitors
set y_vcg       1.7
set y_dec      16.4     ;# CREF and CCG in the bottom corners
set y_vdd      44.0
set y_settle   54.3
set y_sw       20.5     ;# bypass switches and their inverter, below the NMOS row
set y_vctl     55.1
set y_bp_aux   55.9
set y_bn_aux   56.7
set y_bpp      42.6     ;# servo tracks on met4: p side M2P gate bias
set y_bpn      41.6     ;# n side M2P gate bias
set y_vtl      32.0     ;# servo pair sources
set y_pin      58.2     ;# vias onto resistor ends and capacitor plates
set res_base   57.2     ;# bottom of every resistor under the field
set field_y0   59.7     ;# bottom of the capacitor field

# ---- capacitor field -------------------------------------------------------
# MIM units of 30 x 30 at a pitch of 31.6. Half-field columns: A next to the
# axis, B flipped, C outside. The centre columns face the axis with their top
# plates, so the CCMP halves join across it.
proc row_y {r} { expr {$::field_y0 + 15.2 + 31.6 * ($r - 1)} }
set col_a     -52.5
set col_b     -85.56
set col_c    -118.62
set col_ccmp  -17.1

# ---- trunks between the centre and each half -------------------------------
set t_in      -39.0
set t_out     -37.0
set t_d1      -35.0

# ---- M1 quad: 8 fingers of each side in row A and 7 in row B ---------------
# 8 * 5.67 = 7 * 6.48, so M1P and M1N share one centroid on the axis, where
# the replica has one finger in each row.
set quad_a     5.67
set quad_b     6.48

# ============================================================================
# Half circuit
# ============================================================================

proc seq {from to {step 1}} {
    set list {}
    for {set i $from} {$i <= $to} {incr i $step} { lappend list $i }
    return $list
}

proc half {h} {
    global row_a row_b row_n row_p y_out y_vdd y_settle y_vctl y_bp_aux y_bn_aux
    global y_pin res_base field_y0 col_a col_b col_c t_in t_out t_d1 quad_a quad_b
    global y_bpp y_bpn y_vtl y_sw
    set y_own   [expr {$h eq "p" ? $y_bpp : $y_bpn}]
    set y_other [expr {$h eq "p" ? $y_bpn : $y_bpp}]
    set ::mirror [expr {$h eq "n"}]

    # ---- capacitor field: C_c units over the half's own side ---------------
    set yc [expr {([row_y 1] + [row_y 4]) / 2.0}]
    set yb [expr {([row_y 2] + [row_y 4]) / 2.0}]
    device ccp_a$h sky130_fd_pr__cap_mim_m3_1 $col_a $yc w 30 l 30 ny 4
    device ccp_b$h sky130_fd_pr__cap_mim_m3_1 $col_b $yb -flip w 30 l 30 ny 3
    device ccn_b$h sky130_fd_pr__cap_mim_m3_1 $col_b [row_y 1] -flip w 30 l 30
    device ccn_c$h sky130_fd_pr__cap_mim_m3_1 $col_c $yc w 30 l 30 ny 4

    # ---- gate resistors under the field, both ends at the bottom -----------
    device rgn$h sky130_fd_pr__res_high_po_0p35 -108.0 $res_base -base l 59.585 nx 60 snake 1
    device rgp$h sky130_fd_pr__res_high_po_0p35 -61.0 $res_base -base l 59.515 nx 44 snake 1

    # ---- transistors -------------------------------------------------------
    mos m34$h sky130_fd_pr__pfet_01v8_lvt -50.0 $row_p 22 6 0.5
    mos m2p$h sky130_fd_pr__pfet_01v8 -72.0 $row_p 32 10 0.25
    mos m5$h  sky130_fd_pr__nfet_01v8_lvt -50.0 $row_n 5 4 1
    mos m2n$h sky130_fd_pr__nfet_01v8_lvt -72.0 $row_n 30 3 0.25
    mos m1a$h sky130_fd_pr__nfet_01v8_lvt -$quad_a $row_a 10 5 0.25 viagt 0 viagb 0
    mos m1b$h sky130_fd_pr__nfet_01v8_lvt $quad_b $row_b 9 5 0.25 viagt 0 viagb 0

    # ---- bypass switches and their inverter, one row below the NMOS row -------
    # Each transmission gate is a pfet beside its nfet: g2p first, then g2n,
    # then the inverter that makes this half's settle_b.
    mos mspb$h sky130_fd_pr__pfet_01v8_lvt -89.0 $y_sw 1 2 0.5
    mos msp$h  sky130_fd_pr__nfet_01v8_lvt -85.0 $y_sw 1 2 0.5
    mos msnb$h sky130_fd_pr__pfet_01v8_lvt -79.3 $y_sw 1 2 0.5
    mos msn$h  sky130_fd_pr__nfet_01v8_lvt -74.7 $y_sw 1 2 0.5
    mos msip$h sky130_fd_pr__pfet_01v8 -69.3 $y_sw 1 2 0.15
    mos msin$h sky130_fd_pr__nfet_01v8 -65.7 $y_sw 1 1 0.15

    # ---- offset servo: load under the field, pair and catch beside C_ntr -----
    # Fingers 1, 2, 5 and 6 are the pair, 3 and 4 the catch on vref.
    device rd$h sky130_fd_pr__res_high_po_1p41 -36.0 $res_base -base l 10.5 nx 2 snake 1
    mos mv$h sky130_fd_pr__nfet_01v8_lvt -10.0 35.5 8 4 0.5

    # ---- DC sink -----------------------------------------------------------
    device r1$h sky130_fd_pr__res_high_po_2p85 -95.0 $row_n l 11.89 nx 2 snake 1

    # ---- mirror: 1:4 interdigitated, M3 on drain regions 6 and 16 ----------
    # Drain regions run B B A B B B B A B B, so M3 sits at the centroid of M4.
    set m m34$h
    set yd [expr {$row_p + 2.0}]
    sd_bus $m [concat 0 [seq 1 21 2] 22] $y_vdd 0.8
    sd_bus $m {2 4 8 10 12 14 18 20} $row_p 0.8
    sd_bus $m {6 16} $yd 0.8
    gate_strap $m [seq 1 20] top
    foreach k {6 16} { wire m2 0.3 [sdx $m $k] $yd [sdx $m $k] [padtop $m] }
    dummies $m
    foreach x [list [expr {[sdx $m 0] - 0.3}] [expr {[sdx $m 22] + 0.3}]] {
        ring_via $m bottom $x
        wire m2 0.3 $x [ringbot $m] $x $y_vdd
    }
    wire m2 0.8 [sdx $m 16] $yd $t_d1 $yd
    via2 $t_d1 $yd

    # ---- auxiliary PMOS ----------------------------------------------------
    set m m2p$h
    sd_bus $m [concat 0 [seq 1 31 2] 32] $y_vdd 0.8
    sd_bus $m [seq 2 30 2] $row_p 0.8
    set gt [gate_strap $m [seq 1 29 2] top]
    set gb [gate_strap $m [seq 2 30 2] bottom]
    via2 [gx $m 2] $gt
    via2 [gx $m 2] $gb
    wire m3 0.5 [gx $m 2] $gb [gx $m 2] $y_pin
    dummies $m
    foreach x [list [expr {[sdx $m 0] - 0.3}] [expr {[sdx $m 32] + 0.3}]] {
        ring_via $m bottom $x
        wire m2 0.3 $x [ringbot $m] $x $y_vdd
    }

    # ---- auxiliary NMOS ----------------------------------------------------
    set m m2n$h
    set ys [expr {$row_n - 0.8}]
    set yo [expr {$row_n + 0.8}]
    sd_bus $m [concat 0 [seq 1 29 2] 30] $ys 0.6
    sd_bus $m [seq 2 28 2] $yo 0.6
    set gt [gate_strap $m [seq 1 27 2] top]
    set gb [gate_strap $m [seq 2 28 2] bottom]
    via2 [gx $m 2] $gt
    via2 [gx $m 2] $gb
    wire m3 0.5 [gx $m 2] $gb [gx $m 2] $gt
    dummies $m
    set x [expr {[sdx $m 0] - 0.3}]
    ring_via $m bottom $x
    wire m2 0.3 $x [ringbot $m] $x $ys

    # ---- CM sink -----------------------------------------------------------
    set m m5$h
    sd_bus $m {0 1 3} $ys 0.6
    sd_bus $m {2 4 5} $yo 0.6
    set gv [gate_strap $m {1 2 3} top]
    dummies $m
    set x [expr {[sdx $m 0] - 0.3}]
    ring_via $m bottom $x
    wire m2 0.3 $x [ringbot $m] $x $ys
    wire m3 0.5 -50.0 $gv -50.0 $y_vctl
    via2 -50.0 $gv
    via2 -50.0 $y_vctl

    # ---- NMOS row ground, down to the bottom rail --------------------------
    wire m2 0.6 [sdx m2n$h 0] $ys -45.0 $ys
    via2 -45.0 $ys
    wire m3 0.5 -45.0 $ys -45.0 0.8
    via2 -45.0 0.8

    # ---- output node: both rows onto one trunk -----------------------------
    wire m2 0.8 [sdx m2p$h 2] $row_p $t_out $row_p
    via2 $t_out $row_p
    wire m2 0.6 [sdx m2n$h 2] $yo $t_out $yo
    via2 $t_out $yo
    set y_rc [expr {$y_settle - 0.9}]
    wire m3 0.5 $t_out $yo $t_out $y_rc

    # ---- output to its sense resistor and to the axis ----------------------
    via3 $t_out $y_rc
    wire m4 0.6 $t_out $y_rc -0.945 $y_rc
    stack -0.945 $y_rc m1 m4
    via3 $t_out $y_out
    wire m4 0.6 $t_out $y_out -1.0 $y_out

    # ---- M1 quad: this half's segments, one in each row --------------------
    # Row A holds 8 fingers on this side, row B 7 on the other side. The row B
    # routes of the two halves cross under the quad on met3 (p) and met4 (n).
    set m m1a$h
    sd_bus $m [concat 0 [seq 1 9 2] 10] [expr {$row_a - 1.0}] 0.8
    sd_bus $m [seq 2 8 2] [expr {$row_a + 1.0}] 0.8
    set gta [gate_strap $m [seq 1 7 2] top]
    set gba [gate_strap $m [seq 2 8 2] bottom]
    dummies $m
    wire m2 0.8 [sdx $m 0] [expr {$row_a - 1.0}] $t_in [expr {$row_a - 1.0}]
    wire m2 0.8 [sdx $m 2] [expr {$row_a + 1.0}] $t_d1 [expr {$row_a + 1.0}]
    via2 $t_in [expr {$row_a - 1.0}]
    via2 $t_d1 [expr {$row_a + 1.0}]

    set m m1b$h
    set yin [expr {$row_b - 1.0}]
    set yd1 [expr {$row_b + 1.0}]
    sd_bus $m [concat 0 [seq 1 7 2]] $yin 0.8
    sd_bus $m [concat [seq 2 8 2] 9] $yd1 0.8
    set gtb [gate_strap $m [seq 1 7 2] top]
    set gbb [gate_strap $m [seq 2 6 2] bottom]
    dummies $m
    set xg [expr {$quad_b + 3.52}]
    wire m2 0.26 [gx $m 7] $gtb $xg $gtb
    wire m2 0.26 [gx $m 6] $gbb $xg $gbb
    wire m2 0.3 $xg $::y_vcg $xg $gtb

    # Row A gates join row B's on this side of the axis
    set xj [gx m1a$h 2]
    foreach y [list $gta $gba $gtb] { via2 $xj $y }
    wire m3 0.5 $xj $gtb $xj $gta

    set layer [expr {$h eq "p" ? "m3" : "m4"}]
    set xl [expr {-$quad_b - 4.5}]
    foreach {k ybus yrun t} [list 0 $yin [expr {$row_b - 1.75}] $t_in \
                                  2 $yd1 [expr {$row_b}] $t_d1] {
        set x [sdx $m $k]
        hop $x $ybus $layer
        wire $layer 0.3 $x $ybus $x $yrun
        wire $layer 0.3 $x $yrun $xl $yrun
        hop $xl $yrun $layer
        wire m2 0.6 $xl $yrun $t $yrun
        via2 $t $yrun
    }
    wire m3 0.5 $t_in [expr {$row_b - 1.75}] $t_in [expr {$field_y0 + 0.5}]
    wire m3 0.5 $t_d1 $row_b $t_d1 [expr {$row_p + 2.0}]

    # ---- field: bottom plates bridged on met3, top plates brought down -----
    foreach r {1 2 3 4} {
        set y [row_y $r]
        rect m3 [expr {$col_c + 15.0}] [expr {$y - 5.0}] [expr {$col_b - 15.0}] [expr {$y + 5.0}]
        rect m3 [expr {$col_b + 15.0}] [expr {$y - 5.0}] [expr {$col_a - 15.0}] [expr {$y + 5.0}]
    }
    foreach r {2 3 4} {
        set y [row_y $r]
        rect m4 [expr {$col_b + 15.0}] [expr {$y - 5.0}] [expr {$col_a - 15.0}] [expr {$y + 5.0}]
    }
    set ytop [expr {$field_y0 + 0.8}]
    set xg2n [res_pin rgn$h right $y_pin]
    foreach x [list $xg2n -110.0 -66.0] { wire m4 0.5 $x $y_pin $x $ytop }
    wire m4 0.6 -110.0 $y_pin $xg2n $y_pin
    wire m4 0.6 -66.0 $y_pin [gx m2p$h 2] $y_pin

    # ---- g2n: field, R_g, M2N gates and the bypass switch ------------------
    stack $xg2n $y_pin m1 m4
    wire m3 0.5 $xg2n $y_pin $xg2n [padtop m2n$h]
    wire m2 0.26 $xg2n [padtop m2n$h] [gx m2n$h 1] [padtop m2n$h]
    via2 $xg2n [padtop m2n$h]

    # ---- g2p: field, R_g, M2P gates ----------------------------------------
    set x [res_pin rgp$h left $y_pin]
    via1 $x $y_pin
    via2 $x $y_pin
    wire m3 0.5 [gx m2p$h 2] $y_pin $x $y_pin
    via3 [gx m2p$h 2] $y_pin

    # ---- bias ends of the gate resistors -----------------------------------
    set x [res_pin rgn$h left $y_pin]
    via1 $x $y_pin
    wire m2 0.3 $x $y_pin $x $y_bn_aux
    set x [res_pin rgp$h right $y_pin]
    stack $x $y_pin m1 m3
    wire m3 0.5 $x $y_pin $x $y_own
    via2 $x $y_bp_aux
    via3 $x $y_own

    # ---- servo load: outer end on the half's own bias, inner end on bp_aux --
    wire m1 0.3 $x $y_pin [res_pin rd$h left $y_pin] $y_pin
    set x [res_pin rd$h right $y_pin]
    stack $x $y_pin m1 m3
    wire m3 0.5 $x $y_pin $x $y_bp_aux
    via2 $x $y_bp_aux

    # ---- servo pair and catch: sources on vtl, drains on the two biases -----
    # The pair's gates take this half's output from the top row of pads and
    # its drains cross to the other half's bias. The catch's gates take vref
    # from the bottom row, and its drain stays on this half's bias.
    set m mv$h
    set ys [expr {35.5 - 1.0}]
    set yd [expr {35.5 + 1.0}]
    set yx 35.5
    sd_bus $m {0 1 3 5 7 8} $ys 0.6
    sd_bus $m {2 6} $yd 0.6
    set gv [gate_strap $m {1 2 5 6} top]
    gate_strap $m {3 4} bottom
    dummies $m
    via2 [sdx $m 7] $ys
    wire m3 0.5 [sdx $m 7] $ys [sdx $m 7] $y_vtl
    via2 [sdx $m 7] $y_vtl
    set xg -13.6
    via3 $xg $y_out
    wire m3 0.5 $xg $y_out $xg $gv
    via2 $xg $gv
    wire m2 0.26 $xg $gv [gx $m 1] $gv
    set x [sdx $m 6]
    via2 $x $yd
    wire m3 0.5 $x $yd $x $y_other
    via3 $x $y_other
    set x [sdx $m 4]
    via1 $x $yx
    via2 $x $yx
    wire m3 0.5 $x $yx $x $y_own
    via3 $x $y_own

    # ---- bypass switches: source and drain buses across each pair ----------
    # Lower buses carry the bias side, upper ones the gate side. The nfet
    # gates take settle on a strap over the row, the pfet gates settle_b on
    # one under it.
    set ylo [expr {$y_sw - 0.5}]
    set yhi [expr {$y_sw + 0.5}]
    set y_on  [expr {$y_sw + 1.3}]
    set y_off [expr {$y_sw - 1.3}]
    set y_dd  [expr {$y_sw + 2.8}]

    # g2p switch: bias bus up to bpp, gate-side bus across to the M2P gates
    foreach m [list mspb$h msp$h] { via1 [sdx $m 0] $ylo; via1 [sdx $m 1] $yhi }
    wire m2 0.26 [sdx mspb$h 0] $ylo [sdx msp$h 0] $ylo
    via2 -87.0 $ylo
    wire m3 0.5 -87.0 $ylo -87.0 $y_bp_aux
    via2 -87.0 $y_bp_aux
    set yj [expr {$row_n + 3.5}]
    wire m2 0.26 [sdx mspb$h 1] $yhi -82.3 $yhi
    via2 -82.3 $yhi
    wire m3 0.5 -82.3 $yhi -82.3 $yj
    via2 -82.3 $yj
    wire m2 0.26 -82.3 $yj [gx m2p$h 2] $yj
    via2 [gx m2p$h 2] $yj
    wire m3 0.5 [gx m2p$h 2] $yj [gx m2p$h 2] [padbot m2p$h]

    # g2n switch: bias bus up to bn_aux, gate-side bus up to the M2N gate strap
    foreach m [list msnb$h msn$h] { via1 [sdx $m 0] $ylo; via1 [sdx $m 1] $yhi }
    wire m2 0.26 [sdx msnb$h 0] $ylo [sdx msn$h 0] $ylo
    via2 -76.4 $ylo
    wire m3 0.5 -76.4 $ylo -76.4 $y_bn_aux
    via2 -76.4 $y_bn_aux
    wire m2 0.26 [sdx msnb$h 1] $yhi [sdx msn$h 1] $yhi
    via2 -77.6 $yhi
    wire m3 0.5 -77.6 $yhi -77.6 [padtop m2n$h]
    via2 -77.6 [padtop m2n$h]

    # inverter: drains down to settle_b, sources stacked up to m3
    via1 [sdx msip$h 1] $ylo
    wire m2 0.26 [sdx msip$h 1] $ylo [sdx msip$h 1] $y_off
    via1 [sdx msin$h 0] [expr {$y_sw - 0.25}]
    wire m2 0.26 [sdx msin$h 0] [expr {$y_sw - 0.25}] [sdx msin$h 0] $y_off
    stack [sdx msip$h 0] $yhi m1 m3
    wire m3 0.5 [sdx msip$h 0] $yhi [sdx msip$h 0] $y_dd
    via2 [sdx msip$h 0] $y_dd
    stack [sdx msin$h 1] [expr {$y_sw + 0.25}] m1 m3
    wire m3 0.5 [sdx msin$h 1] [expr {$y_sw + 0.25}] [sdx msin$h 1] 0.8
    via2 [sdx msin$h 1] 0.8

    # settle over the row, up to its bus
    foreach m [list msp$h msn$h msip$h] { gvia [gx $m 0] [padtop $m] }
    gvia [gx msin$h 0] [padtop msin$h]
    foreach m [list msip$h msin$h] { pad m1 [gx $m 0] [padbot $m] 0.2 0.115 }
    wire m2 0.26 [gx msin$h 0] [padtop msin$h] [gx msin$h 0] $y_on
    wire m2 0.26 [gx msp$h 0] $y_on [gx msin$h 0] $y_on
    via2 -72.0 $y_on
    wire m3 0.5 -72.0 $y_on -72.0 $y_settle
    via2 -72.0 $y_settle

    # settle_b under the row
    foreach m [list mspb$h msnb$h] { gvia [gx $m 0] [padbot $m] }
    wire m2 0.26 [gx mspb$h 0] $y_off [sdx msin$h 0] $y_off

    # pfet rings onto a vdd strap above the row, up to the vdd bus
    foreach m [list mspb$h msnb$h msip$h] {
        set x [gx $m 0]
        ring_via $m top $x
        wire m2 0.3 $x [ringtop $m] $x $y_dd
    }
    wire m2 0.26 [gx mspb$h 0] $y_dd [sdx msip$h 0] $y_dd
    via2 -70.6 $y_dd
    wire m3 0.5 -70.6 $y_dd -70.6 $y_vdd
    via2 -70.6 $y_vdd

    # ---- DC sink: in up to the field, ground down to the bottom rail -------
    set yv [expr {[res_bottom r1$h] + 0.5}]
    set x [res_pin r1$h left $yv]
    stack $x $yv m1 m3
    wire m3 0.5 $x $yv $x [expr {$field_y0 + 0.5}]
    set x [res_pin r1$h right $yv]
    via1 $x $yv
    wire m2 0.3 $x $yv $x 0.8

    # ---- ports and probed nets ---------------------------------------------
    port in_$h m3 $t_in 30.0
    port out_$h m3 $t_out 40.0
    port d1$h m3 $t_d1 30.0
    port g2n$h m3 $xg2n 40.0
    port g2p$h m3 [gx m2p$h 2] 36.0
}

half p
half n
set mirror 0

# ============================================================================
# Shared circuits
# ============================================================================

# ---- centre field: CCMP in all four rows -----------------------------------
# The 29 um units stack at a pitch of 30.6, so the lowest bottom plate starts
# 2 um above the field and every feed into it ends at y_plate.
set yccmp [expr {([row_y 1] + [row_y 4]) / 2.0}]
set y_plate [expr {$field_y0 + 2.5}]
device ccmp_l sky130_fd_pr__cap_mim_m3_1 $col_ccmp $yccmp -flip w 29 l 29 ny 4
device ccmp_r sky130_fd_pr__cap_mim_m3_1 [expr {-$col_ccmp}] $yccmp w 29 l 29 ny 4

# ---- decoupling in the bottom corners, top plates facing the centre --------
device cref sky130_fd_pr__cap_mim_m3_1 $col_c $y_dec -flip w 30 l 30
device ccg  sky130_fd_pr__cap_mim_m3_1 [expr {-$col_c}] $y_dec w 30 l 30

# ---- neutralising capacitors on the axis, CM sense pair above them ---------
set y_cnp [expr {$y_out - 6.0}]
set y_cnn [expr {$y_out + 6.0}]
device cnp sky130_fd_pr__cap_mim_m3_1 0 $y_cnp -flip w 10 l 10
device cnn sky130_fd_pr__cap_mim_m3_1 0 $y_cnn w 10 l 10
device rc  sky130_fd_pr__res_high_po_1p41 0 [expr {$y_settle - 6.3}] l 8.76 nx 2

# ---- resistors under the centre field --------------------------------------
device rra sky130_fd_pr__res_high_po_1p41 -24.0 $res_base -base l 42.82 nx 4 snake 1
device rrb sky130_fd_pr__res_high_po_1p41 -13.0 $res_base -base l 42.82 nx 4 snake 1
device r1r sky130_fd_pr__res_high_po_2p85 16.5 $res_base -base l 42.93 nx 4 snake 1
device rcg sky130_fd_pr__res_high_po_0p35 29.5 $res_base -base l 59.5 nx 6 snake 1

# ---- CG replica: one finger in each row of the quad, on the axis -----------
mos m1ra sky130_fd_pr__nfet_01v8_lvt 0 $row_a 3 5 0.25 viagt 0 viagb 0
mos m1rb sky130_fd_pr__nfet_01v8_lvt 0 $row_b 3 5 0.25 viagt 0 viagb 0

# ---- CMFB amplifier and bias diodes ----------------------------------------
mos m9  sky130_fd_pr__nfet_01v8_lvt -14.0 17.0 6 4 0.5
mos m78 sky130_fd_pr__nfet_01v8 -23.0 17.0 4 4 0.5
mos m10 sky130_fd_pr__pfet_01v8_lvt -17.0 27.5 6 2 1
mos m6n sky130_fd_pr__nfet_01v8_lvt -29.0 27.5 1 3 0.25
mos m6p sky130_fd_pr__pfet_01v8 24.0 28.0 2 10 0.25
mos mvt sky130_fd_pr__nfet_01v8 -29.0 17.0 2 4 0.5

# ============================================================================
# Shared wiring
# ============================================================================

# ---- core guard ring and rails ---------------------------------------------
# vss runs along the bottom over the ring, up both sides of the centre into the
# CCMP bottom plates and into the CREF and CCG ones from below. vdd crosses the
# cell through both PMOS rows.
set ring_x 136.5
set ring_y [expr {[row_y 4] + 17.5}]
tap_side -$ring_x 0 $ring_x 0
tap_side -$ring_x $ring_y $ring_x $ring_y
tap_side -$ring_x 0 -$ring_x $ring_y
tap_side $ring_x 0 $ring_x $ring_y
rect m2 -$ring_x -0.2 $ring_x 1.3
for {set x -134.0} {$x <= 134.0} {set x [expr {$x + 4.0}]} { via1 $x 0 }
wire m2 0.8 [sdx m2pp 0] $y_vdd [expr {-[sdx m2pp 0]}] $y_vdd
foreach x {-33.0 33.0} {
    wire m3 0.5 $x 0.8 $x [expr {$field_y0 + 0.5}]
    via2 $x 0.8
    wire m3 2.0 $x [expr {$y_plate - 1.0}] [expr {$x * 0.9}] [expr {$y_plate - 1.0}]
}
foreach x [list $col_c [expr {-$col_c}]] {
    rect m3 [expr {$x - 15.0}] 0.55 [expr {$x + 15.0}] [expr {$y_dec - 14.5}]
    for {set dx -14.0} {$dx <= 14.0} {set dx [expr {$dx + 4.0}]} {
        via2 [expr {$x + $dx}] 0.8
    }
}

# ---- bias buses between the PMOS rows and the field ------------------------
wire m2 0.4 -132.485 $y_bn_aux 132.485 $y_bn_aux
wire m2 0.4 -88.72 $y_bp_aux -43.1 $y_bp_aux
wire m2 0.4 -41.8 $y_bp_aux 41.8 $y_bp_aux
wire m2 0.4 43.1 $y_bp_aux 88.72 $y_bp_aux
wire m2 0.4 -50.0 $y_vctl 50.0 $y_vctl
wire m2 0.4 -72.0 $y_settle 72.0 $y_settle

# ---- neutralising capacitors: each output crosses to the other half --------
wire m4 0.6 -1.3 $y_out -1.3 [expr {$y_cnn - 4.4}]
wire m4 0.6 1.3 $y_out 1.3 [expr {$y_cnp + 4.4}]

# ---- CM sense: bottom ends joined on the axis ------------------------------
set y_cms [expr {$y_settle - 6.3 - 5.4}]
rect m1 -1.6 [expr {$y_cms - 0.5}] 1.6 [expr {$y_cms + 0.5}]

# ---- replica: sr and bn_cg joined between the rows and led out -------------
set y_exit [expr {$row_a + 4.1}]
foreach m {m1ra m1rb} {
    set y [lindex $::mos($m) 1]
    sd_bus $m {0 1} [expr {$y - 1.0}] 0.8
    sd_bus $m {2 3} [expr {$y + 1.0}] 0.8
    gvia [gx $m 1] [padtop $m]
    rect m2 [gx $m 1] [expr {[padtop $m] - 0.13}] [sdx $m 3] [expr {[padtop $m] + 0.13}]
    dummies $m
}
wire m2 0.26 [sdx m1rb 0] [expr {$row_b - 1.0}] [sdx m1rb 0] $y_exit
wire m2 0.26 [sdx m1rb 3] [expr {$row_b + 1.0}] [sdx m1rb 3] $y_exit
via2 [sdx m1rb 0] $y_exit
wire m3 0.5 [sdx m1rb 0] $y_exit 11.5 $y_exit
wire m2 0.26 [sdx m1rb 3] $y_exit 12.5 $y_exit
via2 12.5 $y_exit

# ---- replica sink and CG gate filter ---------------------------------------
set x [res_pin r1r left $y_pin]
wire m3 0.5 11.5 $y_exit 11.5 $y_pin
stack 11.5 $y_pin m1 m3
set y_bn_cg [expr {$y_pin - 0.9}]
wire m3 0.5 12.5 $y_exit 12.5 $y_bn_cg
set x [res_pin rcg left $y_pin]
wire m3 0.5 12.5 $y_bn_cg $x $y_bn_cg
wire m3 0.5 $x $y_bn_cg $x $y_pin
stack $x $y_pin m1 m3
set x [res_pin r1r right $y_pin]
stack $x $y_pin m1 m3
wire m3 0.5 $x $y_pin $x $y_plate

# ---- CG gate line under the quad, fed from CCG and RCG ---------------------
set xg [expr {$quad_b + 3.52}]
wire m2 0.26 -$xg $y_vcg $xg $y_vcg
set x [res_pin rcg right $y_pin]
set x_vcg $x
wire m2 0.26 $xg $y_vcg $x $y_vcg
via2 $x $y_vcg
wire m3 0.5 $x $y_vcg $x $y_pin
stack $x $y_pin m1 m3
via3 $x $y_dec
wire m4 0.5 $x $y_dec [expr {-$col_c - 15.0}] $y_dec

# ---- reference divider and its decoupling ----------------------------------
set x [res_pin rra left $y_pin]
stack $x $y_pin m1 m3
wire m3 0.5 $x $y_pin $x $y_vdd
via2 $x $y_vdd
set xa [res_pin rra right $y_pin]
set xb [res_pin rrb left $y_pin]
wire m1 0.3 $xa $y_pin $xb $y_pin
stack -18.5 $y_pin m1 m3
set x [res_pin rrb right $y_pin]
stack $x $y_pin m1 m3
wire m3 0.5 $x $y_pin $x $y_plate
wire m3 0.5 -18.5 $y_pin -18.5 [padbot m9]
via2 -18.5 [padbot m9]
via3 -18.5 $y_dec
wire m4 0.5 -18.5 $y_dec [expr {$col_c + 15.0}] $y_dec

# ---- CMFB pair: A fingers 1 and 4 on cmi, B fingers 2 and 3 on vref --------
set m m9
sd_bus $m {0 1 5 6} 18.3 0.6
sd_bus $m {3} 17.0 0.6
sd_bus $m {2 4} 15.7 0.6
set ga [gate_strap $m {1 4} top]
set gb [gate_strap $m {2 3} bottom]
wire m2 0.26 -18.5 $gb [gx $m 2] $gb
dummies $m

# ---- CMFB tail and its mirror ----------------------------------------------
set m m78
sd_bus $m {0 1} 18.3 0.6
sd_bus $m {2} 17.0 0.6
sd_bus $m {3 4} 15.7 0.6
set gm [gate_strap $m {1 2} top]
rect m2 [expr {[sdx $m 1] - 0.15}] 18.3 [gx $m 1] $gm
dummies $m
wire m2 0.6 [sdx $m 3] 15.7 [sdx m9 2] 15.7
wire m2 0.3 [sdx $m 2] [ringbot $m] [sdx $m 2] 17.0
ring_via $m bottom [sdx $m 2]
via2 [sdx $m 2] 17.0
wire m3 0.5 [sdx $m 2] 17.0 [sdx $m 2] 0.8
via2 [sdx $m 2] 0.8

# ---- CMFB loads: mirror, gates on da ---------------------------------------
set m m10
sd_bus $m {0 1 5 6} 28.1 0.3
sd_bus $m {3} 27.5 0.3
sd_bus $m {2 4} 26.9 0.3
gate_strap $m {1 2 3 4} top
rect m2 [expr {[sdx $m 1] - 0.15}] 28.1 [gx $m 1] [padtop $m]
dummies $m
wire m2 0.3 [sdx $m 2] 26.9 -21.0 26.9
ring_via $m bottom -21.0
wire m2 0.3 -21.0 [ringbot $m] -21.0 26.9
via2 -21.0 26.9
wire m3 0.5 -21.0 26.9 -21.0 $y_vdd
via2 -21.0 $y_vdd

# ---- da and vctl between the pair and its loads ----------------------------
wire m2 0.3 [sdx m10 6] 28.1 -12.4 28.1
via2 -12.4 28.1
via2 -12.4 18.3
wire m3 0.5 -12.4 18.3 -12.4 28.1
wire m2 0.6 [sdx m9 3] 17.0 -15.5 17.0
wire m2 0.3 [sdx m10 3] 27.5 -15.5 27.5
via2 -15.5 17.0
via2 -15.5 27.5
wire m3 0.5 -15.5 17.0 -15.5 $y_vctl
via2 -15.5 $y_vctl

# ---- compensation: CCMP halves joined across the axis, vctl down the axis ---
foreach k {-1.5 -0.5 0.5 1.5} {
    set y [expr {$yccmp + 30.6 * $k}]
    rect m4 -2.5 [expr {$y - 5.0}] 2.5 [expr {$y + 5.0}]
}
wire m4 1.0 0 [expr {$yccmp - 45.9}] 0 $y_vctl
stack 0 $y_vctl m2 m4

# ---- bias diodes -----------------------------------------------------------
set m m6n
set jog [expr {[sdx $m 1] + 0.53}]
via1 [sdx $m 1] 28.3
wire m2 0.26 [sdx $m 1] 28.3 $jog 28.3
gvia [gx $m 0] [padbot $m]
pad m1 [gx $m 0] [padtop $m] 0.2 0.115
wire m2 0.26 [gx $m 0] [padbot $m] $jog [padbot $m]
wire m2 0.3 $jog [padbot $m] $jog 28.3
via2 $jog 28.3
wire m3 0.5 $jog 28.3 $jog $y_bn_aux
via2 $jog $y_bn_aux
via1 [sdx $m 0] 27.0
wire m2 0.26 [sdx $m 0] 27.0 -33.0 27.0
via2 -33.0 27.0

# M6P is two fingers, one on each half's M2P gate bias, with one drain on
# bp_aux: finger 0 takes bpp from below and finger 1 bpn from above.
set m m6p
via1 [sdx $m 0] 32.0
via1 [sdx $m 2] 32.0
wire m2 0.3 [sdx $m 0] 32.0 [sdx $m 2] 32.0
wire m2 0.3 [sdx $m 0] 32.0 [sdx $m 0] $y_vdd
ring_via $m top [sdx $m 0]
via1 [sdx $m 1] 24.0
rect m2 23.84 23.115 24.585 24.13
via2 24.4 23.3
wire m3 0.5 24.4 23.3 24.4 $y_bp_aux
via2 24.4 $y_bp_aux
gvia [gx $m 0] [padbot $m]
wire m2 0.26 21.5 [padbot $m] [gx $m 0] [padbot $m]
via2 21.5 [padbot $m]
wire m3 0.5 21.5 [padbot $m] 21.5 $y_bpp
via3 21.5 $y_bpp
gvia [gx $m 1] [padtop $m]
wire m2 0.26 [gx $m 1] [padtop $m] 26.0 [padtop $m]
via2 26.0 [padtop $m]
wire m3 0.5 26.0 [padtop $m] 26.0 $y_bpn
via3 26.0 $y_bpn

# ---- servo tail beside the CMFB tail, gate on its bn_cm strap ---------------
set m mvt
sd_bus $m {0 2} 16.0 0.6
set gt [gate_strap $m {0 1} top]
wire m2 0.26 [gx $m 1] $gt [gx m78 1] $gt
wire m2 0.6 [sdx $m 0] 16.0 -33.0 16.0
via2 -33.0 16.0
via1 [sdx $m 1] 18.0
wire m2 0.3 [sdx $m 1] 18.0 -30.5 18.0
via2 -30.5 18.0
wire m3 0.5 -30.5 18.0 -30.5 $y_vtl
via2 -30.5 $y_vtl

# ---- servo tracks: vtl under C_ntr, each half's bias across the axis -------
wire m2 0.4 -30.5 $y_vtl [expr {-[sdx mvp 1]}] $y_vtl
wire m4 0.4 -43.1 $y_bpp 21.5 $y_bpp
wire m4 0.4 [sdx mvp 6] $y_bpn 43.1 $y_bpn

# ---- vref to both catches, under C_ntr ---------------------------------------
wire m2 0.26 -18.5 [padbot mvp] [expr {-[gx mvn 3]}] [padbot mvp]
via2 -18.5 [padbot mvp]

# ---- ports -----------------------------------------------------------------
rect m4 -5.91 [expr {$y_cnp - 4.0}] -5.43 [expr {$y_cnp + 4.0}]
rect m4 5.43 [expr {$y_cnn - 4.0}] 5.91 [expr {$y_cnn + 4.0}]
port nt_p   m4 -5.67 $y_cnp
port nt_n   m4 5.67 $y_cnn
port cms    m1 0 $y_cms
port cmi    m2 [gx m9 1] $ga
port bn_cm  m2 [gx m78 1] $gm
port bn_cg  m3 12.5 30.0
port bn_aux m2 -60.0 $y_bn_aux
port bp_aux m2 -20.0 $y_bp_aux
port settle m2 -60.0 $y_settle
port vdd    m2 -30.0 $y_vdd
port vss    m2 -60.0 0.8
port vcg    m3 $x_vcg 30.0
port vctl   m2 -40.0 $y_vctl

# ============================================================================
# Output
# ============================================================================

select top cell
gds write devmfrx_tia.gds
quit -noprompt
