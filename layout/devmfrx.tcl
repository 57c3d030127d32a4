# ============================================================================
# devmfrx.tcl: layout of the receiver macro
# ============================================================================

# Run from build/layout after the leaves. The macro is a mirror image about
# the mixer's axis: the I TIA on the left, the Q TIA (the same cell, flipped)
# on the right. Inter-block wires run on met4 across and met5 up and down,
# above every leaf, which keeps met5 free.

drc off
gds readonly true
foreach cell {devmfrx_tia devmfrx_mixer devmfrx_lo_buffer devmfrx_bias} {
    gds read $cell.gds
}
load devmfrx
units microns
snap internal

source [file join [file dirname [info script]] draw.tcl]

# The cut needs exactly 1.18 um of via4, so the contact is drawn 1.2 um to
# stay whole when an edge rounds to the grid.
proc via4 {x y} {
    pad m4 $x $y 0.6 0.6
    pad m5 $x $y 0.8 0.8
    pad via4 $x $y 0.6 0.6
}

# Down from met5 to the layer of a leaf's net
proc drop_to {layer x y} {
    switch $layer {
        m2 { via2 $x $y; via3 $x $y }
        m3 { via3 $x $y }
        m4 {}
        default { error "no drop to $layer" }
    }
    via4 $x $y
}

# ---- leaves: size and pads ---------------------------------------------------
# A pad is read from the leaf's own label, so the macro follows the leaf.
proc leaf_pin {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1
    load devmfrx
    list $x1 $y1
}
proc leaf_box {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    load devmfrx
    return $b
}

proc place {cell id x y {flip 0}} {
    box values 0 0 0 0
    getcell $cell
    identify $id
    if {$flip} { sideways }
    move to [grid $x] [grid $y]
    select clear
}

# A labelled net of the top level, so the extraction names it as the
# schematic does
proc net_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
proc pin {name layer x y} {
    pad $layer $x $y 0.8 0.8
    net_label $name $layer $x $y
    magic::port make
}

# ============================================================================
# Floor plan
# ============================================================================

lassign [leaf_box devmfrx_tia]       tia_x1 tia_y1 tia_x2 tia_y2
lassign [leaf_box devmfrx_mixer]     mix_x1 mix_y1 mix_x2 mix_y2
lassign [leaf_box devmfrx_bias]      bias_x1 bias_y1 bias_x2 bias_y2
lassign [leaf_box devmfrx_lo_buffer] buf_x1 buf_y1 buf_x2 buf_y2

set margin     6.0     ;# outer edges to the TIAs, room for the output pins
set gap       20.0     ;# TIA to mixer: the vertical routes of each side
set band      12.0     ;# bias to mixer and TIAs: settle, CM and baseband rows
set buf_gap    2.0     ;# mixer gate pads to buffer outputs

set tia_w  [expr {$tia_x2 - $tia_x1}]
set mix_w  [expr {$mix_x2 - $mix_x1}]
set bias_h [expr {$bias_y2 - $bias_y1}]

# x of each axis
set x_tiai [expr {$margin - $tia_x1}]
set x_mix  [expr {$margin + $tia_w + $gap + $mix_w / 2.0}]
set x_tiaq [expr {2 * $x_mix - $x_tiai}]
set width  [expr {2 * $x_mix}]

# y of each origin
set y_bias 0.0
set y_mix  [expr {$bias_h + $band}]
set y_tia  [expr {$y_mix - $tia_y1}]
set y_buf  [expr {$y_mix + $mix_y2 + $buf_gap}]
set height [expr {$y_buf + $buf_y2}]

# Gap columns: met5 verticals, given as distances from the mixer's axis
set col_bb180 [expr {$mix_w / 2.0 + 4.0}]
set col_bb0   [expr {$mix_w / 2.0 + 7.5}]
set col_vss   [expr {$mix_w / 2.0 + 12.0}]
set col_vdd   [expr {$mix_w / 2.0 + 16.5}]

# Rows in the band under each TIA
set row_settle [expr {$bias_h + 2.5}]
set row_cm     [expr {$bias_h + 4.5}]
set row_bb180  [expr {$bias_h + 6.5}]
set row_bb0    [expr {$bias_h + 8.5}]

# ============================================================================
# Placement
# ============================================================================

place devmfrx_bias  xbias [expr {$x_mix + $bias_x1}] [expr {$y_bias + $bias_y1}]
place devmfrx_mixer xmix  [expr {$x_mix + $mix_x1}] [expr {$y_mix + $mix_y1}]
place devmfrx_tia   xtiai [expr {$x_tiai + $tia_x1}] [expr {$y_tia + $tia_y1}]
place devmfrx_tia   xtiaq [expr {$x_tiaq + $tia_x1}] [expr {$y_tia + $tia_y1}] 1

