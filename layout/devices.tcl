# ============================================================================
# devices.tcl   drawing procedures shared by the block layouts
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Every coordinate is in um and is snapped to the 5 nm grid.

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set left   [snap [expr {min($x0, $x1)}]]
    set right  [snap [expr {max($x0, $x1)}]]
    set bottom [snap [expr {min($y0, $y1)}]]
    set top    [snap [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect metal5 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {name type x y parameters} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $parameters]
    select cell $name
    lassign [box values] left bottom right top
    set dx [snap [expr {$x - ($left + $right) / 2.0}]]
    set dy [snap [expr {$y - ($bottom + $top) / 2.0}]]
    move to [snap [expr {$left + $dx}]]um [snap [expr {$bottom + $dy}]]um
    select clear
}

# ----------------------------------------------------------------------------
# Bus bookkeeping
# ----------------------------------------------------------------------------
# A bus is {net y left right} on metal2. A drop is a metal3 line at one x
# from every bus of its net up to the net's track in the channel above.

set buses   {}
set pending {}

proc bus {net y left right {height 0.29}} {
    global buses
    rect metal2 $left [expr {$y - $height / 2}] $right [expr {$y + $height / 2}]
    lappend buses [list $net $y $left $right]
}

proc drop {net x group_buses} {
    global pending
    set low {}
    foreach item $group_buses {
        lassign $item bus_net y left right
        if {$bus_net ne $net || $x < $left + 0.15 || $x > $right - 0.15} continue
        via2 $x $y
        if {$low eq {} || $y < $low} {set low $y}
    }
    if {$low eq {}} {error "drop of $net at $x meets no bus"}
    lappend pending [list $net $x $low]
}

