# ============================================================================
# draw.tcl: drawing helpers shared by the layout scripts
# ============================================================================

# Sourced after the script has loaded its top cell. Every coordinate is in um
# on the 5 nm grid, and $::mirror flips x about the cell axis.

set mirror 0

proc grid {v} { expr {round($v * 200.0) / 200.0} }
proc mx {x} { expr {$::mirror ? -$x : $x} }

proc rect {layer x1 y1 x2 y2} {
    set a [grid [mx $x1]]
    set b [grid [mx $x2]]
    if {$a > $b} { lassign [list $a $b] b a }
    box values $a [grid $y1] $b [grid $y2]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

proc seq {from to {step 1}} {
    set list {}
    for {set i $from} {$i <= $to} {incr i $step} { lappend list $i }
    return $list
}

proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# ---- via stacks ------------------------------------------------------------
# Landing pads are sized for the directional enclosure rules and for the
# minimum metal areas, so a stack can stand alone.
proc via1 {x y} {
    pad m1 $x $y 0.13 0.16
    pad m2 $x $y 0.16 0.13
    pad via1 $x $y 0.13 0.13
}
# Gate pads sit 0.16 um from the stripe ends, so their vias spread sideways
proc gvia {x y} {
    pad m1 $x $y 0.16 0.13
    pad m2 $x $y 0.16 0.13
    pad via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    pad m2 $x $y 0.185 0.185
    pad m3 $x $y 0.25 0.25
    pad via2 $x $y 0.14 0.14
}
proc via3 {x y} {
    pad m3 $x $y 0.25 0.25
    pad m4 $x $y 0.25 0.25
    pad via3 $x $y 0.16 0.16
}
proc stack {x y from to} {
    set names {m1 m2 m3 m4}
    for {set i [lsearch $names $from]} {$i < [lsearch $names $to]} {incr i} {
        via[expr {$i + 1}] $x $y
    }
}
proc hop {x y layer} { if {$layer ne "m2"} { stack $x $y m2 $layer } }

# ---- kit devices -----------------------------------------------------------
# Each generated cell is centred on its origin, so placing the centre of its
# bounding box places the device. Option -flip mirrors a device about its own
# centre, and -base makes y the bottom of the cell.
proc device {name gen x y args} {
    set flip 0
    set base 0
    while {[string index [lindex $args 0] 0] eq "-"} {
        set [string range [lindex $args 0] 1 end] 1
        set args [lrange $args 1 end]
    }
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    if {$::mirror != $flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    if {$base} { set y [expr {$y + $hh}] }
    move to [grid [expr {[mx $x] - $hw}]] [grid [expr {$y - $hh}]]
    select clear
    set ::box($name) [list $x $y $hw $hh $gen]
}

# MOS geometry for the wiring: S/D stripes are regions 0 to nf, gate pads are
# fingers 0 to nf-1. Gate pads and guard rings of pfets sit 0.045 um further
# out than those of nfets.
proc mos {name gen x y nf w l args} {
    if {$args eq ""} { set args {viagt 100 viagb 100} }
    device $name $gen $x $y w $w l $l nf $nf guard 1 {*}$args
    set ring [expr {[string match *pfet* $gen] ? 0.83 : 0.785}]
    set ::mos($name) [list $x $y $nf $w $l $ring]
}
# The generator stretches the finger pitch of multi-finger devices with gates
# under 0.185 um as if they were 0.19 um long, to keep the contacts clear.
proc pitch {name} {
    lassign $::mos($name) x y nf w l
    expr {($nf > 1 && $l < 0.185 ? 0.19 : $l) + 0.29}
}
proc sdx {name k} {
    lassign $::mos($name) x y nf
    expr {$x + ($k - $nf / 2.0) * [pitch $name]}
}
proc gx {name j} {
    lassign $::mos($name) x y nf
    expr {$x + ($j + 0.5 - $nf / 2.0) * [pitch $name]}
}
proc ytop {name} { lassign $::mos($name) x y nf w; expr {$y + $w / 2.0} }
proc ybot {name} { lassign $::mos($name) x y nf w; expr {$y - $w / 2.0} }
proc padtop {name} { lassign $::mos($name) x y nf w l r; expr {$y + $w / 2.0 + $r - 0.51} }
proc padbot {name} { lassign $::mos($name) x y nf w l r; expr {$y - $w / 2.0 - $r + 0.51} }
proc ringtop {name} { lassign $::mos($name) x y nf w l r; expr {$y + $w / 2.0 + $r} }
proc ringbot {name} { lassign $::mos($name) x y nf w l r; expr {$y - $w / 2.0 - $r} }

# Fingers with L under 0.26 um have one gate pad each, bottom for even
# fingers and top for odd ones. Longer gates have both.
proc padrow {name j} {
    lassign $::mos($name) x y nf w l
    if {$l >= 0.26 || $nf == 1} { return both }
    expr {$j % 2 ? "top" : "bottom"}
}

# S/D stripes onto a met2 bus
proc tap_sd {name regions y} {
    foreach k $regions { via1 [sdx $name $k] $y }
}

# Met2 bus over given regions
proc sd_bus {name regions y width} {
    set xs {}
    foreach k $regions { lappend xs [sdx $name $k] }
    wire m2 $width [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    tap_sd $name $regions $y
}

# Gate pads onto a met2 strap
proc gate_strap {name fingers row} {
    set y [expr {$row eq "top" ? [padtop $name] : [padbot $name]}]
    set xs {}
    foreach j $fingers {
        gvia [gx $name $j] $y
        lappend xs [gx $name $j]
    }
    wire m2 0.26 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# Both end fingers are dummies. The outer region is joined to its neighbour
# and the dummy gate to the outer region, so every dummy is a device with all
# three terminals on one net and drops out of LVS.
proc dummy_gate {name j row} {
    lassign $::mos($name) x y nf w l
    set xg [gx $name $j]
    set xs [sdx $name [expr {$j == 0 ? 0 : $nf}]]
    set hw [expr {max(0.145, ($l - 0.04) / 2.0)}]
    if {$row eq "top"} {
        set yp [padtop $name]
        set ys [ytop $name]
    } else {
        set yp [padbot $name]
        set ys [ybot $name]
    }
    rect m1 [expr {min($xs, $xg - $hw)}] [expr {$yp - 0.115}] \
        [expr {max($xs, $xg + $hw)}] [expr {$yp + 0.115}]
    rect m1 [expr {$xs - 0.115}] [expr {min($yp, $ys) - 0.115}] \
        [expr {$xs + 0.115}] [expr {max($yp, $ys) + 0.115}]
}

proc dummies {name} {
    lassign $::mos($name) x y nf w l
    set last [expr {$nf - 1}]
    foreach j [list 0 $last] {
        set row [padrow $name $j]
        if {$row eq "both"} { set row bottom }
        dummy_gate $name $j $row
    }
}

# Snake ends carry li only: contact them to met1 down to the via height.
# Both ends of an even snake sit 0.775 um inside the bottom of the cell.
proc res_pin {name side yvia} {
    lassign $::box($name) x y hw hh gen
    regexp {_(\d)p(\d+)$} $gen -> units hundredths
    set w [expr {$units + $hundredths / 100.0}]
    set dx [expr {$hw - 0.775 - $w / 2.0}]
    set xp [expr {$side eq "left" ? $x - $dx : $x + $dx}]
    set ylo [res_bottom $name]
    set yhi [expr {$ylo + 2.16}]
    rect mcon [expr {$xp - 0.085}] [expr {$ylo + 0.1}] [expr {$xp + 0.085}] [expr {$yhi - 0.1}]
    rect m1 [expr {$xp - 0.145}] [expr {min($yvia - 0.16, $ylo + 0.07)}] \
        [expr {$xp + 0.145}] [expr {$yhi - 0.07}]
    return $xp
}
proc res_bottom {name} {
    lassign $::box($name) x y hw hh
    expr {$y - $hh + 0.775}
}

# Guard ring onto met2
proc ring_via {name side xs} {
    set y [expr {$side eq "top" ? [ringtop $name] : [ringbot $name]}]
    foreach x $xs { via1 $x $y }
    return $y
}

# One side of the core substrate ring
proc tap_side {x1 y1 x2 y2} {
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psd [expr {$x1 - 0.3}] [expr {$cy - 0.3}] [expr {$x2 + 0.3}] [expr {$cy + 0.3}]
        rect li [expr {$x1 - 0.1}] [expr {$cy - 0.165}] [expr {$x2 + 0.1}] [expr {$cy + 0.165}]
        rect psc [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        rect m1 [expr {$x1 - 0.2}] [expr {$cy - 0.2}] [expr {$x2 + 0.2}] [expr {$cy + 0.2}]
        rect mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    } else {
        rect psd [expr {$cx - 0.3}] [expr {$y1 - 0.3}] [expr {$cx + 0.3}] [expr {$y2 + 0.3}]
        rect li [expr {$cx - 0.165}] [expr {$y1 - 0.1}] [expr {$cx + 0.165}] [expr {$y2 + 0.1}]
        rect psc [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$cx - 0.2}] [expr {$y1 - 0.2}] [expr {$cx + 0.2}] [expr {$y2 + 0.2}]
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
    }
}

proc port {name layer x y} {
    box values [grid [mx $x]] [grid $y] [grid [mx $x]] [grid $y]
    label $name c $layer
}
