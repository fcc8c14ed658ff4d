# ============================================================================
# level_shifter.tcl   layout of the VDD to VDDH level shifter
# ============================================================================

drc off
cellname create level_shifter
load level_shifter

source [file join [file dirname [info script]] devices.tcl]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One row, left to right: the input inverter on VDD, the pull-downs, the
# cross-coupled loads, the output buffers. Every net rises to its track in
# the channel above.

set gap   2.0
set x     0.0
set row_y 0.0
set row_top 0.0

proc advance {width space} {
    global x
    set x [expr {$x + $width + $space}]
}

proc row_cy {type w} {
    global row_y row_top
    set height [mos_height $type $w]
    set row_top [expr {max($row_top, $row_y + $height)}]
    return [snap [expr {$row_y + $height / 2.0}]]
}

# ----------------------------------------------------------------------------
# Input inverter
# ----------------------------------------------------------------------------

foreach {name type w source} {
    xinv_p sg13_lv_pmos 1.0 vdd
    xinv_n sg13_lv_nmos 0.5 vss
} {
    set width [mos_width $type 0.13 1]
    set cx [snap [expr {$x + $width / 2.0}]]
    # The thin-oxide ring sits closer to the gate than the thick one, so
    # its top side goes without contacts to leave room for the gate bar,
    # and the gate's bottom contact gets a wider Metal1 island (M1.d).
    set cy [row_cy $type $w]
    set device_buses [mos $name $type $w 0.13 1 $cx $cy in_b in $source $source 0.3 {} {gtc 0}]
    rect metal1 [expr {$cx - 0.3}] [expr {$cy - $w / 2.0 - 0.3}] [expr {$cx + 0.3}] [expr {$cy - $w / 2.0 - 0.14}]
    set half [ring_half 0.13 1]
    drops [list in_b in $source] [expr {$cx - $half - 0.3}] [expr {$cx + $half + 0.3}] $device_buses
    advance $width $gap
}

# ----------------------------------------------------------------------------
# Pull-downs, side by side in one ring
# ----------------------------------------------------------------------------
# A A B B B B A A about the middle, in on the top gate bus and in_b on the
# bottom one.

set pull_w  4.5
set pull_l  0.45
set pull_nf 8
set half    [ring_half $pull_l $pull_nf]
set cx      [snap [expr {$x + $half + 0.3}]]
lassign [finger_row xpull sg13_hv_nmos $pull_w $pull_l {vss node_a vss node_b vss node_b vss node_a vss} \
    [concat [lrepeat 2 {top in}] [lrepeat 4 {bottom in_b}] [lrepeat 2 {top in}]] {node_a vss node_b} vss \
    $cx [row_cy sg13_hv_nmos $pull_w] 0.3 bus 1.0] pull_buses
drops {in node_a vss node_b in_b} [expr {$cx - $half}] [expr {$cx + $half}] $pull_buses
advance [mos_width sg13_hv_nmos $pull_l $pull_nf] $gap

# ----------------------------------------------------------------------------
# Cross-coupled loads, side by side in one well
# ----------------------------------------------------------------------------
# The fingers are too short for strip buses: node_a leaves the left strip
# and turns down to the gate of the right finger, node_b leaves the right
# strip and turns up to the gate of the left finger, and VDDH rises from
# the middle strip.

set load_w  1.0
set load_l  0.7
set load_nf 2
set half    [ring_half $load_l $load_nf]
set cx      [snap [expr {$x + $half + 0.3}]]
set cy      [row_cy sg13_hv_pmos $load_w]
place xload sg13_hv_pmos $cx $cy [list w $load_w l $load_l nf $load_nf guard 1 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0]

set mark   [llength $buses]
set left   [expr {$cx - $half - 0.3}]
set right  [expr {$cx + $half + 0.3}]
set pad_y  [expr {$load_w / 2.0 + 0.22}]
set strip_left   [strip_x $cx $load_l $load_nf 0]
set strip_middle [strip_x $cx $load_l $load_nf 1]
set strip_right  [strip_x $cx $load_l $load_nf 2]
set gate_left    [snap [expr {($strip_left + $strip_middle) / 2.0}]]
set gate_right   [snap [expr {($strip_middle + $strip_right) / 2.0}]]

