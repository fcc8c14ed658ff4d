#!/usr/bin/env tclsh
# ============================================================================
# draw_schematic.tcl   writes a drawn xschem schematic from a drawing
# ============================================================================
#
# Usage: tclsh draw_schematic.tcl CELL.draw   (writes CELL.sch beside it)
# The devices, their sizes, nets and reasons come from CELL.cell beside the
# drawing, which only places them and draws the wires. Every pin, wire and
# label is checked against the nets of the device list before anything is
# written.

source [file join [file dirname [file normalize [info script]]] gen_schematic.tcl]

namespace eval drawing {
    variable devices [dict create]
    variable ports {}
    variable title ""
    variable notes {}
    variable placed [dict create]
    variable wires {}
    variable marks {}
    variable texts {}
    variable header ""
    variable orientations {
        R0 {0 0} R90 {1 0} R180 {2 0} R270 {3 0}
        MY {0 1} MX {2 1} MYR90 {1 1} MXR90 {3 1}
    }
    variable symbol_pins {
        nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pmos {S {20 -30} G {-20 0} D {20 30} B {20 0}}
        two  {P {0 -30} M {0 30}}
    }
}

# ----------------------------------------------------------------------------
# Device list, read in an interpreter of its own
# ----------------------------------------------------------------------------

proc drawing::add_device {name record} {
    variable devices
    if {[dict exists $devices $name]} {
        error "device $name is listed twice"
    }
    dict set devices $name $record
}

proc drawing::cell_title {text} {
    set drawing::title $text
}

proc drawing::cell_port {direction net} {
    lappend drawing::ports [list $direction $net]
}

proc drawing::cell_mos {kind name drain gate source bulk w l ng why} {
    set format {format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
    add_device $name [dict create \
        symbol sg13g2_pr/$kind.sym \
        pins [expr {[string match *pmos $kind] ? "pmos" : "nmos"}] \
        nets [dict create D $drain G $gate S $source B $bulk] \
        attributes "name=$name l=$l w=$w ng=$ng m=1 model=$kind spiceprefix=X\n$format [schematic::junction $w $ng]" \
        size "$w/$l ng=$ng" \
        why $why]
}

proc drawing::cell_cmim {name plus minus w l why} {
    add_device $name [dict create \
        symbol sg13g2_pr/cap_cmim.sym pins two \
        nets [dict create P $plus M $minus] \
        attributes "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X" \
        size "$w x $l" why $why]
}

proc drawing::cell_resistor {model name plus minus body w l why} {
    add_device $name [dict create \
        symbol sg13g2_pr/$model.sym pins two \
        nets [dict create P $plus M $minus] \
        attributes "name=$name w=$w l=$l model=$model body=$body spiceprefix=X b=0 m=1" \
        size "$w x $l" why $why]
}

proc drawing::cell_rppd {args} {
    cell_resistor rppd {*}$args
}

proc drawing::cell_rsil {args} {
    cell_resistor rsil {*}$args
}

proc drawing::cell_wire_load {name net value} {
    add_device $name [dict create \
        symbol capa.sym pins two \
        nets [dict create P $net M vss] \
        attributes "name=$name value=$value m=1" \
        size $value why "wire load estimate"]
}

proc drawing::cell_note {text} {
    lappend drawing::notes $text
}

proc drawing::read_cell {path} {
    set reader [interp create]
    foreach command {title port mos cmim rppd rsil wire_load note} {
        interp alias $reader $command {} drawing::cell_$command
    }
    interp alias $reader column_break {} list
    $reader eval [list source $path]
    interp delete $reader
}

# ----------------------------------------------------------------------------
# Drawing commands
# ----------------------------------------------------------------------------

# Device at x y; the caption holds name, size and reason, on the side away
# from the gate unless told (e, w, or a point and e/w for its alignment)
proc place {name x y {orientation R0} {caption {}}} {
    if {![dict exists $drawing::devices $name]} {
        error "$name is not in the device list"
    }
    if {[dict exists $drawing::placed $name]} {
        error "$name is placed twice"
    }
    if {![dict exists $drawing::orientations $orientation]} {
        error "unknown orientation $orientation"
    }
    dict set drawing::placed $name [list $x $y $orientation $caption]
}

proc pin {name pin} {
    if {![dict exists $drawing::placed $name]} {
        error "$name is not placed"
    }
    lassign [dict get $drawing::placed $name] x y orientation
    set kind [dict get $drawing::devices $name pins]
    lassign [dict get $drawing::symbol_pins $kind $pin] dx dy
    lassign [drawing::turn $orientation $dx $dy] dx dy
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

# Corner below or above the first point
proc vh {from to} {
    list [lindex $from 0] [lindex $to 1]
}

proc wire {net args} {
    set points {}
    foreach point $args {
        if {[llength $point] != 2} {
            error "wire $net: $point is not a point"
        }
        lappend points $point
    }
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lassign $from x1 y1
        lassign $to x2 y2
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        }
        if {$x1 != $x2 && $y1 != $y2} {
            error "wire $net: $from to $to is neither horizontal nor vertical"
        }
        lappend drawing::wires [list $net $x1 $y1 $x2 $y2]
    }
}

