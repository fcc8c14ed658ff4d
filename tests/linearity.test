# ============================================================================
# linearity.test   tests of the best-fit INL measurement
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts lib linearity.tcl]

# Ramp with deviations orthogonal to the line, so the fit is exact
proc ramp {deviations {gain 1.0} {offset 0.0}} {
    set xs {}
    set codes {}
    set index 0
    foreach deviation $deviations {
        set x [expr {0.5 + 0.1 * ($index - 3)}]
        lappend xs $x
        lappend codes [expr {1024.0 * $gain * $x + $offset + $deviation}]
        incr index
    }
    return [list $xs $codes]
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

test inl-straight {a straight ideal line has no INL, offset or gain error} -body {
    lassign [ramp {0 0 0 0 0 0 0}] xs codes
    set report [linearity::inl_report $xs $codes 10 1.0]
    list [near [dict get $report inl_lsb] 0] [near [dict get $report offset_lsb] 0] \
        [near [dict get $report gain_error_pct] 0]
} -result {1 1 1}

test inl-worst-negative {the larger deviation wins when it comes first} -body {
    lassign [ramp {1.5 0 -2.5 0 0.5 0 0.5}] xs codes
    set report [linearity::inl_report $xs $codes 10 1.0]
    list [near [dict get $report inl_lsb] 2.5] [near [dict get $report inl_signed_lsb] -2.5]
} -result {1 1}

test inl-worst-last {the larger deviation wins when it comes last} -body {
    lassign [ramp {0.5 0 0.5 0 -2.5 0 1.5}] xs codes
    set report [linearity::inl_report $xs $codes 10 1.0]
    list [near [dict get $report inl_lsb] 2.5] [near [dict get $report inl_signed_lsb] -2.5]
} -result {1 1}

test inl-worst-positive {a positive worst deviation keeps its sign} -body {
    lassign [ramp {-1.5 0 2.5 0 -0.5 0 -0.5}] xs codes
    set report [linearity::inl_report $xs $codes 10 1.0]
    list [near [dict get $report inl_lsb] 2.5] [near [dict get $report inl_signed_lsb] 2.5]
} -result {1 1}

test inl-offset-sign {a negative offset reads negative} -body {
    lassign [ramp {0 0 0 0 0 0 0} 1.0 -5.0] xs codes
    near [dict get [linearity::inl_report $xs $codes 10 1.0] offset_lsb] -5.0
} -result 1

test inl-gain {a 4% steep line reads +4% gain error} -body {
    lassign [ramp {0 0 0 0 0 0 0} 1.04] xs codes
    near [dict get [linearity::inl_report $xs $codes 10 1.0] gain_error_pct] 4.0
} -result 1

test inl-full-scale {the ideal slope follows the full scale} -body {
    lassign [ramp {0 0 0 0 0 0 0} 0.5] xs codes
    near [dict get [linearity::inl_report $xs $codes 10 2.0] gain_error_pct] 0.0
} -result 1

test inl-missing {fewer codes than inputs fail} -body {
    linearity::inl_report {0.1 0.2 0.3} {100 200} 10 1.0
} -returnCodes error -match glob -result {*3 inputs but 2 codes*}

test inl-garbled {a code that is no number fails} -body {
    linearity::inl_report {0.1 0.2 0.3} {100 2x0 300} 10 1.0
} -returnCodes error -match glob -result {*not a number*}

test inl-empty {an empty record fails} -body {
    linearity::inl_report {} {} 10 1.0
} -returnCodes error -match glob -result {*at least 3 points*}

cleanupTests
