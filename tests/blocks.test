# ============================================================================
# blocks.test   tests of the model parameter extraction
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here .. scripts lib blocks.tcl]

proc case {name} {
    file join $::here cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Step of the top plate from start_v to final_v at t0: slewing at slew
# V/s while the error exceeds slew x tau, exponential below, sampled
# every step seconds up to stop
proc step_signal {start_v final_v t0 slew tau step stop} {
    set times {}
    set values {}
    set initial [expr {abs($start_v - $final_v)}]
    set sign [expr {$start_v > $final_v ? 1.0 : -1.0}]
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        if {$t < $t0} {
            set error $initial
        } else {
            set error [blocks::track_error $initial $slew $tau [expr {$t - $t0}]]
        }
        lappend times $t
        lappend values [expr {$final_v + $sign * $error}]
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

test waveform-good {columns come back by vector name} -body {
    set waveform [blocks::read_waveform [case blocks_waveform_good.dat]]
    list [dict keys $waveform] [dict get $waveform v(xdut.xchannel.top)]
} -result {{time v(xdut.xchannel.top) v(xdut.xchannel.vcm) v(vref)} {5.5000000000e-01 5.6000000000e-01 6.0000000000e-01 6.0000000000e-01}}

test waveform-garbled {a value that is no number fails} -body {
    blocks::read_waveform [case blocks_waveform_garbled.dat]
} -returnCodes error -match glob -result {*is no number*}

test waveform-short {a row with a value missing fails} -body {
    blocks::read_waveform [case blocks_waveform_short.dat]
} -returnCodes error -match glob -result {*row of 3 values under 4 names*}

test waveform-headless {a file without vector names fails} -body {
    blocks::read_waveform [case blocks_waveform_headless.dat]
} -returnCodes error -match glob -result {*no header*}

test waveform-backwards {time that runs backwards fails} -body {
    blocks::read_waveform [case blocks_waveform_backwards.dat]
} -returnCodes error -match glob -result {*backwards*}

test waveform-missing {a missing file fails} -body {
    blocks::read_waveform [case blocks_waveform_absent.dat]
} -returnCodes error -match glob -result {*no waveform*}

test figures-good {echoed figures are read by name} -body {
    blocks::figures "integration_time_ps = 310\ncomparator_noise_uv = 129.6\nother = x" {comparator_noise_uv integration_time_ps}
} -result {integration_time_ps 310 comparator_noise_uv 129.6}

test figures-missing {a figure that was not printed fails} -body {
    blocks::figures "vcm_noise_uv = 34.3" {vcm_noise_uv array_capacitance_pf}
} -returnCodes error -match glob -result {*no figure array_capacitance_pf*}

test figures-garbled {a figure that is no number fails} -body {
    blocks::figures "vcm_noise_uv = nan" vcm_noise_uv
} -returnCodes error -match glob -result {*no number*}

test figures-twice {a figure printed twice fails} -body {
    blocks::figures "vcm_noise_uv = 34\nvcm_noise_uv = 35" vcm_noise_uv
} -returnCodes error -match glob -result {*twice*}

test cap-table-good {cap_top lines become an ascending table} -body {
    blocks::read_cap_table "Doing analysis\ncap_top 0.0 4.86E-12\nNo. of Data Rows : 1\ncap_top 0.5 4.85E-12"
} -result {{0.0 4.86e-12} {0.5 4.85e-12}}

test cap-table-garbled {a garbled cap_top line fails} -body {
    blocks::read_cap_table "cap_top 0.0 4.86E-12\ncap_top 0.5 4.8x5E-12"
} -returnCodes error -match glob -result {*garbled*}

test cap-table-descending {levels out of order fail} -body {
    blocks::read_cap_table "cap_top 0.5 4.86E-12\ncap_top 0.0 4.85E-12"
} -returnCodes error -match glob -result {*not ascending*}

test cap-table-single {one level alone fails} -body {
    blocks::read_cap_table "cap_top 0.5 4.86E-12"
} -returnCodes error -match glob -result {*at least two*}

test cap-table-negative {a capacitance that is not positive fails} -body {
    blocks::read_cap_table "cap_top 0.0 4.86E-12\ncap_top 0.5 -4.85E-12"
} -returnCodes error -match glob -result {*not positive*}

# ----------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------

test value-at {values between samples are interpolated} -body {
    list [blocks::value_at {0 1 3} {0.5 0.6 1.0} 2] [blocks::value_at {0 1 3} {0.5 0.6 1.0} 0] \
        [blocks::value_at {0 1 3} {0.5 0.6 1.0} 3]
} -result {0.8 0.5 1.0}

test value-outside {a time outside the record fails} -body {
    blocks::value_at {0 1 3} {0.5 0.6 1.0} 3.5
} -returnCodes error -match glob -result {*outside the record*}

test slew-falling {the slew rate of a falling step is found} -body {
    lassign [step_signal 0.65 0.15 1e-9 40e6 5e-9 0.05e-9 46e-9] times values
    near [blocks::slew $times $values 0.5e-9 46e-9 0.15] 40e6 1e-3
} -result 1

test slew-rising {a rising step gives the same positive slew rate} -body {
    lassign [step_signal 0.15 0.65 1e-9 40e6 5e-9 0.05e-9 46e-9] times values
    near [blocks::slew $times $values 0.5e-9 46e-9 0.65] 40e6 1e-3
} -result 1

test slew-slower {half the slew rate reads half} -body {
    lassign [step_signal 0.65 0.15 1e-9 20e6 5e-9 0.05e-9 46e-9] times values
    near [blocks::slew $times $values 0.5e-9 46e-9 0.15] 20e6 1e-3
} -result 1

test slew-unsettled {a step that never falls to half fails} -body {
    lassign [step_signal 0.65 0.15 1e-9 4e6 5e-9 0.05e-9 46e-9] times values
    blocks::slew $times $values 0.5e-9 46e-9 0.15
} -returnCodes error -match glob -result {*never falls to 50%*}

test tau-falling {the time constant of a falling step is found} -body {
    lassign [step_signal 0.65 0.15 1e-9 40e6 5e-9 0.05e-9 46e-9] times values
    near [blocks::settling_tau $times $values 0.5e-9 46e-9 0.15] 5e-9 1e-3
} -result 1

test tau-rising {a rising step gives the same time constant} -body {
    lassign [step_signal 0.15 0.65 1e-9 40e6 2.5e-9 0.05e-9 46e-9] times values
    near [blocks::settling_tau $times $values 0.5e-9 46e-9 0.65] 2.5e-9 1e-3
} -result 1

test tau-ringing {ringing counts by its envelope} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 920} {incr step} {
        set t [expr {$step * 0.05e-9}]
        lappend times $t
        lappend values [expr {0.15 + 0.5 * exp(-$t / 5e-9) * cos(2 * acos(-1) * $t / 6e-9)}]
    }
    near [blocks::settling_tau $times $values 0 46e-9 0.15] 5e-9 0.05
} -result 1

