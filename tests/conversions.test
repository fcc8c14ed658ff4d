# ============================================================================
# conversions.test   tests of the conversion and supply readers
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib conversions.tcl]
source [file join $here .. scripts lib runs.tcl]

proc case {name} {
    file join $::here cases $name
}

test read-good {four conversions give their inputs and codes} -body {
    set records [conversions::read [case ramp_good.log] 4 150e-9 200e-9]
    list [dict get $records inputs] [dict get $records codes]
} -result {{0.15 0.4 0.65 0.9} {86 352 618 884}}

test read-count {a run with fewer conversions than expected fails} -body {
    conversions::read [case ramp_short.log] 4 150e-9 200e-9
} -returnCodes error -match glob -result {*found 3 conversions*expected 4*}

test read-garbled {a code that is no number fails} -body {
    conversions::read [case ramp_garbled.log] 4 150e-9 200e-9
} -returnCodes error -match glob -result {*garbled*}

test read-stale {a sampling instant left from the previous conversion fails} -body {
    conversions::read [case ramp_stale.log] 4 150e-9 200e-9
} -returnCodes error -match glob -result {*conversion 2 sampled at*}

test read-missing {a conversion with failed measures fails} -body {
    conversions::read [case ramp_missing.log] 4 150e-9 200e-9
} -returnCodes error -match glob -result {*lost 2*}

test read-absent {a missing log fails} -body {
    conversions::read [case no_such.log] 4 150e-9 200e-9
} -returnCodes error -match glob -result {*no simulation log*}

test power-good {drawn currents become milliwatts from each supply} -body {
    lassign [runs::power_read [case ramp_good.log] 1.2 3.3] vddh vdd
    list [format %.4f $vddh] [format %.4f $vdd]
} -result {2.0130 0.2640}

test power-order {the supplies are not swapped} -body {
    lassign [runs::power_read [case ramp_good.log] 1.0 1.0] vddh vdd
    expr {$vddh > $vdd}
} -result 1

test power-failed {a current left at its preset fails} -body {
    runs::power_read [case power_failed.log] 1.2 3.3
} -returnCodes error -match glob -result {*not a drawn current*}

test power-absent {a log without supply currents fails} -body {
    runs::power_read [case power_absent.log] 1.2 3.3
} -returnCodes error -match glob -result {*no supply currents*}

test failure-timestep {a stopped transient voids the run} -body {
    ngspice::failure "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 7.6e-06\nNo. of Data Rows : 3"
} -result {doAnalyses: TRAN:  Timestep too small; time = 7.6e-06}

test failure-error {an error line voids the run} -body {
    ngspice::failure "v(b) = 0.5\nError: no such vector as v(vin_source).\n"
} -result {Error: no such vector as v(vin_source).}

test failure-clean {ordinary output voids nothing} -body {
    ngspice::failure "Doing analysis at TEMP = 27.000000\nconversion 0 2.05e-06 0.15 77 0"
} -result {}

test nodeset-good {node voltages become a node set and branch currents are left out} -body {
    runs::nodeset "* Intermediate Transient Solution\n.ic v(vddh) = 3.3\n.ic v(xdut.xchannel.top) = 0.5472\n.ic v(vvddh#branch) = -0.0012\n"
} -result ".nodeset v(vddh)=3.3\n.nodeset v(xdut.xchannel.top)=0.5472"

test nodeset-leave-out {nodes matching a pattern are left out, others kept} -body {
    runs::nodeset ".ic v(xdut.xchannel.xdac.xcb9\[3\].1) = 0.548\n.ic v(xdut.xchannel.trim_h\[2\]) = 3.3\n.ic v(xdut.xchannel.top) = 0.5472\n.ic v(trim3) = 0\n" \
        {{*.xdac.xcb*} {*.trim_h\[*} {trim[0-4]}}
} -result ".nodeset v(xdut.xchannel.top)=0.5472"

test nodeset-leave-out-all {a node set with every node left out fails} -body {
    runs::nodeset ".ic v(trim3) = 0\n" {trim*}
} -returnCodes error -match glob -result {*no node voltages*}

test nodeset-garbled {a node voltage that is no number fails} -body {
    runs::nodeset ".ic v(vddh) = 3.3\n.ic v(top) = nan\n"
} -returnCodes error -match glob -result {*unreadable node voltage line*top*}

test nodeset-empty {a file without node voltages fails} -body {
    runs::nodeset "* Intermediate Transient Solution\n"
} -returnCodes error -match glob -result {*no node voltages*}

test spread-levels {the widest level sets the spread, in either order} -body {
    list [conversions::spread {300 301 300 880 878 880 560 560 560} 3] \
        [conversions::spread {560 560 560 880 878 880 300 301 300} 3] \
        [conversions::spread {10 10 10 20 20 20} 3]
} -result {2 2 0}

test spread-sign {a code below its level's others counts like one above} -body {
    list [conversions::spread {500 497 500} 3] [conversions::spread {500 503 500} 3]
} -result {3 3}

test spread-count {codes that do not fill their groups fail} -body {
    conversions::spread {300 301 300 880} 3
} -returnCodes error -match glob -result {*do not make groups of 3*}

test spread-garbled {a code that is no integer fails} -body {
    conversions::spread {300 30x 300} 3
} -returnCodes error -match glob -result {*not an integer*}

cleanupTests
