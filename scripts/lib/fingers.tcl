# ============================================================================
# fingers.tcl   merges the parallel fingers of an extracted netlist
# ============================================================================

namespace eval fingers {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

# Parameters of an instance line as a dict, in their order
proc fingers::parameters {words line} {
    set parameters [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
            error "fingers: unreadable parameter '$word' in: $line"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# SPICE number with an optional scale suffix, in base units
proc fingers::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "fingers: '$text' is no number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Netlist text with every group of MOS fingers that share gate, bulk, the
# pair of source and drain nets, model and length written as one device of
# their summed width, fingers and junctions. A MOS with all four terminals
# on one net is left out, because it cannot carry current or charge.
proc fingers::merge {text} {
    variable mos_models
    set order {}
    set devices [dict create]
    set lines {}
    set inside 0
    set merged 0
    set dropped 0
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            error "fingers: continuation lines are not read: $line"
        }
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set inside 1
        }
        set words [regexp -all -inline {\S+} $line]
        if {!$inside || [llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
                || [lindex $words 5] ni $mos_models} {
            lappend lines [list text $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set parameters [parameters [lrange $words 6 end] $line]
        foreach key {w l as ad ps pd} {
            if {![dict exists $parameters $key]} {
                error "fingers: $name has no $key: $line"
            }
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        set pair [lsort [list $drain $source]]
        set key [list $model [number [dict get $parameters l]] $gate $bulk {*}$pair]
        set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create name $name drain $drain source $source \
                parameters $parameters w 0.0 ng 0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
            lappend lines [list device $key]
        } else {
            incr merged
        }
        set device [dict get $devices $key]
        set same [expr {$drain eq [dict get $device drain]}]
        dict set device w [expr {[dict get $device w] + [number [dict get $parameters w]]}]
        dict set device ng [expr {[dict get $device ng] + $fingers}]
        foreach {here there} {as ad ps pd} {
            set to_here [expr {$same ? $here : $there}]
            set to_there [expr {$same ? $there : $here}]
            dict set device $to_here [expr {[dict get $device $to_here] + [number [dict get $parameters $here]]}]
            dict set device $to_there [expr {[dict get $device $to_there] + [number [dict get $parameters $there]]}]
        }
        dict set devices $key $device
    }
    if {!$inside} {
        error "fingers: no subcircuit in the netlist"
    }

    set output {}
    foreach entry $lines {
        lassign $entry kind value
        if {$kind eq "text"} {
            lappend output $value
            continue
        }
        set device [dict get $devices $value]
        set parameters [dict get $device parameters]
        foreach key {w as ad ps pd} {
            dict set parameters $key [format %.6g [dict get $device $key]]
        }
        dict set parameters ng [dict get $device ng]
        set words [list [dict get $device name] [dict get $device drain] [lindex $value 2] \
            [dict get $device source] [lindex $value 3] [lindex $value 0]]
        dict for {name setting} $parameters {
            lappend words $name=$setting
        }
        lappend output [join $words]
    }
    return [dict create text [join $output \n] merged $merged dropped $dropped]
}
