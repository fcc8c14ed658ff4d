# ============================================================================
# driver.tcl   layout of the unity-gain Miller driver
# ============================================================================

drc off
cellname create driver
load driver

source [file join [file dirname [info script]] devices.tcl]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The trim row, the input pair and M3 are stacked with their last strips
# on one x, so two metal3 straps just right of them collect fold_a and
# fold_b from all three; M4 sits right of M3. Row 1 is planned first,
# because M7 in row 2 goes under M6.

set gap      2.0
set pair_l   0.45
set pair_nf  52
set stack_ext 1.6

set m5_w        [mos_width sg13_hv_pmos 2 16]
set pair_left   [expr {$m5_w + $gap}]
set pair_cx     [expr {$pair_left + [ring_half $pair_l $pair_nf] + $stack_ext}]
set stack_last  [strip_x $pair_cx $pair_l $pair_nf $pair_nf]
set strap_b     [snap [expr {$stack_last + 0.75}]]
set strap_a     [snap [expr {$stack_last + 1.45}]]

set m3_cx    [snap [expr {$stack_last - 9 * [pitch 2]}]]
set m3_right [expr {$m3_cx + [ring_half 2 18] + $stack_ext}]
set x [expr {$m3_right + $gap}]
array set plan_x {}
foreach {name width space} [list \
    xM4A_0 [mos_width sg13_hv_nmos 0.6 5] 0.6 \
    xM4B_0 [mos_width sg13_hv_nmos 0.6 5] 0.6 \
    xM4B_1 [mos_width sg13_hv_nmos 0.6 5] 0.6 \
    xM4A_1 [mos_width sg13_hv_nmos 0.6 5] $gap \
    xM9A_0 [mos_width sg13_hv_pmos 0.45 2] $gap \
    xM9B_0 [mos_width sg13_hv_pmos 0.45 2] $gap \
    xM9B_1 [mos_width sg13_hv_pmos 0.45 2] $gap \
    xM9A_1 [mos_width sg13_hv_pmos 0.45 2] $gap \
    xM8    [mos_width sg13_hv_pmos 0.6 6] $gap \
    xRC    3.0 $gap \
    xMZ    [mos_width sg13_hv_nmos 0.45 2] $gap \
    xM6    [mos_width sg13_hv_nmos 0.45 25] $gap \
    xM11   [mos_width sg13_hv_nmos 0.45 1] $gap \
    xM10   [mos_width sg13_hv_nmos 1 1] $gap] {
    set plan_x($name) $x
    set plan_w($name) $width
    set x [expr {$x + $width + $space}]
}
set m6_cx   [expr {$plan_x(xM6) + $plan_w(xM6) / 2.0}]
set m6_half [ring_half 0.45 25]

# ----------------------------------------------------------------------------
# Row 3: trim pairs and their switches
# ----------------------------------------------------------------------------
# The 32 pair slots of the trim row go A B B A, so both sides share the
# centre. Weights take mirrored finger pairs, the unit weights the middle.

set trim_l  0.45
set trim_nf 66
for {set slot 0} {$slot < 32} {incr slot} {
    if {$slot % 4 == 0 || $slot % 4 == 3} {
        lappend slot_side A
    } else {
        lappend slot_side B
    }
}
set weight_order {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0}
foreach side {A B} prefix {ga gb} fixed {lo hi} {
    set fingers {}
    for {set slot 0} {$slot < 32} {incr slot} {
        if {[lindex $slot_side $slot] eq $side} {
            lappend fingers [expr {2 * $slot + 1}] [expr {2 * $slot + 2}]
        }
    }
    for {set i 0} {$i < 16} {incr i} {
        set bit [lindex $weight_order $i]
        set outer_finger [lindex $fingers $i]
        set inner_finger [lindex $fingers end-$i]
        if {$bit == 0} {
            set gate_of($outer_finger) ${prefix}0
            set gate_of($inner_finger) $fixed
        } else {
            set gate_of($outer_finger) $prefix$bit
            set gate_of($inner_finger) $prefix$bit
        }
    }
}
set trim_gates [list dummy]
set trim_drains {}
for {set slot 0} {$slot < 32} {incr slot} {
    lappend trim_drains [expr {[lindex $slot_side $slot] eq "A" ? "fold_b" : "fold_a"}]
    lappend trim_gates [list drop $gate_of([expr {2 * $slot + 1}])] [list drop $gate_of([expr {2 * $slot + 2}])]
}
lappend trim_gates dummy

