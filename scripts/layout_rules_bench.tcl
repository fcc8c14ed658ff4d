# ============================================================================
# layout_rules_bench.tcl   LU.b and wide-metal figures of drawn blocks
# ============================================================================

set script [file join [file dirname [file normalize [info script]]] layout_rules.py]
set blocks $argv
set sums   {latchup_violations wide_space_violations}

proc fail {message} {
    puts stderr "layout_rules_bench: $message"
    exit 1
}

if {[llength $blocks] == 0} {
    fail "no blocks given"
}
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    fail "PYTHON_EXE is not set"
}

# ----------------------------------------------------------------------------
# Blocks of this run
# ----------------------------------------------------------------------------
# The run's netlist must hold every measured block, so that the figures
# belong to the layouts whose extraction the run simulates.

if {![info exists env(SIGNOFF_NETLIST)] || ![file readable $env(SIGNOFF_NETLIST)]} {
    fail "no netlist of the run in SIGNOFF_NETLIST"
}
set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
foreach block $blocks {
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$block\\s" $netlist]} {
        fail "$block is not in the netlist $env(SIGNOFF_NETLIST)"
    }
}

# ----------------------------------------------------------------------------
# Each block
# ----------------------------------------------------------------------------

set totals [dict create]
foreach name $sums {
    dict set totals $name 0
}
set block_lines {}

foreach block $blocks {
    set gds [file join build gds $block.gds]
    if {![file isfile $gds]} {
        fail "$gds is missing"
    }
    if {[catch {exec $env(PYTHON_EXE) $script $gds 2>@1} output]} {
        fail "$block: $output"
    }

    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\d+)$} $line -> name value]} {
            fail "$block: unparsed line '$line'"
        }
        dict set figures $name $value
        lappend block_lines "${block}_$name = $value"
    }
    foreach name $sums {
        if {![dict exists $figures $name]} {
            fail "$block: no $name in the output"
        }
        dict incr totals $name [dict get $figures $name]
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach name $sums {
    puts "$name = [dict get $totals $name]"
}
puts [join $block_lines \n]
