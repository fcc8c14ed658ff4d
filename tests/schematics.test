# ============================================================================
# schematics.test   committed schematics match their device lists
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set xschem [file normalize [file join $here .. xschem]]
set cases [file join $here cases]

proc words {line} {
    regexp -all -inline {\S+} $line
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# xschem's netlist of a schematic, written as the Makefile writes it
proc netlist {schematic directory} {
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    file mkdir [file join $env(HOME) .xschem] $directory
    set cell [file rootname [file tail $schematic]]
    exec -ignorestderr xschem -n -s -q -x \
        --rcfile [file join $root ihp-sg13g2 libs.tech xschem xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $directory -N $cell.spice $schematic
    return [slurp [file join $directory $cell.spice]]
}

# Subcircuit line and device lines of a netlist
proc devices {text} {
    if {![regexp -line {^\.subckt \S+.*$} $text subckt]} {
        error "no subcircuit in the netlist"
    }
    set lines {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ni {* .}} {
            lappend lines [join [words $line]]
        }
    }
    if {![llength $lines]} {
        error "no devices in the netlist"
    }
    return [list $subckt $lines]
}

# Lines of one side only: "- line" of the reference, "+ line" of the drawn
# netlist. An automatic net name of xschem (net1, ...) in the drawn netlist
# takes the reference's name at the same place of the same device, when
# that name is one and not drawn by its own name as well.
proc compare {reference drawn} {
    lassign [devices $reference] reference_subckt expected
    lassign [devices $drawn] drawn_subckt found

    foreach line $expected {
        set by_name([lindex [words $line] 0]) [words $line]
    }
    set named {}
    foreach line $found {
        foreach token [words $line] {
            if {![regexp {^net\d+$} $token]} {
                dict set named $token 1
            }
        }
    }
    foreach line $found {
        set tokens [words $line]
        set name [lindex $tokens 0]
        if {![info exists by_name($name)] || [llength $by_name($name)] != [llength $tokens]} {
            continue
        }
        foreach token $tokens mate $by_name($name) {
            if {[regexp {^net\d+$} $token]} {
                lappend mates($token) $mate
            }
        }
    }
    set claimed {}
    set mapping {}
    foreach token [lsort [array names mates]] {
        set names [lsort -unique $mates($token)]
        if {[llength $names] == 1 && ![dict exists $named $names] && ![dict exists $claimed $names]} {
            dict set claimed $names 1
            lappend mapping $token $names
        }
    }
    set mapped {}
    foreach line $found {
        set renamed {}
        foreach token [words $line] {
            lappend renamed [expr {[dict exists $mapping $token] ? [dict get $mapping $token] : $token}]
        }
        lappend mapped [join $renamed]
    }

    set differences {}
    if {[words $reference_subckt] ne [words $drawn_subckt]} {
        lappend differences "- $reference_subckt" "+ $drawn_subckt"
    }
    set expected [lsort $expected]
    set mapped [lsort $mapped]
    foreach line $expected {
        if {[lsearch -exact -sorted $mapped $line] < 0} {
            lappend differences "- $line"
        }
    }
    foreach line $mapped {
        if {[lsearch -exact -sorted $expected $line] < 0} {
            lappend differences "+ $line"
        }
    }
    return $differences
}

# Devices named in a comparison's lines
proc named {differences} {
    lsort -unique [lmap line $differences {lindex [words $line] 1}]
}

# Differences between the drawn schematic and the one the generator writes
# from the device list, both netlisted by xschem
proc check_drawn {schematic list scratch} {
    set cell [file rootname [file tail $list]]
    file mkdir [file join $scratch listed]
    file copy -force $list [file join $scratch listed]
    exec tclsh [file join $::xschem gen_schematic.tcl] [file join $scratch listed $cell.cell]
    set reference [netlist [file join $scratch listed $cell.sch] [file join $scratch reference]]
    set drawn [netlist $schematic [file join $scratch drawn]]
    compare $reference $drawn
}

# ----------------------------------------------------------------------------
# Committed schematics
# ----------------------------------------------------------------------------

foreach list [lsort [glob -directory $xschem *.cell]] {
    set cell [file rootname [file tail $list]]
    if {[file exists [file join $xschem $cell.draw]]} {
        test drawing-$cell "$cell.sch is what draw_schematic.tcl writes from $cell.draw" -setup {
            set scratch [makeDirectory scratch-$cell]
            file copy -force $list [file join $xschem $cell.draw] $scratch
        } -body {
            exec tclsh [file join $xschem draw_schematic.tcl] [file join $scratch $cell.draw]
            expr {[slurp [file join $scratch $cell.sch]] eq [slurp [file join $xschem $cell.sch]]}
        } -cleanup {
            removeDirectory scratch-$cell
        } -result 1

        test netlist-$cell "the drawn $cell.sch holds the devices, nets and sizes of $cell.cell" -setup {
            set scratch [makeDirectory scratch-$cell]
        } -body {
            check_drawn [file join $xschem $cell.sch] $list $scratch
        } -cleanup {
            removeDirectory scratch-$cell
        } -result {}
        continue
    }
    test schematic-$cell "$cell.sch is what $cell.cell writes" -setup {
        set scratch [makeDirectory scratch-$cell]
        file copy -force $list $scratch
    } -body {
        exec tclsh [file join $xschem gen_schematic.tcl] [file join $scratch $cell.cell]
        expr {[slurp [file join $scratch $cell.sch]] eq [slurp [file join $xschem $cell.sch]]}
    } -cleanup {
        removeDirectory scratch-$cell
    } -result 1
}

test generator-usage {the generator refuses a file that is no device list} -body {
    exec tclsh [file join $xschem gen_schematic.tcl] [file join $xschem cdac.sch]
} -returnCodes error -match glob -result {*usage*}

test generator-drawn {the generator leaves a drawn schematic alone} -setup {
    set scratch [makeDirectory scratch-drawn]
    file copy -force [file join $xschem comparator.cell] [file join $xschem comparator.draw] $scratch
} -body {
    catch {exec tclsh [file join $xschem gen_schematic.tcl] [file join $scratch comparator.cell]} message
    list [string match {*draw_schematic.tcl comparator.draw*} $message] [file exists [file join $scratch comparator.sch]]
} -cleanup {
    removeDirectory scratch-drawn
} -result {1 0}

# ----------------------------------------------------------------------------
# Planted faults in copies of the drawn schematics
# ----------------------------------------------------------------------------

foreach {cell patch culprit} {
    driver     driver_width.patch   XM6
    comparator comparator_net.patch XM_reset_tail
} {
    test netlist-caught-$cell "the check reports $culprit in a copy of $cell.sch with $patch" -setup {
        set scratch [makeDirectory scratch-$cell]
        file mkdir [file join $scratch copy xschem]
        file copy -force [file join $xschem $cell.sch] [file join $scratch copy xschem]
        exec patch -s -p1 -d [file join $scratch copy] -i [file join $cases $patch]
    } -body {
        named [check_drawn [file join $scratch copy xschem $cell.sch] [file join $xschem $cell.cell] $scratch]
    } -cleanup {
        removeDirectory scratch-$cell
    } -result $culprit
}

# ----------------------------------------------------------------------------
# Comparison on short netlists
# ----------------------------------------------------------------------------

proc deck {ports args} {
    join [concat [list "** sch_path: cell.sch" ".subckt cell $ports"] $args [list ".ends"]] \n
}

set reference [deck "a b" "XM1 a g x b nmos w=1u" "XM2 x g b b nmos w=1u" "C1 x b 1f m=1"]

test compare-same {an identical netlist has no differences} -body {
    compare $reference $reference
} -result {}

test compare-renamed {automatic net names map to the reference's names} -body {
    compare $reference [deck "a b" "XM2 net4 g b b nmos w=1u" "C1 net4 b 1f m=1" "XM1 a g net4 b nmos w=1u"]
} -result {}

test compare-width {a width differs} -body {
    compare $reference [deck "a b" "XM1 a g x b nmos w=1u" "XM2 x g b b nmos w=2u" "C1 x b 1f m=1"]
} -result {{- XM2 x g b b nmos w=1u} {+ XM2 x g b b nmos w=2u}}

test compare-swapped {a pin on another net differs} -body {
    named [compare $reference [deck "a b" "XM1 x g a b nmos w=1u" "XM2 x g b b nmos w=1u" "C1 x b 1f m=1"]]
} -result XM1

test compare-split {a net drawn in two pieces differs, though one piece is automatic} -body {
    named [compare $reference [deck "a b" "XM1 a g x b nmos w=1u" "XM2 net1 g b b nmos w=1u" "C1 x b 1f m=1"]]
} -result XM2

test compare-merged {one automatic net for two of the reference's differs} -body {
    named [compare $reference [deck "a b" "XM1 net2 g net2 b nmos w=1u" "XM2 net2 g b b nmos w=1u" "C1 net2 b 1f m=1"]]
} -result {C1 XM1 XM2}

test compare-missing {a device left out differs} -body {
    compare $reference [deck "a b" "XM1 a g x b nmos w=1u" "XM2 x g b b nmos w=1u"]
} -result {{- C1 x b 1f m=1}}

test compare-ports {the order of the subcircuit pins counts} -body {
    named [compare $reference [deck "b a" "XM1 a g x b nmos w=1u" "XM2 x g b b nmos w=1u" "C1 x b 1f m=1"]]
} -result .subckt

test compare-garbled {a netlist without a subcircuit fails} -body {
    compare $reference "XM1 a g x b nmos w=1u"
} -returnCodes error -result {no subcircuit in the netlist}

test compare-empty {a subcircuit without devices fails} -body {
    compare $reference [deck "a b"]
} -returnCodes error -result {no devices in the netlist}

cleanupTests
