# ============================================================================
# model_bench.tcl   real-number model against the transistors
# ============================================================================

set root [pwd]
source [file join $root scripts lib runs.tcl]
source [file join $root scripts lib conversions.tcl]
source [file join $root scripts lib linearity.tcl]
source [file join $root scripts lib spectrum.tcl]
source [file join $root scripts lib agreement.tcl]
source [file join $root scripts lib blocks.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# The sine holds 819 cycles in 4096 samples at 5 MS/s (0.99976 MHz), at
# -2 dBFS of the 1.0 V span around 0.575 V. Noise comes from seed 1.

set rate               5e6
set sine_samples       4096
set sine_cycles        819
set sine_centre        0.575
set sine_amplitude     [expr {0.5 * pow(10.0, -2.0 / 20.0)}]
set vref               1.0
set lsb                [expr {$vref / 1024.0}]
set seed               1
set vdd                $env(SIGNOFF_VDD)
set vddh               $env(SIGNOFF_VDDH)
set runner             [file join $root build model model_run]
set first_conversion   7.0e-6
set work               $env(SIGNOFF_DIR)

if {![file executable $runner]} {
    error "model: $runner is missing; run make first"
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

proc write_lines {path values} {
    runs::write $path [join $values \n]
}

# Codes of the model for a list of inputs, with the parameter file given
proc convert {name params inputs} {
    set inputs_file [file join $::work $name.inputs]
    set codes_file [file join $::work $name.codes]
    write_lines $inputs_file $inputs
    if {[catch {exec $::runner +params=$params +inputs=$inputs_file +codes=$codes_file 2>@1} output]} {
        error "model: the runner failed on $name: $output"
    }
    return [agreement::read_codes $codes_file [llength $inputs]]
}

# ----------------------------------------------------------------------------
# DC set on the transistors, control co-simulated
# ----------------------------------------------------------------------------
# The DC set converts in three runs side by side, each from its own
# power-up: 0.15 V and the inputs around the first transition, those around
# the second, and those around the third with 0.99 and 1.0 V. The model
# converts the same three lists, each from its own reset, so that each
# conversion follows the same input on both. Three runs in place of one
# cost two more power-ups, and shorten the bench, which a fault reruns at
# every corner, by about half.
#
# Conversion n tracks from 7.0 us + n x 200 ns and samples 50 ns later. The
# input moves to its next level as each track starts. VCM, behind 250 kOhm
# and 4 pF, is kicked by the supplies' rise and was still 1.5 mV high at
# 2 us at fast_cold, which moved the codes by up to 2 LSB against the model,
# so these runs start their conversions later than the other converter
# decks.

proc dc_start {name inputs} {
    set count [llength $inputs]
    set points [list 0 [lindex $inputs 0]]
    for {set index 1} {$index < $count} {incr index} {
        set start [expr {$::first_conversion + $index * 200e-9}]
        lappend points $start [lindex $inputs [expr {$index - 1}]] \
            [expr {$start + 1e-9}] [lindex $inputs $index]
    }
    set stop [expr {$::first_conversion + $count * 200e-9 + 100e-9}]
    return [runs::start $name [runs::converter_deck \
        "$name.sp   converter on part of the DC set of the model" $::vdd $::vddh \
        "vin_steps vin_source 0 pwl([join $points { }])" $::first_conversion $stop $count]]
}

proc dc_codes {run count} {
    runs::finish $run
    set records [conversions::read [lindex $run 2] $count \
        [expr {$::first_conversion + 50e-9}] 200e-9]
    return [dict get $records codes]
}

# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

set blocks [blocks::simulate $vdd $vddh $seed]
set parameters [dict get $blocks params]
set noisy [file join $work model.params]
blocks::write_params $noisy $parameters

# The transistors are silent in a transient, so the agreement runs drop
# the noise terms
set quiet [file join $work model_quiet.params]
blocks::write_params $quiet [dict merge $parameters \
    [dict create comparator_noise 0.0 sampled_noise 0.0 reference_noise 0.0]]

# ----------------------------------------------------------------------------
# Transitions at 1/4, 1/2 and 3/4 of the scale
# ----------------------------------------------------------------------------
# A sweep of 1 mV steps brackets each transition, and a second sweep of
# 1/64 LSB steps over each bracket places it.

set coarse {}
for {set step 0} {$step <= 1050} {incr step} {
    lappend coarse [expr {$step * 1e-3}]
}
set coarse_codes [convert coarse $quiet $coarse]

set transitions {}
foreach code {256 512 768} {
    set guess [agreement::transition $coarse $coarse_codes $code]
    set fine {}
    for {set step -64} {$step <= 64} {incr step} {
        lappend fine [expr {$guess + $step * $lsb / 64.0}]
    }
    lappend transitions [agreement::transition $fine [convert fine_$code $quiet $fine] $code]
}

# ----------------------------------------------------------------------------
# DC set, its three runs side by side
# ----------------------------------------------------------------------------

set dc_runs [agreement::dc_runs $transitions $lsb]
set dc_started {}
foreach group $dc_runs code {256 512 768} {
    lappend dc_started [dc_start model_dc_$code $group]
}
set dc_inputs {}
set transistor_codes {}
set model_codes {}
foreach group $dc_runs run $dc_started {
    lappend dc_inputs {*}$group
    lappend transistor_codes {*}[dc_codes $run [llength $group]]
    lappend model_codes {*}[convert [lindex $run 0] $quiet $group]
}

# ----------------------------------------------------------------------------
# Model transfer and sine
# ----------------------------------------------------------------------------
# Gain error and offset come from the 24-point ramp of the adc_ramp bench,
# so that they read like the transistor figures.

set ramp {}
for {set index 0} {$index < 24} {incr index} {
    lappend ramp [expr {0.15 + 0.85 * $index / 23.0}]
}
set transfer [linearity::inl_report $ramp [convert ramp $quiet $ramp] 10 $vref]

set sine [agreement::sine_inputs $sine_samples $sine_cycles $sine_centre $sine_amplitude]
set sndr [spectrum::sndr_db [convert sine $noisy $sine] $sine_cycles]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "dc set inputs: [join [lmap input $dc_inputs {format %.6f $input}] { }]"
puts "dc set transistor codes: [join $transistor_codes { }]"
puts "dc set model codes: [join $model_codes { }]"
puts [format "sndr_db = %.3f" $sndr]
puts [format "code_error_lsb = %d" [agreement::code_error $model_codes $transistor_codes]]
puts [format "model_gain_error_pct = %.3f" [dict get $transfer gain_error_pct]]
puts [format "model_offset_lsb = %.3f" [dict get $transfer offset_lsb]]
puts [format "model_inl_lsb = %.4f" [dict get $transfer inl_lsb]]
puts "The noise terms are estimates from .noise; ngspice has no periodic noise analysis."
foreach name {sampled_noise comparator_noise reference_noise} {
    puts [format "%s_uv = %.2f" $name [expr {1e6 * [dict get $parameters $name]}]]
}
puts [format "comparator_offset_mv = %.4f" [expr {1e3 * [dict get $parameters comparator_offset]}]]
puts [format "tau_ns = %.3f" [expr {1e9 * [dict get $parameters tau]}]]
puts [format "slew_v_per_us = %.2f" [expr {1e-6 * [dict get $parameters slew]}]]
dict for {name value} [dict get $blocks checks] {
    puts [format "%s = %.6g" $name $value]
}