foreach gx [list $gate_left $gate_right] {
    rect metal1 [expr {$gx - 0.275}] [expr {$cy + $load_w / 2.0 + 0.115}] [expr {$gx + 0.275}] [expr {$cy + $load_w / 2.0 + 0.33}]
    rect metal1 [expr {$gx - 0.275}] [expr {$cy - $load_w / 2.0 - 0.115}] [expr {$gx + 0.275}] [expr {$cy - $load_w / 2.0 - 0.33}]
}
via1 $gate_left  [snap [expr {$cy + $pad_y}]]
via1 $gate_right [snap [expr {$cy - $pad_y}]]
foreach strip [list $strip_left $strip_middle $strip_right] {
    via1 $strip $cy
}

# node_a: left strip, down the left side, to the right finger's gate
rect metal2 $left [expr {$cy - $pad_y - 0.1}] [expr {$strip_left + 0.145}] [expr {$cy + 0.145}]
rect metal2 $left [expr {$cy - $pad_y - 0.1}] [expr {$gate_right + 0.145}] [expr {$cy - $pad_y + 0.1}]
lappend buses [list node_a [snap [expr {$cy - $pad_y}]] $left [expr {$gate_right + 0.145}]]

# node_b: right strip, up the right side, to the left finger's gate
rect metal2 [expr {$strip_right - 0.145}] [expr {$cy - 0.145}] $right [expr {$cy + $pad_y + 0.1}]
rect metal2 [expr {$gate_left - 0.145}] [expr {$cy + $pad_y - 0.1}] $right [expr {$cy + $pad_y + 0.1}]
lappend buses [list node_b [snap [expr {$cy + $pad_y}]] [expr {$gate_left - 0.145}] $right]

# VDDH: middle strip and ring
rect metal2 [expr {$strip_middle - 0.4}] [expr {$cy - 0.1}] [expr {$strip_middle + 0.4}] [expr {$cy + 0.1}]
lappend buses [list vddh $cy [expr {$strip_middle - 0.4}] [expr {$strip_middle + 0.4}]]
ring_bus vddh $cx $cy $load_w $load_l $load_nf 0.3
set load_buses [lrange $buses $mark end]
drop node_a [snap [expr {$cx - $half}]] $load_buses
drop vddh   $strip_middle $load_buses
drop node_b [snap [expr {$cx + $half}]] $load_buses
advance [mos_width sg13_hv_pmos $load_l $load_nf] $gap

# ----------------------------------------------------------------------------
# Output buffers
# ----------------------------------------------------------------------------
# The two inverters of each type share one ring: out on the left strip,
# outb on the right. The strip buses run outb, rail, out from the top, so
# that each gate bus lies beside an output that moves with it.

foreach {name type w rail} {
    xbuf_p sg13_hv_pmos 1.5 vddh
    xbuf_n sg13_hv_nmos 3.0 vss
} {
    set half [ring_half 0.45 2]
    set cx   [snap [expr {$x + $half + 0.3}]]
    lassign [finger_row $name $type $w 0.45 [list out $rail outb] {{top node_a} {bottom node_b}} \
        [list outb $rail out] $rail $cx [row_cy $type $w] 0.3 bus 0.45] buffer_buses
    drops [list node_a out $rail outb node_b] [expr {$cx - $half}] [expr {$cx + $half}] $buffer_buses
    advance [mos_width $type 0.45 2] $gap
}

# Empty tracks and rails keep node_a and node_b, the slow nodes, away from
# the nets that swing against them
channel 1 [expr {$row_top + 1.0}] {in in_b vdd out - node_a - vss vddh - node_b - outb}
draw_tracks

# ----------------------------------------------------------------------------
# Port and probe labels
# ----------------------------------------------------------------------------

foreach net {vdd vddh vss in out outb in_b node_a node_b} {
    track_label 1 $net
}

write_cell level_shifter
