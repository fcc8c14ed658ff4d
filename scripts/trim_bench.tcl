# ============================================================================
# trim_bench.tcl   tester's offset trim of one mismatch sample
# ============================================================================

set root [pwd]
source [file join $root scripts lib trim.tcl]
source [file join $root scripts lib runs.tcl]

# ----------------------------------------------------------------------------
# Tester settings
# ----------------------------------------------------------------------------
# The search stops on the first code whose trip point lies below the search
# input, so it leaves an offset between the input's height minus the local
# step and the input's height. The input sits 1.0 mV above VCM, half of the
# largest step seen at 27 C (2.1 mV, at the carry from code 15 to 16), where
# half a nominal step (0.8 mV) left -1.34 mV on one sample. Raising the code
# lowers the channel's trip point.
# With the argument "step" the bench measures the trim step at -40, 27 and
# 105 C instead, which no row judges, so it runs outside CI.

set mode            [expr {[llength $argv] ? [lindex $argv 0] : "search"}]
set vcm             0.55
set nominal_step    1.6e-3
set search_height   1.0e-3
set step_nominal_mv [expr {$nominal_step * 1e3}]
set code_bits       5
set mid_code        16
set decision_at     12e-9
set vdd             $env(SIGNOFF_VDD)
set vddh            $env(SIGNOFF_VDDH)

if {$mode ni {search step}} {
    error "trim: unknown mode '$mode', expected search or step"
}

# ----------------------------------------------------------------------------
# Deck, started from a node set
# ----------------------------------------------------------------------------
# An operating point from scratch takes about 1000 Newton iterations here,
# through gmin stepping. One is solved per sample and written out as a node
# set, so that each decision's operating point takes 15 to 75. The set
# leaves out the inner nodes of the array's unit capacitors, which follow
# their plates through 55 mOhm, and the nodes that follow the trim code,
# which a node set would hold at the seed's code.

set leave_out {
    {xdut.xchannel.xdac.xcb*} {xdut.xchannel.xdac.xcdummy.*}
    {trim[0-4]} {xdut.xbuf_trim*} {xdut.xchannel.trim_h*} {xdut.xchannel.xls_trim*}
}

set body [list \
    [runs::include benches/trim_fixture.inc] \
    [runs::include spice/channel.spice] \
    [runs::include spice/rivet_analog.spice] \
    [runs::include_kit_cells]]
set title "trim.sp   channel at mid-scale for the trim search"

set seed_deck [file join $env(SIGNOFF_DIR) trim_seed.sp]
set nodes_file [file join $env(SIGNOFF_DIR) trim_nodes.ic]
runs::write $seed_deck [runs::deck $title $vdd $vddh $body]
set spice [ngspice::start $seed_deck [file join $env(SIGNOFF_DIR) trim_seed.log]]
ngspice::command $spice "set num_threads=1"
ngspice::command $spice "op"
ngspice::command $spice "wrnodev $nodes_file"
ngspice::stop $spice

set nodeset_file [file join $env(SIGNOFF_DIR) trim_nodes.nodeset]
runs::write $nodeset_file [runs::nodeset [runs::contents $nodes_file] $leave_out]
set deck_file [file join $env(SIGNOFF_DIR) trim.sp]
runs::write $deck_file [runs::deck $title $vdd $vddh [concat $body [list ".include $nodeset_file"]]]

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

# Step between codes 15 and 17 around an untrimmed offset, for the step
# over temperature
proc step_mv {untrimmed} {
    set below [offset_mv [expr {$::mid_code - 1}] [expr {$untrimmed + $::step_nominal_mv}] 1.0 5]
    set above [offset_mv [expr {$::mid_code + 1}] [expr {$untrimmed - $::step_nominal_mv}] 1.0 5]
    return [expr {($below - $above) / 2.0}]
}

# ----------------------------------------------------------------------------
# Trim step over temperature
# ----------------------------------------------------------------------------

if {$mode eq "step"} {
    foreach celsius {-40 27 105} {
        set_temperature $celsius
        set untrimmed [offset_mv $mid_code 0.0 30.0 10]
        puts [format "untrimmed_%s_mv = %.4f" [string map {- m} $celsius] $untrimmed]
        puts [format "step_%s_mv = %.4f" [string map {- m} $celsius] [step_mv $untrimmed]]
    }
    ngspice::stop $spice
    exit 0
}

# ----------------------------------------------------------------------------
# Tester's steps
# ----------------------------------------------------------------------------
# The search result places the untrimmed offset near (code - 16) steps, so
# its bisection starts in a 6 mV window there. The untrimmed offset is
# reported without a limit, so it is bisected to 0.19 mV; the trimmed
# offsets, which rows judge, to 0.05 and 0.08 mV.

set_temperature 27
set search_input [expr {$vcm + $search_height}]
set code [trim::search [list decision_at_code $search_input] $code_bits]

set untrimmed [offset_mv $mid_code [expr {($code - $mid_code) * $step_nominal_mv}] 3.0 5]
set trimmed(27) [offset_mv $code [expr {$untrimmed - ($code - $mid_code) * $step_nominal_mv}] 1.5 6]

foreach celsius {-40 105} {
    set_temperature $celsius
    set trimmed($celsius) [offset_mv $code $trimmed(27) 2.5 6]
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