set row_y   0.0
set trim_cx [snap [expr {$stack_last - $trim_nf / 2.0 * [pitch $trim_l]}]]
set trim_cy [expr {$row_y + [mos_height sg13_hv_pmos 2] / 2.0}]
lassign [finger_row xtrim sg13_hv_pmos 2 $trim_l [pair_strips tailx $trim_drains] $trim_gates \
    {fold_b fold_a tailx} tailx $trim_cx $trim_cy $stack_ext strip 0.755] trim_buses trim_finger_drops
foreach item $trim_finger_drops {
    lassign $item net x y
    drop $net $x $trim_buses
}
set trim_left [expr {$trim_cx - [ring_half $trim_l $trim_nf]}]
drop tailx [snap [expr {$trim_left - 0.8}]] $trim_buses

set x [expr {$trim_cx + [ring_half $trim_l $trim_nf] + $stack_ext + $gap}]
set row_top [expr {$row_y + [mos_height sg13_hv_pmos 2]}]
for {set bit 0} {$bit < 5} {incr bit} {
    foreach {name type w drain gate source} [list \
        SAH sg13_hv_nmos 1   ga$bit "trim_h\[$bit\]" hi \
        SAL sg13_hv_nmos 1   ga$bit tb$bit           lo \
        SBL sg13_hv_nmos 1   gb$bit "trim_h\[$bit\]" lo \
        SBH sg13_hv_nmos 1   gb$bit tb$bit           hi \
        MIN sg13_hv_nmos 0.5 tb$bit "trim_h\[$bit\]" vss \
        MIP sg13_hv_pmos 1   tb$bit "trim_h\[$bit\]" vddh] {
        set bulk [expr {$type eq "sg13_hv_pmos" ? "vddh" : "vss"}]
        set width [mos_width $type 0.45 1]
        set height [mos_height $type $w]
        set cx [expr {$x + $width / 2.0}]
        set cy [expr {$row_y + $height / 2.0}]
        set device_buses [mos x$name$bit $type $w 0.45 1 $cx $cy $drain $gate $source $bulk]
        set half [ring_half 0.45 1]
        drops [list $drain $gate $bulk $source] [expr {$cx - $half - 0.3}] [expr {$cx + $half + 0.3}] $device_buses
        set x [expr {$x + $width + ($type eq "sg13_hv_pmos" || $name eq "MIN" ? $gap : 0.6)}]
        set row_top [expr {max($row_top, $row_y + $height)}]
    }
}
set right_edge $x

set trim_nets {tailx ga0 ga1 ga2 ga3 ga4 gb0 gb1 gb2 gb3 gb4 lo hi \
    trim_h[0] trim_h[1] trim_h[2] trim_h[3] trim_h[4] tb0 tb1 tb2 tb3 tb4 vddh vss}
set row_y [channel 3 [expr {$row_top + 1.0}] $trim_nets]

# ----------------------------------------------------------------------------
# Row 2: M5, input pair, M5T, M7
# ----------------------------------------------------------------------------
# Four rows of 25 drain-sharing pairs, A B alternating, the first and last
# rows starting with A: a common centroid in both directions. The well is
# tail, tied through the outer strips.

proc row_device {name type w l nf drain gate source bulk {count 1}} {
    global x row_y row_top gap
    set width  [mos_width $type $l $nf]
    set height [mos_height $type $w]
    set cx [expr {$x + $width / 2.0}]
    set group {}
    for {set i 0} {$i < $count} {incr i} {
        set cy [expr {$row_y + ($i + 0.5) * $height}]
        lappend group {*}[mos $name[expr {$count > 1 ? "_$i" : ""}] $type $w $l $nf $cx $cy $drain $gate $source $bulk]
    }
    set half [ring_half $l $nf]
    drops [list $gate $drain $source $bulk] [expr {$cx - $half}] [expr {$cx + $half}] $group
    set x [expr {$x + $width + $gap}]
    set row_top [expr {max($row_top, $row_y + $count * $height)}]
    return $group
}

