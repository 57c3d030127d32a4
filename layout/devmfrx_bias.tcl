# ============================================================================
# devmfrx_bias.tcl: layout of the bias and start-up block
# ============================================================================

# Run from build/layout. Devices stand in three stripes, each an NMOS row on
# a vss rail, a routing channel and a PMOS row under a vdd rail. The
# resistors and capacitors of the detectors lie in a band along the top.
# Terminals reach their channel on met3 and the nets run along it on met2.

drc off
load devmfrx_bias
units microns
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Floor plan
# ============================================================================

set x_edge   109.0     ;# pad centres on the side edges, cell from -110 to 110
set pitch      0.6     ;# channel tracks

# ---- tracks and drops ------------------------------------------------------
# Each channel has one met2 track per net. A drop is a met3 line from a
# terminal to its track, and every drop and link is kept in one list so that
# two nets that would touch on met3 are reported while drawing.
set m3_lines {}
set clashes 0

proc m3_line {net x y1 y2} {
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach seg $::m3_lines {
        lassign $seg n x0 lo0 hi0
        set dx [expr {abs($x - $x0)}]
        if {$n eq $net && $dx < 0.5} continue
        if {$n eq $net && $dx < 0.79 && $lo <= $hi0 && $hi >= $lo0} {
            # Two drops of one net meet at a track: fill the notch between
            rect m3 [expr {min($x, $x0) - 0.25}] [expr {max($lo, $lo0) - 0.25}] \
                [expr {max($x, $x0) + 0.25}] [expr {min($hi, $hi0) + 0.25}]
            continue
        }
        if {$dx < 0.79 && $lo < $hi0 + 0.79 && $hi > $lo0 - 0.79} {
            puts "CLASH m3 $net at $x ($lo..$hi) with $n at $x0 ($lo0..$hi0)"
            incr ::clashes
        }
    }
    lappend ::m3_lines [list $net $x $lo $hi]
    wire m3 0.5 $x $y1 $x $y2
}

proc tracks {chan y0 nets} {
    set i 0
    foreach slot $nets {
        foreach net [split $slot |] {
            if {$net ne "-"} { set ::ty($chan,$net) [expr {$y0 + $i * $::pitch}] }
        }
        incr i
    }
    return [expr {$y0 + ($i - 1) * $::pitch}]
}

proc track_y {net} {
    if {![info exists ::ty($::chan,$net)]} { error "no track for $net in $::chan" }
    return $::ty($::chan,$net)
}

# The terminal already carries a via2 at (x, y)
proc drop {net x y} {
    set t [track_y $net]
    m3_line $net $x $y $t
    via2 $x $t
    lappend ::tx($::chan,$net) $x
}

