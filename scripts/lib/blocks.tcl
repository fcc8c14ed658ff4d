# ============================================================================
# blocks.tcl   block simulations behind the model's parameters
# ============================================================================

set blocks_directory [file dirname [file normalize [info script]]]
source [file join $blocks_directory runs.tcl]
source [file join $blocks_directory trim.tcl]
source [file join $blocks_directory noise.tcl]
source [file join $blocks_directory linearity.tcl]
unset blocks_directory

namespace eval blocks {
    # Channel transient
    variable start_level    0.55
    variable held_levels    {0.82 1.0 0.49 0.32 0.65}
    variable step_levels    {0.82 0.49 0.65}
    variable long_track     200e-9
    variable step_from      0.65
    variable step_to        0.15
    variable step_track     45e-9
    variable edge           100e-12
    variable input_ramp     1e-9
    variable read_delay     4e-9
    variable hold_time      10e-9
    variable state_delay    6e-9
    variable state_time     10e-9
    variable early          0.5e-9

    # Bit 9 down and up, bits 8 to 5 up and down, bits 4 to 0 together
    variable step_codes     {0 512 768 512 640 512 576 512 544 512 543 512}
    variable sample_code    512
    variable low_units      31

    # Comparator offset
    variable evaluate_time  6e-9
    variable decision_step  10e-12
    variable offset_window  5e-3
    variable offset_steps   10
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# Finite number, since Tcl takes nan and inf as doubles
proc blocks::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# wrdata columns by vector name
proc blocks::read_waveform {path} {
    if {![file readable $path]} {
        error "blocks: no waveform $path"
    }
    set text [runs::contents $path]

    set names {}
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![llength $names]} {
            set names $line
            if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
                error "blocks: $path has no header of vector names"
            }
            foreach name $names {
                set columns($name) {}
            }
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "blocks: $path has a row of [llength $line] values under [llength $names] names"
        }
        foreach name $names value $line {
            if {![number $value]} {
                error "blocks: '$value' in $path is no number"
            }
            lappend columns($name) $value
        }
        incr rows
    }
    if {$rows < 2} {
        error "blocks: $path holds $rows rows"
    }
    set times $columns(time)
    for {set index 1} {$index < $rows} {incr index} {
        if {[lindex $times $index] < [lindex $times [expr {$index - 1}]]} {
            error "blocks: time runs backwards in $path at row $index"
        }
    }
    set waveform [dict create]
    foreach name $names {
        dict set waveform $name $columns($name)
    }
    return $waveform
}

# Figures echoed once each as "name = value"
proc blocks::figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $result $name]} {
            error "blocks: $name is printed twice"
        }
        if {![number $value]} {
            error "blocks: $name is '$value', no number"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "blocks: no figure $name"
        }
    }
    return $result
}

# cap_top lines of the capacitance deck
proc blocks::read_cap_table {text} {
    set table {}
    foreach line [split $text \n] {
        if {![string match "cap_top *" $line]} {
            continue
        }
        if {[llength $line] != 3} {
            error "blocks: garbled line '$line'"
        }
        lassign $line - level farad
        if {![number $level] || ![number $farad]} {
            error "blocks: garbled line '$line'"
        }
        lappend table [list [expr {double($level)}] [expr {double($farad)}]]
    }
    check_table $table cap_top
    return $table
}

# Ascending {x y} table
proc blocks::check_table {table what} {
    if {[llength $table] < 2} {
        error "blocks: $what needs at least two points, has [llength $table]"
    }
    set last {}
    foreach pair $table {
        if {[llength $pair] != 2} {
            error "blocks: $what point '$pair' is no pair"
        }
        lassign $pair x y
        if {![number $x] || ![number $y]} {
            error "blocks: $what point '$pair' is no pair of numbers"
        }
        if {$last ne "" && $x <= $last} {
            error "blocks: $what is not ascending at $x"
        }
        if {$what eq "cap_top" && $y <= 0} {
            error "blocks: cap_top at $x is $y, not positive"
        }
        set last $x
    }
}

# ----------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------

