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
# cross.
#
# A slot of the channel holds either one net of both halves across the
# whole width or a mirrored pair, the left net on the left half and its twin
# on the right. A cross-coupled pair takes a drain slot, a gate slot and
# two short stubs at the axis, on which no riser lands. Two crossings on the
# axis join drains and gates, and as each net takes the metal3 link in one
# and the metal4 jog in the other, both nets carry the same wiring.
#
# The crossings are not exact mirrors, so the regen crossings are kept away
# from clk, between two vdd tracks that give both the same surroundings,
# and the empty slot (-) keeps the output stubs off the lower vdd track.
# sr_mid parts the two output tracks, which couple strongly when adjacent.

set l          0.13
set ext        0.3
set gap        0.8
set track_pitch 0.6

set slots {
    vss
    {inp inn}
    {integ_p integ_n}
    tail
    clk
    {set_p set_n}
    {outn outp}
    {sr_mid_n sr_mid_p}
    {outp outn}
    {outp outn stub}
    {outn outp stub}
    -
    {vdd vdd stub}
    {regen_p regen_n}
    {regen_n regen_p}
    {regen_n regen_p stub}
    {regen_p regen_n stub}
    vdd
}

set cap_top    9.7
set pad_y      [expr {$cap_top + 1.3}]
set nmos_base  12.5
set nmos_h     [mos_height sg13_lv_nmos 2]
set nmos_top   [expr {$nmos_base + 3 * $nmos_h}]
set channel_base [expr {$nmos_top + 1.0}]

array set track_y {}
set stubs {}
set index 0
foreach slot $slots {
    set y [snap [expr {$channel_base + 0.5 + $index * $track_pitch}]]
    lassign [concat $slot $slot] left right kind
    lappend track_y($left,left) $y
    lappend track_y($right,right) $y
    if {$kind eq "stub"} {lappend stubs $y}
    incr index
}
set pmos_base [snap [expr {$channel_base + 1.0 + $index * $track_pitch + 0.5}]]

# ----------------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------------
# Every vertical shape is kept as {layer left bottom right top net}, and
# shapes of different nets closer than 0.21 um stop the script. A riser
# lands on the track of its net on its own half, and one on the axis on
# the lowest track that spans both halves.

array set track_x {}
set shapes {}

proc half {x} {
    return [expr {$x < 0 ? "left" : "right"}]
}

proc track_of {net x} {
    global track_y stubs
    foreach side {left right} {
        set tracks($side) [expr {[info exists track_y($net,$side)] ? $track_y($net,$side) : {}}]
    }
    if {$x == 0} {
        if {$tracks(left) eq {} || $tracks(left) != $tracks(right)} {error "no track across the axis for $net"}
        return [lindex $tracks(left) 0]
    }
    set ys [lmap y $tracks([half $x]) {expr {$y in $stubs ? [continue] : $y}}]
    if {$ys eq {}} {error "no track for $net on the [half $x]"}
    return [lindex $ys 0]
}

proc slot_point {net y x} {
    global track_x
    lappend track_x($net,$y) $x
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

# bottom, if given, carries the riser down at least that far
proc riser {net x group_buses layer {bottom {}}} {
    set x [snap $x]
    set ys $bottom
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
    if {[llength $ys] == [llength $bottom]} {error "riser of $net at $x meets no bus"}
    set track [track_of $net $x]
    lappend ys $track
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    keep $layer [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}] $net

    # a riser on the axis joins every track of its net that it passes
    set tracks $track
    if {$x == 0} {
        global track_y
        set tracks [lmap y $track_y($net,left) {expr {$y >= $low && $y <= $high ? $y : [continue]}}]
    }
    foreach y $tracks {
        if {$layer eq "metal3"} {via3 $x $y} else {via4 $x $y}
        slot_point $net $y $x
    }
}