# M5 hands tail to the pair over a short track
set m5_cx [expr {$m5_w / 2.0}]
set m5_half [ring_half 2 16]
set m5_buses [mos xM5 sg13_hv_pmos 10.33 2 16 $m5_cx [expr {$row_y + [mos_height sg13_hv_pmos 10.33] / 2.0}] \
    tail pbias vddh vddh]
drops {pbias vddh tail} [expr {$m5_cx - $m5_half}] [expr {$m5_cx + $m5_half + 0.3}] $m5_buses
set row_top [expr {$row_y + [mos_height sg13_hv_pmos 10.33]}]

set pair_h [mos_height sg13_hv_pmos 1.4]
set input_buses {}
for {set row 0} {$row < 4} {incr row} {
    set first [expr {$row == 0 || $row == 3 ? "A" : "B"}]
    set drains {}
    set gates [list dummy]
    for {set p 0} {$p < 25} {incr p} {
        set side [expr {($p % 2 == 0) == ($first eq "A") ? "A" : "B"}]
        if {$side eq "A"} {
            lappend drains fold_b
            lappend gates {top inp} {top inp}
        } else {
            lappend drains fold_a
            lappend gates {bottom inn} {bottom inn}
        }
    }
    lappend gates dummy
    set cy [expr {$row_y + ($row + 0.5) * $pair_h}]
    lassign [finger_row xpair$row sg13_hv_pmos 1.4 $pair_l [pair_strips tail $drains] $gates \
        {fold_b fold_a tail} tail $pair_cx $cy $stack_ext strip 0.45] row_buses
    lappend input_buses {*}$row_buses
}
set pair_bus_left [expr {$pair_cx - [ring_half $pair_l $pair_nf] - $stack_ext}]
drops {tail inp inn} $pair_bus_left [expr {$pair_bus_left + 2.0}] $input_buses
set row_top [expr {max($row_top, $row_y + 4 * $pair_h)}]

set x [expr {$pair_cx + [ring_half $pair_l $pair_nf] + $stack_ext + $gap}]
row_device xM5T sg13_hv_pmos 9.92 2 4 tailx pbias vddh vddh

# M7 lies under M6; M6's drain drop comes down through it, so M7 drops
# only pbias and vddh, right of M6
set m7_w    [mos_width sg13_hv_pmos 2 30]
set m7_cx   [expr {$plan_x(xM6) - 2.0 + $m7_w / 2.0}]
set m7_h    [mos_height sg13_hv_pmos 10.875]
set m7_buses {}
for {set i 0} {$i < 2} {incr i} {
    lappend m7_buses {*}[mos xM7_$i sg13_hv_pmos 10.875 2 30 $m7_cx [expr {$row_y + ($i + 0.5) * $m7_h}] \
        out pbias vddh vddh]
}
drops {pbias vddh} [expr {$m6_cx + $m6_half + 1.0}] [expr {$m7_cx + [ring_half 2 30]}] $m7_buses
set row_top [expr {max($row_top, $row_y + 2 * $m7_h)}]
set right_edge [expr {max($right_edge, $m7_cx + $m7_w / 2.0 + $gap)}]

set row_y [channel 2 [expr {$row_top + 1.0}] {tail inp inn tailx pbias vddh vss}]

# ----------------------------------------------------------------------------
# Row 1: M3, cascodes, loads, output stage
# ----------------------------------------------------------------------------

# M10R fills the room left of M3
set row_top $row_y
set x 0.0
row_device xM10R sg13_hv_pmos 6.525 2 2 vz  pbias vddh vddh

# M3A/M3B share source and gate, so they interleave as pairs
set m3_cy [expr {$row_y + [mos_height sg13_hv_nmos 14] / 2.0}]
lassign [finger_row xM3 sg13_hv_nmos 14 2 \
    [pair_strips vss {fold_a fold_b fold_b fold_a fold_a fold_b fold_b fold_a}] \
    [list dummy {*}[lrepeat 16 {top nbias}] dummy] {vss fold_a fold_b} vss $m3_cx $m3_cy $stack_ext bus 1.5] m3_buses
drops {nbias vss} [expr {$m3_cx - 10}] [expr {$m3_cx + 10}] $m3_buses
set row_top [expr {max($row_top, $row_y + [mos_height sg13_hv_nmos 14])}]

# Fold straps through the trim row, the pair and M3
set stack_buses [concat $trim_buses $input_buses $m3_buses]
drop fold_b $strap_b $stack_buses
drop fold_a $strap_a $stack_buses

