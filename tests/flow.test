# ============================================================================
# flow.test   tests of the OpenROAD flow report reading
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib flow.tcl]

proc case {name} {
    file join $::here cases flow_$name
}

# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

test flow-route-clean {the count after the last iteration, not the first} -body {
    flow::route_violations [case route_good.log] [case drc_clean.rpt]
} -result 0

test flow-route-left {violations left at the end, neither the least nor the most} -body {
    flow::route_violations [case route_left.log] [case drc_two.rpt]
} -result 2

test flow-route-mismatch {a log and a DRC report that disagree fail} -body {
    flow::route_violations [case route_good.log] [case drc_two.rpt]
} -returnCodes error -match glob -result {*ends with 0 violations*lists 2}

test flow-route-mismatch-reversed {the other way round too} -body {
    flow::route_violations [case route_left.log] [case drc_clean.rpt]
} -returnCodes error -match glob -result {*ends with 2 violations*lists 0}

test flow-route-garbled {a garbled count fails} -body {
    flow::route_violations [case route_garbled.log] [case drc_clean.rpt]
} -returnCodes error -match glob -result {*'O' is no violation count*}

test flow-route-unfinished {a log without the end of routing fails} -body {
    flow::route_violations [case route_unfinished.log] [case drc_clean.rpt]
} -returnCodes error -match glob -result {*did not complete*}

test flow-route-uncounted {a log without a count fails} -body {
    flow::route_violations [case route_uncounted.log] [case drc_clean.rpt]
} -returnCodes error -match glob -result {*no violation count*}

test flow-route-no-log {a missing log fails} -body {
    flow::route_violations [case route_absent.log] [case drc_clean.rpt]
} -returnCodes error -match glob -result {*no detailed routing log*}

test flow-route-no-drc {a missing DRC report fails} -body {
    flow::route_violations [case route_good.log] [case drc_absent.rpt]
} -returnCodes error -match glob -result {*no DRC report*}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

test flow-slack-good {setup and hold slack are told apart} -body {
    list [flow::worst_slack [case sta_good.rpt] max] [flow::worst_slack [case sta_good.rpt] min]
} -result {0.3676 0.2472}

test flow-slack-negative {a negative slack stays negative} -body {
    list [flow::worst_slack [case sta_negative.rpt] max] [flow::worst_slack [case sta_negative.rpt] min]
} -result {-0.1234 -0.0521}

test flow-slack-section {a report without its hold line fails, and keeps its setup line} -body {
    list [flow::worst_slack [case sta_nohold.rpt] max] \
        [catch {flow::worst_slack [case sta_nohold.rpt] min} message] $message
} -match glob -result {0.3676 1 {*no worst min slack*}}

test flow-slack-garbled {a garbled slack fails} -body {
    flow::worst_slack [case sta_garbled.rpt] min
} -returnCodes error -match glob -result {*'0.24.72' is no slack*}

test flow-slack-unconstrained {INF, from a design with no timed path, fails} -body {
    flow::worst_slack [case sta_unconstrained.rpt] max
} -returnCodes error -match glob -result {*'INF' is no slack*}

test flow-slack-twice {two lines for one side fail} -body {
    flow::worst_slack [case sta_twice.rpt] min
} -returnCodes error -match glob -result {*2 worst min slacks*}

test flow-slack-missing {a missing report fails} -body {
    flow::worst_slack [case sta_absent.rpt] max
} -returnCodes error -match glob -result {*no timing report*}

test flow-slack-side {an unknown side fails} -body {
    flow::worst_slack [case sta_good.rpt] setup
} -returnCodes error -match glob -result {*neither max nor min*}

# ----------------------------------------------------------------------------
# Figures and the bench
# ----------------------------------------------------------------------------

test flow-figures {counts print as integers, slacks with four decimals} -body {
    flow::figure_lines [dict create route_violations 3 setup_slack_slow_ns -0.1234 \
        hold_slack_slow_ns 0.25]
} -result "route_violations = 3\nsetup_slack_slow_ns = -0.1234\nhold_slack_slow_ns = 0.2500"

test flow-figures-inf {an infinite figure fails} -body {
    flow::figure_lines [dict create setup_slack_fast_ns Inf]
} -returnCodes error -match glob -result {*'Inf' is no figure*}

test flow-figures-empty {an empty figure fails} -body {
    flow::figure_lines [dict create hold_slack_fast_ns {}]
} -returnCodes error -match glob -result {*no figure for hold_slack_fast_ns}

test flow-bench-no-flow {the bench fails and prints no figure without the flow} -setup {
    set directory [makeDirectory flow_run]
    set saved [array get env FLOW_HOME]
} -body {
    set env(FLOW_HOME) [file join $directory none]
    list [catch {exec tclsh [file join $here .. scripts flow_bench.tcl] $directory} message] \
        [string match *slack* $message] [string match {*FLOW_HOME*} $message]
} -cleanup {
    unset -nocomplain env(FLOW_HOME)
    array set env $saved
    removeDirectory flow_run
} -result {1 0 1}

cleanupTests
