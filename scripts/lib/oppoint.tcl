# ============================================================================
# oppoint.tcl   finds devices of a subcircuit by their connections
# ============================================================================

namespace eval oppoint {}

# Instance names in subcircuit cell of netlist text whose model is model,
# whose gate is gate, and whose drain and source join net one to net other
# either way round. Continuation lines are joined first. A missing
# subcircuit, an unreadable instance or no match is an error.
proc oppoint::devices {text cell model gate one other} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set matches {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set model_index [lsearch -exact $words $model]
        if {$model_index < 0} {
            continue
        }
        if {$model_index != 5} {
            error "oppoint: $model instance without four nets: $line"
        }
        lassign $words name drain device_gate source
        if {$device_gate ne $gate} {
            continue
        }
        if {($drain eq $one && $source eq $other) || ($drain eq $other && $source eq $one)} {
            lappend matches $name
        }
    }

    if {$found == 0} {
        error "oppoint: no subcircuit $cell"
    }
    if {[llength $matches] == 0} {
        error "oppoint: no $model in $cell with gate $gate between $one and $other"
    }
    return $matches
}

# ngspice's names of the kit devices inside instances of a subcircuit
# placed at path, for @name[ids]
proc oppoint::ngspice_names {instances path model} {
    set names {}
    foreach instance $instances {
        lappend names [string tolower "n.$path.$instance.n$model"]
    }
    return $names
}

# Run alone from a deck: the ngspice names, one line
#   tclsh oppoint.tcl NETLIST CELL MODEL GATE NET NET PATH
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 7} {
        puts stderr "usage: tclsh oppoint.tcl NETLIST CELL MODEL GATE NET NET PATH"
        exit 2
    }
    lassign $argv path cell model gate one other place
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set names [oppoint::ngspice_names [oppoint::devices $text $cell $model $gate $one $other] $place $model]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [join $names " "]
}
