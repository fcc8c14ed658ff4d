# ============================================================================
# comparator.tcl   layout of the StrongARM comparator
# ============================================================================

drc off
cellname create comparator
load comparator

source [file join [file dirname [info script]] devices.tcl]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The cell is mirrored about x = 0, the p half on the left. The output
# latch half that set_p drives (outn) sits on the left too, so the set nets
# stay on their own side. NMOS devices sit below one metal4 channel and PMOS
# devices above it; the capacitors lie under the NMOS row. NMOS risers are
# metal3, PMOS risers and capacitor strips metal5, so the two kinds never
# cross. Mirrored nets share a track, and the empty slots (-) give the two
# output tracks the same neighbours.

set l          0.13
set ext        0.3
set gap        0.8
set track_pitch 0.6

set slots {vss input integ clk tail - outp set_p regen_p regen_n set_n outn - sr_mid vdd}
array set slot_of {
    inp input  inn input  integ_p integ  integ_n integ  sr_mid_p sr_mid  sr_mid_n sr_mid
}

set cap_top    9.7
set pad_y      [expr {$cap_top + 1.3}]
set nmos_base  12.5
set nmos_h     [mos_height sg13_lv_nmos 2]
set nmos_top   [expr {$nmos_base + 3 * $nmos_h}]
set channel_base [expr {$nmos_top + 1.0}]

array set track_y {}
set index 0
foreach slot $slots {
    set track_y($slot) [snap [expr {$channel_base + 0.5 + $index * $track_pitch}]]
    incr index
}
set pmos_base [snap [expr {$channel_base + 1.0 + $index * $track_pitch + 0.5}]]

# ----------------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------------
# Every vertical shape is kept as {layer left bottom right top net}, and
# shapes of different nets closer than 0.21 um stop the script.

array set track_x {}
set shapes {}

proc track_of {net} {
    global slot_of track_y
    set slot [expr {[info exists slot_of($net)] ? $slot_of($net) : $net}]
    if {![info exists track_y($slot)]} {error "no track for $net"}
    return $track_y($slot)
}

proc keep {layer left bottom right top net} {
    global shapes
    lappend shapes [list $layer $left $bottom $right $top $net]
    rect $layer $left $bottom $right $top
}

# Metal2 bus up to metal5 in one stack; the metal3 and metal4 pads are
# tall enough for the minimum area
proc stack {x y net} {
    via2 $x $y
    via3 $x $y
    via4 $x $y
    foreach layer {metal3 metal4} {
        keep $layer [expr {$x - 0.145}] [expr {$y - 0.26}] [expr {$x + 0.145}] [expr {$y + 0.26}] $net
    }
}

proc riser {net x group_buses layer} {
    global track_x
    set x [snap $x]
    set ys {}
    foreach item $group_buses {
        lassign $item bus_net y left right
        if {$bus_net ne $net || $x < $left + 0.15 || $x > $right - 0.15} continue
        if {$layer eq "metal3"} {
            via2 $x $y
        } else {
            stack $x $y $net
        }
        lappend ys $y
    }
    if {$ys eq {}} {error "riser of $net at $x meets no bus"}
    set track [track_of $net]
    lappend ys $track
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    keep $layer [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}] $net
    if {$layer eq "metal3"} {via3 $x $track} else {via4 $x $track}
    lappend track_x($net) $x
}

proc check_shapes {} {
    global shapes
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer left bottom right top net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other_layer other_left other_bottom other_right other_top other_net
            if {$other_layer ne $layer || $other_net eq $net} continue
            if {$other_left < $right + 0.21 && $left < $other_right + 0.21 &&
                $other_bottom < $top + 0.21 && $bottom < $other_top + 0.21} {
                error "$layer of $net and $other_net too close near [format %.2f,%.2f $left $bottom]"
            }
        }
    }
}

proc draw_tracks {} {
    global track_x
    foreach net [array names track_x] {
        set xs    [lsort -real $track_x($net)]
        set y     [track_of $net]
        set left  [expr {[lindex $xs 0] - 0.15}]
        set right [expr {max([lindex $xs end] + 0.15, $left + 1.0)}]
        keep metal4 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}] $net
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# side is -1 on the left, 1 on the right and 0 on the axis. A right-hand
# device of one finger takes drain and source swapped, so that its strips
# mirror those of its left-hand twin, and every right-hand device has its
# risers in the reverse order.