# Spread the drops of a group over its width, one for each distinct net
proc drops {nets left right group_buses} {
    set distinct {}
    foreach net $nets {
        if {$net ni $distinct} {lappend distinct $net}
    }
    set count [llength $distinct]
    set span  [expr {$right - $left - 0.6}]
    set step  [expr {$count > 1 ? $span / ($count - 1) : 0}]
    if {$count > 1 && $step < 0.45} {error "no room for $count drops"}
    set index 0
    foreach net $distinct {
        drop $net [snap [expr {$left + 0.3 + $index * $step}]] $group_buses
        incr index
    }
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------
# Metal4 tracks run in the channel above each row, one per net. A channel
# takes the pending drops of the rows below it up to their tracks.

set track_pitch 0.6
array set track_y {}
array set track_x {}

proc channel {index base nets} {
    global track_y track_pitch pending
    set i 0
    foreach net $nets {
        set track_y($index,$net) [snap [expr {$base + 0.5 + $i * $track_pitch}]]
        incr i
    }
    foreach item $pending {
        lassign $item net x low
        if {![info exists track_y($index,$net)]} {error "channel $index has no track for $net"}
        set y $track_y($index,$net)
        rect metal3 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        via3 $x $y
        track_point $index $net $x
    }
    set pending {}
    return [snap [expr {$base + 0.5 + $i * $track_pitch + 0.5}]]
}

proc track_point {index net x} {
    global track_x
    lappend track_x($index,$net) $x
}

proc draw_tracks {} {
    global track_y track_x
    foreach key [array names track_x] {
        set xs    [lsort -real $track_x($key)]
        set y     $track_y($key)
        set left  [expr {[lindex $xs 0] - 0.15}]
        set right [expr {max([lindex $xs end] + 0.15, $left + 1.0)}]
        rect metal4 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}

# Label at the left end of a net's track
proc track_label {index net} {
    global track_y track_x
    set lx [snap [lindex [lsort -real $track_x($index,$net)] 0]]
    box values ${lx}um $track_y($index,$net)um ${lx}um $track_y($index,$net)um
    label $net c metal4
}

proc write_cell {name} {
    select top cell
    puts "$name bounding box [box values]"
    gds write $name.gds
    quit -noprompt
}

# ----------------------------------------------------------------------------
# MOS geometry of the kit's generator
# ----------------------------------------------------------------------------
# Strip k sits at (k - nf/2) pitch, gate bars at w/2 + 0.14 to 0.30, the
# guard ring's metal1 ends 0.59 beyond the outer strips and w/2 + 0.67 up.

proc pitch {l} { return [expr {$l + 0.38}] }

proc strip_x {cx l nf k} {
    return [snap [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]]
}

proc ring_half {l nf} { return [expr {$nf * [pitch $l] / 2.0 + 0.59}] }

proc overhang {type} {
    return [expr {[string match *pmos $type] ? 0.69 : 0.34}]
}

proc mos_width {type l nf {ext 0.3}} {
    return [expr {2 * ([ring_half $l $nf] + max([overhang $type], $ext))}]
}

proc mos_height {type w} {
    return [expr {$w + 2 * (0.67 + [overhang $type])}]
}

# Ring tie: widen the bottom of the guard ring and put a bus over it
proc ring_bus {net cx cy w l nf ext} {
    set half [ring_half $l $nf]
    set y    [snap [expr {$cy - $w / 2.0 - 0.665}]]
    rect metal1 [expr {$cx - $half}] [expr {$cy - $w / 2.0 - 0.81}] [expr {$cx + $half}] [expr {$cy - $w / 2.0 - 0.51}]
    set count [expr {max(2, int(2 * $half / 3.0))}]
    for {set i 0} {$i < $count} {incr i} {
        via1 [snap [expr {$cx - $half + 0.4 + $i * (2 * $half - 0.8) / ($count - 1)}]] $y
    }
    bus $net $y [expr {$cx - $half - $ext}] [expr {$cx + $half + $ext}] 0.2
}

# Height of the strip bus at index; on wide fingers the first bus starts
# a quarter in, clear of the gate bus
proc strip_bus_y {cy w index pitch} {
    set first [expr {$w >= 3.0 ? $w / 4.0 : $w / 2.0 - 0.245}]
    return [snap [expr {$cy + $first - $index * $pitch}]]
}

# Strip vias onto the buses, which run over the fingers in the order given
proc strip_buses {cx cy w l nf strips order ext {pitch 0.52}} {
    set half   [ring_half $l $nf]
    set height [expr {$pitch != 0.52 ? 0.2 : 0.29}]
    set index 0
    foreach net $order {
        set y($net) [strip_bus_y $cy $w $index $pitch]
        bus $net $y($net) [expr {$cx - $half - $ext}] [expr {$cx + $half + $ext}] $height
        incr index
    }
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [strip_x $cx $l $nf $k] $y([lindex $strips $k])
    }
}

# Wide metal2 plate between bottom and top over a device's strips, with a
# column of via1 on every strip of its net, for a low-resistance path. The
# column is aligned on anchor, the height of a strip bus already drawn
# under the plate, so that it shares that bus's vias.
proc strip_plate {net cx l nf strips bottom top left right anchor} {
    global buses
    rect metal2 $left $bottom $right $top
    set first [expr {$anchor - floor(($anchor - $bottom - 0.15) / 0.48) * 0.48}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $strips $k] ne $net} continue
        set x [strip_x $cx $l $nf $k]
        for {set y $first} {$y <= $top - 0.15 + 1e-9} {set y [expr {$y + 0.48}]} {
            via1 $x [snap $y]
        }
    }
    lappend buses [list $net [snap [expr {($bottom + $top) / 2.0}]] $left $right]
}

# ----------------------------------------------------------------------------
# Plain device: tied gates, source and drain buses, ring bus
# ----------------------------------------------------------------------------

