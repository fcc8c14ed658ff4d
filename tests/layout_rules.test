# ============================================================================
# layout_rules.test   tests of the LU.b and wide-metal spacing script
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set script    [file join $root scripts layout_rules.py]
set bench     [file join $root scripts layout_rules_bench.tcl]
set generator [file join $root tests cases make_gds_cases.py]
set scratch   [file join [temporaryDirectory] layout_rules_[pid]]
set cases     [file join $scratch cases]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A missing PYTHON_EXE raises an error in every test that runs the script,
# so those tests fail instead of being skipped.

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

proc run {args} {
    set stdout_file [file join $::scratch run.out]
    set stderr_file [file join $::scratch run.err]
    set status 0
    if {[catch {exec {*}$args >$stdout_file 2>$stderr_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    set texts {}
    foreach name [list $stdout_file $stderr_file] {
        set channel [open $name]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts]
}

proc case {name} {
    if {$::generator_status != 0} {
        error "the GDS cases were not written: $::generator_message"
    }
    return [file join $::cases $name.gds]
}

proc parse {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\d+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures that are not zero, in the printed order
proc nonzero {name args} {
    lassign [run [python] $::script [case $name] {*}$args] status stdout stderr
    if {$status != 0} {
        error "layout_rules.py failed on $name: $stderr"
    }
    set result {}
    dict for {figure value} [parse $stdout] {
        if {$value != 0} {
            lappend result $figure $value
        }
    }
    return $result
}

# Exit status set, nothing on stdout, a plain message on stderr
proc refused {args} {
    lassign [run [python] $::script {*}$args] status stdout stderr
    list [expr {$status != 0}] $stdout [string match "layout_rules: *" $stderr]
}

proc with_env {name value body} {
    set saved [array get ::env $name]
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::env($name)
        array set ::env $saved
    }
}

proc run_bench {folder {blocks {driver bias}}} {
    set here [pwd]
    cd $folder
    try {
        with_env SIGNOFF_NETLIST [file join $folder netlist.spice] {
            set result [run [info nameofexecutable] $::bench {*}$blocks]
        }
    } finally {
        cd $here
    }
    return $result
}

# A folder with the two GDS files and a run netlist holding the subcircuits
# named in blocks
proc bench_folder {name driver bias {blocks {driver bias}}} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder build gds]
    foreach block {driver bias} source [list $driver $bias] {
        if {$source ne ""} {
            file copy -force [case $source] [file join $folder build gds $block.gds]
        }
    }
    set channel [open [file join $folder netlist.spice] w]
    foreach block $blocks {
        puts $channel ".subckt $block a b\n.ends $block"
    }
    close $channel
    return $folder
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

file delete -force $scratch
file mkdir $scratch
set generator_status [catch {exec [python] $generator $cases 2>@1} generator_message]

test python-exe {PYTHON_EXE is set and imports klayout} -body {
    lindex [run [python] -c "import klayout.db"] 0
} -result 0

test cases-written {the generator writes every case} -body {
    case mixed
    llength [glob -directory $cases *.gds]
} -result 39

test figure-names {a clean layout prints every figure at zero} -body {
    lassign [run [python] $script [case lu_tie_19]] status stdout
    list $status [parse $stdout]
} -result {0 {latchup_violations 0 wide_space_violations 0 wide_space_metal1 0 wide_space_metal2 0 wide_space_metal3 0 wide_space_metal4 0 wide_space_metal5 0 wide_space_topmetal2 0}}

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

test lu-tie-19 {an N+ area whose far edge is 19 um from a tie passes} -body {
    nonzero lu_tie_19
} -result {}

test lu-tie-21 {an N+ area whose far edge is 21 um from a tie fails} -body {
    nonzero lu_tie_21
} -result {latchup_violations 1}

test lu-diagonal-19p8 {a far corner 14 um by 14 um from the tie passes} -body {
    nonzero lu_diagonal_19p8
} -result {}

test lu-diagonal-21p2 {a far corner 15 um by 15 um from the tie fails} -body {
    nonzero lu_diagonal_21p2
} -result {latchup_violations 1}

test lu-long {a 40 um area starting 1 um from the tie fails on its far part} -body {
    nonzero lu_long
} -result {latchup_violations 1}

test lu-no-contact {p+ active without a contact is no tie} -body {
    nonzero lu_no_contact
} -result {latchup_violations 1}

test lu-tie-in-nwell {p+ active inside an n-well is no substrate tie} -body {
    nonzero lu_tie_in_nwell
} -result {latchup_violations 1}

test lu-nplus-in-nwell {N+ active inside an n-well is not checked} -body {
    nonzero lu_nplus_in_nwell
} -result {}

test lu-two-far {two distant N+ areas count twice} -body {
    nonzero lu_two_far
} -result {latchup_violations 2}

# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

set wide_expected {
    metal1      wide_space_metal1
    metal1_10um wide_space_metal1
    metal3      wide_space_metal3
    metal3_10um wide_space_metal3
    topmetal2   wide_space_topmetal2
}
foreach {prefix layer_figure} $wide_expected {
    test $prefix-at-limit "$prefix: a neighbour exactly at the limit passes" -body {
        nonzero ${prefix}_at_limit
    } -result {}

    test $prefix-under "$prefix: a neighbour 10 nm under the limit fails" -body {
        nonzero ${prefix}_under
    } -result [list wide_space_violations 1 $layer_figure 1]

    test $prefix-short-run "$prefix: a close neighbour over too short a run passes" -body {
        nonzero ${prefix}_short_run
    } -result {}

    test $prefix-not-wide "$prefix: a line exactly at the width limit is not wide" -body {
        nonzero ${prefix}_not_wide
    } -result {}
}

test metal1-both-sides {close neighbours on both sides count twice} -body {
    nonzero metal1_both_sides
} -result {wide_space_violations 2 wide_space_metal1 2}

test metal1-two-wide {a gap between two wide lines counts once} -body {
    nonzero metal1_two_wide
} -result {wide_space_violations 1 wide_space_metal1 1}

test topmetal2-in-ind {TopMetal2 inside an inductor region is not checked} -body {
    nonzero topmetal2_in_ind
} -result {}

test mixed {every layer counts its own gaps} -body {
    nonzero mixed
} -result {latchup_violations 1 wide_space_violations 6 wide_space_metal1 1 wide_space_metal2 1 wide_space_metal3 2 wide_space_metal5 1 wide_space_topmetal2 1}

test hierarchy {shapes of a placed cell are flattened} -body {
    nonzero hierarchy
} -result {latchup_violations 1 wide_space_violations 1 wide_space_metal1 1}

test top-named-a {the named top cell block_a is checked} -body {
    nonzero two_tops --top block_a
} -result {latchup_violations 1}

test top-named-b {the named top cell block_b is checked} -body {
    nonzero two_tops --top block_b
} -result {}

# ----------------------------------------------------------------------------
# Files that cannot be checked
# ----------------------------------------------------------------------------

test missing-file {a missing GDS fails} -body {
    refused [file join $cases absent.gds]
} -result {1 {} 1}

test corrupt-file {a truncated GDS fails} -body {
    refused [case corrupt]
} -result {1 {} 1}

test garbage-file {a file that is no layout fails} -body {
    refused [case garbage]
} -result {1 {} 1}

test zero-bytes {an empty file fails} -body {
    refused [case zero_bytes]
} -result {1 {} 1}

test empty-cell {a top cell without shapes fails} -body {
    refused [case empty_cell]
} -result {1 {} 1}

test folder {a folder given as the GDS fails} -body {
    case mixed
    refused $cases
} -result {1 {} 1}

test two-tops {two top cells without a name fail} -body {
    refused [case two_tops]
} -result {1 {} 1}

test missing-top {a named top cell that is absent fails} -body {
    refused [case two_tops] --top block_c
} -result {1 {} 1}

test missing-kit {a PDK_ROOT without the kit fails} -body {
    set empty [file join $scratch empty_root]
    file mkdir $empty
    with_env PDK_ROOT $empty {
        refused [case mixed]
    }
} -result {1 {} 1}

test missing-layer {a layer table without Cont.drawing fails} -body {
    set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set table [file join ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set channel [open [file join $kit_root $table]]
    set text [read $channel]
    close $channel
    set removed [regsub {<name>Cont\.drawing</name>} $text {<name>Cont.removed</name>} text]

    set trimmed_root [file join $scratch trimmed_root]
    file mkdir [file dirname [file join $trimmed_root $table]]
    set channel [open [file join $trimmed_root $table] w]
    puts -nonewline $channel $text
    close $channel
    with_env PDK_ROOT $trimmed_root {
        list $removed {*}[refused [case mixed]]
    }
} -result {1 1 {} 1}

# ----------------------------------------------------------------------------
# Bench wrapper
# ----------------------------------------------------------------------------

test bench-sums {the bench sums both blocks and prints each} -body {
    lassign [run_bench [bench_folder both mixed lu_two_far]] status stdout
    set figures [parse $stdout]
    list $status [dict get $figures latchup_violations] [dict get $figures wide_space_violations] \
        [dict get $figures driver_latchup_violations] [dict get $figures bias_latchup_violations] \
        [dict get $figures driver_wide_space_metal3] [dict get $figures bias_wide_space_violations]
} -result {0 3 6 1 2 2 0}

test bench-no-bias {a missing bias GDS fails the bench} -body {
    lassign [run_bench [bench_folder no_bias mixed ""]] status stdout stderr
    list [expr {$status != 0}] $stdout [string match "*build/gds/bias.gds is missing*" $stderr]
} -result {1 {} 1}

test bench-no-driver {a missing driver GDS fails the bench} -body {
    lassign [run_bench [bench_folder no_driver "" mixed]] status stdout stderr
    list [expr {$status != 0}] $stdout [string match "*build/gds/driver.gds is missing*" $stderr]
} -result {1 {} 1}

test bench-not-run {a block missing from the run's netlist fails the bench} -body {
    lassign [run_bench [bench_folder not_run mixed mixed driver]] status stdout stderr
    list [expr {$status != 0}] $stdout [string match "*bias is not in the netlist*" $stderr]
} -result {1 {} 1}

test bench-corrupt {a corrupt GDS fails the bench} -body {
    lassign [run_bench [bench_folder corrupt mixed corrupt]] status stdout
    list [expr {$status != 0}] $stdout
} -result {1 {}}

test bench-no-blocks {the bench fails when no block is given} -body {
    lassign [run_bench [bench_folder no_blocks mixed mixed] {}] status stdout stderr
    list [expr {$status != 0}] $stdout [string match "*no blocks given*" $stderr]
} -result {1 {} 1}

test bench-no-python {the bench fails without PYTHON_EXE} -body {
    set folder [bench_folder no_python mixed mixed]
    python
    with_env PYTHON_EXE "" {
        lassign [run_bench $folder] status stdout
    }
    list [expr {$status != 0}] $stdout
} -result {1 {}}

file delete -force $scratch
cleanupTests