# One buffer above each switch gate pad
foreach {phase pad} {0 g_0 90 g_90 180 g_180 270 g_270} {
    lassign [leaf_pin devmfrx_mixer $pad] gx gy
    set x_buf($phase) [expr {$x_mix + $gx}]
    place devmfrx_lo_buffer xbuf$phase [expr {$x_buf($phase) + $buf_x1}] [expr {$y_buf + $buf_y1}]
}

# ============================================================================
# TIA access
# ============================================================================

# Stacks from met5 onto each TIA net, at points of the TIA's own metal with
# no other metal above them up to met4. cms lies under the C_ntr tracks, so
# a met2 stub leads it out from x = -1 to x = -61 first.
set tia_access {
    vss     m2  -100.0   0.8
    vss     m2   -48.0   0.8
    vss     m2    48.0   0.8
    vss     m2   100.0   0.8
    vdd     m2   -78.0  44.0
    vdd     m2    78.0  44.0
    bn_aux  m2   -90.0  56.7
    settle  m2   -66.0  54.3
    cms     m2   -61.0  41.75
    bp_aux  m2   -29.15 55.9
    bn_cm   m2   -23.3  19.25
    cmi     m2   -14.55 19.295
    nt_p    m4    -5.66 23.51
    nt_n    m4     5.68 35.51
    bn_cg   m3    15.0  57.05
    in_p    m3   -39.25 30.0
    in_n    m3    39.25 30.0
}
set tia_outputs {
    out_p   m3   -37.0  40.0
    out_n   m3    37.0  40.0
}

# side -1 is the I TIA, +1 the mirrored Q TIA; x is mirrored about x_mix
proc sx {side dx} { expr {$::x_mix + $side * $dx} }
proc tia_x {side lx} {
    expr {$side < 0 ? $::x_tiai + $lx : $::x_tiaq - $lx}
}

# ============================================================================
# Routes of each side
# ============================================================================

foreach side {-1 1} {
    set ch [expr {$side < 0 ? "i" : "q"}]
    set bb0   [expr {$side < 0 ? "bb_0" : "bb_90"}]
    set bb180 [expr {$side < 0 ? "bb_180" : "bb_270"}]

    # ---- bias rows: the bias block's side pads straight under the TIA -----
    foreach net {bn_cg bn_aux bp_aux bn_cm} {
        lassign [leaf_pin devmfrx_bias ${net}_i] px py
        set row($net) [expr {$y_bias + $py}]
        set end($net) [sx $side [expr {-$px}]]
    }
    foreach net {vss vdd} {
        lassign [leaf_pin devmfrx_bias $net] px py
        set row($net) [expr {$y_bias + $py}]
        set end($net) [sx $side [expr {abs($px)}]]
    }
    set row(settle) $row_settle
    set end(settle) $x_mix
    set row(cm)     $row_cm
    set row(in_p)   $row_bb0
    set row(nt_p)   $row_bb0
    set row(in_n)   $row_bb180
    set row(nt_n)   $row_bb180
    set row(cms)    $row_cm
    set row(cmi)    $row_cm

    # ---- drops from the TIA to their rows ----------------------------------
    foreach {net layer lx ly} $tia_access {
        set x [tia_x $side $lx]
        set y [expr {$y_tia + $ly}]
        if {$net eq "cms"} {
            via1 [tia_x $side -1.0] $y
            wire m2 0.26 [tia_x $side -1.0] $y $x $y
        }
        drop_to $layer $x $y
        set r $row($net)
        wire m5 1.6 $x $y $x $r
        via4 $x $r
        lappend xs($side,$net) $x
    }

    # ---- rows on met4 ------------------------------------------------------
    foreach net {bn_cg bn_aux bp_aux bn_cm vss vdd settle} {
        set xs_net [concat $xs($side,$net) $end($net)]
        wire m4 0.8 [tcl::mathfunc::min {*}$xs_net] $row($net) \
            [tcl::mathfunc::max {*}$xs_net] $row($net)
    }
    set xs_cm [concat $xs($side,cms) $xs($side,cmi)]
    wire m4 0.8 [tcl::mathfunc::min {*}$xs_cm] $row_cm [tcl::mathfunc::max {*}$xs_cm] $row_cm

    # Both baseband rows start at the outer input, so the pair is alike
    set x_outer [tia_x $side -39.25]
    wire m4 0.8 $x_outer $row_bb0   [sx $side $col_bb0]   $row_bb0
    wire m4 0.8 $x_outer $row_bb180 [sx $side $col_bb180] $row_bb180

    # ---- baseband up the gap to the mixer ----------------------------------
    foreach {net col r} [list $bb0 $col_bb0 $row_bb0 $bb180 $col_bb180 $row_bb180] {
        lassign [leaf_pin devmfrx_mixer $net] px py
        set x [sx $side $col]
        set y [expr {$y_mix + $py}]
        via4 $x $r
        wire m5 1.6 $x $r $x $y
        via4 $x $y
        wire m4 0.8 $x $y [expr {$x_mix + $px}] $y
        net_label $net m4 $x $y
    }

    # ---- supplies up and down the gap -------------------------------------
    lassign [leaf_pin devmfrx_mixer vss] px py
    set y_mix_vss [expr {$y_mix + $py}]
    set x_vss [sx $side $col_vss]
    set x_vdd [sx $side $col_vdd]
    lassign [leaf_pin devmfrx_lo_buffer vss] bx by
    set y_buf_vss [expr {$y_buf + $by}]
    wire m5 1.6 $x_vss 0.8 $x_vss $y_buf_vss
    foreach y [list $row(vss) $y_mix_vss $y_buf_vss] { via4 $x_vss $y }
    wire m4 0.8 $x_vss $y_mix_vss [sx $side [expr {$mix_w / 2.0 - 1.0}]] $y_mix_vss
    wire m5 1.6 $x_vdd 0.8 $x_vdd $row(vdd)
    via4 $x_vdd $row(vdd)
    pin vss m5 $x_vss 0.8
    pin vdd m5 $x_vdd 0.8

    # ---- outputs over the top of the TIA to the outer edge ----------------
    set edge_x [expr {$side < 0 ? 0 : $width}]
    set y_top [expr {$y_tia + $tia_y2}]
    foreach {net layer lx ly} $tia_outputs offset {3.0 5.5} {
        set x [tia_x $side $lx]
        set y [expr {$y_tia + $ly}]
        set yo [expr {$y_top + $offset}]
        drop_to $layer $x $y
        wire m5 1.6 $x $y $x $yo
        via4 $x $yo
        wire m4 0.8 $x $yo [expr {$edge_x - $side * 0.4}] $yo
        set name [expr {$net eq "out_p" ? "bb${ch}_p" : "bb${ch}_n"}]
        pin $name m4 [expr {$edge_x - $side * 0.8}] $yo
    }
}