# Body tied to the source
proc tie {name} {
    set nets [dict get $drawing::devices $name nets]
    if {[dict get $nets B] ne [dict get $nets S]} {
        error "$name: body [dict get $nets B] is not its source [dict get $nets S]"
    }
    wire [dict get $nets B] [pin $name B] [pin $name S]
}

# Connection label (lab_pin), text on the given side of the point
proc label {net point {side left}} {
    set flip [expr {$side eq "right"}]
    lappend drawing::marks [list lab_pin $net $point 0 $flip]
}

# Label of a pin by the net that the device list gives it
proc label_pin {name pin {side {}}} {
    set point [pin $name $pin]
    if {$side eq ""} {
        set side [expr {[lindex $point 0] <= [lindex [dict get $drawing::placed $name] 0] ? "left" : "right"}]
    }
    label [dict get $drawing::devices $name nets $pin] $point $side
}

# Name of a wired net (lab_wire)
proc tag {net point {side left}} {
    set flip [expr {$side eq "right"}]
    lappend drawing::marks [list lab_wire $net $point 0 $flip]
}

proc port {net point {side {}}} {
    foreach entry $drawing::ports {
        lassign $entry direction name
        if {$name eq $net} {
            if {$side eq ""} {
                set side [expr {$direction eq "ipin" ? "left" : "right"}]
            }
            set natural [expr {$direction eq "ipin" ? "left" : "right"}]
            lappend drawing::marks [list $direction $net $point 0 [expr {$side ne $natural}]]
            return
        }
    }
    error "$net is no port of the device list"
}

# Title, with the line that names the generator above it
proc title_at {x y} {
    lappend drawing::texts [list $drawing::header $x [expr {$y - 40}] 0.2]
    lappend drawing::texts [list $drawing::title $x $y 0.4]
}

proc notes_at {x y width} {
    foreach note $drawing::notes {
        set lines [drawing::wrap $note $width]
        lappend drawing::texts [list [join $lines \n] $x $y 0.2]
        incr y [expr {20 * [llength $lines] + 20}]
    }
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

proc drawing::turn {orientation dx dy} {
    variable orientations
    lassign [dict get $orientations $orientation] rotation flip
    if {$flip} {
        set dx [expr {-$dx}]
    }
    switch $rotation {
        0 {return [list $dx $dy]}
        1 {return [list [expr {-$dy}] $dx]}
        2 {return [list [expr {-$dx}] [expr {-$dy}]]}
        3 {return [list $dy [expr {-$dx}]]}
    }
}

proc drawing::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}

proc drawing::on_segment {point wire} {
    lassign $point x y
    lassign $wire net x1 y1 x2 y2
    expr {$x >= min($x1, $x2) && $x <= max($x1, $x2) && $y >= min($y1, $y2) && $y <= max($y1, $y2)}
}