test tau-flat {a tail that does not decay fails} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$step * 1e-9}]
        lappend values [expr {$step < 10 ? 0.65 : 0.16}]
    }
    blocks::settling_tau $times $values 0 100e-9 0.15
} -returnCodes error -match glob -result {*does not decay*}

test tau-short {a record without a tail fails} -body {
    blocks::settling_tau {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0.65 0.6 0.5 0.4 0.3 0.2} 0 5e-9 0.15
} -returnCodes error -match glob -result {*samples of the settling tail*}

test track-error-small {a step under slew x tau settles exponentially} -body {
    near [blocks::track_error 0.01 40e6 5e-9 10e-9] [expr {0.01 * exp(-2.0)}] 1e-9
} -result 1

test track-error-large {a large step slews first} -body {
    # Knee at 0.2 V after 7.5 ns, then 37.5 ns of settling
    near [blocks::track_error 0.5 40e6 5e-9 45e-9] [expr {0.2 * exp(-7.5)}] 1e-9
} -result 1

test track-error-slewing {a track that ends while slewing leaves a linear error} -body {
    near [blocks::track_error 0.5 40e6 5e-9 5e-9] 0.3 1e-9
} -result 1

test matching-tau {the time constant that leaves a known error is found} -body {
    set error [blocks::track_error 0.5 40e6 5e-9 45e-9]
    near [blocks::matching_tau 0.5 40e6 45e-9 $error] 5e-9 1e-6
} -result 1

