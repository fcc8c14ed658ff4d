# ============================================================================
# trim.tcl   offset trim search, threshold bisection, drift span
# ============================================================================

namespace eval trim {
    namespace export search threshold span
}

# Smallest code whose decision is 1, found MSB first as the tester does.
# decide is a command prefix called with a code; it returns the
# comparator decision (1 when the sampled input is above VCM). Raising
# the code must lower the trip point, so the decisions rise with it.
proc trim::search {decide bits} {
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code + (1 << $bit) - 1}]
        set decision [{*}$decide $trial]
        if {$decision ni {0 1}} {
            error "trim: decision at code $trial is '$decision', not 0 or 1"
        }
        if {!$decision} {
            incr code [expr {1 << $bit}]
        }
    }
    return [expr {min($code, (1 << $bits) - 1)}]
}

# Input at which the decision flips, bisected between low and high.
# decide is called with an input voltage and returns 0 below the trip
# point and 1 above it. The ends are not simulated, so a trip point
# outside the bracket shows as decisions that never change.
proc trim::threshold {decide low high steps} {
    if {$steps < 2} {
        error "trim: $steps bisection steps cannot show a trip point"
    }
    set seen {}
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set decision [{*}$decide $middle]
        if {$decision ni {0 1}} {
            error "trim: decision at $middle is '$decision', not 0 or 1"
        }
        dict set seen $decision 1
        if {$decision} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {[dict size $seen] < 2} {
        error "trim: trip point lies outside the bracket, every decision was [dict keys $seen]"
    }
    return [expr {($low + $high) / 2.0}]
}

# Largest minus smallest of the offsets
proc trim::span {values} {
    if {[llength $values] < 2} {
        error "trim: need at least two offsets, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "trim: offset '$value' is not a number"
        }
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}
