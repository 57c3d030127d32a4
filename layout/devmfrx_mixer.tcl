# ============================================================================
# devmfrx_mixer.tcl: layout of the passive mixer and its capacitors
# ============================================================================

# Run from build/layout. The I side is drawn left of the axis (x < 0) and the
# Q side is the same code mirrored. The origin is on the axis at the bottom
# edge.

drc off
load devmfrx_mixer
units microns
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Floor plan
# ============================================================================

set width      240.0
set height     282.0
set edge       [expr {$width / 2.0}]

# ---- capacitor units -------------------------------------------------------
# Generator columns sit at a pitch of w + 3.06 and rows at w + 1.6. A unit's
# met3 runs 0.2 past the MIM on one side and 1.66 on the side of its
# bottom-plate via column, so its top-plate strap is 0.73 off the cell centre.
# Both straps of a column stop 0.8 past the outer MIM edges.
set cdc_w      30.0
set cdc_pitch  [expr {$cdc_w + 3.06}]
set cdc_row    [expr {$cdc_w + 1.6}]
set cdc_y0     4.5                       ;# bottom MIM edge of the lowest row
set cn_w       25.0
set cn_pitch   [expr {$cn_w + 3.06}]
set cn_row     [expr {$cn_w + 1.6}]
set strap_off  0.73
set strap_end  0.8

# ---- heights ---------------------------------------------------------------
set cdc_top    [expr {$cdc_y0 + 4 * $cdc_row + $cdc_w}]
set y_rfi      [expr {$cdc_top + $strap_end + 0.8}]     ;# rfi bar over C_dc
set cn_low     [expr {$y_rfi + 0.5 + 0.3 + $strap_end + 0.1}]
set cn_high    [expr {$cn_low + $cn_row + $cn_w + 2 * $strap_end + 2.6}]
set bar_low    [expr {$cn_low + $cn_row + $cn_w + $strap_end + 1.3}]
set bar_high   [expr {$cn_high + $cn_row + $cn_w + $strap_end + 1.3}]
set notch_bar  [expr {$cdc_y0 + 2 * $cdc_row + $cdc_w + $strap_end + 0.8}]

# ---- switch quad in the notch left by the two top units of the centre column
# Rows 4 to 1 from the top hold 0 90, 180 270, 270 180 and 90 0 (I side
# first), so each switch has its halves on a diagonal about the quad centre.
set sw_nf      15                        ;# fingers of each half
set sw_w       4.0                       ;# finger width
set quad_y1    104.0
set quad_pitch [expr {$sw_w + 2.6}]

# ---- lanes on the axis -----------------------------------------------------
# Gates on met3 between vss shields, baseband on met4, the common node on
# met4 at +/-5.7. Each switch half reaches its lanes on met2 from its inner
# side.
array set lane_g {0 -2.1 90 -0.7 180 0.7 270 2.1}
set lane_shield {-2.8 -1.4 0 1.4 2.8}
array set lane_b {0 -3.6 90 3.6 180 -4.6 270 4.6}
set lane_rfi   5.7
set quad_x     11.235                    ;# 6.8 um from the axis to a half's ring

# ---- pads --------------------------------------------------------------------
set pad_half   1.25
array set pad_g {0 -45.0 90 -15.0 180 15.0 270 45.0}
set y_vss      8.0

proc quad_y {row} { expr {$::quad_y1 + ($row - 1) * $::quad_pitch} }

# ============================================================================
# Capacitors
# ============================================================================

# ---- C_dc: seven columns, the centre one three rows high -------------------
# Every bottom-plate via column faces outward, so the facing sides of the
# notch are both MIM edges.
proc cdc_column {k rows} {
    set x [expr {-$k * $::cdc_pitch}]
    set y [expr {$::cdc_y0 + (($rows - 1) * $::cdc_row + $::cdc_w) / 2.0}]
    set flip [expr {$k > 0 ? "-flip" : ""}]
    device cdc$k$::mirror sky130_fd_pr__cap_mim_m3_1 $x $y {*}$flip w $::cdc_w l $::cdc_w ny $rows
}

proc cdc_strap {k} {
    set x [expr {-$k * $::cdc_pitch}]
    expr {$k > 0 ? $x + $::strap_off : $x - $::strap_off}
}

foreach side {0 1} {
    set ::mirror $side
    foreach k {1 2 3} { cdc_column $k 5 }
}
set mirror 0
cdc_column 0 3