test matching-tau-larger {a larger error needs a longer time constant} -body {
    set small [blocks::matching_tau 0.5 40e6 45e-9 0.1e-3]
    set large [blocks::matching_tau 0.5 40e6 45e-9 0.3e-3]
    expr {$large > $small}
} -result 1

test matching-tau-negative {an error of the wrong sign fails} -body {
    blocks::matching_tau 0.5 40e6 45e-9 -0.1e-3
} -returnCodes error -match glob -result {*has no time constant*}

test track-error-garbled {a time constant of zero fails} -body {
    blocks::track_error 0.5 40e6 0 45e-9
} -returnCodes error -match glob -result {*tau*not a positive number*}

test held-input {the input that holds a level is interpolated} -body {
    near [blocks::held_input {{0.15 0.1496} {0.32 0.3198} {0.49 0.4902}} 0.40] [expr {0.32 + 0.17 * 0.0802 / 0.1704}] 1e-9
} -result 1

test held-input-outside {a level beyond the held curve fails} -body {
    blocks::held_input {{0.15 0.1496} {0.32 0.3198}} 0.40
} -returnCodes error -match glob -result {*outside the held curve*}

test held-input-falling {a held curve that falls fails} -body {
    blocks::held_input {{0.15 0.1496} {0.32 0.1400} {0.49 0.4902}} 0.40
} -returnCodes error -match glob -result {*falls between*}

# ----------------------------------------------------------------------------
# Capacitance arithmetic
# ----------------------------------------------------------------------------

set flat_table {{0.0 4.5e-12} {1.0 4.5e-12}}
set sloped_table {{0.0 4.6e-12} {0.5 4.5e-12} {1.0 4.5e-12}}

test integral-flat {a flat table integrates to C times the swing} -body {
    near [blocks::cap_integral $flat_table 0.2 0.7] 2.25e-12 1e-12
} -result 1

test integral-sloped {a sloped table integrates piece by piece} -body {
    # 0.2 to 0.5 V: mean 4.53 pF over 0.3 V, then 4.5 pF over 0.2 V
    near [blocks::cap_integral $sloped_table 0.2 0.7] [expr {4.53e-12 * 0.3 + 4.5e-12 * 0.2}] 1e-12
} -result 1

test integral-reversed {a falling swing integrates negative} -body {
    near [blocks::cap_integral $sloped_table 0.7 0.2] [expr {-(4.53e-12 * 0.3 + 4.5e-12 * 0.2)}] 1e-12
} -result 1

test integral-outside {a swing past the table fails} -body {
    blocks::cap_integral $flat_table 0.5 1.2
} -returnCodes error -match glob -result {*outside the cap_top table*}

test integral-unsorted {an unsorted table fails} -body {
    blocks::cap_integral {{1.0 4.5e-12} {0.0 4.5e-12}} 0.2 0.5
} -returnCodes error -match glob -result {*not ascending*}

test step-rising {a bit step up gives its capacitance} -body {
    # 2.3 pF of 4.6 pF swinging 1 V moves the top plate by 0.5 V
    near [blocks::step_capacitance {{0.0 4.6e-12} {1.0 4.6e-12}} 0.3 0.8 1.0] 2.3e-12 1e-12
} -result 1

