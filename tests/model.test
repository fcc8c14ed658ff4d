# ============================================================================
# model.test   tests of the real-number model runner
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set build [file join $here .. build model]
set runner [file join $build model_run]

set vcm 0.55
set lsb [expr {1.0 / 1024}]

proc case {name} {
    file join $::here cases $name
}

proc params {name} {
    case model_$name.params
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

proc write_lines {path values} {
    set channel [open $path w]
    foreach value $values {
        puts $channel $value
    }
    close $channel
}

proc run_model {params inputs_path} {
    set codes_path [file join [temporaryDirectory] model_codes.txt]
    file delete $codes_path
    exec $::runner +params=$params +inputs=$inputs_path +codes=$codes_path +verilator+quiet 2>@1
    set channel [open $codes_path]
    set codes [split [string trim [read $channel]] \n]
    close $channel
    file delete $codes_path
    return $codes
}

# Codes of a list of inputs, one each
proc convert {params inputs} {
    set inputs_path [file join [temporaryDirectory] model_inputs.txt]
    write_lines $inputs_path $inputs
    try {
        set codes [run_model $params $inputs_path]
    } finally {
        file delete $inputs_path
    }
    if {[llength $codes] != [llength $inputs]} {
        error "[llength $codes] codes for [llength $inputs] inputs"
    }
    return $codes
}

# Inputs at VCM plus each offset in LSB
proc around_vcm {offsets} {
    lmap offset $offsets {format %.12f [expr {$::vcm + $offset * $::lsb}]}
}

# Least-squares slope of code against input in LSB
proc gain {params} {
    set offsets {}
    for {set step -400} {$step <= 400} {incr step} {
        lappend offsets [expr {$step * 1.013}]
    }
    set codes [convert $params [around_vcm $offsets]]
    set count [llength $codes]
    set mean_x [expr {[tcl::mathop::+ {*}$offsets] / $count}]
    set mean_y [expr {double([tcl::mathop::+ {*}$codes]) / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $offsets y $codes {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    format %.3f [expr {$sxy / $sxx}]
}

# Mean and standard deviation of the codes of one input converted many times
proc spread {params count} {
    set input [lindex [around_vcm -0.5] 0]
    set codes [convert $params [lrepeat $count $input]]
    set mean [expr {double([tcl::mathop::+ {*}$codes]) / $count}]
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + ($code - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / $count)}]
}

# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
# The ideal converter gives DOUT = 511 + ceil((vin - vcm) / LSB) within the
# scale, so VCM gives 511 and an input half an LSB inside each code's step
# gives that code.

test model-ideal-codes {ideal codes around VCM and beyond both ends} -body {
    convert [params ideal] [concat [around_vcm {0 99.5 -99.5 0.25 -0.25 400.5 -300.5}] {-0.2 1.3}]
} -result {511 611 412 512 511 912 211 0 1023}

test model-ideal-gain {the ideal transfer has unit gain} -body {
    gain [params ideal]
} -result 1.000

test model-attenuated-gain {a parasitic of 5% of the array gives a gain of 1.05} -body {
    gain [params attenuated]
} -result 1.050

test model-attenuated-codes {attenuated codes around VCM} -body {
    convert [params attenuated] [around_vcm {0 99.5 -99.5}]
} -result {511 616 407}

test model-offset {a comparator offset of +10 LSB lowers the codes by 10} -body {
    convert [params offset] [around_vcm {-0.25 99.5}]
} -result {501 601}

test model-held {a held curve 10 mV above the input raises the codes} -body {
    convert [params held] {0.5}
} -result 471

# cap_top from 1.0 to 1.2 times the array over 0 to 1 V: the code from a
# held 0.3004 V is floor(512 + 1024 (0.2496 + 0.1 (0.55^2 - 0.3004^2))) = 789,
# DOUT 234, where a constant cap_top gives 256.
test model-cap-slope {a top-plate capacitance that rises with voltage} -body {
    convert [params cap_slope] {0.3004}
} -result 234

# ----------------------------------------------------------------------------
# Track
# ----------------------------------------------------------------------------
# The first input settles through reset, and the second follows it after
# a 50 ns track. tau = 10 ns leaves 0.5006 exp(-5) = 3.37 mV of error.
# slew = 1e7 V/s with tau = 5 ns slews for 45.06 ns and settles for the
# rest, leaving 0.05 exp(-0.988) = 18.6 mV.

test model-tau {exponential settling over the track} -body {
    convert [params tau] {0.3004 0.801}
} -result {256 765}

test model-slew {slewing and then settling over the track} -body {
    convert [params slew] {0.3004 0.801}
} -result {256 749}

test model-ideal-track {the ideal track settles exactly} -body {
    convert [params ideal] {0.3004 0.801}
} -result {256 769}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# 2 LSB rms at the input gives a code spread of sqrt(4 + 1/12) = 2.02 LSB.
# Drawn afresh at each decision, 2 LSB gives about 1.49 LSB, from a separate
# simulation of the same decisions.

test model-sampled-noise {sampled noise of 2 LSB rms} -body {
    lassign [spread [params sampled_noise] 3000] mean sigma
    list [expr {abs($mean - 511) < 0.15}] [expr {$sigma > 1.85 && $sigma < 2.2}]
} -result {1 1}

test model-reference-noise {reference noise of 2 LSB rms, once per conversion} -body {
    lassign [spread [params reference_noise] 3000] mean sigma
    list [expr {abs($mean - 511) < 0.15}] [expr {$sigma > 1.85 && $sigma < 2.2}]
} -result {1 1}

test model-comparator-noise {comparator noise of 2 LSB rms at each decision} -body {
    lassign [spread [params comparator_noise] 3000] mean sigma
    list [expr {abs($mean - 511) < 0.15}] [expr {$sigma > 1.35 && $sigma < 1.65}]
} -result {1 1}

test model-ideal-quiet {no noise, no spread} -body {
    spread [params ideal] 200
} -result {511.0 0.0}

test model-seed {one seed repeats its codes and another changes them} -setup {
    set other [file join [temporaryDirectory] model_seed2.params]
    set channel [open [params sampled_noise]]
    set text [read $channel]
    close $channel
    write_lines $other [list [regsub -line {^seed .*$} $text {seed 2}]]
} -body {
    set inputs [lrepeat 50 [lindex [around_vcm -0.5] 0]]
    set first [convert [params sampled_noise] $inputs]
    set again [convert [params sampled_noise] $inputs]
    set other_codes [convert $other $inputs]
    list [expr {$first eq $again}] [expr {$first ne $other_codes}]
} -cleanup {
    file delete $other
} -result {1 1}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

test model-missing-params {a missing parameter file fails} -body {
    convert [params absent] {0.5}
} -returnCodes error -match glob -result {*cannot open the parameter file*}

test model-garbled-params {a garbled number fails} -body {
    convert [params garbled] {0.5}
} -returnCodes error -match glob -result {*'1.0e-12x' is no number*}

test model-unknown-params {an unknown name fails} -body {
    convert [params unknown] {0.5}
} -returnCodes error -match glob -result {*unknown parameter 'gain'*}

test model-missing-name {a missing name fails} -body {
    convert [params missing] {0.5}
} -returnCodes error -match glob -result {*cap_bit 3 is missing*}

test model-unordered-params {a cap_top table out of order fails} -body {
    convert [params unordered] {0.5}
} -returnCodes error -match glob -result {*cap_top must rise*}

test model-garbled-inputs {an input file with a garbled line fails} -body {
    run_model [params ideal] [case model_inputs_garbled.txt]
} -returnCodes error -match glob -result {*line 3: expected one input voltage*}

test model-missing-inputs {a missing input file fails} -body {
    run_model [params ideal] [case model_inputs_absent.txt]
} -returnCodes error -match glob -result {*cannot open the input file*}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
# Verilator and Icarus must draw the same numbers, which are unit normal.

proc draws {command} {
    set lines [split [string trim [exec {*}$command +seed=1 +draws=3000 2>@1]] \n]
    lsearch -all -inline -regexp $lines {^[1-3] }
}

test model-random-agree {Verilator and Icarus draw the same numbers} -body {
    set verilated [draws [list [file join $build random_tb] +verilator+quiet]]
    set icarus [draws [list vvp -n [file join $build random_tb.vvp]]]
    list [llength $verilated] [expr {$verilated eq $icarus}]
} -result {9000 1}

test model-random-normal {each stream is unit normal} -body {
    set lines [draws [list [file join $build random_tb] +verilator+quiet]]
    set result {}
    foreach stream {1 2 3} {
        set values {}
        foreach line [lsearch -all -inline $lines "$stream *"] {
            lappend values [lindex $line 1]
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set power [expr {[tcl::mathop::+ {*}[lmap value $values {expr {$value ** 2}}]] / [llength $values]}]
        lappend result [expr {abs($mean) < 0.06 && abs(sqrt($power) - 1) < 0.04}]
    }
    set result
} -result {1 1 1}

cleanupTests
