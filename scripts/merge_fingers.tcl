# ============================================================================
# merge_fingers.tcl   extracted netlist with its parallel fingers merged
# ============================================================================

source [file join [file dirname [info script]] lib fingers.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED MERGED"
    exit 1
}
lassign $argv source target

if {[catch {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set result [fingers::merge $text]
} message]} {
    puts stderr "merge_fingers: $message"
    exit 1
}

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* Written by scripts/merge_fingers.tcl from $source"
puts -nonewline $channel [dict get $result text]
close $channel
puts "merge_fingers: $target, [dict get $result merged] fingers merged, [dict get $result dropped] shorted dummies left out"