test step-falling {a bit step down gives the same capacitance} -body {
    near [blocks::step_capacitance {{0.0 4.6e-12} {1.0 4.6e-12}} 0.8 0.3 -1.0] 2.3e-12 1e-12
} -result 1

test step-swapped {a step against its bottom plates fails} -body {
    blocks::step_capacitance {{0.0 4.6e-12} {1.0 4.6e-12}} 0.8 0.3 1.0
} -returnCodes error -match glob -result {*against its bottom plates*}

test spread-order {the spread is the same in either order} -body {
    list [blocks::spread {1.01 0.99 1.0}] [blocks::spread {0.99 1.0 1.01}]
} -result {0.020000000000000018 0.020000000000000018}

test spread-single {one value alone fails} -body {
    blocks::spread {1.0}
} -returnCodes error -match glob -result {*two values*}

test spread-garbled {a value that is no number fails} -body {
    blocks::spread {1.0 x}
} -returnCodes error -match glob -result {*no number*}

# Steps of an array with a 4.1 fF unit and 0.27 pF of parasitic that falls
# with the top-plate voltage, swung by 1 V from two levels each way
proc array_steps {table unit} {
    set steps {}
    foreach group {9 8 7 6 5 low} {
        set units [expr {$group eq "low" ? 31 : 1 << $group}]
        set charge [expr {$units * $unit}]
        foreach level {0.5 0.6} direction {1 -1} {
            # Top-plate voltage whose integral from level matches the charge
            set low $level
            set high [expr {$level + $direction * 1.0}]
            for {set iteration 0} {$iteration < 80} {incr iteration} {
                set middle [expr {($low + $high) / 2.0}]
                if {abs([blocks::cap_integral $table $level $middle]) < $charge} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend steps [list $group $level [expr {($low + $high) / 2.0}] [expr {$direction * 1.0}]]
        }
    }
    return $steps
}

test bits-known {bit capacitances come back from their steps} -body {
    set unit 4.1e-15
    set array [expr {1024 * $unit}]
    set table [list [list -0.5 [expr {$array + 0.29e-12}]] [list 1.5 [expr {$array + 0.25e-12}]]]
    set result [blocks::bit_capacitances $table [array_steps $table $unit] 31]
    set bits [dict get $result bits]
    list [near [dict get $bits 9] [expr {512 * $unit}] 1e-6] [near [dict get $bits 5] [expr {32 * $unit}] 1e-6] \
        [near [dict get $bits 0] $unit 1e-6] [near [dict get $result dummy] $unit 1e-6]
} -result {1 1 1 1}

test bits-parasitic {the parasitic is cap_top less the array} -body {
    set unit 4.1e-15
    set array [expr {1024 * $unit}]
    set table [list [list -0.5 [expr {$array + 0.29e-12}]] [list 1.5 [expr {$array + 0.25e-12}]]]
    set result [blocks::bit_capacitances $table [array_steps $table $unit] 31]
    set parasitic [blocks::parasitic $table [dict get $result bits] [dict get $result dummy]]
    list [near [lindex $parasitic 0 1] 0.29e-12 1e-3] [near [lindex $parasitic 1 1] 0.25e-12 1e-3]
} -result {1 1}

test bits-missing-group {a bit group without two steps fails} -body {
    blocks::bit_capacitances {{0.0 4.6e-12} {1.0 4.6e-12}} {{9 0.8 0.3 -1.0} {9 0.3 0.8 1.0}} 31
} -returnCodes error -match glob -result {*group 8 needs two steps*}

test bits-unknown-group {an unknown bit group fails} -body {
    blocks::bit_capacitances {{0.0 4.6e-12} {1.0 4.6e-12}} {{3 0.5 0.51 1.0}} 31
} -returnCodes error -match glob -result {*unknown bit group*}

# ----------------------------------------------------------------------------
# Offset and noise arithmetic
# ----------------------------------------------------------------------------

proc above {trip level} {
    expr {$level > $trip ? 1 : 0}
}

test offset-positive {a trip point above the reference reads positive} -body {
    near [blocks::offset {above 0.5512} 0.55 5e-3 12] 1.2e-3 0.01
} -result 1

test offset-negative {a trip point below the reference reads negative} -body {
    near [blocks::offset {above 0.5488} 0.55 5e-3 12] -1.2e-3 0.01
} -result 1

test offset-wide {a trip point outside the window is found in the wide one} -body {
    near [blocks::offset {above 0.565} 0.55 5e-3 12] 15e-3 0.01
} -result 1

test offset-garbled {a decision that is no bit fails} -body {
    blocks::offset {return -level 0 maybe} 0.55 5e-3 12
} -returnCodes error -match glob -result {*not 0 or 1*}

test sampled-noise {every instance but the source resistor is sampled} -body {
    format %.3f [expr {1e6 * [blocks::sampled_noise [case noise_good.txt] rin]}]
} -result [format %.3f [expr {sqrt(5.0 ** 2 + 1.6 ** 2 + 0.9 ** 2)}]]

test sampled-noise-absent {leaving out an instance that is not there fails} -body {
    blocks::sampled_noise [case noise_good.txt] rsource
} -returnCodes error -match glob -result {*no instance rsource*}

test sampled-noise-garbled {a garbled listing fails} -body {
    blocks::sampled_noise [case noise_garbled.txt] rin
} -returnCodes error -match glob -result {*is no number*}

# ----------------------------------------------------------------------------
# Channel plan and deck bodies
# ----------------------------------------------------------------------------

test plan-reads {the plan holds each held read, step and the settling step} -body {
    set plan [blocks::channel_plan 0.55 {{0.82 200e-9 1} {0.65 200e-9 0} {0.15 45e-9 0} {0.15 200e-9 0}}]
    set groups {}
    foreach step [dict get $plan steps] {
        lappend groups [lindex $step 1]:[lindex $step 4]
    }
    set settling [blocks::settling_reads $plan]
    list [llength [dict get $plan held]] $groups [dict get $settling from] [dict get $settling to] \
        [format %.1f [expr {1e9 * [dict get $settling track]}]]
} -result {4 {9:-1 9:1 8:1 8:-1 7:1 7:-1 6:1 6:-1 5:1 5:-1 low:1 low:-1} 0.65 0.15 45.0}

test plan-bits {bit 9 falls and rises once after the switch opens} -body {
    set plan [blocks::channel_plan 0.55 {{0.82 200e-9 1} {0.65 200e-9 0} {0.15 45e-9 0} {0.15 200e-9 0}}]
    set points [dict get $plan bits 9]
    list [llength $points] [lindex $points 1] [lindex $points 5] [lindex $points 9]
} -result {10 1 0 1}

test plan-no-settling {a plan without the settling track fails} -body {
    blocks::settling_reads [blocks::channel_plan 0.55 {{0.82 200e-9 0} {0.65 200e-9 0}}]
} -returnCodes error -match glob -result {*no track of 45*}

test body-replaced {a bench body comes without its title and .end, with its parameter set} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench.sp {vddh 3.0} {noise_contributions.txt listing.txt}
} -cleanup {
    cd $saved
} -result ".param vin=0.575\n.param vddh=3.0\nvin_source vin_source 0 {vin}\n.control\nprint all > listing.txt\n.endc"