# options: more generator parameters, such as botc 0. flip puts the drain
# on the odd strips, which mirrors a device of odd finger count while its
# buses keep their order.
proc mos {name type w l nf cx cy drain gate source bulk {ext 0.3} {gate_span {}} {options {}} {flip 0}} {
    place $name $type $cx $cy [list w $w l $l nf $nf guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$options]
    set half  [ring_half $l $nf]
    set left  [expr {$cx - $half - $ext}]
    set right [expr {$cx + $half + $ext}]
    set first [strip_x $cx $l $nf 0]
    set last  [strip_x $cx $l $nf $nf]
    global buses
    set mark [llength $buses]

    # gate bar; a short gate bus keeps a large gate off the drain bus
    set gate_y [snap [expr {$cy + $w / 2.0 + 0.22}]]
    rect metal1 $first [expr {$cy + $w / 2.0 + 0.115}] $last [expr {$cy + $w / 2.0 + 0.33}]

    # the kit's lower gate bar of one short finger is under the metal1
    # minimum area, so it is drawn as tall as the upper one
    if {($last - $first) * 0.16 < 0.09} {
        rect metal1 $first [expr {$cy - $w / 2.0 - 0.115}] $last [expr {$cy - $w / 2.0 - 0.33}]
    }
    set gate_left  $left
    set gate_right $right
    if {$gate_span ne {}} {
        lassign $gate_span gate_left gate_right
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [snap [expr {([strip_x $cx $l $nf $i] + [strip_x $cx $l $nf [expr {$i + 1}]]) / 2.0}]]
        if {$gx - 0.145 >= $gate_left && $gx + 0.145 <= $gate_right} {
            via1 $gx $gate_y
        }
    }
    bus $gate $gate_y $gate_left $gate_right 0.2

    # source and drain
    if {$w >= 1.0} {
        # wide fingers: thin buses a quarter in from the ends, clear of
        # the gate and ring buses
        set top [expr {$w / 2.0 - 0.07}]
        set height 0.29
        set drain_y  [snap [expr {$cy + $top - 0.175}]]
        set source_y [snap [expr {$cy - $top + 0.175}]]
        if {$w >= 3.0} {
            set height 0.2
            set drain_y  [snap [expr {$cy + $w / 4.0}]]
            set source_y [snap [expr {$cy - $w / 4.0}]]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            via1 [strip_x $cx $l $nf $k] [expr {($k + $flip) % 2 ? $source_y : $drain_y}]
        }
        bus $drain  $drain_y  $left $right $height
        bus $source $source_y $left $right $height
    } else {
        # too short for two buses: drain leaves left, source right
        via1 $first $cy
        via1 $last  $cy
        if {$flip} {
            lassign [list $drain $source] source drain
        }
        bus $drain  $cy $left [expr {$first + 0.145}]
        bus $source $cy [expr {$last - 0.145}] $right
    }

    ring_bus $bulk $cx $cy $w $l $nf $ext
    return [lrange $buses $mark end]
}

# ----------------------------------------------------------------------------
# Finger row: one diffusion, per-strip nets, per-finger gates
# ----------------------------------------------------------------------------
# gates holds one entry per finger: "top NET" or "bottom NET" (pad and bus),
# "drop NET" (own drop from the top pad) or "dummy" (tied to the outer strip).

