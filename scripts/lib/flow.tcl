# ============================================================================
# flow.tcl   reads the OpenROAD flow's routing and timing reports
# ============================================================================

namespace eval flow {}

proc flow::contents {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow: no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

# Violations left by the detailed router: the count after its last
# iteration in the log, which must match the entries of its DRC report.
# An empty DRC report is a clean route only when the log says so too.
proc flow::route_violations {log drc_report} {
    set text [contents $log "detailed routing log"]
    set counts {}
    set complete 0
    foreach line [split $text \n] {
        if {[string match {*DRT-0198*} $line]} {
            if {![regexp {^\[INFO DRT-0198\] Complete detail routing\.\s*$} $line]} {
                error "flow: unread line '$line' in $log"
            }
            set complete 1
            continue
        }
        if {![string match {*DRT-0199*} $line]} {
            continue
        }
        if {$complete} {
            error "flow: a violation count follows the end of routing in $log"
        }
        if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$} $line -> count]} {
            error "flow: unread line '$line' in $log"
        }
        if {![regexp {^[0-9]+$} $count]} {
            error "flow: '$count' is no violation count in '$line'"
        }
        lappend counts [scan $count %d]
    }
    if {!$complete} {
        error "flow: detailed routing did not complete in $log"
    }
    if {![llength $counts]} {
        error "flow: no violation count in $log"
    }
    set violations [lindex $counts end]

    set entries 0
    foreach line [split [contents $drc_report "DRC report"] \n] {
        if {[string match {violation type:*} $line]} {
            incr entries
        }
    }
    if {$entries != $violations} {
        error "flow: the log ends with $violations violations and $drc_report lists $entries"
    }
    return $violations
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

# Worst slack in ns from the 'worst slack max|min' line of an OpenSTA
# report. An unconstrained design prints INF, which is refused as a number.
proc flow::worst_slack {report side} {
    if {$side ni {max min}} {
        error "flow: side '$side' is neither max nor min"
    }
    set text [contents $report "timing report"]
    set found {}
    foreach line [split $text \n] {
        if {![string match {worst slack*} $line]} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)\s*$} $line -> line_side value]} {
            error "flow: unread line '$line' in $report"
        }
        if {$line_side ne $side} {
            continue
        }
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "flow: '$value' is no slack in '$line'"
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "flow: no worst $side slack in $report"
    }
    if {[llength $found] > 1} {
        error "flow: [llength $found] worst $side slacks in $report"
    }
    return [expr {double([lindex $found 0])}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Lines 'name = number' for signoff, from a dict in print order
proc flow::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        if {![string is double -strict $value]
            || [catch {expr {abs($value) < 1e9}} finite] || !$finite} {
            error "flow: '$value' is no figure for $name"
        }
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return [join $lines \n]
}