test body-unknown {a parameter that the bench does not set fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench.sp {common 0.55}
} -cleanup {
    cd $saved
} -returnCodes error -match glob -result {*sets .param common 0 times*}

test body-missing {a deck that is not there fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_absent.sp {vddh 3.0}
} -cleanup {
    cd $saved
} -returnCodes error -match glob -result {*blocks_absent.sp is missing*}

test body-lines {a line and its continuation lines give way to the new line} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench_lines.sp {} {} -lines {vclk "vclk clk 0 0" tran "tran 1n 20n"}
} -cleanup {
    cd $saved
} -result ".param vddh=3.3\nvclk clk 0 0\nvin_source vin_source 0 0.5\n.nodeset v(clk)=0\n.nodeset v(vin_source)=0.5\n.control\ntran 1n 20n\n.endc"

test body-lines-absent {a word that starts no line fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench_lines.sp {} {} -lines {vbit9 "vbit9 bit_d9 0 0"}
} -cleanup {
    cd $saved
} -returnCodes error -match glob -result {*starts 0 lines with vbit9*}

test body-lines-twice {a word that starts two lines fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench_lines.sp {} {} -lines {.nodeset ".nodeset v(clk)=1"}
} -cleanup {
    cd $saved
} -returnCodes error -match glob -result {*starts 2 lines with .nodeset*}

