# ============================================================================
# merge_units.tcl   array netlist with each bit's units merged by m
# ============================================================================

source [file join [file dirname [info script]] lib units.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh merge_units.tcl NETLIST MERGED"
    exit 1
}
lassign $argv source target

if {[catch {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set result [units::merge $text]
} message]} {
    puts stderr "merge_units: $message"
    exit 1
}
if {[dict get $result instances] == 0} {
    puts stderr "merge_units: $source holds no vector of capacitor units"
    exit 1
}

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* Written by scripts/merge_units.tcl from $source; edit the device list, not this file."
puts -nonewline $channel [dict get $result text]
close $channel
puts "merge_units: $target, [dict get $result units] units in [dict get $result instances] instances"