# Crossing of a cross-coupled pair on the axis between the tracks low and
# high. The first net runs from the left on low to the right on high
# through a metal3 link halfway between the tracks; the second goes the
# mirror way on metal4, its tracks reaching the axis and joined by a jog.
proc crossing {first second low high} {
    global track_y
    foreach {net side y} [list $first left $low $first right $high $second right $low $second left $high] {
        if {$y ni $track_y($net,$side)} {error "$net has no track at $y on the $side"}
    }
    set reach  0.6
    set middle [snap [expr {($low + $high) / 2.0}]]

    via3 -$reach $low
    via3 $reach $high
    keep metal3 [expr {-$reach - 0.1}] [expr {$low - 0.145}] [expr {-$reach + 0.1}] [expr {$middle + 0.1}] $first
    keep metal3 [expr {-$reach - 0.1}] [expr {$middle - 0.1}] [expr {$reach + 0.1}] [expr {$middle + 0.1}] $first
    keep metal3 [expr {$reach - 0.1}] [expr {$middle - 0.1}] [expr {$reach + 0.1}] [expr {$high + 0.145}] $first
    slot_point $first $low -$reach
    slot_point $first $high $reach

    keep metal4 -0.15 [expr {$low - 0.15}] 0.15 [expr {$high + 0.15}] $second
    slot_point $second $low 0
    slot_point $second $high 0
}

# Joins a track to its stub at x, by a metal4 jog across the gap between
# neighbours or a metal3 link under the tracks between
proc join_stub {net x low high layer} {
    if {$layer eq "metal3"} {
        via3 $x $low
        via3 $x $high
        keep metal3 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}] $net
    } else {
        keep metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}] $net
    }
    slot_point $net $low $x
    slot_point $net $high $x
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

# A short track grows away from the axis, so that mirrored tracks stay
# mirrored
proc draw_slot_tracks {} {
    global track_x
    foreach key [lsort [array names track_x]] {
        lassign [split $key ,] net y
        set xs    [lsort -real $track_x($key)]
        set left  [expr {[lindex $xs 0] - 0.15}]
        set right [expr {[lindex $xs end] + 0.15}]
        set short [expr {1.0 - ($right - $left)}]
        if {$short > 0} {
            if {$right <= 0.15} {
                set left [expr {$left - $short}]
            } elseif {$left >= -0.15} {
                set right [expr {$right + $short}]
            } else {
                set left  [expr {$left - $short / 2.0}]
                set right [expr {$right + $short / 2.0}]
            }
        }
        keep metal4 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}] $net
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# side is -1 on the left, 1 on the right and 0 on the axis. A right-hand
# device of odd finger count is drawn flipped, so that its strips mirror
# those of its left-hand twin, and every right-hand device has its risers
# in the reverse order.