# ----------------------------------------------------------------------------
# Checks against the device list
# ----------------------------------------------------------------------------

proc drawing::find {parents item} {
    upvar $parents parent
    while {$parent($item) ne $item} {
        set parent($item) $parent($parent($item))
        set item $parent($item)
    }
    return $item
}

proc drawing::join_items {parents a b} {
    upvar $parents parent
    set parent([find parent $a]) [find parent $b]
}

proc drawing::check {} {
    variable devices
    variable placed
    variable wires
    variable marks
    variable ports

    set errors {}
    if {![llength $drawing::texts]} {
        lappend errors "the drawing places no title"
    }
    dict for {name record} $devices {
        if {![dict exists $placed $name]} {
            lappend errors "$name is not placed"
        }
    }
    foreach entry $ports {
        set net [lindex $entry 1]
        set count 0
        foreach mark $marks {
            if {[lindex $mark 0] eq [lindex $entry 0] && [lindex $mark 1] eq $net} {
                incr count
            }
        }
        if {$count != 1} {
            lappend errors "port $net is drawn $count times"
        }
    }

    # Items: pins, marks and wires, each with its net
    set items {}
    dict for {name position} $placed {
        dict for {pin net} [dict get $devices $name nets] {
            lappend items [list pin "$name.$pin" $net [pin $name $pin]]
        }
    }
    set index 0
    foreach mark $marks {
        lassign $mark kind net point
        lappend items [list mark "$kind $net #[incr index]" $net $point]
    }
    set index 0
    foreach wire $wires {
        lassign $wire net x1 y1 x2 y2
        lappend items [list wire "wire $net ($x1 $y1 $x2 $y2)" $net $wire]
    }
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
        set touched($i) 0
    }

    # Touching items must carry one net: points on points, points on wires,
    # wire ends on wires, and wires lying on wires
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind_a label_a net_a shape_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] kind_b label_b net_b shape_b
            set touch 0
            if {$kind_a ne "wire" && $kind_b ne "wire"} {
                set touch [expr {$shape_a eq $shape_b}]
            } elseif {$kind_a eq "wire" && $kind_b eq "wire"} {
                lassign $shape_a - ax1 ay1 ax2 ay2
                lassign $shape_b - bx1 by1 bx2 by2
                set touch [expr {[on_segment [list $ax1 $ay1] $shape_b] || [on_segment [list $ax2 $ay2] $shape_b] \
                    || [on_segment [list $bx1 $by1] $shape_a] || [on_segment [list $bx2 $by2] $shape_a]}]
            } elseif {$kind_a eq "wire"} {
                set touch [on_segment $shape_b $shape_a]
            } else {
                set touch [on_segment $shape_a $shape_b]
            }
            if {!$touch} {
                continue
            }
            if {$net_a ne $net_b} {
                lappend errors "$label_a ($net_a) touches $label_b ($net_b)"
            }
            set touched($i) 1
            set touched($j) 1
            join_items parent $i $j
        }
    }

    # Labels of one name join, as they do in xschem
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind label net
        if {$kind eq "mark"} {
            incr marks_of($net)
            if {[info exists first($net)]} {
                join_items parent $i $first($net)
            } else {
                set first($net) $i
            }
        }
    }

    # A label alone is joined by its name to the rest of the net
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind label net
        if {!$touched($i) && !($kind eq "mark" && ($marks_of($net) > 1 || [string match {*\[*:*\]*} $net]))} {
            lappend errors "$label ($net) touches nothing"
        }
        lappend groups($net) [find parent $i]
    }
    foreach net [array names groups] {
        set roots [lsort -unique $groups($net)]
        if {[llength $roots] > 1} {
            set pieces {}
            foreach root $roots {
                set members {}
                for {set i 0} {$i < $count} {incr i} {
                    if {[find parent $i] eq $root && [lindex $items $i 0] ne "wire"} {
                        lappend members [lindex $items $i 1]
                    }
                }
                lappend pieces "{[join [lrange $members 0 3] {, }]}"
            }
            lappend errors "net $net is drawn in [llength $roots] pieces: [join $pieces { }]"
        }
    }
    if {[llength $errors]} {
        error "drawing does not match the device list:\n[join $errors \n]"
    }
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

