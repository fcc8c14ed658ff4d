# ============================================================================
# schematics.test   committed schematics match their device lists
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set xschem [file normalize [file join [file dirname [info script]] .. xschem]]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach list [lsort [glob -directory $xschem *.cell]] {
    set cell [file rootname [file tail $list]]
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

cleanupTests
