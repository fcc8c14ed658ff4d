# ============================================================================
# all.tcl   runs every tcltest file of the project
# ============================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tests tcltest.log]
file mkdir [file dirname $log]
file delete $log
tcltest::configure -testdir $here -tmpdir [file dirname $log] -file *.test -outfile $log -verbose e
tcltest::runAllTests

set channel [open $log]
set report [read $channel]
close $channel
puts -nonewline $report

# Plain closing line for CI
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $report -> total passed skipped failed]} {
    puts "tests: no tcltest summary in $log"
    exit 1
}
if {[regexp {Test files exiting with errors:} $report] || [regexp {Error in} $report]} {
    puts "tests: a test file stopped with an error"
    exit 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $total == 0}]
