# ============================================================================
# sequence_bench.tcl   code spread of a monitoring sequence
# ============================================================================

set root [pwd]
source [file join $root scripts lib conversions.tcl]
source [file join $root scripts lib runs.tcl]

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
# Three conversions at each of 0.25, 0.95 and 0.55 V, the input moving as
# the track of each level's first conversion starts. Conversion n tracks
# from 2 us + n x 200 ns and samples 50 ns later, as in one run of the whole
# sequence.

set levels    {0.25 0.95 0.55}
set per_level 3
set start     2e-6
set period    200e-9
set vdd       $env(SIGNOFF_VDD)
set vddh      $env(SIGNOFF_VDDH)
set directory $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# One run for each level, side by side
# ----------------------------------------------------------------------------
# A level after the first converts the previous level once as a lead-in,
# which is left out, so that its first conversion follows the same input at
# the same time as in one run. Until its lead-in the run idles from the
# supplies' rise, so VCM has settled as far as in one run.

proc level_deck {name index} {
    global levels per_level start period vdd vddh
    set level [lindex $levels $index]
    set lead [expr {$index > 0 ? 1 : 0}]
    set move [expr {$start + $index * $per_level * $period}]
    set first_conversion [expr {$move - $lead * $period}]
    set conversions [expr {$lead + $per_level}]
    set stop [expr {$first_conversion + $conversions * $period + 100e-9}]
    if {$lead} {
        set previous [lindex $levels [expr {$index - 1}]]
        set source "vin_steps vin_source 0 pwl(0 $previous $move $previous [expr {$move + 1e-9}] $level)"
    } else {
        set source "vin_level vin_source 0 $level"
    }
    return [list $first_conversion $lead [runs::converter_deck \
        "$name.sp   converter at $level V, level [expr {$index + 1}] of the monitoring sequence" \
        $vdd $vddh $source $first_conversion $stop $conversions]]
}

set runs {}
for {set index 0} {$index < [llength $levels]} {incr index} {
    set name adc_sequence_[expr {$index + 1}]
    lassign [level_deck $name $index] first_conversion lead text
    lappend runs [list $name $first_conversion $lead [runs::start $name $text]]
}

set codes {}
foreach entry $runs {
    lassign $entry name first_conversion lead run
    runs::finish $run
    set records [conversions::read [file join $directory $name.log] \
        [expr {$lead + $per_level}] [expr {$first_conversion + 50e-9}] $period]
    lappend codes {*}[lrange [dict get $records codes] $lead end]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "sequence codes: [join $codes { }]"
puts [format "code_spread_lsb = %d" [conversions::spread $codes $per_level]]