# ---- C_dc bottom plates: met3 bridges across every gap -----------------------
proc cdc_gap {k} { expr {-$k * $::cdc_pitch + $::cdc_pitch / 2.0} }
foreach side {0 1} {
    set ::mirror $side
    foreach k {1 2 3} {
        set rows [expr {$k == 1 ? 3 : 5}]
        set x [cdc_gap $k]
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$cdc_y0 + $r * $cdc_row + $cdc_w / 2.0}]
            rect m3 [expr {$x - 1.5}] [expr {$y - 5.0}] [expr {$x + 1.5}] [expr {$y + 5.0}]
        }
    }
}
set mirror 0

# ---- rf pad: met3 tongue from the centre column down to the bottom edge ---------
rect m3 -$pad_half 0 $pad_half [expr {$cdc_y0 + 1.0}]
pad m4 0 $pad_half $pad_half $pad_half
via3 0 0.9

# ---- C_dc top plates: straps up to a bar on each side, centre column to the notch
# The bar stays clear of the lanes, and the centre column joins the rfi lanes
# from below the quad.
set y_strap [expr {$cdc_top + $strap_end}]
foreach side {0 1} {
    set ::mirror $side
    foreach k {1 2 3} {
        set x [cdc_strap $k]
        rect m4 [expr {$x - 0.26}] [expr {$y_strap - 0.1}] [expr {$x + 0.26}] [expr {$y_rfi + 0.5}]
    }
    rect m4 [expr {-$edge + 3.0}] [expr {$y_rfi - 0.5}] -$lane_rfi [expr {$y_rfi + 0.5}]
    wire m4 0.6 -$lane_rfi $notch_bar -$lane_rfi [expr {$y_rfi + 0.5}]
}
set mirror 0
set y_notch_strap [expr {$notch_bar - 0.8}]
rect m4 [expr {[cdc_strap 0] - 0.26}] [expr {$y_notch_strap - 0.1}] \
    [expr {[cdc_strap 0] + 0.26}] [expr {$notch_bar + 0.5}]
rect m4 [expr {-$lane_rfi - 0.3}] [expr {$notch_bar - 0.5}] \
    [expr {$lane_rfi + 0.3}] [expr {$notch_bar + 0.5}]

# ---- C_N: two arrays on each side, via columns outward -------------------------
# The lower array of each side is bb_180 (bb_270), the upper one bb_0 (bb_90).
proc cn_array {name y} {
    set x [expr {-$::edge + 0.5 + (4 * $::cn_pitch - 1.2) / 2.0}]
    set yc [expr {$y + ($::cn_row + $::cn_w) / 2.0}]
    device $name sky130_fd_pr__cap_mim_m3_1 $x $yc -flip w $::cn_w l $::cn_w nx 4 ny 2
    return $x
}

proc cn_strap {xc j} {
    expr {$xc - 1.5 * $::cn_pitch + $j * $::cn_pitch + $::strap_off}
}

proc cn_side {low high bar_x_low bar_x_high} {
    global cn_low cn_high cn_pitch cn_row cn_w strap_end edge bar_low bar_high
    set xc [cn_array $low $cn_low]
    cn_array $high $cn_high

    # bottom plates: met3 bridges across the gaps in every row
    foreach y0 [list $cn_low $cn_high] {
        for {set j 0} {$j < 3} {incr j} {
            set x [expr {$xc - 1.5 * $cn_pitch + ($j + 0.5) * $cn_pitch}]
            foreach r {0 1} {
                set y [expr {$y0 + $r * $cn_row + $cn_w / 2.0}]
                rect m3 [expr {$x - 1.5}] [expr {$y - 5.0}] [expr {$x + 1.5}] [expr {$y + 5.0}]
            }
        }
    }

    # top plates: straps up to a bar, which ends in the edge pad and the lane
    foreach {y0 ybar xend} [list $cn_low $bar_low $bar_x_low $cn_high $bar_high $bar_x_high] {
        set ys [expr {$y0 + $cn_row + $cn_w + $strap_end}]
        for {set j 0} {$j < 4} {incr j} {
            set x [cn_strap $xc $j]
            rect m4 [expr {$x - 0.26}] [expr {$ys - 0.1}] [expr {$x + 0.26}] [expr {$ybar}]
        }
        rect m4 -$edge [expr {$ybar - 1.0}] [expr {$xend + 0.15}] [expr {$ybar + 1.0}]
    }
}

