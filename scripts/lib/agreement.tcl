# ============================================================================
# agreement.tcl   model input sets, transitions and code agreement
# ============================================================================

namespace eval agreement {
    namespace export dc_runs dc_set transition code_error sine_inputs read_codes
}

# DC set of the agreement figure, as the runs that convert it: three inputs
# a quarter LSB apart around each given transition, one run for each
# transition in ascending order, with 0.15 V leading the first run and 0.99
# and 1.0 V closing the last. Read one after another, the runs give the set
# in ascending order, so that the driver never steps across the whole range
# between conversions.
proc agreement::dc_runs {transitions lsb} {
    if {![string is double -strict $lsb] || $lsb <= 0} {
        error "agreement: LSB '$lsb' is not a positive number"
    }
    set runs {}
    foreach transition [lsort -real [check_transitions $transitions]] {
        set group {}
        foreach quarter {-1 0 1} {
            lappend group [expr {$transition + 0.25 * $quarter * $lsb}]
        }
        lappend runs $group
    }
    if {[llength $runs] == 0} {
        return [list {0.15 0.99 1.0}]
    }
    lset runs 0 [linsert [lindex $runs 0] 0 0.15]
    lset runs end [concat [lindex $runs end] {0.99 1.0}]
    return $runs
}

# The whole DC set in ascending order
proc agreement::dc_set {transitions lsb} {
    return [lsort -real [concat {*}[dc_runs $transitions $lsb]]]
}

proc agreement::check_transitions {transitions} {
    foreach transition $transitions {
        if {![string is double -strict $transition]} {
            error "agreement: transition '$transition' is not a number"
        }
    }
    return $transitions
}

# Input at which the codes of a sweep first reach code. inputs ascend and
# codes are what the converter gave for them; the transition is placed
# halfway between the last input below code and the first at or above it.
proc agreement::transition {inputs codes code} {
    if {[llength $inputs] != [llength $codes] || [llength $inputs] < 2} {
        error "agreement: [llength $inputs] inputs and [llength $codes] codes make no sweep"
    }
    set previous {}
    foreach input $inputs output $codes {
        if {![string is double -strict $input] || ![string is integer -strict $output]} {
            error "agreement: not a sweep point: '$input' '$output'"
        }
        if {$previous ne "" && $input <= $previous} {
            error "agreement: sweep inputs do not ascend at $input"
        }
        if {$output >= $code} {
            if {$previous eq ""} {
                error "agreement: the sweep starts at or above code $code"
            }
            return [expr {($previous + $input) / 2.0}]
        }
        set previous $input
    }
    error "agreement: the sweep never reaches code $code"
}

# Largest code difference, either sign
proc agreement::code_error {model transistors} {
    if {[llength $model] != [llength $transistors] || ![llength $model]} {
        error "agreement: [llength $model] model codes against [llength $transistors] transistor codes"
    }
    set worst 0
    foreach one $model other $transistors {
        if {![string is integer -strict $one] || ![string is integer -strict $other]} {
            error "agreement: not a pair of codes: '$one' '$other'"
        }
        set worst [expr {max($worst, abs($one - $other))}]
    }
    return $worst
}

# Coherent sine, one input per conversion
proc agreement::sine_inputs {count cycles centre amplitude} {
    set step [expr {2.0 * acos(-1.0) * $cycles / $count}]
    set inputs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend inputs [expr {$centre + $amplitude * sin($step * $index)}]
    }
    return $inputs
}

# Codes that the model runner wrote, one a line
proc agreement::read_codes {path count} {
    if {![file readable $path]} {
        error "agreement: no codes file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set codes {}
    foreach line [split [string trim $text] \n] {
        set code [string trim $line]
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "agreement: '$code' in $path is not a 10-bit code"
        }
        lappend codes $code
    }
    if {[llength $codes] != $count} {
        error "agreement: [llength $codes] codes in $path, expected $count"
    }
    return $codes
}