# The cascodes, loads and MZ hang from the top of the row, under
# channel 1, so their drops are short; M6 sets the row height.
set row1_base $row_y
set m6_h      [mos_height sg13_hv_nmos 14.29]
set row1_top  [expr {$row1_base + 2 * $m6_h}]

# M4A/M4B and M9A/M9B have no common terminal: A B B A units
set row_y [expr {$row1_top - [mos_height sg13_hv_nmos 10]}]
foreach unit {A B B A} index {0 0 1 1} {
    set x $plan_x(xM4${unit}_$index)
    set drain [expr {$unit eq "A" ? "za" : "o1"}]
    set source [expr {$unit eq "A" ? "fold_a" : "fold_b"}]
    row_device xM4${unit}_$index sg13_hv_nmos 10 0.6 5 $drain vcn $source vss
}
set row_y [expr {$row1_top - [mos_height sg13_hv_pmos 7.5]}]
foreach unit {A B B A} index {0 0 1 1} {
    set x $plan_x(xM9${unit}_$index)
    set drain [expr {$unit eq "A" ? "ya" : "o1"}]
    set source [expr {$unit eq "A" ? "xa" : "xb"}]
    row_device xM9${unit}_$index sg13_hv_pmos 7.5 0.45 2 $drain za $source vddh
}

set m8_cx [expr {$plan_x(xM8) + $plan_w(xM8) / 2.0}]
lassign [finger_row xM8 sg13_hv_pmos 7.5 0.6 {vddh vddh xa vddh xb vddh vddh} \
    [list dummy {*}[lrepeat 4 {top ya}] dummy] {vddh xa xb} vddh $m8_cx \
    [expr {$row_y + [mos_height sg13_hv_pmos 7.5] / 2.0}] 0.3 bus 1.5] m8_buses
set half [ring_half 0.6 6]
drops {ya xa xb vddh} [expr {$m8_cx - $half}] [expr {$m8_cx + $half}] $m8_buses

# RC stands upright; each end rises to its track on its own side
set rc_l 23
set rc_x [snap [expr {$plan_x(xRC) + 1.5}]]
set row_y $row1_base
set rc_y [snap [expr {$row_y + $rc_l / 2.0 + 1.0}]]
place xRC rppd $rc_x $rc_y [list w 1 l $rc_l bar 0]
foreach net {ya za} sign {1 -1} {
    set y [snap [expr {$rc_y + $sign * ($rc_l / 2.0 + 0.24)}]]
    set side [snap [expr {$rc_x + $sign * 1.0}]]
    rect metal2 $side [expr {$y - 0.15}] [expr {$rc_x - $sign * 0.1}] [expr {$y + 0.15}]
    via2 $side $y
    lappend pending [list $net $side $y]
}
set row_top [expr {max($row_top, $rc_y + $rc_l / 2.0 + 1.0)}]

set x $plan_x(xMZ)
set row_y [expr {$row1_top - [mos_height sg13_hv_nmos 4.5]}]
row_device xMZ sg13_hv_nmos 4.5 0.45 2 cz vz o1 vss
set row_y $row1_base

# M6's drain drop also joins M7's drain buses below
set m6_buses {}
for {set i 0} {$i < 2} {incr i} {
    lappend m6_buses {*}[mos xM6_$i sg13_hv_nmos 14.29 0.45 25 $m6_cx [expr {$row_y + ($i + 0.5) * $m6_h}] \
        out o1 vss vss 0.3 [list [expr {$m6_cx - $m6_half - 0.3}] [expr {$m6_cx - $m6_half + 1.6}]]]
}
drops {o1 out vss} [expr {$m6_cx - $m6_half}] [expr {$m6_cx + $m6_half}] [concat $m6_buses $m7_buses]
set row_top [expr {max($row_top, $row_y + 2 * $m6_h)}]

set x $plan_x(xM11)
row_device xM11 sg13_hv_nmos 14.29 0.45 1 ra ra vss vss
row_device xM10 sg13_hv_nmos 1.42  1    1 vz vz ra  vss

# Cascode gate bias, beside the spines that carry its nets to the divider
row_device xM14 sg13_hv_nmos 14.29 0.45 2 rb  rb    vss  vss
row_device xM12 sg13_hv_nmos 1.07  2    1 ztc ztc   rb   vss
row_device xM13 sg13_hv_pmos 6.2   2    4 ztc pbias vddh vddh
set right_edge [expr {max($right_edge, $x)}]