test body-control-dropped {the control section is left out} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench_lines.sp {vddh 3.6} {} -control drop
} -cleanup {
    cd $saved
} -result ".param vddh=3.6\nvclk clk 0 pwl(0 0 1n 0\n+ 1.1n {vdd})\nvin_source vin_source 0 0.5\n.nodeset v(clk)=0\n.nodeset v(vin_source)=0.5"

test body-control-absent {dropping a control section that is not there fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench_plain.sp {} {} -control drop
} -cleanup {
    cd $saved
} -returnCodes error -match glob -result {*no single control section*}

test body-option-unknown {an unknown option fails} -setup {
    set saved [pwd]
    cd $root
} -body {
    blocks::bench_body tests/cases/blocks_bench_lines.sp {} {} -sources {}
} -cleanup {
    cd $saved
} -returnCodes error -match glob -result {*unknown option*}

test pwl-levels {logic levels become the high value, four points a line} -body {
    list [blocks::pwl vbit bit {0 0 1e-9 1 1.1e-9 1 2e-9 0 2.1e-9 0} 1.08] \
        [blocks::pwl vbit bit {0 1 1e-9 0} "{vdd}"] [blocks::pwl vin vin {0 0.55 1e-9 0.82}]
} -result [list "vbit bit 0 pwl(0 0 1e-09 1.08 1.1e-09 1.08 2e-09 0\n+ 2.1e-09 0)" \
    "vbit bit 0 pwl(0 {vdd} 1e-09 0)" "vin vin 0 pwl(0 0.55 1e-09 0.82)"]

test model-decks-vddh {each model deck takes the corner's vddh} -setup {
    set saved [pwd]
    cd $root
} -body {
    set found {}
    foreach deck {model_channel model_cap model_comparator} {
        set body [blocks::bench_body benches/$deck.sp {vddh 3.0}]
        lappend found [regexp -line {^\.param vddh=3\.0$} $body] [string match {*$ROOT*} $body]
    }
    set found
} -cleanup {
    cd $saved
} -result {1 0 1 0 1 0}

test channel-deck-plan {the channel deck's own sources are the plan's} -setup {
    set saved [pwd]
    cd $root
} -body {
    expr {[blocks::bench_body benches/model_channel.sp {} {} -lines [blocks::channel_sources [blocks::bench_plan] "{vdd}"]]
        eq [blocks::bench_body benches/model_channel.sp {}]}
} -cleanup {
    cd $saved
} -result 1