# ---- settle from the bias block's top pad to both rows ---------------------
lassign [leaf_pin devmfrx_bias settle] px py
wire m4 0.8 [expr {$x_mix + $px}] [expr {$y_bias + $py}] [expr {$x_mix + $px}] $row_settle
net_label settle m4 [expr {$x_mix + $px}] $row_settle

# ============================================================================
# RF, LO and supplies of the middle column
# ============================================================================

# ---- rf up over the bias block ---------------------------------------------
lassign [leaf_pin devmfrx_mixer rf] px py
set x_rf [expr {$x_mix + $px}]
set y_rf [expr {$y_mix + $py}]
wire m5 4.0 $x_rf 2.0 $x_rf $y_rf
via4 $x_rf $y_rf
pin rf m5 $x_rf 1.0

# ---- buffers: gate stubs, LO pins and supply straps --------------------------
lassign [leaf_pin devmfrx_lo_buffer out] ox oy
lassign [leaf_pin devmfrx_lo_buffer in] ix iy
lassign [leaf_pin devmfrx_lo_buffer vddlo] vx vy
foreach phase {0 90 180 270} {
    set x $x_buf($phase)
    rect m4 [expr {$x - 1.0}] [expr {$y_mix + $mix_y2 - 2.0}] [expr {$x + 1.0}] [expr {$y_buf + $oy}]
    net_label g_$phase m4 $x [expr {$y_mix + $mix_y2 - 0.5}]
    pin lo_$phase m4 $x [expr {$y_buf + $iy}]
}
set x_first [expr {$x_buf(0) + $buf_x1}]
set x_last  [expr {$x_buf(270) + $buf_x2}]
wire m4 3.0 [sx -1 $col_vss] $y_buf_vss [sx 1 $col_vss] $y_buf_vss
wire m4 3.0 [expr {$x_first - 4.0}] [expr {$y_buf + $vy}] $x_last [expr {$y_buf + $vy}]
rect m4 [expr {$x_first - 5.5}] [expr {$y_buf + $vy}] [expr {$x_first - 2.5}] $height
pin vddlo m4 [expr {$x_first - 4.0}] [expr {$height - 1.0}]

# ---- reference and enable on the bottom edge ---------------------------------
foreach net {ibias nc_en} {
    lassign [leaf_pin devmfrx_bias $net] px py
    pin $net m4 [expr {$x_mix + $px}] [expr {$y_bias + $py}]
}

# ============================================================================
# Output
# ============================================================================

select top cell
puts "macro: $width x $height um"
gds write devmfrx.gds
lef write devmfrx.lef -hide
quit -noprompt
