# ============================================================================
# sample_switch.tcl   layout of the sampling transmission gate
# ============================================================================

drc off
cellname create sample_switch
load sample_switch

source [file join [file dirname [info script]] devices.tcl]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One row: the pass NMOS with its dummy, the pass PMOS, the dummy's gate
# inverter. The a and b plates run straight through both pass devices.

set gap    2.0
set pass_l 0.45
set pass_w 4.4
set pmos_w 4.0
set row_cy [snap [expr {[mos_height sg13_hv_nmos $pass_w] / 2.0}]]

# ----------------------------------------------------------------------------
# Pass NMOS and dummy, interdigitated
# ----------------------------------------------------------------------------
# Seven pass and four dummy fingers of one width; every dummy finger sits
# between two b strips.

set fingers {P D P P D P P D P P D}
set strips  {a}
set gates   {}
foreach finger $fingers {
    if {$finger eq "P"} {
        lappend strips [expr {[lindex $strips end] eq "a" ? "b" : "a"}]
        lappend gates {top on}
    } else {
        lappend strips b
        lappend gates {bottom dummy_gate}
    }
}
set pass_nf   [llength $fingers]
set pass_half [ring_half $pass_l $pass_nf]
set pass_cx   [snap [expr {$pass_half + 0.3}]]
lassign [finger_row xpass sg13_hv_nmos $pass_w $pass_l $strips $gates {a b} vss \
    $pass_cx $row_cy 0.3 bus 2.5] pass_buses

set plate_a [list [expr {$row_cy + 0.2}] [expr {$row_cy + $pass_w / 2.0 - 0.15}]]
set plate_b [list [expr {$row_cy - $pass_w / 2.0 + 0.15}] [expr {$row_cy - 0.2}]]
set pass_left  [expr {[strip_x $pass_cx $pass_l $pass_nf 0] - 0.145}]
set pass_right [expr {[strip_x $pass_cx $pass_l $pass_nf $pass_nf] + 0.145}]
strip_plate a $pass_cx $pass_l $pass_nf $strips {*}$plate_a $pass_left $pass_right \
    [strip_bus_y $row_cy $pass_w 0 2.5]
strip_plate b $pass_cx $pass_l $pass_nf $strips {*}$plate_b $pass_left $pass_right \
    [strip_bus_y $row_cy $pass_w 1 2.5]
drops {on dummy_gate vss} [expr {$pass_cx - $pass_half}] [expr {$pass_cx + $pass_half}] $pass_buses

# ----------------------------------------------------------------------------
# Pass PMOS
# ----------------------------------------------------------------------------

set pmos_nf   2
set pmos_half [ring_half $pass_l $pmos_nf]
set pmos_cx   [snap [expr {$pass_cx + $pass_half + 0.3 + $gap + [mos_width sg13_hv_pmos $pass_l $pmos_nf] / 2.0}]]
set pmos_buses [mos xpmos sg13_hv_pmos $pmos_w $pass_l $pmos_nf $pmos_cx $row_cy a onb b vddh]
set pmos_strips {a b a}
set pmos_left  [expr {[strip_x $pmos_cx $pass_l $pmos_nf 0] - 0.145}]
set pmos_right [expr {[strip_x $pmos_cx $pass_l $pmos_nf $pmos_nf] + 0.145}]
set plate_a_p [list [lindex $plate_a 0] [expr {$row_cy + $pmos_w / 2.0 - 0.15}]]
set plate_b_p [list [expr {$row_cy - $pmos_w / 2.0 + 0.15}] [lindex $plate_b 1]]
strip_plate a $pmos_cx $pass_l $pmos_nf $pmos_strips {*}$plate_a_p $pmos_left $pmos_right \
    [snap [expr {$row_cy + $pmos_w / 4.0}]]
strip_plate b $pmos_cx $pass_l $pmos_nf $pmos_strips {*}$plate_b_p $pmos_left $pmos_right \
    [snap [expr {$row_cy - $pmos_w / 4.0}]]
drops {onb vddh} [expr {$pmos_cx - $pmos_half}] [expr {$pmos_cx + $pmos_half}] $pmos_buses

# Plates joined across the gap at the height of the shorter device
rect metal2 $pass_right [lindex $plate_a_p 0] $pmos_left [lindex $plate_a_p 1]
rect metal2 $pass_right [lindex $plate_b_p 0] $pmos_left [lindex $plate_b_p 1]

# ----------------------------------------------------------------------------
# Dummy gate inverter
# ----------------------------------------------------------------------------

set x [expr {$pmos_cx + [mos_width sg13_hv_pmos $pass_l $pmos_nf] / 2.0 + $gap}]
set row_top [mos_height sg13_hv_nmos $pass_w]
foreach {name type w drain source bulk} {
    xdelay_p sg13_hv_pmos 1.5 dummy_gate vddh vddh
    xdelay_n sg13_hv_nmos 0.6 dummy_gate vss  vss
} {
    set width [mos_width $type $pass_l 1]
    set cx [snap [expr {$x + $width / 2.0}]]
    set device_buses [mos $name $type $w $pass_l 1 $cx $row_cy $drain on $source $bulk]
    set half [ring_half $pass_l 1]
    drops [list $drain on $bulk] [expr {$cx - $half - 0.3}] [expr {$cx + $half + 0.3}] $device_buses
    set x [expr {$x + $width + $gap}]
    set row_top [expr {max($row_top, $row_cy + [mos_height $type $w] / 2.0)}]
}

channel 1 [expr {$row_top + 1.0}] {on onb dummy_gate vddh vss}
draw_tracks

# ----------------------------------------------------------------------------
# Port and probe labels
# ----------------------------------------------------------------------------

foreach net {a b} plate [list $plate_a $plate_b] {
    set y [snap [expr {([lindex $plate 0] + [lindex $plate 1]) / 2.0}]]
    box values ${pass_cx}um ${y}um ${pass_cx}um ${y}um
    label $net c metal2
}
foreach net {vddh vss on onb dummy_gate} {
    track_label 1 $net
}

write_cell sample_switch
