#!/usr/bin/env tclsh
# ============================================================================
# gen_schematic.tcl   writes an xschem schematic from a cell's device list
# ============================================================================
#
# Usage: tclsh gen_schematic.tcl CELL.cell   (writes CELL.sch beside it)
# The device list is Tcl: title, port, mos, cmim, rppd, rsil, wire_load,
# note and column. Nets connect through labels on every pin. A cell with a
# drawing (CELL.draw) is drawn by draw_schematic.tcl instead.

namespace eval schematic {
    variable lines {}
    variable labels 0
    variable ports 0
    variable column 0
    variable row 0
    variable per_row 6
}

proc schematic::emit {text} {
    variable lines
    lappend lines $text
}

proc schematic::label {x y net {flip 1}} {
    variable labels
    incr labels
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$labels lab=$net}"
}

# Next free place on the grid
proc schematic::place {} {
    variable column
    variable row
    variable per_row
    set x [expr {$column * 420}]
    set y [expr {$row * 300}]
    incr column
    if {$column >= $per_row} {
        set column 0
        incr row
    }
    return [list $x $y]
}

proc schematic::reason {x y text} {
    emit "T {$text} [expr {$x + 40}] [expr {$y - 60}] 0 0 0.2 0.2 {}"
}

# Diffusion strips are the model's z1 (0.34 um) at the two outer ends and
# z2 (0.38 um) between fingers. The source takes both outer strips when
# the finger count is even.
proc schematic::junction {w ng} {
    set width [expr {[string trimright $w u] / double($ng)}]
    set inner [expr {$ng - 1}]
    if {$ng % 2 == 0} {
        set source [list 2 [expr {$inner / 2}]]
        set drain [list 0 [expr {$inner - $inner / 2}]]
    } else {
        set source [list 1 [expr {$inner / 2}]]
        set drain [list 1 [expr {$inner / 2}]]
    }
    set result {}
    foreach {area perimeter} {as ps ad pd} strips [list $source $drain] {
        lassign $strips outer shared
        set length [expr {$outer * 0.34 + $shared * 0.38}]
        lappend result [format "%s=%.4gp" $area [expr {$width * $length}]]
        lappend result [format "%s=%.4gu" $perimeter [expr {$outer * 2.0 * ($width + 0.34) + $shared * 2.0 * ($width + 0.38)}]]
    }
    lassign $result as ps ad pd
    return "$as $ad $ps $pd"
}

# ----------------------------------------------------------------------------
# Device list commands
# ----------------------------------------------------------------------------

proc title {text} {
    schematic::emit "T {$text} -400 -420 0 0 0.3 0.3 {}"
}

proc column_break {} {
    set schematic::column 0
    incr schematic::row
}

proc port {direction net} {
    set y [expr {-350 + 30 * $schematic::ports}]
    incr schematic::ports
    schematic::emit "C {$direction.sym} -380 $y 0 0 {name=p$schematic::ports lab=$net}"
}

# kind: sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos
proc mos {kind name drain gate source bulk w l ng why} {
    lassign [schematic::place] x y
    set format {format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
    schematic::emit "C {sg13g2_pr/$kind.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=$kind spiceprefix=X\n$format [schematic::junction $w $ng]}"
    if {[string match *pmos $kind]} {
        schematic::label [expr {$x + 20}] [expr {$y - 30}] $source
        schematic::label [expr {$x + 20}] [expr {$y + 30}] $drain
    } else {
        schematic::label [expr {$x + 20}] [expr {$y - 30}] $drain
        schematic::label [expr {$x + 20}] [expr {$y + 30}] $source
    }
    schematic::label [expr {$x - 20}] $y $gate 0
    schematic::label [expr {$x + 20}] $y $bulk
    schematic::reason $x $y "$name $w/$l: $why"
}

proc cmim {name plus minus w l why} {
    lassign [schematic::place] x y
    schematic::emit "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
    schematic::label $x [expr {$y - 30}] $plus
    schematic::label $x [expr {$y + 30}] $minus
    schematic::reason $x $y "$name $w x $l: $why"
}

proc resistor {model name plus minus body w l why} {
    lassign [schematic::place] x y
    schematic::emit "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name w=$w l=$l model=$model body=$body spiceprefix=X b=0 m=1}"
    schematic::label $x [expr {$y - 30}] $plus
    schematic::label $x [expr {$y + 30}] $minus
    schematic::reason $x $y "$name $w x $l: $why"
}

proc rppd {name plus minus body w l why} {
    resistor rppd $name $plus $minus $body $w $l $why
}

proc rsil {name plus minus body w l why} {
    resistor rsil $name $plus $minus $body $w $l $why
}

proc wire_load {name net value} {
    lassign [schematic::place] x y
    schematic::emit "C {capa.sym} $x $y 0 0 {name=$name value=$value m=1}"
    schematic::label $x [expr {$y - 30}] $net
    schematic::label $x [expr {$y + 30}] vss
    schematic::reason $x $y "$name $value: wire load estimate"
}

proc note {text} {
    lassign [schematic::place] x y
    schematic::emit "T {$text} $x $y 0 0 0.2 0.2 {}"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# Sourced by draw_schematic.tcl for the junction areas only
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {$argc != 1 || ![string match *.cell [lindex $argv 0]]} {
    puts stderr "usage: tclsh gen_schematic.tcl CELL.cell"
    exit 2
}
set source_file [lindex $argv 0]
set cell [file rootname [file tail $source_file]]
if {[file exists [file rootname $source_file].draw]} {
    puts stderr "$cell.sch is drawn: tclsh draw_schematic.tcl $cell.draw"
    exit 2
}
schematic::emit {v {xschem version=3.4.7 file_version=1.2}}
schematic::emit {G {}}
schematic::emit {K {}}
schematic::emit {V {}}
schematic::emit {S {}}
schematic::emit {E {}}
schematic::emit "T {Written by gen_schematic.tcl from $cell.cell; edit the device list, not this file.} -400 -450 0 0 0.2 0.2 {}"
source $source_file
set out [open [file rootname $source_file].sch w]
puts $out [join $schematic::lines \n]
close $out
