# ============================================================================
# devmfrx_lo_buffer.tcl: layout of one LO phase driver
# ============================================================================

# Run from build/layout. The pfets sit left of the axis and the nfets right of
# it, the first inverter in the upper row and the last one in the lower row,
# so in enters at the top and out leaves at the bottom.

drc off
load devmfrx_lo_buffer
units microns
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Floor plan
# ============================================================================

# ---- outline and rows ------------------------------------------------------
set edge        9.0     ;# half width
set height     30.0
set row_first  22.5
set row_last   10.0
set row_n2     10.3     ;# lifts the last nfet's ring onto the vss strap
set x_dev       4.5     ;# device centres either side of the axis

# ---- supply straps on met4, edge to edge -----------------------------------
set y_vss       9.0
set y_vddlo    13.2
set strap       3.0

# ---- vertical tracks on met3 -----------------------------------------------
set x_mid       2.0     ;# mid down to the last inverter's gates, both sides
set x_rise      7.5     ;# first inverter's supplies down to the straps
set out_width   2.0

# ---- buses -----------------------------------------------------------------
set y_mid      23.6
set y_src_p1   20.2
set y_src_n1   20.8
set y_drn_p2    7.5
set y_src_p2   12.5
set y_src_n2    9.0
set y_drn_n2   11.0

# ============================================================================
# Devices
# ============================================================================

mos mp1 sky130_fd_pr__pfet_01v8 -$x_dev $row_first 4  6 0.15
mos mn1 sky130_fd_pr__nfet_01v8  $x_dev $row_first 2  4 0.15
mos mp2 sky130_fd_pr__pfet_01v8 -$x_dev $row_last  12 8 0.15
mos mn2 sky130_fd_pr__nfet_01v8  $x_dev $row_n2     8 4 0.15

# ============================================================================
# Supply straps
# ============================================================================

foreach y [list $y_vss $y_vddlo] {
    rect m4 -$edge [expr {$y - $strap / 2.0}] $edge [expr {$y + $strap / 2.0}]
}

# ============================================================================
# Last inverter
# ============================================================================

# The output-stage buses carry the switch gate's charging current, peaks of
# 13 mA and 2.7 mA rms at ff_cold, so every stripe and the trunk get two rows
# of vias.
proc wide_bus {name regions y x_end} {
    set xs [list $x_end]
    foreach k $regions { lappend xs [sdx $name $k] }
    wire m2 1.2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    tap_sd $name $regions [expr {$y - 0.3}]
    tap_sd $name $regions [expr {$y + 0.3}]
}

# ---- pull-up: sources up to vddlo, drains across to the axis ---------------
# The stacks keep clear of the mid track and of the vddlo riser, so the
# outermost sources feed them along the bus.
wide_bus mp2 [seq 0 12 2] $y_src_p2 [sdx mp2 0]
foreach k {2 4 6 8} { stack [sdx mp2 $k] $y_src_p2 m2 m4 }
wide_bus mp2 [seq 1 11 2] $y_drn_p2 0.9

# ---- pull-down: sources down to vss, drains across to the axis -------------
wide_bus mn2 [seq 0 8 2] $y_src_n2 [sdx mn2 8]
foreach k {2 4 6 8} { stack [sdx mn2 $k] $y_src_n2 m2 m4 }
wide_bus mn2 [seq 1 7 2] $y_drn_n2 -0.9

# ---- guard rings under their own straps ------------------------------------
foreach k {3 5 7 9} {
    ring_via mp2 top [sdx mp2 $k]
    stack [sdx mp2 $k] [ringtop mp2] m2 m4
}
foreach k {1 3 5 7} {
    ring_via mn2 bottom [sdx mn2 $k]
    stack [sdx mn2 $k] [ringbot mn2] m2 m4
}

# ---- gates onto the mid tracks ---------------------------------------------
foreach {name side top bottom} [list mp2 -1 [seq 1 11 2] [seq 0 10 2] \
                                    mn2  1 [seq 1 7 2]  [seq 0 6 2]] {
    set x [expr {$side * $x_mid}]
    foreach fingers [list $top $bottom] row {top bottom} {
        set y [gate_strap $name $fingers $row]
        wire m2 0.26 [gx $name [lindex $fingers 0]] $y $x $y
        via2 $x $y
    }
}