# ============================================================================
# Switch quad
# ============================================================================

# One half: W 60 in 15 fingers of 4 um. Odd regions are the common node and
# even ones the baseband node. The gate pads of both rows are joined on the
# outer side. On the I side the gate lane is fed from the top row of pads, the
# baseband bus runs below the common-node bus, and on the Q side both are the
# other way round, so that the stubs of a row never meet in the lanes.
proc half {name row phase} {
    global quad_x lane_g lane_b lane_rfi sw_nf sw_w
    set y [quad_y $row]
    set m sw$name
    mos $m sky130_fd_pr__nfet_01v8 -$quad_x $y $sw_nf $sw_w 0.15
    set q $::mirror
    set y_bb  [expr {$q ? $y + 1.0 : $y - 1.0}]
    set y_rfi [expr {$q ? $y - 1.0 : $y + 1.0}]

    # source and drain buses
    sd_bus $m [seq 0 $sw_nf 2] $y_bb 0.6
    sd_bus $m [seq 1 $sw_nf 2] $y_rfi 0.6

    # gates: both pad rows joined outside region 0
    set top [seq 1 [expr {$sw_nf - 1}] 2]
    set bottom [seq 0 [expr {$sw_nf - 1}] 2]
    if {$top eq ""} { set top 0 }
    set x_link [expr {[sdx $m 0] - 0.9}]
    set gt [gate_strap $m $top top]
    set gb [gate_strap $m $bottom bottom]
    wire m2 0.26 $x_link $gt [gx $m [lindex $top 0]] $gt
    wire m2 0.26 $x_link $gb [gx $m 0] $gb
    wire m2 0.26 $x_link $gb $x_link $gt

    # common node up to its lane
    wire m2 0.6 [sdx $m $sw_nf] $y_rfi -$lane_rfi $y_rfi
    stack -$lane_rfi $y_rfi m2 m4

    # baseband stub to its lane
    set xb $lane_b($phase)
    if {$q} { set xb [expr {-$xb}] }
    wire m2 0.4 [sdx $m $sw_nf] $y_bb $xb $y_bb
    stack $xb $y_bb m2 m4

    # gate stub to its lane
    set xg $lane_g($phase)
    if {$q} { set xg [expr {-$xg}] }
    if {$q} {
        wire m2 0.26 [gx $m [lindex $bottom end]] $gb $xg $gb
        via2 $xg $gb
    } else {
        wire m2 0.26 [gx $m [lindex $top end]] $gt $xg $gt
        via2 $xg $gt
    }

    # guard ring onto the outer vss riser
    set x_ring [expr {[sdx $m 0] - 0.3}]
    set y_ring [ring_via $m bottom $x_ring]
    wire m2 0.3 $x_ring $y_ring [expr {-$quad_x - 5.0}] $y_ring
}

foreach {side phases} {0 {0 180 270 90} 1 {90 270 180 0}} {
    set ::mirror $side
    foreach row {4 3 2 1} phase $phases { half $phase$side $row $phase }
}
set mirror 0

# ============================================================================
# Lanes and pads
# ============================================================================

set y_lane_bottom [expr {[padbot sw01] - 0.13}]
set y_quad_top    [expr {[quad_y 4] + $sw_w / 2.0 + 1.5}]
set y_vss_run     [expr {$y_quad_top + 3.0}]