proc link {net x chans {ends {}} {rails {}}} {
    set ys [concat $ends $rails]
    foreach y $rails { via2 $x $y }
    foreach c $chans {
        set t $::ty($c,$net)
        lappend ys $t
        via2 $x $t
        lappend ::tx($c,$net) $x
    }
    m3_line $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

proc draw_tracks {} {
    set spans {}
    foreach key [array names ::tx] {
        lassign [split $key ,] c net
        set xs $::tx($key)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set y $::ty($key)
        foreach s $spans {
            lassign $s n y0 a0 b0
            if {abs($y - $y0) < 0.5 && $x1 < $b0 + 0.6 && $x2 > $a0 - 0.6} {
                puts "CLASH m2 $net at $y ($x1..$x2) with $n ($a0..$b0)"
                incr ::clashes
            }
        }
        lappend spans [list $net $y $x1 $x2]
        wire m2 0.26 $x1 $y $x2 $y
    }
}

# ---- rows ------------------------------------------------------------------
# An NMOS row stands on its rail (ring bottoms on it) and drops up; a PMOS
# row hangs from its rail and drops down.
proc row {kind rail chan} {
    set ::kind $kind
    set ::rail $rail
    set ::chan $chan
}
proc centre_y {w} {
    if {$::kind eq "n"} { return [expr {$::rail + $w / 2.0 + 0.785}] }
    return [expr {$::rail - $w / 2.0 - 0.83}]
}
proc box_w {nf l} { expr {$nf * ($l + 0.29) + 1.67} }

# One finger: gate from the pad facing the channel, drain and a floating
# source jogged 0.7 um outward on met2 so that three drops fit.
proc fet {name gen x w l d g s {body ""}} {
    set y [centre_y $w]
    mos $name $gen $x $y 1 $w $l
    set supply [expr {$::kind eq "n" ? "vss" : "vdd"}]
    if {$body eq ""} { set body $supply }
    set yp [expr {$::kind eq "n" ? [padtop $name] : [padbot $name]}]
    set yr [expr {$::kind eq "n" ? [ringbot $name] : [ringtop $name]}]
    set yc [expr {$::kind eq "n" ? [ringtop $name] : [ringbot $name]}]

    gvia [gx $name 0] $yp
    via2 [gx $name 0] $yp
    drop $g [gx $name 0] $yp
    set yq [expr {$::kind eq "n" ? [padbot $name] : [padtop $name]}]
    pad m1 [gx $name 0] $yq 0.16 0.13

    # Short gates leave the drain and source vias too close side by side
    set dy [expr {$l < 0.2 ? ($::kind eq "n" ? 0.25 : -0.25) : 0.0}]
    set yd [expr {$y + $dy}]
    set ys [expr {$y - $dy}]

    set xd [sdx $name 1]
    via1 $xd $yd
    wire m2 0.26 $xd $yd [expr {$xd + 0.7}] $yd
    via2 [expr {$xd + 0.7}] $yd
    drop $d [expr {$xd + 0.7}] $yd

    set xs [sdx $name 0]
    via1 $xs $ys
    if {$s eq $supply} {
        wire m2 0.2 $xs $ys $xs $yr
        via1 $xs $yr
        return
    }
    wire m2 0.26 $xs $ys [expr {$xs - 0.7}] $ys
    via2 [expr {$xs - 0.7}] $ys
    drop $s [expr {$xs - 0.7}] $ys
    if {$body eq $supply} {
        via1 [gx $name 0] $yr
    } else {
        # Ring on its own net: tied to the source on the channel side
        wire m2 0.2 $xs $ys $xs $yc
        via1 $xs $yc
    }
}

# Interdigitated row: drain regions 2, 4, ... carry the given nets, the odd
# regions are sources on the supply, and both end fingers are dummies.
proc fingers {name gen x w l drains gate} {
    set nf [expr {2 * [llength $drains] + 2}]
    set y [centre_y $w]
    mos $name $gen $x $y $nf $w $l
    set dy [expr {min($w / 4.0, 1.0)}]
    if {$::kind eq "n"} {
        set yd [expr {$y + $dy}]
        set ys [expr {$y - $dy}]
        set yr [ringbot $name]
        set side top
    } else {
        set yd [expr {$y - $dy}]
        set ys [expr {$y + $dy}]
        set yr [ringtop $name]
        set side bottom
    }
    set k 2
    foreach net $drains {
        via1 [sdx $name $k] $yd
        via2 [sdx $name $k] $yd
        drop $net [sdx $name $k] $yd
        incr k 2
    }
    for {set k 1} {$k < $nf} {incr k 2} {
        foreach r [list $k [expr {$k == 1 ? 0 : -1}] [expr {$k == $nf - 1 ? $nf : -1}]] {
            if {$r < 0} continue
            via1 [sdx $name $r] $ys
            wire m2 0.2 [sdx $name $r] $ys [sdx $name $r] $yr
            via1 [sdx $name $r] $yr
        }
    }
    set fl {}
    for {set j 1} {$j < $nf - 1} {incr j} { lappend fl $j }
    set yg [gate_strap $name $fl $side]
    via2 [sdx $name 3] $yg
    drop $gate [sdx $name 3] $yg
    dummies $name
}

# Row of one-finger devices from x, each {name gen w l d g s ?body?}
proc run {x gap items} {
    foreach it $items {
        lassign $it name gen w l d g s body
        set bw [box_w 1 $l]
        fet $name $gen [expr {$x + $bw / 2.0}] $w $l $d $g $s $body
        set x [expr {$x + $bw + $gap}]
    }
    return $x
}
# Same, leftward from x
proc run_left {x gap items} {
    foreach it $items {
        lassign $it name gen w l d g s body
        set bw [box_w 1 $l]
        fet $name $gen [expr {$x - $bw / 2.0}] $w $l $d $g $s $body
        set x [expr {$x - $bw - $gap}]
    }
    return $x
}

set nch sky130_fd_pr__nfet_01v8
set pch sky130_fd_pr__pfet_01v8
set plv sky130_fd_pr__pfet_01v8_lvt

# ============================================================================
# Stripe 1: ibias and pbcg mirrors, auxiliary switches
# ============================================================================

# Each channel starts above the tallest NMOS of its stripe and each vdd rail
# sits above the tallest PMOS. Empty slots keep the edge pads 2.4 um apart.
set rail_n1 1.0
set ch1_y0  [expr {$rail_n1 + 3.57 + 0.8}]
set ch1_top [tracks ch1 $ch1_y0 {
    ibias pb sb_i sb_q nc_en nc_en_b - pbcg
    sa_i|sa_q bn_cg_i bn_cg_q bn_cm_i|bn_cm_q - - -
    bp_aux_i|bp_aux_q - - - bn_aux_i|bn_aux_q - - - bn_cg_i:e|bn_cg_q:e
}]
set rail_p1 [expr {$ch1_top + 0.8 + 11.66}]

# ---- NMOS: ibias mirror, drains sb sb pb ibias pbcg sb sb ------------------
# MN0 sits in the middle, and every output has its fingers at MN0's
# centroid, I and Q interleaved.
row n $rail_n1 ch1
fingers mna $nch 0 2 1 {sb_i sb_q pb ibias pbcg sb_q sb_i} ibias
# The switches sit between the drops of the PMOS mirror above
fet msbi $nch -14.8 2 0.15 bp_aux_i nc_en sb_i
fet mcai $nch -19.5 2 0.15 bn_aux_i nc_en_b vss
fet msbq $nch 14.8 2 0.15 bp_aux_q nc_en sb_q
fet mcaq $nch 19.5 2 0.15 bn_aux_q nc_en_b vss

# ---- PMOS: pbcg mirror, drains cg_i cg_q pbcg pbcg cg_q cg_i ---------------
row p $rail_p1 ch1
fingers mpc $pch 0 10 4 {bn_cg_i bn_cg_q pbcg pbcg bn_cg_q bn_cg_i} pbcg
run_left -34.5 1.4 [list \
    [list msai $pch 4 0.15 bn_aux_i nc_en_b sa_i] \
    [list mcbi $pch 4 0.15 bp_aux_i nc_en vdd]]
run 34.5 1.4 [list \
    [list msaq $pch 4 0.15 bn_aux_q nc_en_b sa_q] \
    [list mcbq $pch 4 0.15 bp_aux_q nc_en vdd]]

# ============================================================================
# Stripe 2: pb mirror, start-up logic, supply and reference detectors
# ============================================================================

set rail_n2 [expr {$rail_p1 + 1.2}]
set ch2_y0  [expr {$rail_n2 + 3.57 + 0.8}]
set ch2_top [tracks ch2 $ch2_y0 {
    ibias mov_up mov_dn ref_low por_ramp nc_en_b - nc_en por_1 - por_2
    settle - sup_low sup_ok vss ref_mid nor_mid snap_up_b snap_dn_b
    u_a d_a bu_b bd_b pb sa_i sa_q bn_cm_i bn_cm_q
}]
set rail_p2 [expr {$ch2_top + 0.8 + 5.66}]

# ---- NMOS: start-up logic on the left, comparator outputs on the right -----
row n $rail_n2 ch2
run -61.5 1.0 [list \
    [list mnrd $nch 1 3 ref_low ibias vss] \
    [list mnsi $nch 1 0.15 sup_low sup_ok vss] \
    [list mnmd $nch 1 0.15 por_ramp mov_dn vss] \
    [list mnmu $nch 1 0.15 por_ramp mov_up vss] \
    [list mnrf $nch 1 0.15 por_ramp ref_low vss] \
    [list mndis $nch 2 0.15 por_ramp sup_low vss] \
    [list mnre $nch 1 0.15 por_ramp nc_en_b vss] \
    [list mnp1 $nch 1 1 por_1 por_ramp vss] \
    [list mnp2 $nch 1 0.15 por_2 por_1 vss] \
    [list mnp3 $nch 1 0.15 settle por_2 vss] \
    [list mnp4 $nch 1 0.15 settle nc_en_b vss] \
    [list mnen $nch 1 0.15 nc_en_b nc_en vss]]
run 21.6 1.4 [list \
    [list mnou $nch 0.5 16 mov_up ibias vss] \
    [list mnod $nch 0.5 16 mov_dn ibias vss] \
    [list mnobu $nch 0.5 16 snap_up_b ibias vss] \
    [list mnobd $nch 0.5 16 snap_dn_b ibias vss]]

# ---- PMOS: pb mirror, every output centred on the diode, I and Q interleaved
row p $rail_p2 ch2
fingers mpb $pch 0 2.5 1 {sa_i sa_q sa_i sa_q bn_cm_i bn_cm_q pb pb bn_cm_q bn_cm_i sa_q sa_i sa_q sa_i} pb
run_left -21.6 1.4 [list \
    [list mpen $pch 2 0.15 nc_en_b nc_en vdd] \
    [list mpp4 $pch 4 0.15 settle nc_en_b nor_mid] \
    [list mpp3 $pch 4 0.15 nor_mid por_2 vdd] \
    [list mpp2 $pch 2 0.15 por_2 por_1 vdd] \
    [list mpp1 $pch 1 1 por_1 por_ramp vdd] \
    [list mppor $pch 1 6 por_ramp pb vdd] \
    [list mpsd $pch 1 4 sup_ok vss vdd] \
    [list mpsi $plv 1 0.35 sup_low sup_ok vdd] \
    [list mprd1 $plv 0.42 20 ref_mid vss vdd]]
run 21.6 1.4 [list \
    [list mpou $plv 1 10 mov_up u_a vdd] \
    [list mpod $plv 1 10 mov_dn d_a vdd] \
    [list mpobu $plv 1 10 snap_up_b bu_b vdd] \
    [list mpobd $plv 1 10 snap_dn_b bd_b vdd]]

# ============================================================================
# Stripe 3: movement detector comparators, replica and follower
# ============================================================================

set rail_n3 [expr {$rail_p2 + 1.2}]
set ch3_y0  [expr {$rail_n3 + 13.7 + 0.8}]
set ch3_top [tracks ch3 $ch3_y0 {
    ibias vss nc_en u_tail d_tail bu_tail bd_tail u_deg d_deg bu_deg bd_deg
    track copy u_a u_b d_a d_b bu_a bu_b bd_a bd_b replica rep_sink
    snap_up_b snap_dn_b pb ref_low ref_mid
}]
set rail_p3 [expr {$ch3_top + 0.8 + 5.66}]

# ---- NMOS: tails, pairs side by side, degeneration resistors ---------------
row n $rail_n3 ch3
set x [run -97.0 1.0 [list \
    [list mntu $nch 0.5 8 u_tail ibias vss] \
    [list mnau $nch 6 8 u_a track u_deg] \
    [list mnbu $nch 6 8 u_b copy u_tail] \
    [list mntd $nch 0.5 8 d_tail ibias vss] \
    [list mnad $nch 6 8 d_a copy d_deg] \
    [list mnbd $nch 6 8 d_b track d_tail]]]
set x [run $x 1.0 [list \
    [list mntbu $nch 0.5 8 bu_tail ibias vss] \
    [list mnabu $nch 2 4 bu_a track bu_deg] \
    [list mnbbu $nch 2 4 bu_b copy bu_tail] \
    [list mntbd $nch 0.5 8 bd_tail ibias vss] \
    [list mnabd $nch 2 4 bd_a copy bd_deg] \
    [list mnbbd $nch 2 4 bd_b track bd_tail] \
    [list msrep $nch 1 0.15 replica nc_en rep_sink] \
    [list mnrep $nch 0.5 1 rep_sink ibias vss]]]

# Snake from its bottom edge at ybase. Both ends sit at the bottom and drop
# to the channel. The guard ring's lower side gets a via at the middle.
proc snake {name x ybase nx l a b} {
    set w [expr {2.84 + ($nx - 2) * 0.83}]
    device $name sky130_fd_pr__res_high_po_0p35 [expr {$x + $w / 2.0}] $ybase -base l $l nx $nx snake 1
    set yv [expr {[res_bottom $name] + 1.2}]
    foreach side {left right} net [list $a $b] {
        set xp [res_pin $name $side $yv]
        via1 $xp $yv
        via2 $xp $yv
        drop $net $xp $yv
    }
    lassign $::box($name) xc
    set yr [expr {$ybase + 0.265}]
    rect mcon [expr {$xc - 0.085}] [expr {$yr - 0.085}] [expr {$xc + 0.085}] [expr {$yr + 0.085}]
    via1 $xc $yr
    return [expr {$x + $w}]
}

# Segment lengths are chosen so that the length Magic extracts equals the
# schematic's (the kit's generator draws a few um more in total).
set x [expr {$x + 2.4}]
set y [expr {$rail_n3 - 0.265}]
set x [expr {[snake ru $x $y 4 10.945 u_tail u_deg] + 1.4}]
set x [expr {[snake rd $x $y 4 10.945 d_tail d_deg] + 1.4}]
set x [expr {[snake rbu $x $y 12 10.23 bu_tail bu_deg] + 1.4}]
set x [expr {[snake rbd $x $y 12 10.23 bd_tail bd_deg] + 1.4}]

# ---- PMOS: comparator loads, follower and snap switches --------------------
row p $rail_p3 ch3
set x [run -97.0 1.4 [list \
    [list mpau $plv 2 20 u_a u_b vdd] \
    [list mpbu $plv 2 20 u_b u_b vdd] \
    [list mpad $plv 2 20 d_a d_b vdd] \
    [list mpbd $plv 2 20 d_b d_b vdd] \
    [list mpabu $plv 1 10 bu_a bu_a vdd] \
    [list mpbbu $plv 1 10 bu_b bu_a vdd] \
    [list mpabd $plv 1 10 bd_a bd_a vdd] \
    [list mpbbd $plv 1 10 bd_b bd_a vdd] \
    [list mprd2 $plv 0.42 20 ref_low vss ref_mid]]]
set x [run $x 1.4 [list \
    [list mpfb $pch 1 2 track pb vdd] \
    [list mpsnu $plv 1 0.35 copy snap_up_b track] \
    [list mpsnd $plv 1 0.35 copy snap_dn_b track] \
    [list mprep $pch 1 0.25 replica replica vdd] \
    [list mcrep $pch 1 0.15 replica nc_en vdd]]]
run [expr {$x + 0.4}] 1.4 [list [list mpf $plv 4 1 vss replica track track]]

# ============================================================================
# Top band: timer and copy capacitors, supply and copy resistors
# ============================================================================

set ch4_y0  [expr {$rail_p3 + 1.2}]
set ch4_top [tracks ch4 $ch4_y0 {vss copy track sup_ok por_ramp}]
set y_band  [expr {$ch4_top + 1.6}]
set ::chan ch4

# ---- 4 Mohm copy resistor and 2.5 Mohm supply detector load ----------------
set x [snake rc -98.0 $y_band 80 49.925 copy track]
set x [snake rsd [expr {$x + 1.5}] $y_band 50 49.955 sup_ok vss]
foreach name {rc rsd} {
    set xc [lindex $::box($name) 0]
    via2 $xc [expr {$y_band + 0.265}]
    drop vss $xc [expr {$y_band + 0.265}]
}

# ---- C_por and the copy capacitor, one unit each ----------------------------
proc mim {name x net} {
    set yc [expr {$::y_band + 1.0 + 15.2}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 15.93}] $yc w 30 l 30
    set xc [expr {$x + 15.93}]
    # Top plate taken out below the unit, clear of the bottom plate
    set yt [expr {$yc - 16.8}]
    wire m4 0.6 $xc $yc $xc $yt
    via3 $xc $yt
    via2 $xc $yt
    drop $net $xc $yt
    set xb [expr {$xc + 10.0}]
    wire m3 0.5 $xb [expr {$yc - 15.0}] $xb [expr {$yc - 15.6}]
    via2 $xb [expr {$yc - 15.6}]
    drop vss $xb [expr {$yc - 15.6}]
    return [expr {$x + 31.86}]
}
set x [mim cc [expr {$x + 1.5}] copy]
set x [mim cpor [expr {$x + 1.5}] por_ramp]