proc drawing::caption {name} {
    variable devices
    variable placed
    lassign [dict get $placed $name] x y orientation caption
    set record [dict get $devices $name]
    set lines [concat [list "$name [dict get $record size]"] [wrap [dict get $record why] 30]]
    set text [join $lines \n]

    # Default: beside the channel, away from the gate
    if {[llength $caption] == 3} {
        lassign $caption cx cy side
    } else {
        set side $caption
        if {[dict get $record pins] eq "two"} {
            if {$side eq ""} {
                set side e
            }
            set cx [expr {$x + ($side eq "e" ? 15 : -15)}]
            set cy [expr {$y - 28}]
        } else {
            lassign [turn $orientation 20 0] dx dy
            if {$side eq ""} {
                set side [expr {$dx > 0 ? "e" : "w"}]
            }

            # Clear of the labels on that side
            set gap 12
            foreach pin {D S B} {
                lassign [pin $name $pin] px py
                foreach mark $drawing::marks {
                    if {[lindex $mark 0] eq "lab_pin" && [lindex $mark 2] eq [list $px $py]
                            && ($px > $x) == ($side eq "e")} {
                        set gap 45
                    }
                }
            }
            set cx [expr {$x + $dx + ($side eq "e" ? $gap : -$gap)}]
            set cy [expr {$y + $dy - 26}]
        }
    }
    set flip [expr {$side eq "w"}]
    return "T {$text} $cx $cy 0 $flip 0.17 0.17 {}"
}

proc drawing::write {path} {
    variable devices
    variable placed
    variable wires
    variable marks
    variable texts
    variable orientations

    set lines {}
    lappend lines {v {xschem version=3.4.7 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}
    foreach entry $texts {
        lassign $entry string x y size
        lappend lines "T {$string} $x $y 0 0 $size $size {}"
    }

    # Ports first, in the order of the device list, which sets the
    # order of the subcircuit pins
    set count 0
    foreach entry $drawing::ports {
        lassign $entry direction net
        foreach mark $marks {
            lassign $mark kind name point rotation flip
            if {$kind eq $direction && $name eq $net} {
                lassign $point x y
                lappend lines "C {$kind.sym} $x $y $rotation $flip {name=p[incr count] lab=$net}"
            }
        }
    }
    dict for {name record} $devices {
        lassign [dict get $placed $name] x y orientation
        lassign [dict get $orientations $orientation] rotation flip
        lappend lines "C {[dict get $record symbol]} $x $y $rotation $flip {[dict get $record attributes] hide_texts=true}"
        lappend lines [caption $name]
    }
    set count 0
    foreach mark $marks {
        lassign $mark kind net point rotation flip
        if {$kind in {lab_pin lab_wire}} {
            lassign $point x y
            lappend lines "C {$kind.sym} $x $y $rotation $flip {name=l[incr count] lab=$net}"
        }
    }
    foreach wire $wires {
        lassign $wire net x1 y1 x2 y2
        lappend lines "N $x1 $y1 $x2 $y2 {lab=$net}"
    }

    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {$argc != 1 || ![string match *.draw [lindex $argv 0]]} {
    puts stderr "usage: tclsh draw_schematic.tcl CELL.draw"
    exit 2
}
set drawing_path [lindex $argv 0]
set cell [file rootname [file tail $drawing_path]]
set drawing::header "Written by draw_schematic.tcl from $cell.draw and the device list $cell.cell; edit those, not this file."
drawing::read_cell [file rootname $drawing_path].cell
source $drawing_path
if {[catch drawing::check message]} {
    puts stderr $message
    exit 1
}
drawing::write [file rootname $drawing_path].sch