# ---- C_N arrays and the baseband lanes up to their bars --------------------------
foreach side {0 1} {
    set ::mirror $side
    set low  [expr {$side ? 270 : 180}]
    set high [expr {$side ? 90 : 0}]
    set xl [expr {$side ? -$lane_b($low) : $lane_b($low)}]
    set xh [expr {$side ? -$lane_b($high) : $lane_b($high)}]
    cn_side cn$low cn$high $xl $xh
    wire m4 0.3 $xl [expr {[quad_y 2] - 1.3}] $xl $bar_low
    wire m4 0.3 $xh [expr {[quad_y 1] - 1.3}] $xh $bar_high

    # vss: outer risers of the quad, across above it and up into the C_N plates
    set xr [expr {-$quad_x - 5.0}]
    set lowest [expr {$side ? "sw01" : "sw900"}]
    wire m2 0.3 $xr [expr {[ringbot $lowest] - 0.9}] $xr $y_vss_run
    wire m2 0.3 $xr $y_vss_run -8.0 $y_vss_run
    set y_tongue [expr {$cn_low + $cn_w / 2.0}]
    wire m2 0.3 -8.0 $y_vss_run -8.0 $y_tongue
    rect m3 -8.6 [expr {$y_tongue - 0.5}] -7.6 [expr {$y_tongue + 0.5}]
    via2 -8.0 $y_tongue

    # edge ring under the C_N plates, and the vss pad near the bottom
    set xe [expr {-$edge + 0.5}]
    foreach y0 [list $cn_low $cn_high] {
        foreach r {0 1} {
            set y [expr {$y0 + $r * $cn_row + $cn_w / 2.0}]
            foreach dy {-8 0 8} { stack $xe [expr {$y + $dy}] m1 m3 }
        }
    }
    rect m4 -$edge [expr {$y_vss - $pad_half}] [expr {-$edge + 2 * $pad_half}] [expr {$y_vss + $pad_half}]
    stack $xe $y_vss m1 m4
}
set mirror 0

# ---- substrate ring at the cell edge -----------------------------------------
set xe [expr {$edge - 0.5}]
tap_side -$xe 0.5 $xe 0.5
tap_side -$xe [expr {$height - 0.5}] $xe [expr {$height - 0.5}]
tap_side -$xe 0.5 -$xe [expr {$height - 0.5}]
tap_side $xe 0.5 $xe [expr {$height - 0.5}]

# ---- vss shields between the gate lanes, tied below the quad ------------------
set y_tie [expr {[ringbot sw900] - 0.9}]
set x_riser [expr {$quad_x + 5.0}]
wire m2 0.3 -$x_riser $y_tie $x_riser $y_tie
foreach x $lane_shield {
    via2 $x $y_tie
    wire m3 0.3 $x $y_tie $x [expr {$bar_high + 1.1}]
}

# ---- gate lanes: equal length from each pad to the quad ------------------------
# Each route is 42.9 um across and drops the same height. The inner pads
# lie 28.6 um nearer the axis, so their runs turn back once above the outer
# ones to make up the difference.
set y_pad [expr {$height - $pad_half}]
set y_outer [expr {$bar_high + 2.0}]
set y_inner_hi [expr {$y_outer + 2.0}]
set y_inner_lo [expr {$y_outer + 1.0}]
foreach phase {0 90 180 270} {
    set xp $pad_g($phase)
    set xl $lane_g($phase)
    pad m4 $xp $y_pad $pad_half $pad_half
    via3 $xp $y_pad
    if {abs($xp) > 30} {
        wire m3 0.3 $xp $y_pad $xp $y_outer
        wire m3 0.3 $xp $y_outer $xl $y_outer
        wire m3 0.3 $xl $y_outer $xl $y_lane_bottom
    } else {
        set xt [expr {2 * $xp - $xl}]
        wire m3 0.3 $xp $y_pad $xp $y_inner_hi
        wire m3 0.3 $xp $y_inner_hi $xt $y_inner_hi
        wire m3 0.3 $xt $y_inner_hi $xt $y_inner_lo
        wire m3 0.3 $xt $y_inner_lo $xl $y_inner_lo
        wire m3 0.3 $xl $y_inner_lo $xl $y_lane_bottom
    }
}

# ---- ports -----------------------------------------------------------------
port rf     m4 0 $pad_half
port g_0    m4 $pad_g(0) $y_pad
port g_90   m4 $pad_g(90) $y_pad
port g_180  m4 $pad_g(180) $y_pad
port g_270  m4 $pad_g(270) $y_pad
port bb_0   m4 [expr {-$edge + $pad_half}] $bar_high
port bb_180 m4 [expr {-$edge + $pad_half}] $bar_low
port bb_90  m4 [expr {$edge - $pad_half}] $bar_high
port bb_270 m4 [expr {$edge - $pad_half}] $bar_low
port vss    m4 [expr {-$edge + $pad_half}] $y_vss
port vss    m4 [expr {$edge - $pad_half}] $y_vss
port rfi    m4 -$lane_rfi [expr {$notch_bar + 5.0}]

# ============================================================================
# Output
# ============================================================================

select top cell
puts "devmfrx_mixer bbox [box values]"
gds write devmfrx_mixer.gds
quit -noprompt