lassign $::box(rsd) x_rsd y_rsd hw_rsd hh_rsd
set y_top [expr {$y_rsd + $hh_rsd}]

# ============================================================================
# Rails, links and pads
# ============================================================================

# ---- rails -----------------------------------------------------------------
foreach y [list $rail_n1 $rail_n2 $rail_n3 $rail_p1 $rail_p2 $rail_p3] {
    wire m2 0.3 -109.5 $y 109.5 $y
}
foreach side {-1 1} {
    link vss [expr {$side * 107.6}] {ch2 ch3 ch4} {} [list $rail_n1 $rail_n2 $rail_n3]
    link vdd [expr {$side * 108.4}] {} {} [list $rail_p1 $rail_p2 $rail_p3]
}

# ---- nets between channels, at both ends of the rows -------------------------
foreach {net x chans} {
    sa_i      -99.6  {ch1 ch2}
    ibias    -100.4  {ch1 ch2 ch3}
    pb       -101.2  {ch1 ch2 ch3}
    nc_en_b  -102.0  {ch1 ch2}
    por_ramp -102.8  {ch2 ch4}
    sup_ok   -103.6  {ch2 ch4}
    ref_low  -104.4  {ch2 ch3}
    ref_mid  -105.2  {ch2 ch3}
    track    -106.0  {ch3 ch4}
    copy     -106.8  {ch3 ch4}
    sa_q       99.6  {ch1 ch2}
    nc_en     100.4  {ch1 ch2 ch3}
    snap_up_b 101.2  {ch2 ch3}
    snap_dn_b 102.0  {ch2 ch3}
    u_a       102.8  {ch2 ch3}
    d_a       103.6  {ch2 ch3}
    bu_b      104.4  {ch2 ch3}
    bd_b      105.2  {ch2 ch3}
} {
    link $net $x $chans
}