# Linear interpolation at time t
proc blocks::value_at {times values t} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "blocks: a signal needs equal time and value lists of two points or more"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "blocks: time $t lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Step error over the window, positive at the start
proc blocks::step_error {times values start stop final} {
    set initial [expr {[value_at $times $values $start] - $final}]
    if {$initial == 0} {
        error "blocks: the step starts at its final value"
    }
    set sign [expr {$initial > 0 ? 1.0 : -1.0}]
    set window_times {}
    set errors {}
    foreach t $times value $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        lappend window_times $t
        lappend errors [expr {$sign * ($value - $final)}]
    }
    if {[llength $window_times] < 5} {
        error "blocks: only [llength $window_times] samples between $start and $stop"
    }
    return [list $window_times $errors [expr {abs($initial)}]]
}

# Slew rate, mean slope from 90% to 50% of the step
proc blocks::slew {times values start stop final} {
    lassign [step_error $times $values $start $stop $final] window_times errors initial
    set crossings {}
    foreach fraction {0.9 0.5} {
        set level [expr {$fraction * $initial}]
        set previous_t {}
        set found {}
        foreach t $window_times error $errors {
            if {$previous_t ne "" && $previous_error >= $level && $error < $level} {
                set found [expr {$previous_t + ($t - $previous_t) * ($previous_error - $level) / ($previous_error - $error)}]
                break
            }
            set previous_t $t
            set previous_error $error
        }
        if {$found eq ""} {
            error "blocks: the step never falls to [expr {round(100 * $fraction)}]%"
        }
        lappend crossings $found
    }
    lassign $crossings t90 t50
    if {$t50 <= $t90} {
        error "blocks: the step falls to 50% no later than to 90%"
    }
    return [expr {0.4 * $initial / ($t50 - $t90)}]
}

# Time constant of the settling tail, a least-squares line through the log
# of the error envelope from a tenth of the step to the stop. The envelope
# is the largest error from each time on, so that ringing counts by its
# peaks.
proc blocks::settling_tau {times values start stop final} {
    lassign [step_error $times $values $start $stop $final] window_times errors initial
    set envelope {}
    set largest 0.0
    for {set index [expr {[llength $errors] - 1}]} {$index >= 0} {incr index -1} {
        set largest [expr {max($largest, abs([lindex $errors $index]))}]
        set envelope [linsert $envelope 0 $largest]
    }
    set limit [expr {$initial / 10.0}]
    set xs {}
    set ys {}
    foreach t $window_times level $envelope {
        if {$level < $limit && $level > 0} {
            lappend xs $t
            lappend ys [expr {log($level)}]
        }
    }
    if {[llength $xs] < 5} {
        error "blocks: only [llength $xs] samples of the settling tail"
    }
    set slope [lindex [linearity::fit $xs $ys] 0]
    if {$slope >= 0} {
        error "blocks: the settling tail does not decay"
    }
    return [expr {-1.0 / $slope}]
}

# Error left after a track, slewing while the error exceeds slew x tau and
# exponential below
proc blocks::track_error {initial slew tau track} {
    foreach {name value} [list initial $initial slew $slew tau $tau track $track] {
        if {![number $value] || $value < 0 || ($name in {slew tau} && $value == 0)} {
            error "blocks: $name '$value' is not a positive number"
        }
    }
    set knee [expr {$slew * $tau}]
    if {$initial <= $knee} {
        return [expr {$initial * exp(-$track / $tau)}]
    }
    set slewing [expr {($initial - $knee) / $slew}]
    if {$track <= $slewing} {
        return [expr {$initial - $slew * $track}]
    }
    return [expr {$knee * exp(-($track - $slewing) / $tau)}]
}