# ---- output trunk down the axis --------------------------------------------
rect m3 [expr {-$out_width / 2.0}] 0 [expr {$out_width / 2.0}] [expr {$y_drn_n2 + 0.6}]
foreach y [list $y_drn_p2 $y_drn_n2] {
    foreach x {-0.6 0 0.6} {
        via2 $x [expr {$y - 0.3}]
        via2 $x [expr {$y + 0.3}]
    }
}

# ============================================================================
# First inverter
# ============================================================================

# ---- mid across both drains, down to the last inverter ---------------------
tap_sd mp1 {1 3} $y_mid
tap_sd mn1 {1} $y_mid
wire m2 0.6 [sdx mp1 1] $y_mid [sdx mn1 1] $y_mid
foreach x [list -$x_mid $x_mid] {
    via2 $x $y_mid
}
wire m3 0.5 -$x_mid $y_mid -$x_mid [padbot mp2]
wire m3 0.5 $x_mid $y_mid $x_mid [padbot mn2]

# ---- pfet source and ring out to the vddlo riser ---------------------------
sd_bus mp1 {0 2 4} $y_src_p1 0.6
wire m2 0.6 -$x_rise $y_src_p1 [sdx mp1 0] $y_src_p1
set x_ring [expr {[sdx mp1 0] - 0.3}]
ring_via mp1 bottom $x_ring
wire m2 0.26 -$x_rise [ringbot mp1] $x_ring [ringbot mp1]
foreach y [list $y_src_p1 [ringbot mp1]] { via2 -$x_rise $y }
wire m3 0.5 -$x_rise $y_src_p1 -$x_rise $y_vddlo
via3 -$x_rise $y_vddlo

# ---- nfet source and ring out to the vss riser -----------------------------
sd_bus mn1 {0 2} $y_src_n1 0.6
wire m2 0.6 [sdx mn1 0] $y_src_n1 $x_rise $y_src_n1
set x_ring [expr {[sdx mn1 2] + 0.3}]
ring_via mn1 bottom $x_ring
wire m2 0.26 $x_ring [ringbot mn1] $x_rise [ringbot mn1]
foreach y [list $y_src_n1 [ringbot mn1]] { via2 $x_rise $y }
wire m3 0.5 $x_rise $y_src_n1 $x_rise $y_vss
via3 $x_rise $y_vss

# ---- gates onto the input trunk --------------------------------------------
set y_top_p [gate_strap mp1 {1 3} top]
set y_bot_p [gate_strap mp1 {0 2} bottom]
set y_top_n [gate_strap mn1 {1} top]
set y_bot_n [gate_strap mn1 {0} bottom]
wire m2 0.26 [gx mp1 1] $y_top_p 0 $y_top_p
wire m2 0.26 [gx mp1 0] $y_bot_p 0 $y_bot_p
wire m2 0.26 [gx mn1 1] $y_top_n 0 $y_top_n
wire m2 0.26 [gx mn1 0] $y_bot_n 0 $y_bot_n
foreach y [list $y_top_p $y_bot_p $y_top_n $y_bot_n] { via2 0 $y }
wire m3 0.5 0 $y_bot_p 0 [expr {$height - 1.0}]

# ============================================================================
# Ports
# ============================================================================

# ---- pads on met4 at the edges ---------------------------------------------
via3 0 [expr {$height - 1.0}]
rect m4 -1.0 [expr {$height - 2.0}] 1.0 $height
foreach x {-0.6 0 0.6} {
    foreach y {0.6 1.4} { via3 $x $y }
}
rect m4 -1.2 0 1.2 2.0

port in    m4 0 [expr {$height - 1.0}]
port out   m4 0 1.0
port vddlo m4 [expr {1.0 - $edge}] $y_vddlo
port vddlo m4 [expr {$edge - 1.0}] $y_vddlo
port vss   m4 [expr {1.0 - $edge}] $y_vss
port vss   m4 [expr {$edge - 1.0}] $y_vss

# ============================================================================
# Output
# ============================================================================

select top cell
gds write devmfrx_lo_buffer.gds
quit -noprompt