# Empty tracks keep fold_a, fold_b and o1 apart
set channel1_nets {fold_a - fold_b - o1 - za ya xa xb cz out vz ra vcn ztc rb nbias pbias hi lo vddh vss}
set channel1_base [expr {$row_top + 1.0}]
set cap_y [expr {[channel 1 $channel1_base $channel1_nets] + 3.0}]

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# Each plate comes down to its track on a metal5 strip; the top plate
# first drops to metal5 through TopVia1 below the bottom plate. Cc ends
# up over MZ and M6.

set x 0.0
foreach {name side top_net bottom_net} {
    xCNB    26    nbias vss
    xCPB_0  25.46 vddh  pbias
    xCPB_1  25.46 vddh  pbias
    xCDH    26    hi    vss
    xCDL    26    lo    vss
    xCC_0   24.04 out   cz
    xCC_1   24.04 out   cz
} {
    set plate [expr {$side / 2.0 + 0.6}]
    set cx [snap [expr {$x + $plate}]]
    set cy [snap [expr {$cap_y + $plate}]]
    place $name cap_cmim $cx $cy [list w $side l $side]

    set bottom_x [snap [expr {$cx - $plate + 2.0}]]
    set y [expr {$track_y(1,$bottom_net)}]
    rect metal5 [expr {$bottom_x - 0.5}] [expr {$y - 0.145}] [expr {$bottom_x + 0.5}] [expr {$cy - $plate + 1.0}]
    via4 $bottom_x $y
    track_point 1 $bottom_net $bottom_x

    set top_x [snap [expr {$cx + $plate - 3.0}]]
    set pad_y [snap [expr {$cy - $plate - 1.3}]]
    rect metal6 [expr {$top_x - 0.9}] [expr {$pad_y - 0.9}] [expr {$top_x + 0.9}] [expr {$cy - $side / 2.0 + 2.0}]
    rect metal5 [expr {$top_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$top_x + 0.5}] [expr {$pad_y + 0.5}]
    rect via5 [expr {$top_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$top_x + 0.31}] [expr {$pad_y + 0.31}]
    set y $track_y(1,$top_net)
    rect metal5 [expr {$top_x - 0.5}] [expr {$y - 0.145}] [expr {$top_x + 0.5}] [expr {$pad_y + 0.5}]
    via4 $top_x $y
    track_point 1 $top_net $top_x

    set x [expr {$x + 2 * $plate + 3.0}]
}

# ----------------------------------------------------------------------------
# Spines and the divider
# ----------------------------------------------------------------------------
# Only static nets have spines; the signal nets stay in their channel.

set spine_nets {vss vddh tailx pbias vcn ztc rb vz hi lo vref}
set spine_x0 [expr {$right_edge + 1.0}]
set i 0
foreach net $spine_nets {
    set spine($net) [snap [expr {$spine_x0 + $i * 0.8}]]
    set spine_low($net)  {}
    set spine_high($net) {}
    incr i
}

proc spine_point {net y} {
    global spine_low spine_high
    if {$spine_low($net) eq {} || $y < $spine_low($net)} {set spine_low($net) $y}
    if {$spine_high($net) eq {} || $y > $spine_high($net)} {set spine_high($net) $y}
}

foreach key [array names track_y] {
    lassign [split $key ,] index net
    if {![info exists spine($net)] || ![info exists track_x($key)]} continue
    via3 $spine($net) $track_y($key)
    track_point $index $net $spine($net)
    spine_point $net $track_y($key)
}

set resistor_x0 [snap [expr {$spine_x0 + [llength $spine_nets] * 0.8 + 3.0}]]
set resistor_y  [snap [expr {$channel1_base / 2.0 + 6.0}]]

# RVT and RVB are rows of bars at the generator's 0.98 um pitch, joined
# head to head on metal2 into one chain: ztc, five bars of RVT, vcn, three
# bars of RVB, rb. Each chain end leaves above or below the rings, clear
# of the joins.
set bar_pitch 0.98
set rvt_x [snap [expr {$resistor_x0 + 2.95}]]
set rvb_x [snap [expr {$rvt_x + 2.95 + 1.0 + 1.97}]]
place xRVT rppd $rvt_x $resistor_y [list w 0.5 l 27 bar 0 nx 5]
place xRVB rppd $rvb_x $resistor_y [list w 0.5 l 28 bar 0 nx 3]