# Time constant that leaves a given error after the track, at a given slew
# rate; the error grows with tau
proc blocks::matching_tau {initial slew track error} {
    if {$error <= 0 || $error >= $initial} {
        error "blocks: an error of $error V after a step of $initial V has no time constant"
    }
    set low [expr {$track * 1e-4}]
    set high [expr {$track * 1e2}]
    if {[track_error $initial $slew $low $track] > $error || [track_error $initial $slew $high $track] < $error} {
        error "blocks: no time constant leaves $error V after $track s"
    }
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        if {[track_error $initial $slew $middle $track] < $error} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Input held at a given top-plate level
proc blocks::held_input {held level} {
    check_table $held held
    set previous {}
    foreach pair $held {
        if {$previous ne ""} {
            lassign $previous x0 y0
            lassign $pair x1 y1
            if {$y1 <= $y0} {
                error "blocks: the held curve falls between $x0 and $x1 V"
            }
            if {$level >= $y0 && $level <= $y1} {
                return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
            }
        }
        set previous $pair
    }
    error "blocks: $level V lies outside the held curve"
}

# ----------------------------------------------------------------------------
# Capacitance arithmetic
# ----------------------------------------------------------------------------

# Signed integral of the cap_top table
proc blocks::cap_integral {table from to} {
    check_table $table cap_top
    set low [lindex $table 0 0]
    set high [lindex $table end 0]
    foreach end [list $from $to] {
        if {$end < $low || $end > $high} {
            error "blocks: $end V lies outside the cap_top table ($low to $high V)"
        }
    }
    set sign 1.0
    if {$to < $from} {
        lassign [list $to $from] from to
        set sign -1.0
    }
    set sum 0.0
    set previous {}
    foreach pair $table {
        lassign $pair x y
        if {$previous ne ""} {
            lassign $previous x0 y0
            set a [expr {max($x0, $from)}]
            set b [expr {min($x, $to)}]
            if {$b > $a} {
                set slope [expr {($y - $y0) / ($x - $x0)}]
                set ya [expr {$y0 + $slope * ($a - $x0)}]
                set yb [expr {$y0 + $slope * ($b - $x0)}]
                set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
            }
        }
        set previous $pair
    }
    return [expr {$sign * $sum}]
}

# Capacitance of a bit step, from C x swing = integral of cap_top over the
# top-plate swing
proc blocks::step_capacitance {table before after swing} {
    if {$swing == 0} {
        error "blocks: a step without a bottom-plate swing"
    }
    set capacitance [expr {[cap_integral $table $before $after] / $swing}]
    if {$capacitance <= 0} {
        error "blocks: the top plate moved against its bottom plates ($before to $after V for $swing V)"
    }
    return $capacitance
}

# Range over mean
proc blocks::spread {values} {
    if {[llength $values] < 2} {
        error "blocks: a spread needs two values or more"
    }
    foreach value $values {
        if {![number $value]} {
            error "blocks: '$value' is no number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} {
        error "blocks: a spread around a zero mean"
    }
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / abs($mean)}]
}