proc finger_row {name type w l strips gates order bulk cx cy {ext 0.3} {tie bus} {pitch 0.52}} {
    set nf [llength $gates]
    place $name $type $cx $cy [list w $w l $l nf $nf guard 1 conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0]
    global buses
    set mark  [llength $buses]
    set half  [ring_half $l $nf]
    set left  [expr {$cx - $half - $ext}]
    set right [expr {$cx + $half + $ext}]
    set finger_drops {}

    strip_buses $cx $cy $w $l $nf $strips $order $ext $pitch

    set pad_low  [expr {$w / 2.0 + 0.115}]
    set pad_high [expr {$w / 2.0 + 0.33}]
    set pad_y    [expr {$w / 2.0 + 0.22}]

    # Short gates narrow the pads to keep the metal1 space between fingers.
    # A narrow pad is under the metal1 minimum area, so neighbours with one
    # gate net share a bar and a dummy is tied on both sides.
    set pad_half [snap [expr {min(0.275, ([pitch $l] - 0.18) / 2.0)}]]
    set narrow   [expr {$pad_half < 0.275}]
    set dummy_sides [expr {$narrow ? {-1 1} : {-1}}]
    set top_nets {}
    set bottom_nets {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [snap [expr {([strip_x $cx $l $nf $i] + [strip_x $cx $l $nf [expr {$i + 1}]]) / 2.0}]]
        rect metal1 [expr {$x - $pad_half}] [expr {$cy + $pad_low}] [expr {$x + $pad_half}] [expr {$cy + $pad_high}]
        rect metal1 [expr {$x - $pad_half}] [expr {$cy - $pad_low}] [expr {$x + $pad_half}] [expr {$cy - $pad_high}]
        lassign [lindex $gates $i] kind net
        switch $kind {
            top {
                via1 $x [snap [expr {$cy + $pad_y}]]
                set top_nets $net
            }
            bottom {
                via1 $x [snap [expr {$cy - $pad_y}]]
                set bottom_nets $net
            }
            drop {
                set y [snap [expr {$cy + $pad_y}]]
                via1 $x $y
                rect metal2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.3}]
                lappend finger_drops [list $net $x $y]
            }
            dummy {
                set outer [strip_x $cx $l $nf [expr {$i == 0 ? 0 : $nf}]]
                foreach sign $dummy_sides {
                    rect metal1 $outer [expr {$cy + $sign * $pad_high}] $x [expr {$cy + $sign * $pad_low}]
                    rect metal1 [expr {$outer - 0.13}] [expr {$cy + $sign * $pad_high}] [expr {$outer + 0.13}] [expr {$cy + $sign * ($w / 2.0 - 0.07)}]
                }
            }
        }
        set next [lindex $gates [expr {$i + 1}] 1]
        if {$narrow && $kind ne "dummy" && $net eq $next} {
            set next_x [snap [expr {([strip_x $cx $l $nf [expr {$i + 1}]] + [strip_x $cx $l $nf [expr {$i + 2}]]) / 2.0}]]
            rect metal1 $x [expr {$cy + $pad_low}] $next_x [expr {$cy + $pad_high}]
            rect metal1 $x [expr {$cy - $pad_low}] $next_x [expr {$cy - $pad_high}]
        }
    }
    if {$top_nets ne {}} {
        bus $top_nets [snap [expr {$cy + $pad_y}]] $left $right 0.2
    }
    if {$bottom_nets ne {}} {
        bus $bottom_nets [snap [expr {$cy - $pad_y}]] $left $right 0.2
    }

    if {$tie eq "bus"} {
        ring_bus $bulk $cx $cy $w $l $nf $ext
    } else {
        strip_tie $cx $cy $w $l $nf $order $bulk $pitch
    }
    foreach item $finger_drops {
        lassign $item net x y
        lappend buses [list $net $y [expr {$x - 0.2}] [expr {$x + 0.2}]]
    }
    return [list [lrange $buses $mark end] $finger_drops]
}

# Ring tie through the outer strips: a metal1 jumper from each side of the
# ring to the outer strip, on the bulk bus. A well that is its own source
# needs no ring bus running beside the gate pads.
proc strip_tie {cx cy w l nf order bulk pitch} {
    set half [ring_half $l $nf]
    set y    [strip_bus_y $cy $w [lsearch $order $bulk] $pitch]
    foreach edge [list [expr {$cx - $half + 0.05}] [expr {$cx + $half - 0.05}]] \
            strip [list [strip_x $cx $l $nf 0] [strip_x $cx $l $nf $nf]] {
        rect metal1 $edge [expr {$y - 0.105}] $strip [expr {$y + 0.105}]
    }
}

# Strip nets of a row of drain-sharing pairs with one dummy at each end
proc pair_strips {outer drains} {
    set strips [list $outer $outer]
    foreach drain $drains {
        lappend strips $drain $outer
    }
    lappend strips $outer
    return $strips
}