proc device {name type w nf cx cy drain gate source bulk side} {
    global l ext
    set flip [expr {$side > 0 && $nf % 2}]
    set group [mos $name $type $w $l $nf $cx $cy $drain $gate $source $bulk $ext {} {} $flip]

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
set tail_buses [mos xM_tail sg13_lv_nmos 2 $l 5 0 $tail_cy tail clk vss vss $ext]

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

# The lower row's top gate bus faces the upper row's ring bus, so the upper
# row's top gate bus gets a vss bus at the same distance
set row_cy    [list [expr {$nmos_base + 1.5 * $nmos_h}] [expr {$nmos_base + 2.5 * $nmos_h}]]
set gate_gap  [expr {([lindex $row_cy 1] - 1.665) - ([lindex $row_cy 0] + 1.22)}]
set shield_y  [snap [expr {[lindex $row_cy 1] + 1.22 + $gate_gap}]]
set row_half  [expr {[ring_half $l $pair_nf] + $ext}]
bus vss $shield_y -$row_half $row_half 0.2
lappend pair_buses [list vss $shield_y -$row_half $row_half]

# The common centroid puts inp's and inn's lowest buses at different
# heights, and so integ_p's and integ_n's. Each riser of a pair reaches
# past the lowest strip bus named with it (integ_n for the integ pair, tail
# for the inputs), so that both cross the same strip buses.
set centre_buses [concat $tail_buses $pair_buses]
foreach {net x} {vss -1.3  tail -0.6  clk 0.0  tail 0.6  vss 1.3} {
    riser $net $x $centre_buses metal3
}
foreach {net twin x lowest} {integ_p integ_n 2.4 integ_n  inp inn 3.6 tail} {
    set bottom {}
    foreach item $pair_buses {
        lassign $item bus_net y
        if {$bus_net eq $lowest} {lappend bottom $y}
    }
    set bottom [snap [expr {[tcl::mathfunc::min {*}$bottom] - 0.2}]]
    riser $net -$x $centre_buses metal3 $bottom
    riser $twin $x $centre_buses metal3 $bottom
}

# ----------------------------------------------------------------------------
# NMOS row: latch, inverters, output latch
# ----------------------------------------------------------------------------
# In the name lists @ stands for the side's own suffix and ~ for the other.

set pair_half [expr {[ring_half $l $pair_nf] + $ext}]
set nmos_right [mirrored_row sg13_lv_nmos $nmos_top [expr {$pair_half + $gap}] {
    {M_latch_n@ 2   2 regen_@ regen_~ integ_@ vss}
    {M_inv_n_@  1   1 set_@   regen_@ vss     vss}
    {M_sr_na_~  2   1 out~    set_@   vss     vss}
    {M_sr_nb_~  2   1 out~    out@    vss     vss}
}]

# ----------------------------------------------------------------------------
# PMOS row: resets, latch, inverters, output latch
# ----------------------------------------------------------------------------

# The tail reset on the axis takes its clk and tail risers in mirrored
# pairs, clear of the crossings, and its vdd riser down the axis to the
# lower vdd track
set reset_cy [snap [expr {$pmos_base + [mos_height sg13_lv_pmos 1] / 2.0}]]
set reset_buses [mos M_reset_tail sg13_lv_pmos 1 $l 1 0 $reset_cy tail clk vdd vdd 0.85]
foreach {net x} {tail -1.5  clk -0.95  vdd 0.0  clk 0.95  tail 1.5} {
    riser $net $x $reset_buses metal5
}
set pmos_right [mirrored_row sg13_lv_pmos $pmos_base [expr {[mos_width sg13_lv_pmos $l 1] / 2.0 + $gap}] {
    {M_latch_p@ 2 2 regen_@  regen_~ vdd      vdd}
    {M_reset_r@ 1 1 regen_@  clk     vdd      vdd}
    {M_reset_i@ 2 1 integ_@  clk     vdd      vdd}
    {M_inv_p_@  2 1 set_@    regen_@ vdd      vdd}
    {M_sr_pa_~  2 2 sr_mid_~ set_@   vdd      vdd}
    {M_sr_pb_~  2 2 out~     out@    sr_mid_~ vdd}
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
        set y [track_of $bottom $bottom_x]
        keep metal5 [expr {$bottom_x - 0.5}] [expr {$cap_top - 1.0}] [expr {$bottom_x + 0.5}] [expr {$y + 0.145}] $bottom
        via4 $bottom_x $y
        slot_point $bottom $y $bottom_x

        set top_x [snap [expr {$x - $sign * ($side / 2.0 - 1.1)}]]
        rect metal6 [expr {$top_x - 0.9}] [expr {$cy + $side / 2.0 - 1.0}] [expr {$top_x + 0.9}] [expr {$pad_y + 0.9}]
        rect via5 [expr {$top_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$top_x + 0.31}] [expr {$pad_y + 0.31}]
        set y [track_of $top $top_x]
        keep metal5 [expr {$top_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$top_x + 0.5}] [expr {$y + 0.145}] $top
        via4 $top_x $y
        slot_point $top $y $top_x
    }
}

# The lower vdd track reaches only as far as the crossings need
slot_point vdd [lindex $track_y(vdd,left) 0] -1.85
slot_point vdd [lindex $track_y(vdd,left) 0] 1.85

foreach {first second} {regen_p regen_n outn outp} {
    lassign $track_y($first,left) drain drain_stub
    lassign $track_y($first,right) gate gate_stub
    crossing $first $second $drain $gate
    crossing $second $first $gate_stub $drain_stub
    foreach net [list $first $second] side {-1 1} {
        join_stub $net [expr {$side * 1.2}] $drain $drain_stub metal3
        join_stub $net [expr {-$side * 1.2}] $gate $gate_stub metal4
    }
}
draw_slot_tracks
check_shapes

# ----------------------------------------------------------------------------
# Port and probe labels
# ----------------------------------------------------------------------------

# Each net on its first track, a split net on its left piece
foreach net {vdd vss inp inn clk outp outn tail integ_p integ_n regen_p regen_n
        set_p set_n sr_mid_p sr_mid_n} {
    set key [lindex [lsort [array names track_x $net,*]] 0]
    set y   [lindex [split $key ,] 1]
    set xs  [lsort -real $track_x($key)]
    box values [expr {[lindex $xs 0] - 0.15}]um [expr {$y - 0.15}]um [expr {[lindex $xs end] + 0.15}]um [expr {$y + 0.15}]um
    label $net c metal4
}

write_cell comparator
