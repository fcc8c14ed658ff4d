# ============================================================================
# agreement.test   tests of the model agreement procedures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts lib agreement.tcl]

set cases [file join [file dirname [info script]] cases]

# ----------------------------------------------------------------------------
# DC set
# ----------------------------------------------------------------------------

test dc-set-quarters {three inputs a quarter LSB apart sit around each transition} -body {
    agreement::dc_set {0.5} 0.004
} -result {0.15 0.499 0.5 0.501 0.99 1.0}

test dc-set-order {the set ascends whatever the order of the transitions} -body {
    lmap input [agreement::dc_set {0.8 0.3} 0.001] {format %.5f $input}
} -result {0.15000 0.29975 0.30000 0.30025 0.79975 0.80000 0.80025 0.99000 1.00000}

test dc-set-bad-lsb {a negative LSB fails} -body {
    agreement::dc_set {0.5} -0.001
} -returnCodes error -match glob -result {*not a positive number*}

test dc-runs-groups {one run per transition in ascending order, the range ends leading and closing} -body {
    lmap run [agreement::dc_runs {0.8 0.3} 0.001] {lmap input $run {format %.5f $input}}
} -result {{0.15000 0.29975 0.30000 0.30025} {0.79975 0.80000 0.80025 0.99000 1.00000}}

test dc-runs-middle {a middle transition makes a run of its three inputs alone} -body {
    lmap run [agreement::dc_runs {0.5 0.25 0.75} 0.002] {llength $run}
} -result {4 3 5}

test dc-runs-quarter-scale {a doubled LSB doubles the spacing within a run} -body {
    lmap input [lrange [lindex [agreement::dc_runs {0.5} 0.002] 0] 1 3] {format %.4f $input}
} -result {0.4995 0.5000 0.5005}

test dc-runs-none {without transitions the range ends make one run} -body {
    agreement::dc_runs {} 0.001
} -result {{0.15 0.99 1.0}}

test dc-runs-join {read one after another, the runs give the set} -body {
    string equal [concat {*}[agreement::dc_runs {0.7 0.2} 0.001]] [agreement::dc_set {0.2 0.7} 0.001]
} -result 1

test dc-runs-bad-transition {a transition that is not a number fails} -body {
    agreement::dc_runs {0.3 x} 0.001
} -returnCodes error -match glob -result {*transition 'x' is not a number*}

test dc-runs-bad-lsb {a zero LSB fails} -body {
    agreement::dc_runs {0.5} 0
} -returnCodes error -match glob -result {*not a positive number*}

# ----------------------------------------------------------------------------
# Transition
# ----------------------------------------------------------------------------

test transition-middle {the transition lies halfway between the bracketing inputs} -body {
    format %.6f [agreement::transition {0.10 0.11 0.12 0.13} {510 511 512 512} 512]
} -result 0.115000

test transition-first-reach {a code jumping past the target counts as reaching it} -body {
    agreement::transition {1.0 2.0 3.0} {10 11 14} 12
} -result 2.5

test transition-never {a sweep that never reaches the code fails} -body {
    agreement::transition {0.1 0.2} {3 4} 9
} -returnCodes error -match glob -result {*never reaches code 9*}

test transition-starts-above {a sweep already at the code fails} -body {
    agreement::transition {0.1 0.2} {9 10} 9
} -returnCodes error -match glob -result {*starts at or above*}

test transition-unsorted {inputs that do not ascend fail} -body {
    agreement::transition {0.2 0.1 0.3} {1 2 3} 2
} -returnCodes error -match glob -result {*do not ascend*}

test transition-garbled {a code that is no integer fails} -body {
    agreement::transition {0.1 0.2} {1 x} 2
} -returnCodes error -match glob -result {*not a sweep point*}

# ----------------------------------------------------------------------------
# Code error
# ----------------------------------------------------------------------------

test code-error-both-signs {the largest difference counts in either order} -body {
    list [agreement::code_error {100 200 300} {101 203 300}] \
        [agreement::code_error {101 203 300} {100 200 300}]
} -result {3 3}

test code-error-equal {equal codes give zero} -body {
    agreement::code_error {5 6} {5 6}
} -result 0

test code-error-lengths {unequal lists fail} -body {
    agreement::code_error {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 model codes against 2*}

test code-error-empty {empty lists fail} -body {
    agreement::code_error {} {}
} -returnCodes error -match glob -result {*0 model codes*}

test code-error-garbled {a code that is no integer fails} -body {
    agreement::code_error {1 2.5} {1 2}
} -returnCodes error -match glob -result {*not a pair of codes*}

# ----------------------------------------------------------------------------
# Sine and codes file
# ----------------------------------------------------------------------------

test sine-known {a quarter-rate sine visits its peaks} -body {
    lmap value [agreement::sine_inputs 4 1 0.5 0.25] {format %.6f $value}
} -result {0.500000 0.750000 0.500000 0.250000}

test codes-good {one code a line is read in order} -body {
    agreement::read_codes [file join $cases model_codes_good.txt] 4
} -result {0 511 512 1023}

test codes-count {a file with fewer codes than inputs fails} -body {
    agreement::read_codes [file join $cases model_codes_good.txt] 5
} -returnCodes error -match glob -result {*4 codes*expected 5*}

test codes-garbled {a code beyond 10 bits fails} -body {
    agreement::read_codes [file join $cases model_codes_garbled.txt] 3
} -returnCodes error -match glob -result {*not a 10-bit code*}

test codes-missing {a missing file fails} -body {
    agreement::read_codes [file join $cases no_such_codes.txt] 3
} -returnCodes error -match glob -result {*no codes file*}

cleanupTests
