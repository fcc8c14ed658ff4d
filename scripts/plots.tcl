# ============================================================================
# plots.tcl   datasheet curves from sign-off and sweep runs
# ============================================================================
#
# Usage: tclsh scripts/plots.tcl SPEC_FOLDER SWEEP_FOLDER OUTPUT_FOLDER
# SPEC_FOLDER holds the runs of one signoff run (build/signoff/rivet/spec),
# SWEEP_FOLDER those of make settling-sweep. Every curve names its source
# run in build/plots/sources.txt.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib conversions.tcl]
source [file join $root scripts lib linearity.tcl]
source [file join $root scripts lib spectrum.tcl]
source [file join $root scripts lib runs.tcl]

lassign $argv spec sweep output
if {$output eq ""} {
    error "usage: tclsh scripts/plots.tcl SPEC_FOLDER SWEEP_FOLDER OUTPUT_FOLDER"
}
set data [file join $root build plots]
file mkdir $data $output
set sources {}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "plots: no figure $name"
    }
    return $value
}

# Numeric rows of a wrdata file, as lists of their columns
proc table {path} {
    set rows {}
    foreach line [split [runs::contents $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "plots: unreadable line in $path: $line"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "plots: $path holds no curve"
    }
    return $rows
}

proc draw {name script} {
    set path [file join $::data $name.gp]
    runs::write $path "set terminal pngcairo size 640,400 font ',10'\nset output '[file join $::output $name.png]'\nset grid\n$script"
    exec gnuplot $path
}

# The one run folder under parent that matches pattern and not skip
proc run_folder {parent pattern {skip {}}} {
    set found {}
    foreach folder [glob -nocomplain -directory $parent $pattern] {
        if {$skip eq "" || ![string match $skip [file tail $folder]]} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        error "plots: [llength $found] runs match $pattern in $parent"
    }
    return [lindex $found 0]
}

proc source_of {name path} {
    lappend ::sources "$name: [file normalize $path]"
}

# ----------------------------------------------------------------------------
# Settling waveform at slow_hot, rising 0.5 V step
# ----------------------------------------------------------------------------
# The step starts 45 ns before the switch opens at 168 clock periods. The
# reference is the top plate in the last nanosecond of the long second
# track, which ends at 200 periods, so the switch pedestal is left out.

set run [run_folder [file join $spec settle] slow_hot_step_low_0.15_step_up_1* *track_ns_22.5*]
set step_time [expr {168 * 12.5e-9 - 45e-9}]
set rows [table [file join $run settle_top.txt]]
set tracked {}
foreach row $rows {
    lassign $row time value
    if {$time >= 200 * 12.5e-9 - 1e-9 && $time < 200 * 12.5e-9} {
        lappend tracked $value
    }
}
if {![llength $tracked]} {
    error "plots: no top-plate points at the end of the second track in $run"
}
set final [expr {[tcl::mathop::+ {*}$tracked] / [llength $tracked]}]
set lines {}
foreach row $rows {
    lassign $row time value
    set after [expr {($time - $step_time) * 1e9}]
    if {$after >= -5 && $after <= 45} {
        lappend lines [format "%.4f %.6f" $after [expr {($value - $final) * 1e3}]]
    }
}
runs::write [file join $data settle.dat] [join $lines \n]
draw settling_waveform "
set xlabel 'time after the input step (ns)'
set ylabel 'top plate minus its settled level (mV)'
set yrange \[-2:2\]
set xrange \[-5:47\]
set arrow from 45, graph 0 to 45, graph 1 nohead dashtype 2
plot '[file join $data settle.dat]' using 1:2 with lines title 'track, slow\\_hot, 0.15 to 0.65 V', \\
     0.5 with lines dashtype 3 title '+-0.5 mV', -0.5 with lines dashtype 3 notitle"
source_of settling_waveform $run

# ----------------------------------------------------------------------------
# Loop gain and phase, track and hold, VIN 0.575 V at typical
# ----------------------------------------------------------------------------

set plot_lines {}
foreach hold {0 1} phase {track hold} {
    set run [run_folder [file join $spec loop] typical_hold_${hold}*_vin_0.575]
    set lines {}
    foreach row [table [file join $run loop_gain.txt]] {
        lappend lines "[lindex $row 0] [lindex $row 1] [lindex $row 3]"
    }
    runs::write [file join $data loop_$phase.dat] [join $lines \n]
    lappend plot_lines "'[file join $data loop_$phase.dat]' using 1:2 axes x1y1 with lines title 'gain, $phase'" \
        "'[file join $data loop_$phase.dat]' using 1:3 axes x1y2 with lines dashtype 2 title 'phase, $phase'"
    source_of loop_$phase $run
}
draw loop_gain "
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set xrange \[10:1e10\]
plot [join $plot_lines {, }]"

# ----------------------------------------------------------------------------
# Ramp transfer and INL at every corner
# ----------------------------------------------------------------------------

set transfer_lines {}
set inl_lines {}
foreach corner {typical slow_hot slow_cold fast_cold} {
    set log [file join $spec adc_ramp $corner run.log]
    set records [conversions::read $log 24 2.05e-6 200e-9]
    set inputs [dict get $records inputs]
    set codes [dict get $records codes]
    lassign [linearity::fit $inputs $codes] slope intercept
    set lines {}
    foreach input $inputs code $codes {
        lappend lines [format "%.5f %d %.4f" $input $code [expr {$code - ($slope * $input + $intercept)}]]
    }
    runs::write [file join $data ramp_$corner.dat] [join $lines \n]
    lappend transfer_lines "'[file join $data ramp_$corner.dat]' using 1:2 with linespoints title '[string map {_ \\_} $corner]'"
    lappend inl_lines "'[file join $data ramp_$corner.dat]' using 1:3 with linespoints title '[string map {_ \\_} $corner]'"
    source_of ramp_$corner $log
}
draw ramp_transfer "
set xlabel 'input (V)'
set ylabel 'output code'
set key top left
plot [join $transfer_lines {, }]"
draw ramp_inl "
set xlabel 'input (V)'
set ylabel 'deviation from the best-fit line (LSB)'
set yrange \[-2:2\]
plot [join $inl_lines {, }]"

# ----------------------------------------------------------------------------
# Model sine spectrum at slow_hot
# ----------------------------------------------------------------------------

set run [file join $spec model slow_hot]
set codes {}
foreach line [split [string trim [runs::contents [file join $run sine.codes]]] \n] {
    lappend codes [string trim $line]
}
set bins [spectrum::power $codes]
set peak 0.0
foreach power [lrange $bins 1 end] {
    set peak [expr {max($peak, $power)}]
}
set lines {}
set count [llength $codes]
for {set bin 1} {$bin < [llength $bins]} {incr bin} {
    set level [expr {10.0 * log10(max([lindex $bins $bin], 1e-30) / $peak)}]
    lappend lines [format "%.4f %.3f" [expr {$bin * 5.0 / $count}] $level]
}
runs::write [file join $data spectrum.dat] [join $lines \n]
draw model_spectrum "
set xlabel 'frequency (MHz)'
set ylabel 'power relative to the signal (dB)'
set yrange \[-140:5\]
plot '[file join $data spectrum.dat]' using 1:2 with lines title 'model, 4096 samples, slow\\_hot'"
source_of model_spectrum $run

# ----------------------------------------------------------------------------
# Trim histogram over the mismatch samples
# ----------------------------------------------------------------------------

set untrimmed {}
set trimmed {}
foreach folder [lsort -dictionary [glob -directory [file join $spec trim] typical_sample_*]] {
    set text [runs::contents [file join $folder command.log]]
    lappend untrimmed [figure $text untrimmed_mv]
    lappend trimmed [figure $text offset_mv]
}
runs::write [file join $data trim.dat] [join [lmap one $untrimmed other $trimmed {list $one $other}] \n]
draw trim_histogram "
set xlabel 'channel offset (mV)'
set ylabel 'samples'
set boxwidth 0.9 relative
set style fill solid 0.5
bin(x, width) = width * floor(x / width) + width / 2.0
plot '[file join $data trim.dat]' using (bin(\$1, 2.0)):(1.0) smooth frequency with boxes title 'untrimmed, 2 mV bins', \\
     '[file join $data trim.dat]' using (bin(\$2, 0.25)):(1.0) smooth frequency with boxes title 'trimmed, 0.25 mV bins'"
source_of trim_histogram [file join $spec trim]

# ----------------------------------------------------------------------------
# Settling error at 45 ns against the step size
# ----------------------------------------------------------------------------

set step_count [llength [split $env(STEP_SIZES) ,]]
set plot_lines {}
foreach corner {typical slow_hot} {
    foreach direction {1 0} name {rising falling} {
        set lines {}
        foreach folder [glob -nocomplain -directory [file join $sweep $corner spec settle] "${corner}_*step_up_${direction}*"] {
            if {![regexp {step_size_([0-9.]+)} $folder -> size]} {
                error "plots: no step size in $folder"
            }
            if {[catch {figure [runs::contents [file join $folder run.log]] error_mv} error]} {
                error "plots: the sweep run [file tail $folder] gave no settling error"
            }
            lappend lines [format "%.3f %.4f" $size $error]
        }
        if {[llength $lines] != $::step_count} {
            error "plots: [llength $lines] of $::step_count sweep points at $corner, $name in $sweep"
        }
        set file [file join $data sweep_${corner}_$name.dat]
        runs::write $file [join [lsort -real -index 0 $lines] \n]
        lappend plot_lines "'$file' using 1:2 with linespoints title '[string map {_ \\_} $corner], $name'"
    }
    source_of settling_sweep_$corner [file join $sweep $corner]
}
draw settling_step "
set xlabel 'input step (V)'
set ylabel 'sampled error 45 ns after the step (mV)'
set key top left
plot [join $plot_lines {, }], 0.5 with lines dashtype 3 title '+-0.5 mV', -0.5 with lines dashtype 3 notitle"

runs::write [file join $data sources.txt] [join $sources \n]
puts "plots: [llength [glob -directory $output *.png]] PNG files in $output"
