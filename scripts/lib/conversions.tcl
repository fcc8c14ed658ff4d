# ============================================================================
# conversions.tcl   reads the conversion lines of a converter run
# ============================================================================

namespace eval conversions {}

# Lines "conversion N T_SAMPLE VIN CODE MISSING", N from 0, one per
# conversion, each sampled at first + N x spacing within 5 ns
proc conversions::read {log count first spacing} {
    if {![file readable $log]} {
        error "no simulation log $log"
    }
    set channel [open $log]
    set text [::read $channel]
    close $channel

    set inputs {}
    set codes {}
    foreach line [split $text \n] {
        if {![string match "conversion *" $line]} {
            continue
        }
        if {[llength $line] != 6} {
            error "garbled conversion line: $line"
        }
        lassign $line - index sampled input code missing
        foreach value [list $index $sampled $input $code $missing] {
            if {![string is double -strict $value]} {
                error "garbled conversion line: $line"
            }
        }
        if {$index != [llength $codes]} {
            error "conversion $index out of order: $line"
        }
        if {$missing != 0} {
            error "conversion $index lost $missing of its measures"
        }
        set expected [expr {$first + $index * $spacing}]
        if {abs($sampled - $expected) > 5e-9} {
            error "conversion $index sampled at $sampled s, not near $expected s"
        }
        if {$code < 0 || $code > 1023 || $code != int($code)} {
            error "conversion $index has no 10-bit code: $code"
        }
        lappend inputs $input
        lappend codes [expr {int($code)}]
    }
    if {[llength $codes] != $count} {
        error "found [llength $codes] conversions in $log, expected $count"
    }
    return [dict create inputs $inputs codes $codes]
}

# Largest spread of the codes within each run of size conversions of one
# input level
proc conversions::spread {codes size} {
    if {$size < 2 || [llength $codes] == 0 || [llength $codes] % $size} {
        error "[llength $codes] codes do not make groups of $size"
    }
    set spread 0
    for {set first 0} {$first < [llength $codes]} {incr first $size} {
        set group [lrange $codes $first [expr {$first + $size - 1}]]
        foreach code $group {
            if {![string is integer -strict $code]} {
                error "code '$code' is not an integer"
            }
        }
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$group] - [tcl::mathfunc::min {*}$group])}]
    }
    return $spread
}
