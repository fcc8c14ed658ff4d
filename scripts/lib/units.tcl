# ============================================================================
# units.tcl   merges repeated kit capacitor units by m
# ============================================================================

namespace eval units {
    variable models {cap_cmim}
}

# Netlist text with every xschem vector instance of a kit capacitor (XC[n],
# one line per unit) written as one instance whose m is the sum of its
# units' m. Each unit keeps its own area and perimeter, so the edge term
# scales with the count as in the array, but the units share one mismatch
# draw. Every unit of a vector must have the same nets and parameters, and
# its indices must run without a gap or a repeat.
proc units::merge {text} {
    variable models
    set lines {}
    set groups [dict create]
    set units 0
    set previous_unit 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match "+*" [string trimleft $line]] && $previous_unit} {
            error "units: a unit line is continued: $line"
        }
        set model_index -1
        foreach model $models {
            set found [lsearch -exact $words $model]
            if {$found >= 0} {
                set model_index $found
                break
            }
        }
        if {$model_index < 0 || ![regexp -nocase {^(x\S*)\[(\d+)\]$} [lindex $words 0] -> base index]} {
            lappend lines [list text $line]
            set previous_unit 0
            continue
        }
        set previous_unit 1
        if {$model_index < 3} {
            error "units: a unit with fewer than two nets: $line"
        }
        set nets [lrange $words 1 [expr {$model_index - 1}]]
        set multiplier 1
        set kept {}
        foreach word [lrange $words [expr {$model_index + 1}] end] {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
                error "units: unreadable parameter '$word' in: $line"
            }
            if {[string tolower $name] eq "m"} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "units: m is '$value', no positive integer, in: $line"
                }
                set multiplier $value
            } else {
                lappend kept $word
            }
        }
        set signature [list $nets [lindex $words $model_index] $kept]
        if {![dict exists $groups $base]} {
            dict set groups $base [dict create signature $signature indices {} count 0]
            lappend lines [list group $base]
        } elseif {[dict get $groups $base signature] ne $signature} {
            error "units: $base\[$index\] differs from the other units of $base: $line"
        }
        if {$index in [dict get $groups $base indices]} {
            error "units: $base\[$index\] appears twice"
        }
        dict with groups $base {
            lappend indices $index
            incr count $multiplier
        }
        incr units
    }

    foreach base [dict keys $groups] {
        set indices [lsort -integer [dict get $groups $base indices]]
        if {[lindex $indices end] - [lindex $indices 0] + 1 != [llength $indices]} {
            error "units: $base has a gap in its indices [lindex $indices 0] to [lindex $indices end]"
        }
    }

    # Each vector's one line stands where its first unit stood
    set result {}
    foreach entry $lines {
        lassign $entry kind value
        if {$kind eq "text"} {
            lappend result $value
            continue
        }
        lassign [dict get $groups $value signature] nets model kept
        lappend result [join [concat [list $value] $nets [list $model] $kept \
            [list m=[dict get $groups $value count]]] " "]
    }
    return [dict create text [join $result \n] units $units instances [dict size $groups]]
}