# ---- I and Q outputs that interleave in a mirror reach one level each side ----
proc jumper {chan net x} {
    foreach key [list $net $net:e] {
        via2 $x $::ty($chan,$key)
        lappend ::tx($chan,$key) $x
    }
    m3_line $net $x $::ty($chan,$net) $::ty($chan,$net:e)
}
jumper ch1 bn_cg_i -33.0
jumper ch1 bn_cg_q 33.0

# bn_cm comes down to the other outputs, so each side's four pads stand together
link bn_cm_i -95.0 {ch1 ch2}
link bn_cm_q 95.0 {ch1 ch2}

# ---- pads ------------------------------------------------------------------
proc pad_m4 {name x y} {
    rect m4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    port $name m4 $x $y
}
proc edge_pad {name chan key side} {
    set x [expr {$side * 109.3}]
    set y $::ty($chan,$key)
    lappend ::tx($chan,$key) $x
    via2 $x $y
    via3 $x $y
    pad_m4 $name [expr {$side * $::x_edge}] $y
}
foreach {side suffix} {-1 i 1 q} {
    edge_pad bn_cg_$suffix  ch1 bn_cg_$suffix:e $side
    edge_pad bn_aux_$suffix ch1 bn_aux_$suffix $side
    edge_pad bp_aux_$suffix ch1 bp_aux_$suffix $side
    edge_pad bn_cm_$suffix  ch1 bn_cm_$suffix $side
    foreach {net y} [list vss $rail_n1 vdd $rail_p1] {
        set x [expr {$side * 109.3}]
        via2 $x $y
        via3 $x $y
        pad_m4 $net [expr {$side * $x_edge}] $y
    }
}

# Bottom and top pads hang from their tracks on met3
foreach {net x chan y} [list ibias -30.0 ch1 1.0 nc_en 30.0 ch1 1.0 settle 0.0 ch2 [expr {$y_top - 1.0}]] {
    link $net $x $chan [list $y]
    via3 $x $y
    pad_m4 $net $x $y
}

draw_tracks
if {$clashes} { error "$clashes nets would touch on met3 or met2" }

# ============================================================================
# Output
# ============================================================================

select top cell
gds write devmfrx_bias.gds
quit -noprompt