proc device {name type w nf cx cy drain gate source bulk side} {
    global l ext
    set first $drain
    set second $source
    if {$side > 0 && $nf % 2} {
        set first $source
        set second $drain
    }
    set group [mos $name $type $w $l $nf $cx $cy $first $gate $second $bulk $ext]

    set nets {}
    foreach net [list $drain $gate $source $bulk] {
        if {$net ni $nets} {lappend nets $net}
    }
    if {$side > 0} {
        set nets [lreverse $nets]
    }
    set half  [ring_half $l $nf]
    set left  [expr {$cx - $half - $ext + 0.16}]
    set step  [expr {2 * ($half + $ext - 0.16) / ([llength $nets] - 1)}]
    set layer [expr {[string match *pmos $type] ? "metal5" : "metal3"}]
    set index 0
    foreach net $nets {
        riser $net [expr {$left + $index * $step}] $group $layer
        incr index
    }
}

# Places a row outward from the axis: mirrored twins on each side
proc mirrored_row {type base start devices} {
    global gap l
    set x $start
    foreach item $devices {
        lassign $item name w nf drain gate source bulk
        set width  [mos_width $type $l $nf]
        set height [mos_height $type $w]
        set cx [expr {$x + $width / 2.0}]
        set cy [expr {[string match *pmos $type] ? $base + $height / 2.0 : $base - $height / 2.0}]
        foreach side {-1 1} suffix {p n} {
            set map [list @ $suffix ~ [expr {$suffix eq "p" ? "n" : "p"}]]
            device [string map $map $name] $type $w $nf [snap [expr {$side * $cx}]] [snap $cy] \
                [string map $map $drain] [string map $map $gate] [string map $map $source] $bulk $side
        }
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# ----------------------------------------------------------------------------
# Tail and input pair
# ----------------------------------------------------------------------------
# Two rows of six drain-sharing pairs, A B in the lower row and B A in the
# upper, with a dummy at each end: a common centroid in both directions.
# The rows swap their bus order and gate sides, so each side sees the same
# neighbours.

set tail_cy [expr {$nmos_base + $nmos_h / 2.0}]
set tail_buses [mos xM_tail sg13_lv_nmos 2 $l 3 0 $tail_cy tail clk vss vss $ext]

set pair_nf 14
set pair_buses {}
foreach row {0 1} first {integ_p integ_n} second {integ_n integ_p} {
    set drains {}
    set gates [list dummy]
    for {set p 0} {$p < 6} {incr p} {
        set a_side [expr {($p % 2 == 0) == ($row == 0)}]
        set drain  [expr {$a_side ? "integ_p" : "integ_n"}]
        set gate   [expr {$a_side ? "inp" : "inn"}]
        set pad    [expr {($gate eq "inp") == ($row == 0) ? "top" : "bottom"}]
        lappend drains $drain
        lappend gates [list $pad $gate] [list $pad $gate]
    }
    lappend gates dummy
    set cy [expr {$nmos_base + ($row + 1.5) * $nmos_h}]
    lassign [finger_row xM_in$row sg13_lv_nmos 2 $l [pair_strips tail $drains] $gates \
        [list $first $second tail] vss 0 $cy $ext bus] row_buses
    lappend pair_buses {*}$row_buses
}

set centre_buses [concat $tail_buses $pair_buses]
foreach {net x} {
    vss     -1.3  tail    -0.6  clk      0.0  tail     0.6  vss      1.3
    integ_p -2.4  integ_n  2.4  inp     -3.6  inn      3.6
} {
    riser $net $x $centre_buses metal3
}

# ----------------------------------------------------------------------------
# NMOS row: latch, inverters, output latch
# ----------------------------------------------------------------------------
# In the name lists @ stands for the side's own suffix and ~ for the other.

set pair_half [expr {[ring_half $l $pair_nf] + $ext}]
set nmos_right [mirrored_row sg13_lv_nmos $nmos_top [expr {$pair_half + $gap}] {
    {M_latch_n@ 2   2 regen_@ regen_~ integ_@ vss}
    {M_inv_n_@  0.5 1 set_@   regen_@ vss     vss}
    {M_sr_na_~  1   1 out~    set_@   vss     vss}
    {M_sr_nb_~  1   1 out~    out@    vss     vss}
}]

# ----------------------------------------------------------------------------
# PMOS row: resets, latch, inverters, output latch
# ----------------------------------------------------------------------------

device M_reset_tail sg13_lv_pmos 1 1 0 [snap [expr {$pmos_base + [mos_height sg13_lv_pmos 1] / 2.0}]] \
    tail clk vdd vdd 0
set pmos_right [mirrored_row sg13_lv_pmos $pmos_base [expr {[mos_width sg13_lv_pmos $l 1] / 2.0 + $gap}] {
    {M_latch_p@ 2 2 regen_@  regen_~ vdd      vdd}
    {M_reset_r@ 1 1 regen_@  clk     vdd      vdd}
    {M_reset_i@ 2 1 integ_@  clk     vdd      vdd}
    {M_inv_p_@  1 1 set_@    regen_@ vdd      vdd}
    {M_sr_pa_~  2 1 sr_mid_~ set_@   vdd      vdd}
    {M_sr_pb_~  2 1 out~     out@    sr_mid_~ vdd}
}]

# One well under the whole row
set well_half [expr {$pmos_right - $gap + 0.69 - 0.31}]
rect nwell [expr {-$well_half}] [expr {$pmos_base + 0.31}] $well_half \
    [expr {$pmos_base + [mos_height sg13_lv_pmos 2] - 0.31}]

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# The top plates stay on TopMetal1 up to a pad above each capacitor and
# drop there to metal5; the bottom plates rise on their own metal5 strip
# from the outer edge. The kick capacitors sit next to the axis.

foreach {name side cx top_net bottom_net} {
    C_kick  3.7 3.45  inp     clk
    C_integ 8   12.5  integ_p vss
} {
    set plate [expr {$side / 2.0 + 0.6}]
    foreach sign {-1 1} suffix {p n} {
        set x  [snap [expr {$sign * $cx}]]
        set cy [snap [expr {$cap_top - $plate}]]
        set top    [expr {$sign < 0 ? $top_net : [string map {inp inn _p _n} $top_net]}]
        set bottom $bottom_net
        place ${name}_$suffix cap_cmim $x $cy [list w $side l $side]

        set bottom_x [snap [expr {$x + $sign * ($plate - 0.5)}]]
        set y [track_of $bottom]
        keep metal5 [expr {$bottom_x - 0.5}] [expr {$cap_top - 1.0}] [expr {$bottom_x + 0.5}] [expr {$y + 0.145}] $bottom
        via4 $bottom_x $y
        lappend track_x($bottom) $bottom_x

        set top_x [snap [expr {$x - $sign * ($side / 2.0 - 1.1)}]]
        rect metal6 [expr {$top_x - 0.9}] [expr {$cy + $side / 2.0 - 1.0}] [expr {$top_x + 0.9}] [expr {$pad_y + 0.9}]
        rect via5 [expr {$top_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$top_x + 0.31}] [expr {$pad_y + 0.31}]
        set y [track_of $top]
        keep metal5 [expr {$top_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$top_x + 0.5}] [expr {$y + 0.145}] $top
        via4 $top_x $y
        lappend track_x($top) $top_x
    }
}

draw_tracks
check_shapes

# ----------------------------------------------------------------------------
# Port and probe labels
# ----------------------------------------------------------------------------

foreach net {vdd vss inp inn clk outp outn tail integ_p integ_n regen_p regen_n
        set_p set_n sr_mid_p sr_mid_n} {
    set xs [lsort -real $track_x($net)]
    set y  [track_of $net]
    box values [expr {[lindex $xs 0] - 0.15}]um [expr {$y - 0.15}]um [expr {[lindex $xs end] + 0.15}]um [expr {$y + 0.15}]um
    label $net c metal4
}

select top cell
puts "comparator bounding box [box values]"
gds write comparator.gds
quit -noprompt
