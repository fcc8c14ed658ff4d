# ============================================================================
# sine_bench.tcl   converter sine, SNDR and supply power
# ============================================================================

set root [pwd]
source [file join $root scripts lib spectrum.tcl]
source [file join $root scripts lib conversions.tcl]
source [file join $root scripts lib runs.tcl]

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
# 64 samples hold 13 cycles at 5 MS/s (1.015625 MHz). The sine sits at
# -2 dBFS of the 1.0 V span around 0.575 V. Sample n is taken at
# 2.05 us + n x 200 ns of the sine that starts at 0 s.

set samples      64
set cycles       13
set rate         5e6
set period       [expr {1.0 / $rate}]
set frequency    [expr {$cycles * $rate / $samples}]
set amplitude    [expr {0.5 * pow(10.0, -2.0 / 20.0)}]
set record_start 2e-6
set vdd          $env(SIGNOFF_VDD)
set vddh         $env(SIGNOFF_VDDH)
set directory    $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Converter on transistors, control co-simulated, in two halves
# ----------------------------------------------------------------------------
# The record converts in two runs side by side. The first half (samples 0
# to 31) starts at 2 us, as a single run of the whole record would. The
# second half converts sample 31 again as a lead-in, which is left out, so
# that sample 32 follows the same input as in one run, and starts its
# conversions at 7 us, where VCM has settled from the supplies' rise as it
# has by sample 32 of one run. Its sine is shifted so that each sample sees
# the same input. Power is averaged over the 32 judged conversions of each
# half.

proc half_deck {name first_conversion lead first_index count} {
    global amplitude frequency period vdd vddh
    set shift [expr {($first_index - $lead) * $period + $::record_start - $first_conversion}]
    set phase [expr {fmod(360.0 * $frequency * $shift, 360.0)}]
    set window_start [expr {$first_conversion + $lead * $period}]
    set window_end [expr {$window_start + $count * $period}]
    set conversions [expr {$lead + $count}]
    set stop [expr {$first_conversion + $conversions * $period + 100e-9}]
    return [runs::converter_deck \
        "$name.sp   converter on a -2 dBFS sine, samples $first_index to [expr {$first_index + $count - 1}]" \
        $vdd $vddh "vin_sine vin_source 0 sin(0.575 $amplitude $frequency 0 0 $phase)" \
        $first_conversion $stop $conversions {i(vvddh) i(vvdd)} \
        [runs::power_measures $window_start $window_end]]
}

set half [expr {$samples / 2}]
set halves [list \
    [list adc_sine_first  2e-6 0 0 $half] \
    [list adc_sine_second 7e-6 1 $half $half]]
set started {}
foreach entry $halves {
    lassign $entry name first_conversion lead first_index count
    lappend started [runs::start $name [half_deck $name $first_conversion $lead $first_index $count]]
}
foreach run $started {
    runs::finish $run
}

set codes {}
set power_vddh 0.0
set power_vdd 0.0
foreach entry $halves {
    lassign $entry name first_conversion lead first_index count
    set log [file join $directory $name.log]
    set records [conversions::read $log [expr {$lead + $count}] [expr {$first_conversion + 50e-9}] $period]
    lappend codes {*}[lrange [dict get $records codes] $lead end]
    lassign [runs::power_read $log $vdd $vddh] vddh_part vdd_part
    set power_vddh [expr {$power_vddh + $vddh_part / [llength $halves]}]
    set power_vdd [expr {$power_vdd + $vdd_part / [llength $halves]}]
}
if {[llength $codes] != $samples} {
    error "adc_sine: [llength $codes] codes for $samples samples"
}
set sndr [spectrum::sndr_db $codes $cycles]

# ----------------------------------------------------------------------------
# Synthesized control on kit cells, two conversions, after the halves
# ----------------------------------------------------------------------------

set logic_end [expr {100e-9 + 32 * 12.5e-9}]
set deck [runs::deck "sar_power.sp   synthesized control on kit cells" $vdd $vddh [list \
    [runs::include benches/logic_power.inc] \
    [runs::include build/logic/sar_ctrl_cells.spice] \
    [runs::include_kit_cells] \
    ".control" \
    "set num_threads=1" \
    "save i(vvddh) i(vvdd)" \
    "tran 0.1n [expr {$logic_end + 10e-9}]" \
    [runs::power_measures 100e-9 $logic_end] \
    ".endc" \
] ]
runs::simulate sar_power $deck
lassign [runs::power_read [file join $directory sar_power.log] $vdd $vddh] - power_logic

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "sndr_db = %.3f" $sndr]
puts [format "power_mw = %.4f" [expr {$power_vddh + $power_vdd + $power_logic}]]
puts [format "power_vddh_mw = %.4f" $power_vddh]
puts [format "power_vdd_analog_mw = %.4f" $power_vdd]
puts [format "power_logic_mw = %.4f" $power_logic]
