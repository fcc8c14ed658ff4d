# ============================================================================
# ngspice.tcl   one ngspice process driven through a pipe
# ============================================================================

namespace eval ngspice {
    variable marker @@rivet-ready@@
}

proc ngspice::start {deck log} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    set channel [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    set logfile [open $log w]
    set session [dict create channel $channel log $logfile]
    command $session "echo started"
    return $session
}

# Sends one command and returns what ngspice printed before the marker.
# Any ngspice error voids the run.
proc ngspice::command {session text} {
    variable marker
    set channel [dict get $session channel]
    set logfile [dict get $session log]
    puts $channel $text
    puts $channel "echo $marker"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice: the process ended during '$text'"
        }
        puts $logfile $line
        if {$line eq $marker} {
            break
        }
        append output $line \n
    }
    flush $logfile
    set line [failure $output]
    if {$line ne ""} {
        error "ngspice: '$line' during '$text'"
    }
    return $output
}

# First line of ngspice output that voids a run, or an empty string
proc ngspice::failure {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [string match -nocase "*simulation interrupted*" $line] \
                || [string match -nocase "*timestep too small*" $line]} {
            return $line
        }
    }
    return ""
}

# Value of one vector expression, as ngspice prints it
proc ngspice::value {session expression} {
    set output [command $session "print $expression"]
    if {![regexp {=\s*([-+0-9.eE]+)} $output -> number] || ![string is double -strict $number]} {
        error "ngspice: no value for '$expression' in: $output"
    }
    return $number
}

proc ngspice::stop {session} {
    set channel [dict get $session channel]
    puts $channel quit
    catch {close $channel}
    close [dict get $session log]
}