test channel-deck-corner {the corner's logic level and waveform path replace the deck's} -setup {
    set saved [pwd]
    cd $root
    array set saved_env [array get env]
    array set env {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice SIGNOFF_DIR run}
} -body {
    set deck [blocks::channel_deck 1.08 3.0 [blocks::bench_plan] run/blocks_channel.dat]
    list [string match "*vsample sample_d 0 pwl(0 1.08 2.001e-07 1.08*" $deck] [string match "*\{vdd\} 2*" $deck] \
        [regexp -line {^wrdata run/blocks_channel\.dat v} $deck] [regexp -line {^tran 1n 1\.6637e-06$} $deck] \
        [regexp -line {^\.param vddh=3\.0$} $deck]
} -cleanup {
    array unset env
    array set env [array get saved_env]
    cd $saved
} -result {1 0 1 1 1}

test comparator-deck-session {the comparator deck comes without its control section} -setup {
    set saved [pwd]
    cd $root
    array set saved_env [array get env]
    array set env {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice SIGNOFF_DIR run}
} -body {
    set deck [blocks::comparator_deck 1.2 3.3]
    list [regexp -line -nocase {^\.(control|endc)} $deck] [regexp -line {^vinput input 0 \{common\}$} $deck] \
        [regexp -line {^\.include .*/benches/top_plate\.inc$} $deck]
} -cleanup {
    array unset env
    array set env [array get saved_env]
    cd $saved
} -result {0 1 1}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

proc good_params {} {
    set bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        dict set bits $bit [expr {(1 << $bit) * 4.1e-15}]
    }
    return [dict create vref 0.9999 vcm 0.5499 seed 1 \
        held {{0.15 0.1496} {1.0 1.0012}} tau 4.6e-9 slew 4.7e7 cap_bit $bits cap_dummy 4.1e-15 \
        cap_top {{0.0 4.47e-12} {1.0 4.46e-12}} comparator_offset -0.0006 comparator_noise 0.000123 \
        sampled_noise 0.000134 reference_noise 3.2e-5]
}

test params-good {every parameter is written, the repeated ones in order} -body {
    set lines [split [string trim [blocks::params_text [good_params]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 3] [lindex $lines 4] [lindex $lines 8] \
        [lindex $lines 20]
} -result [list 24 \
    "vref               0.9999                   # V, as the array sees it" \
    "held               0.1500 0.1496            # vin and top plate held at code 512 after a long track" \
    "held               1.0000 1.0012" \
    "cap_bit            8 1.0496e-12" \
    "comparator_offset  -0.0006                  # V, top minus vcm at the trip point"]

test params-missing {a missing parameter fails} -body {
    blocks::params_text [dict remove [good_params] sampled_noise]
} -returnCodes error -match glob -result {*sampled_noise is missing*}

test params-unknown {an unknown parameter fails} -body {
    blocks::params_text [dict merge [good_params] {gain 1.0}]
} -returnCodes error -match glob -result {*unknown parameter gain*}

test params-garbled {a parameter that is no number fails} -body {
    blocks::params_text [dict replace [good_params] tau 4.6ns]
} -returnCodes error -match glob -result {*tau is '4.6ns', no number*}

test params-descending {a held curve out of order fails} -body {
    blocks::params_text [dict replace [good_params] held {{1.0 1.0012} {0.15 0.1496}}]
} -returnCodes error -match glob -result {*held is not ascending*}

test params-bits {nine bit capacitances fail} -body {
    set params [good_params]
    dict unset params cap_bit 0
    blocks::params_text $params
} -returnCodes error -match glob -result {*cap_bit 0 is missing*}

test params-negative-noise {a negative noise fails} -body {
    blocks::params_text [dict replace [good_params] comparator_noise -1e-4]
} -returnCodes error -match glob -result {*comparator_noise is -1e-4, negative*}

test params-zero-noise {noise terms of zero are written} -body {
    regexp -line {^sampled_noise +0 +#} [blocks::params_text [dict replace [good_params] sampled_noise 0.0]]
} -result 1

test params-zero-tau {a time constant of zero fails} -body {
    blocks::params_text [dict replace [good_params] tau 0.0]
} -returnCodes error -match glob -result {*tau is 0.0, not positive*}

cleanupTests
