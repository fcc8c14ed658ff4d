# ============================================================================
# logic_bench.tcl   SAR control bench and reset test
# ============================================================================

set root [pwd]
set build [file join $root build model]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $build logic_bench]
}
file mkdir $work

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each run's whole output goes to its log, and only the figure is printed,
# because every "name = number" line that the bench prints is judged.

proc run {name figure command} {
    global work
    set log [file join $work $name.log]
    set status [catch {exec {*}$command 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        puts stderr "logic_bench: $name did not run, see $log"
        puts stderr [join [lrange [split $output \n] end-10 end] \n]
        exit 1
    }
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        puts stderr "logic_bench: $name printed no single $figure, see $log"
        exit 1
    }
    return [lindex $values 1]
}

proc built {path} {
    if {![file isfile $path]} {
        puts stderr "logic_bench: $path is not built (make model)"
        exit 1
    }
    return $path
}

set params [file join $root tests cases model_ideal.params]
set failures [run logic_tb failures \
    [list [built [file join $build logic_tb]] +params=$params +verilator+quiet]]
set unknown [run reset_tb unknown_outputs \
    [list vvp -n [built [file join $build reset_tb.vvp]]]]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