# Bit weights from steps {group before after swing}, group low being bits
# 4 to 0 together
proc blocks::bit_capacitances {table steps low_units} {
    set values [dict create]
    foreach step $steps {
        lassign $step group before after swing
        if {$group ni {9 8 7 6 5 low}} {
            error "blocks: unknown bit group '$group'"
        }
        dict lappend values $group [step_capacitance $table $before $after $swing]
    }
    set result [dict create]
    foreach group {9 8 7 6 5 low} {
        if {![dict exists $values $group] || [llength [dict get $values $group]] < 2} {
            error "blocks: bit group $group needs two steps or more"
        }
        set list [dict get $values $group]
        set mean [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
        dict set result values $group $list
        dict set result spread $group [spread $list]
        if {$group eq "low"} {
            set unit [expr {$mean / $low_units}]
        } else {
            dict set result bits $group $mean
        }
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        dict set result bits $bit [expr {(1 << $bit) * $unit}]
    }
    dict set result dummy $unit
    return $result
}

# Top-plate parasitic, cap_top less the array
proc blocks::parasitic {table bits dummy} {
    set array $dummy
    for {set bit 0} {$bit <= 9} {incr bit} {
        set array [expr {$array + [dict get $bits $bit]}]
    }
    set result {}
    foreach pair $table {
        lassign $pair level farad
        lappend result [list $level [expr {$farad - $array}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Offset and noise arithmetic
# ----------------------------------------------------------------------------

# Trip point less the reference, with a wide second bracket
proc blocks::offset {decide common window steps} {
    set low [expr {$common - $window}]
    set high [expr {$common + $window}]
    if {[catch {trim::threshold $decide $low $high $steps} trip]} {
        if {![string match "*outside the bracket*" $trip]} {
            error $trip
        }
        set trip [trim::threshold $decide [expr {$common - 8 * $window}] [expr {$common + 8 * $window}] [expr {$steps + 3}]]
    }
    return [expr {$trip - $common}]
}

# Sampled noise without the bench's own sources
proc blocks::sampled_noise {path left_out} {
    set groups [noise::by_instance [noise::read_listing $path]]
    set kept {}
    foreach instance [dict keys $groups] {
        if {$instance ni $left_out} {
            lappend kept $instance
        }
    }
    foreach instance $left_out {
        if {![dict exists $groups $instance]} {
            error "blocks: the listing has no instance $instance to leave out"
        }
    }
    if {![llength $kept]} {
        error "blocks: no noise source is left"
    }
    return [noise::combine $groups $kept]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

proc blocks::params_text {params} {
    set scalars {vref vcm seed tau slew cap_dummy comparator_offset comparator_noise sampled_noise reference_noise}
    foreach name [concat $scalars held cap_bit cap_top] {
        if {![dict exists $params $name]} {
            error "blocks: parameter $name is missing"
        }
    }
    foreach name [dict keys $params] {
        if {$name ni [concat $scalars held cap_bit cap_top]} {
            error "blocks: unknown parameter $name"
        }
    }
    foreach name $scalars {
        set value [dict get $params $name]
        if {![number $value]} {
            error "blocks: parameter $name is '$value', no number"
        }
        if {$name in {vref vcm tau slew cap_dummy} && $value <= 0} {
            error "blocks: parameter $name is $value, not positive"
        }
        # A noise term may be zero, for the runs that compare with the
        # transistors, which are silent in a transient
        if {$name in {comparator_noise sampled_noise reference_noise} && $value < 0} {
            error "blocks: parameter $name is $value, negative"
        }
    }
    if {![string is integer -strict [dict get $params seed]]} {
        error "blocks: seed '[dict get $params seed]' is no integer"
    }
    check_table [dict get $params held] held
    check_table [dict get $params cap_top] cap_top
    set bits [dict get $params cap_bit]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        if {![dict exists $bits $bit] || ![number [dict get $bits $bit]] \
                || [dict get $bits $bit] <= 0} {
            error "blocks: cap_bit $bit is missing or not positive"
        }
    }
    if {[dict size $bits] != 10} {
        error "blocks: cap_bit holds [dict size $bits] bits, not 10"
    }

    set lines {}
    set comments {
        vref              "V, as the array sees it"
        vcm               "V, comparator reference, from the operating point"
        seed              "noise generator seed"
        held              "vin and top plate held at code 512 after a long track"
        tau               "s, closed-loop time constant of driver, switch and array"
        slew              "V/s, slew rate of the top plate"
        cap_bit           "bit and its capacitance in F"
        cap_dummy         "F"
        cap_top           "top-plate voltage and total capacitance of the floating top plate in F"
        comparator_offset "V, top minus vcm at the trip point"
        comparator_noise  "V rms, estimate from .noise"
        sampled_noise     "V rms, driver, bias, switch and array noise sampled on the array, estimate from .noise"
        reference_noise   "V rms, VCM divider noise at the comparator, estimate from .noise"
    }
    foreach name {vref vcm seed held tau slew cap_bit cap_dummy cap_top
            comparator_offset comparator_noise sampled_noise reference_noise} {
        set comment [dict get $comments $name]
        switch $name {
            held - cap_top {
                foreach pair [dict get $params $name] {
                    lappend lines [format "%-18s %-24s # %s" $name [format "%.4f %.8g" {*}$pair] $comment]
                    set comment ""
                }
            }
            cap_bit {
                for {set bit 9} {$bit >= 0} {incr bit -1} {
                    lappend lines [format "%-18s %-24s # %s" $name [format "%d %.6g" $bit [dict get $bits $bit]] $comment]
                    set comment ""
                }
            }
            seed {
                lappend lines [format "%-18s %-24s # %s" $name [dict get $params $name] $comment]
            }
            default {
                lappend lines [format "%-18s %-24s # %s" $name [format "%.8g" [dict get $params $name]] $comment]
            }
        }
    }
    set text {}
    foreach line $lines {
        append text [string trimright [regsub {\s*# $} $line ""]] \n
    }
    return $text
}

proc blocks::write_params {path params} {
    runs::write $path [string trimright [params_text $params] \n]
}

# ----------------------------------------------------------------------------
# Channel transient plan
# ----------------------------------------------------------------------------

# Timing of the channel transient from segments {level track steps}. The
# input moves to level as the track starts, and with steps set the codes of
# step_codes follow once the switch opens. Held reads are {level read
# track_end start track}, steps {level group before after sign}.
proc blocks::channel_plan {start_level segments} {
    variable edge
    variable input_ramp
    variable read_delay
    variable hold_time
    variable state_delay
    variable state_time
    variable early
    variable step_codes
    variable sample_code

    set now 0.0
    set level $start_level
    set sample [list 0 1]
    set input [list 0 $level]
    set codes [list [list 0 $sample_code]]
    set code $sample_code
    set held {}
    set steps {}
    set sampled 1
    foreach segment $segments {
        lassign $segment target track with_steps
        set start [expr {$now + $edge}]
        if {!$sampled} {
            lappend sample $start 0 [expr {$start + $edge}] 1
        }
        lappend input $start $level [expr {$start + $input_ramp}] $target
        set level $target
        set fall [expr {$start + $track}]
        lappend sample $fall 1 [expr {$fall + $edge}] 0
        set sampled 0
        lappend held [list $level [expr {$fall + $read_delay}] [expr {$fall - $early}] $start $track]
        set now [expr {$fall + $hold_time}]
        if {$with_steps} {
            set now [expr {$fall + $state_delay}]
            foreach next $step_codes {
                set changed [expr {$code ^ $next}]
                if {$changed == 0} {
                    error "blocks: step code $next repeats the code before it"
                }
                if {$changed < 0x20} {
                    set group low
                } elseif {($changed & ($changed - 1)) == 0} {
                    set group [expr {int(log($changed) / log(2) + 0.5)}]
                } else {
                    error "blocks: step from code $code to $next moves more than one upper bit"
                }
                set sign [expr {($next & $changed) ? 1 : -1}]
                lappend codes [list $now $next]
                lappend steps [list $level $group [expr {$now - $early}] [expr {$now + $state_time - $early}] $sign]
                set code $next
                set now [expr {$now + $state_time}]
            }
        }
    }

    # Bit waveforms from the code changes
    set bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set points {}
        set previous {}
        foreach change $codes {
            lassign $change time value
            set state [expr {($value >> $bit) & 1}]
            if {$previous eq ""} {
                lappend points 0 $state
            } elseif {$state != $previous} {
                lappend points $time $previous [expr {$time + $edge}] $state
            }
            set previous $state
        }
        dict set bits $bit $points
    }
    return [dict create stop $now sample $sample input $input bits $bits held $held steps $steps]
}

# Reads of the settling step and of the long track after it
proc blocks::settling_reads {plan} {
    variable step_track
    variable early
    set segments [dict get $plan held]
    for {set index 1} {$index < [llength $segments] - 1} {incr index} {
        lassign [lindex $segments $index] level read track_end start track
        if {abs($track - $step_track) < 1e-12} {
            set previous [lindex $segments [expr {$index - 1}]]
            set next [lindex $segments [expr {$index + 1}]]
            if {[lindex $next 0] != $level} {
                error "blocks: no long track at $level V after the settling step"
            }
            return [dict create start [expr {$start - $early}] stop [expr {$start + $track}] \
                track $track first $read second [lindex $next 1] final [lindex $next 2] \
                from [lindex $previous 0] to $level]
        }
    }
    error "blocks: the plan has no track of [expr {$step_track * 1e9}] ns"
}

# PWL source, 0 and 1 scaled by high, which may be a parameter such as
# {vdd}; four points a line
proc blocks::pwl {name node points {high ""}} {
    set words {}
    foreach {time value} $points {
        if {$high ne ""} {
            set value [expr {$value ? $high : 0}]
        }
        if {[number $value]} {
            set value [format %.6g $value]
        }
        lappend words "[format %.7g $time] $value"
    }
    set lines {}
    for {set index 0} {$index < [llength $words]} {incr index 4} {
        lappend lines [join [lrange $words $index [expr {$index + 3}]] " "]
    }
    return "$name $node 0 pwl([join $lines "\n+ "])"
}

# Plan's sources and run length, as lines of the channel deck by first word
proc blocks::channel_sources {plan high} {
    set lines [dict create vin_source [pwl vin_source vin_source [dict get $plan input]] \
        vsample [pwl vsample sample_d [dict get $plan sample] $high]]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        dict set lines vbit$bit [pwl vbit$bit bit_d$bit [dict get $plan bits $bit] $high]
    }
    dict set lines tran "tran 1n [format %.7g [dict get $plan stop]]"
    return $lines
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Project deck without title and .end, .param lines replaced. Options:
# -lines {word text ...} replaces the line that starts with each word, and
# its continuation lines, and -control drop leaves out the control section.
proc blocks::bench_body {path parameters {replace {}} args} {
    set options [dict merge {-lines {} -control keep} $args]
    if {[dict size $options] != 2} {
        error "blocks: unknown option among '$args'"
    }
    set lines [split [string trimright [runs::include $path]] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "blocks: $path does not end with .end"
    }
    set lines [lrange $lines 1 end-1]

    # Parameters
    foreach {name value} $parameters {
        set found 0
        set index 0
        foreach line $lines {
            if {[regexp "^\\.param\\s+$name\\s*=" $line]} {
                lset lines $index ".param $name=$value"
                incr found
            }
            incr index
        }
        if {$found != 1} {
            error "blocks: $path sets .param $name $found times, not once"
        }
    }

    # Whole lines by first word
    dict for {word text} [dict get $options -lines] {
        set kept {}
        set found 0
        set skipping 0
        foreach line $lines {
            if {$skipping && [string match "+*" $line]} {
                continue
            }
            set skipping 0
            if {[string equal -nocase [lindex [split [string trim $line]] 0] $word]} {
                lappend kept $text
                incr found
                set skipping 1
                continue
            }
            lappend kept $line
        }
        if {$found != 1} {
            error "blocks: $path starts $found lines with $word, not one"
        }
        set lines $kept
    }

    # Control section
    switch -- [dict get $options -control] {
        keep {}
        drop {
            set first [lsearch -regexp $lines {(?i)^\.control\M}]
            set last [lsearch -regexp $lines {(?i)^\.endc\M}]
            if {$first < 0 || $last < $first
                    || [llength [lsearch -all -regexp $lines {(?i)^\.(control|endc)\M}]] != 2} {
                error "blocks: $path holds no single control section"
            }
            set lines [lreplace $lines $first $last]
        }
        default {
            error "blocks: -control is keep or drop, not '[dict get $options -control]'"
        }
    }

    set text [join $lines \n]
    foreach {old new} $replace {
        if {[string first $old $text] < 0} {
            error "blocks: $path holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc blocks::channel_deck {vdd vddh plan waveform} {
    set body [bench_body benches/model_channel.sp [list vddh $vddh] \
        [list "wrdata model_channel.dat" "wrdata $waveform"] -lines [channel_sources $plan $vdd]]
    return [runs::deck "blocks_channel.sp   channel steps for the held curve, settling and bit weights" \
        $vdd $vddh [list $body [runs::include_kit_cells]]]
}

proc blocks::cap_deck {vdd vddh} {
    set body [bench_body benches/model_cap.sp [list vddh $vddh]]
    return [runs::deck "blocks_cap.sp   small-signal capacitance of the floating top plate" \
        $vdd $vddh [list $body [runs::include_kit_cells]]]
}

# The session makes its own decisions, so the deck's control section is left out
proc blocks::comparator_deck {vdd vddh} {
    set body [bench_body benches/model_comparator.sp [list vddh $vddh] {} -control drop]
    return [runs::deck "blocks_comparator.sp   comparator decision at a DC top-plate level" \
        $vdd $vddh [list $body [runs::include_kit_cells]]]
}

# The model's runs start in the project folder, not the run folder, so the
# operating-point lookup takes the netlist by its whole path
proc blocks::noise_driver_deck {vdd vddh listing} {
    set body [bench_body benches/noise_driver.sp [list vddh $vddh] \
        [list "print all > noise_contributions.txt" "print all > $listing" \
            "setcs oppoint_netlist = \"cells.spice\"" "setcs oppoint_netlist = \"$::env(SIGNOFF_NETLIST)\""]]
    return [runs::deck "blocks_noise_driver.sp   driver noise sampled on the array" $vdd $vddh [list $body [runs::include_kit_cells]]]
}

# The deck's shared body is written in place of its include, so that the
# operating-point lookup can take the netlist by its whole path
proc blocks::noise_comparator_deck {vdd vddh} {
    set shared benches/comparator_noise.inc
    set body [bench_body benches/noise_comparator.sp {} \
        [list ".include [file join [pwd] $shared]" [string trimright [runs::include $shared]] \
            "setcs oppoint_netlist = \"cells.spice\"" "setcs oppoint_netlist = \"$::env(SIGNOFF_NETLIST)\""]]
    return [runs::deck "blocks_noise_comparator.sp   comparator input noise" $vdd $vddh [list $body [runs::include_kit_cells]]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A true operating point, not ngspice's transient fallback, which leaves
# latches wherever the ramp put them
proc blocks::check_operating_point {log} {
    set text [runs::contents $log]
    foreach pattern {"*Transient op started*" "*source stepping failed*"} {
        if {[string match $pattern $text]} {
            error "blocks: the operating point in $log fell back to a transient"
        }
    }
}

# Comparator offset in one ngspice session
proc blocks::comparator_offset {vdd vddh} {
    variable evaluate_time
    variable offset_window
    variable offset_steps
    variable session
    variable supply $vdd
    set deck [file join $::env(SIGNOFF_DIR) blocks_comparator.sp]
    runs::write $deck [comparator_deck $vdd $vddh]
    set session [ngspice::start $deck [file join $::env(SIGNOFF_DIR) blocks_comparator.log]]
    ngspice::command $session "set num_threads=1"
    ngspice::command $session "op"
    set vcm [ngspice::value $session v(vcm)]
    ngspice::command $session "destroy all"
    set trip [expr {$vcm + [offset blocks::decision $vcm $offset_window $offset_steps]}]

    # The top plate sits a little off its source through 1 MOhm (leakage,
    # and the solver's error on a node that 1024 capacitor resistors of
    # 55 mOhm tie to open ends), so the offset is taken from the node
    # voltages at the trip point.
    ngspice::command $session "alter vinput dc = $trip"
    ngspice::command $session "op"
    set offset [expr {[ngspice::value $session v(top)] - [ngspice::value $session v(vcm)]}]
    ngspice::stop $session
    return $offset
}

# Decision at a DC top-plate level, 1 when regen_p falls below regen_n
proc blocks::decision {level} {
    variable session
    variable supply
    variable evaluate_time
    variable decision_step
    set read [expr {1.1e-9 + $evaluate_time}]
    ngspice::command $session "alter vinput dc = $level"
    ngspice::command $session "tran $decision_step [format %.4g [expr {$read + 0.1e-9}]]"
    ngspice::command $session "let gap = v(xcmp.regen_n) - v(xcmp.regen_p)"
    ngspice::command $session "let gap_end = 99"
    ngspice::command $session "meas tran gap_end find gap at=[format %.4g $read]"
    set gap [ngspice::value $session gap_end]
    ngspice::command $session "destroy all"
    if {abs($gap) > 2 * $supply} {
        error "blocks: no regeneration level at $level V"
    }
    return [expr {$gap > 0 ? 1 : 0}]
}

# Plan of the channel transient at the held levels and the settling step
proc blocks::bench_plan {} {
    variable start_level
    variable held_levels
    variable step_levels
    variable long_track
    variable step_from
    variable step_to
    variable step_track
    set segments {}
    foreach level $held_levels {
        lappend segments [list $level $long_track [expr {$level in $step_levels}]]
    }
    if {[lindex $held_levels end] != $step_from} {
        error "blocks: the held levels must end at the settling step's start, $step_from V"
    }
    lappend segments [list $step_to $step_track 0] [list $step_to $long_track 0]
    return [channel_plan $start_level $segments]
}

# Block simulations of one corner. The channel transient runs beside the
# other decks, two ngspice runs at a time.
proc blocks::simulate {vdd vddh seed} {
    set directory $::env(SIGNOFF_DIR)

    # Channel transient
    set plan [bench_plan]
    set waveform_path [file join $directory blocks_channel.dat]
    file delete $waveform_path
    set channel_run [runs::start blocks_channel [channel_deck $vdd $vddh $plan $waveform_path]]

    # Capacitance table, noise and offset
    runs::simulate blocks_cap [cap_deck $vdd $vddh]
    set listing [file join $directory blocks_noise_contributions.txt]
    file delete $listing
    runs::simulate blocks_noise_driver [noise_driver_deck $vdd $vddh $listing]
    runs::simulate blocks_noise_comparator [noise_comparator_deck $vdd $vddh]
    set comparator_offset [comparator_offset $vdd $vddh]
    runs::finish $channel_run
    check_operating_point [file join $directory blocks_channel.log]

    set result [extract $plan $waveform_path \
        [runs::contents [file join $directory blocks_cap.log]] \
        [runs::contents [file join $directory blocks_noise_driver.log]] $listing \
        [runs::contents [file join $directory blocks_noise_comparator.log]]]
    dict set result params comparator_offset $comparator_offset
    dict set result params seed $seed

    # Input at the channel's trip point, for the trim fixture to compare
    set params [dict get $result params]
    dict set result checks trip_input_v [held_input [dict get $params held] \
        [expr {[dict get $params vcm] + $comparator_offset}]]
    return $result
}

# Parameters and checks from the run outputs
proc blocks::extract {plan waveform_path cap_log driver_log listing comparator_log} {
    variable low_units
    set waveform [read_waveform $waveform_path]
    foreach name {v(xdut.xchannel.top) v(xdut.xchannel.vcm) v(vref)} {
        if {![dict exists $waveform $name]} {
            error "blocks: the channel waveform has no $name"
        }
    }
    set times [dict get $waveform time]
    set top [dict get $waveform v(xdut.xchannel.top)]
    set params [dict create \
        vref [lindex [dict get $waveform v(vref)] 0] \
        vcm [lindex [dict get $waveform v(xdut.xchannel.vcm)] 0]]
    set checks [dict create]

    # Held curve, after long tracks
    set held {}
    set settling [settling_reads $plan]
    foreach read [dict get $plan held] {
        lassign $read level time
        if {abs($time - [dict get $settling first]) < 1e-12} {
            continue
        }
        set value [value_at $times $top $time]
        if {abs($value - $level) > 0.05} {
            error "blocks: the top plate held $value V for an input of $level V"
        }
        lappend held [list $level $value]
    }
    dict set params held [lsort -real -index 0 $held]

    # Settling step, the error as the settle bench takes it
    set start [dict get $settling start]
    set stop [dict get $settling stop]
    set final [value_at $times $top [dict get $settling final]]
    set slew [slew $times $top $start $stop $final]
    set tau [settling_tau $times $top $start $stop $final]
    set initial [expr {abs([value_at $times $top $start] - $final)}]
    set track [dict get $settling track]
    set simulated [expr {[value_at $times $top [dict get $settling first]] - [value_at $times $top [dict get $settling second]]}]
    set direction [expr {[dict get $settling from] > [dict get $settling to] ? 1.0 : -1.0}]
    dict set params slew $slew
    dict set params tau $tau
    dict set checks settle_error_mv [expr {1e3 * $simulated}]
    dict set checks settle_model_mv [expr {1e3 * $direction * [track_error $initial $slew $tau $track]}]
    if {$direction * $simulated > 0} {
        dict set checks tau_matching [matching_tau $initial $slew $track [expr {abs($simulated)}]]
    }

    # Capacitance table and bit weights
    set table [read_cap_table $cap_log]
    dict set params cap_top $table
    set steps {}
    set swing [dict get $params vref]
    foreach step [dict get $plan steps] {
        lassign $step level group before after sign
        lappend steps [list $group [value_at $times $top $before] [value_at $times $top $after] [expr {$sign * $swing}]]
    }
    set weights [bit_capacitances $table $steps $low_units]
    dict set params cap_bit [dict get $weights bits]
    dict set params cap_dummy [dict get $weights dummy]
    dict for {group value} [dict get $weights spread] {
        dict set checks cap_spread_${group}_pct [expr {100 * $value}]
    }
    set parasitic {}
    foreach pair [parasitic $table [dict get $weights bits] [dict get $weights dummy]] {
        lappend parasitic [lindex $pair 1]
    }
    set array [expr {[lindex $table 0 1] - [lindex $parasitic 0]}]
    set levels {}
    set capacitances {}
    foreach pair $table {
        lappend levels [lindex $pair 0]
        lappend capacitances [lindex $pair 1]
    }
    dict set checks attenuation [expr {$array / [value_at $levels $capacitances [dict get $params vcm]]}]
    dict set checks parasitic_min_pf [expr {1e12 * [tcl::mathfunc::min {*}$parasitic]}]
    dict set checks parasitic_max_pf [expr {1e12 * [tcl::mathfunc::max {*}$parasitic]}]

    # Noise
    set driver [figures $driver_log {array_capacitance_pf vcm_noise_uv}]
    dict set params sampled_noise [sampled_noise $listing rin]
    dict set params reference_noise [expr {1e-6 * [dict get $driver vcm_noise_uv]}]
    dict set checks source_noise_uv [expr {1e6 * [noise::combine [noise::by_instance [noise::read_listing $listing]] rin]}]
    dict set checks noise_array_pf [dict get $driver array_capacitance_pf]
    set comparator [figures $comparator_log comparator_noise_uv]
    dict set params comparator_noise [expr {1e-6 * [dict get $comparator comparator_noise_uv]}]

    return [dict create params $params checks $checks]
}
