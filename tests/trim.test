# ============================================================================
# trim.test   tests of the trim search and offset bisection
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts lib trim.tcl]

# Channel with a known offset in mV; each code above 16 lowers it by one step.
# The search input sits half a step above VCM, as on the tester.
proc channel_decision {offset_mv step_mv code} {
    set trimmed [expr {$offset_mv - ($code - 16) * $step_mv}]
    expr {0.5 * $step_mv > $trimmed ? 1 : 0}
}

proc threshold_decision {trip input} {
    expr {$input > $trip ? 1 : 0}
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

test search-plus-4p4 {+4.4 mV at 1.5 mV steps stops on code 19} -body {
    trim::search {channel_decision 4.4 1.5} 5
} -result 19

test search-plus-8p9 {+8.9 mV at 1.5 mV steps stops on code 22} -body {
    trim::search {channel_decision 8.9 1.5} 5
} -result 22

test search-minus-4p4 {-4.4 mV at 1.5 mV steps stops on code 13} -body {
    trim::search {channel_decision -4.4 1.5} 5
} -result 13

test search-minus-8p9 {-8.9 mV at 1.5 mV steps stops on code 10} -body {
    trim::search {channel_decision -8.9 1.5} 5
} -result 10

test search-zero {no offset stays on code 16} -body {
    trim::search {channel_decision 0.0 1.6} 5
} -result 16

test search-residue {every offset within the span is left within half a step} -body {
    set worst 0.0
    for {set tenth -220} {$tenth <= 220} {incr tenth} {
        set offset [expr {$tenth / 10.0}]
        set code [trim::search [list channel_decision $offset 1.5] 5]
        set residue [expr {$offset - ($code - 16) * 1.5}]
        set worst [expr {max($worst, abs($residue))}]
    }
    expr {$worst <= 0.75 + 1e-9}
} -result 1

test search-top {an offset beyond the span ends on the top code} -body {
    trim::search {channel_decision 40.0 1.5} 5
} -result 31

test search-bottom {a negative offset beyond the span ends on code 0} -body {
    trim::search {channel_decision -40.0 1.5} 5
} -result 0

test search-garbled {a decision that is no bit fails} -body {
    trim::search {return -level 0 maybe} 5
} -returnCodes error -match glob -result {*not 0 or 1*}

test threshold-above {a trip point above VCM is found to the resolution} -body {
    near [trim::threshold {threshold_decision 0.5512} 0.54 0.56 12] 0.5512 1e-5
} -result 1

test threshold-below {a trip point below VCM is found with its sign} -body {
    near [trim::threshold {threshold_decision 0.5488} 0.54 0.56 12] 0.5488 1e-5
} -result 1

test threshold-near-end {a trip point close to the bracket end is still found} -body {
    near [trim::threshold {threshold_decision 0.5599} 0.54 0.56 12] 0.5599 1e-5
} -result 1

test threshold-steps {too few steps fail} -body {
    trim::threshold {threshold_decision 0.55} 0.54 0.56 1
} -returnCodes error -match glob -result {*cannot show*}

test threshold-outside {a trip point outside the bracket fails} -body {
    trim::threshold {threshold_decision 0.58} 0.54 0.56 12
} -returnCodes error -match glob -result {*outside*}

test threshold-garbled {a decision that is no bit fails} -body {
    trim::threshold {return -level 0 {}} 0.54 0.56 12
} -returnCodes error -match glob -result {*not 0 or 1*}

test span-order {the span is the same in either order} -body {
    list [trim::span {1.0 -0.5 0.3}] [trim::span {0.3 -0.5 1.0}] [trim::span {-0.5 1.0 0.3}]
} -result {1.5 1.5 1.5}

test span-garbled {an offset that is no number fails} -body {
    trim::span {1.0 x 0.3}
} -returnCodes error -match glob -result {*not a number*}

test span-single {one offset alone fails} -body {
    trim::span {1.0}
} -returnCodes error -match glob -result {*at least two*}

cleanupTests
