# ============================================================================
# runs.tcl   decks of command benches and their supply figures
# ============================================================================

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval runs {}

# Deck with the corner header and cell netlist that signoff provides
proc runs::deck {title vdd vddh body} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "runs: $name is not set; run this bench through signoff"
        }
    }
    set lines [list "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".param vdd = $vdd" \
        ".param vddh = $vddh"]
    return [join [concat $lines $body [list .end]] \n]
}

# Text of a project file, so that nothing outside the run folder is needed
proc runs::include {path} {
    set full [file join [pwd] $path]
    if {![file readable $full]} {
        error "runs: $path is missing; run make first"
    }
    return [string map [list {$ROOT} [pwd]] [contents $full]]
}

proc runs::include_kit_cells {} {
    return ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
}

proc runs::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc runs::contents {path} {
    if {![file readable $path]} {
        error "runs: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Node set lines from the .ic lines that wrnodev writes. Branch currents
# are left out, because a node set takes node voltages only, and so are the
# nodes that match a glob pattern of leave_out. Each entry slows every
# Newton iteration of an operating point, and an entry that holds a node
# away from its new level (a trim bit that has changed) sends the solution
# into gmin stepping.
proc runs::nodeset {text {leave_out {}}} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match {\**} [string trim $line]]} {
            continue
        }
        if {![regexp "^\\.ic\\s+v\\((\[^)\\s\]+)\\)\\s*=\\s*($number)\\s*\$" $line -> node value]} {
            error "runs: unreadable node voltage line '$line'"
        }
        if {[string match {*#branch} $node]} {
            continue
        }
        set kept 1
        foreach pattern $leave_out {
            if {[string match $pattern $node]} {
                set kept 0
                break
            }
        }
        if {!$kept} {
            continue
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {![llength $lines]} {
        error "runs: no node voltages to set"
    }
    return [join $lines \n]
}

# Starts a deck in batch and returns its run; several can run at once.
# ngspice writes its output to the log itself (-o), because a run that
# writes into a pipe stops once the pipe holds 64 KiB until its reader
# comes, and the reader waits for the runs one after another.
proc runs::start {name text} {
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    write $deck $text
    file delete $log
    set pipe [open [list |ngspice -b -o $log $deck 2>@1]]
    return [list $name $pipe $log]
}

# Waits for a run; any ngspice error voids it
proc runs::finish {run} {
    lassign $run name pipe log
    set banner [read $pipe]
    if {[catch {close $pipe}]} {
        error "runs: ngspice failed on $name.sp, see $log"
    }
    set output [contents $log]
    set line [ngspice::failure "$banner\n$output"]
    if {$line ne ""} {
        error "runs: $name.sp: $line"
    }
}

proc runs::simulate {name text} {
    finish [start $name $text]
}

# Average supply currents over a window, printed for power_read
proc runs::power_measures {from to} {
    return [join [list \
        "let vddh_current = 1" \
        "let vdd_current = 1" \
        "meas tran vddh_current avg i(vvddh) from=$from to=$to" \
        "meas tran vdd_current avg i(vvdd) from=$from to=$to" \
        {echo "supply_currents $&vddh_current $&vdd_current"}] \n]
}

# Power drawn from VDDH and VDD in mW; a source delivering current reads negative
proc runs::power_read {log vdd vddh} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^supply_currents\s+(\S+)\s+(\S+)\s*$} $text -> vddh_current vdd_current]} {
        error "runs: no supply currents in $log"
    }
    foreach value [list $vddh_current $vdd_current] {
        if {![string is double -strict $value] || $value > 0} {
            error "runs: supply current '$value' in $log is not a drawn current"
        }
    }
    return [list [expr {-1e3 * $vddh_current * $vddh}] [expr {-1e3 * $vdd_current * $vdd}]]
}

# Conversion lines of a run of count conversions
proc runs::conversion_loop {count} {
    return "let conversions = $count\n[include benches/conversion_loop.ctl]"
}

# Deck of the whole converter, control co-simulated, that converts count
# times from first_conversion and prints a line per conversion. source is
# the line of the input source vin_source; saves adds vectors to those
# that the conversion lines read, and measures adds lines after the run.
# The largest step is 20 ns, not the 1 ns default, because the idle time
# before first_conversion ran at 1 ns steps and took most of the DC set's
# runs. The truncation error sets the step once the clock runs.
proc runs::converter_deck {title vdd vddh source first_conversion stop count {saves {}} {measures {}}} {
    set saved [concat {v(vin_source) v(sample_d) v(valid) v(dout9) v(dout8) v(dout7)
        v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)} $saves]
    set body [list \
        $source \
        [include benches/converter.inc] \
        ".param first_conversion = $first_conversion" \
        [include spice/channel.spice] \
        [include spice/rivet_analog.spice] \
        [include_kit_cells] \
        ".model control d_cosim simulation=\"[file join [pwd] build logic sar_ctrl_cosim.so]\" delay=250p" \
        ".control" \
        "set num_threads=1" \
        "save [join $saved { }]" \
        "tran 1n $stop 0 20n"]
    if {$measures ne ""} {
        lappend body $measures
    }
    lappend body [conversion_loop $count] ".endc"
    return [deck $title $vdd $vddh $body]
}