proc bar_end {cx count l bar sign} {
    global bar_pitch resistor_y
    list [snap [expr {$cx + ($bar - ($count - 1) / 2.0) * $bar_pitch}]] \
        [snap [expr {$resistor_y + $sign * ($l / 2.0 + 0.24)}]]
}

proc bar_join {cx count l first sign} {
    global bar_pitch
    lassign [bar_end $cx $count $l $first $sign] x0 y
    rect metal2 [expr {$x0 - 0.18}] [expr {$y - 0.185}] [expr {$x0 + $bar_pitch + 0.18}] [expr {$y + 0.185}]
}

foreach {first sign} {0 1 1 -1 2 1 3 -1} {
    bar_join $rvt_x 5 27 $first $sign
}
foreach {first sign} {0 -1 1 1} {
    bar_join $rvb_x 3 28 $first $sign
}

lassign [bar_end $rvt_x 5 27 0 -1] x y
rect metal2 $spine(ztc) [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
via2 $spine(ztc) $y
spine_point ztc $y

set vcn_y [snap [expr {$resistor_y + 16.0}]]
lassign [bar_end $rvt_x 5 27 4 1] x y
rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$vcn_y + 0.15}]
lassign [bar_end $rvb_x 3 28 0 1] x_end y_end
rect metal2 [expr {$x_end - 0.15}] $y_end [expr {$x_end + 0.15}] [expr {$vcn_y + 0.15}]
rect metal2 $spine(vcn) [expr {$vcn_y - 0.15}] [expr {$x_end + 0.15}] [expr {$vcn_y + 0.15}]
via2 $spine(vcn) $vcn_y
spine_point vcn $vcn_y

set rb_y [snap [expr {$resistor_y - 16.5}]]
lassign [bar_end $rvb_x 3 28 2 -1] x y
rect metal2 [expr {$x - 0.15}] [expr {$rb_y - 0.15}] [expr {$x + 0.15}] $y
rect metal2 $spine(rb) [expr {$rb_y - 0.15}] [expr {$x + 0.15}] [expr {$rb_y + 0.15}]
via2 $spine(rb) $rb_y
spine_point rb $rb_y

# The divider's bodies stand upright; pad heights are staggered so that
# every metal2 stub to a spine passes only resistor bodies
set resistor_x0 [snap [expr {$rvb_x + 1.97 + 3.0}]]
foreach {name w l column offset top_net bottom_net} {
    xRDT 0.5 88   0 0    vref hi
    xRDM 0.5 17.2 1 30   hi   lo
    xRDB 0.5 88   2 2    lo   vss
} {
    set rx [snap [expr {$resistor_x0 + $column * 4.0}]]
    set ry [snap [expr {$resistor_y + $offset}]]
    place $name rppd $rx $ry [list w $w l $l bar 0]
    foreach net [list $top_net $bottom_net] sign {1 -1} {
        set y [snap [expr {$ry + $sign * ($l / 2.0 + 0.24)}]]
        rect metal2 $spine($net) [expr {$y - 0.15}] [expr {$rx + 0.1}] [expr {$y + 0.15}]
        via2 $spine($net) $y
        spine_point $net $y
    }
}

foreach net $spine_nets {
    rect metal3 [expr {$spine($net) - 0.15}] [expr {$spine_low($net) - 0.2}] \
        [expr {$spine($net) + 0.15}] [expr {max($spine_high($net) + 0.2, $spine_low($net) + 0.8)}]
}

draw_tracks

# ----------------------------------------------------------------------------
# Port and probe labels
# ----------------------------------------------------------------------------

foreach net {vddh vss inp inn out pbias nbias trim_h[4] trim_h[3] trim_h[2] trim_h[1] trim_h[0] hi lo o1
        tail fold_a fold_b xa xb ya za vcn} {
    foreach index {1 2 3} {
        if {[info exists track_x($index,$net)]} break
    }
    track_label $index $net
}
box values $spine(vref)um [snap [expr {$spine_high(vref) - 0.1}]]um $spine(vref)um [snap [expr {$spine_high(vref) - 0.1}]]um
label vref c metal3

write_cell driver
