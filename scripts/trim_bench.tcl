# ============================================================================
# trim_bench.tcl   tester's offset trim of one mismatch sample
# ============================================================================

set root [pwd]
source [file join $root scripts lib trim.tcl]
source [file join $root scripts lib runs.tcl]

# ----------------------------------------------------------------------------
# Tester settings
# ----------------------------------------------------------------------------
# The search input sits half a nominal step above VCM, so the search stops on
# the code nearest zero. Raising the code lowers the channel's trip point.

set vcm          0.55
set nominal_step 1.6e-3
set code_bits    5
set mid_code     16
set decision_at  12e-9
set vdd          $env(SIGNOFF_VDD)
set vddh         $env(SIGNOFF_VDDH)

set deck [runs::deck "trim.sp   channel at mid-scale for the trim search" $vdd $vddh [list \
    [runs::include benches/trim_fixture.inc] \
    [runs::include spice/channel.spice] \
    [runs::include spice/rivet_analog.spice] \
    [runs::include_kit_cells]] ]
set deck_file [file join $env(SIGNOFF_DIR) trim.sp]
set channel [open $deck_file w]
puts $channel $deck
close $channel

set spice [ngspice::start $deck_file [file join $env(SIGNOFF_DIR) trim.log]]
ngspice::command $spice "set num_threads=1"

# ----------------------------------------------------------------------------
# One comparator decision
# ----------------------------------------------------------------------------

proc set_code {code} {
    for {set bit 0} {$bit < $::code_bits} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $::vdd : 0}]
        ngspice::command $::spice "alter vtrim$bit dc=$level"
    }
}

proc decision {input} {
    ngspice::command $::spice "alter vin_source dc=$input"
    ngspice::command $::spice "tran 0.1n 12.5n"
    ngspice::command $::spice "let level = -1"
    ngspice::command $::spice "meas tran level find v(dec_d) at=$::decision_at"
    set level [ngspice::value $::spice level]
    ngspice::command $::spice "destroy all"
    if {$level < 0} {
        error "trim: no decision level at $input V"
    }
    return [expr {$level > $::vdd / 2.0 ? 1 : 0}]
}

proc decision_at_code {input code} {
    set_code $code
    decision $input
}

proc set_temperature {celsius} {
    ngspice::command $::spice "option temp=$celsius"
}

# Offset in mV at one code, bisected within a window around a guess, or
# over +-40 mV when the trip point lies outside that window
proc offset_mv {code guess_mv window_mv steps} {
    set_code $code
    set low [expr {$::vcm + ($guess_mv - $window_mv) * 1e-3}]
    set high [expr {$::vcm + ($guess_mv + $window_mv) * 1e-3}]
    if {[catch {trim::threshold decision $low $high $steps} trip]} {
        if {![string match "*outside the bracket*" $trip]} {
            error $trip
        }
        set low [expr {$::vcm - 0.04}]
        set high [expr {$::vcm + 0.04}]
        set trip [trim::threshold decision $low $high 11]
    }
    return [expr {1e3 * ($trip - $::vcm)}]
}

# ----------------------------------------------------------------------------
# Tester's steps
# ----------------------------------------------------------------------------

set_temperature 27
set search_input [expr {$vcm + $nominal_step / 2.0}]
set step_mv [expr {$nominal_step * 1e3}]
set code [trim::search [list decision_at_code $search_input] $code_bits]

set untrimmed [offset_mv $mid_code 0.0 30.0 10]
set trimmed(27) [offset_mv $code [expr {$untrimmed - ($code - $mid_code) * $step_mv}] 1.5 6]

foreach celsius {-40 27 105} {
    set_temperature $celsius
    if {$celsius != 27} {
        set trimmed($celsius) [offset_mv $code $trimmed(27) 2.5 6]
    }
    set below [offset_mv [expr {$mid_code - 1}] [expr {$untrimmed + $step_mv}] 2.0 6]
    set above [offset_mv [expr {$mid_code + 1}] [expr {$untrimmed - $step_mv}] 2.0 6]
    set step($celsius) [expr {($below - $above) / 2.0}]
}
ngspice::stop $spice

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "trim_code = $code"
puts [format "untrimmed_mv = %.4f" $untrimmed]
puts [format "offset_mv = %.4f" $trimmed(27)]
puts [format "offset_cold_mv = %.4f" $trimmed(-40)]
puts [format "offset_hot_mv = %.4f" $trimmed(105)]
puts [format "drift_mv = %.4f" [trim::span [list $trimmed(-40) $trimmed(27) $trimmed(105)]]]
puts [format "step_cold_mv = %.4f" $step(-40)]
puts [format "step_mv = %.4f" $step(27)]
puts [format "step_hot_mv = %.4f" $step(105)]
