# ============================================================================
# noise.tcl   groups ngspice noise contributions by instance
# ============================================================================

namespace eval noise {}

# Reads the integrated output noise that 'print all' writes after a .noise
# run with a summary: the total and every source, in file order.
proc noise::read_listing {path} {
    if {![file readable $path]} {
        error "noise: no listing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set total {}
    set names {}
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match inoise_* $line]} {
            continue
        }
        if {![regexp {^onoise_total(_(.+?))?\s+=\s+(\S+)\s*$} $line -> - name value]} {
            error "noise: unread line '$line'"
        }
        if {[string match -nocase *nan* $value]} {
            error "noise: nan for '$name' (negative thermal noise)"
        }
        if {![string is double -strict $value]} {
            error "noise: '$value' is no number in '$line'"
        }
        if {$value < 0} {
            error "noise: $value V for '$name' (negative or nan thermal noise)"
        }
        if {$name eq ""} {
            set total $value
        } else {
            lappend names $name
            lappend values $value
        }
    }
    if {$total eq ""} {
        error "noise: no onoise_total in $path"
    }
    if {[llength $names] == 0} {
        error "noise: no contributions in $path"
    }
    return [dict create total $total names $names values $values]
}

# A device's own line comes first and its sources follow as NAME_SOURCE.
# Only sources are summed, because ngspice 45 writes a wrong device line
# for OSDI devices (the input-referred value of its first source).
proc noise::sources {listing} {
    set names [dict get $listing names]
    set values [dict get $listing values]
    set count [llength $names]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $names $index]
        set next [lindex $names [expr {$index + 1}]]
        if {$next ne "" && [string first ${name}_ $next] == 0} {
            set device $name
            continue
        }
        if {![info exists device] || [string first ${device}_ $name] != 0} {
            error "noise: source '$name' follows no device line"
        }
        lappend result [instance $device] [lindex $values $index]
    }
    return $result
}

# Top-level instance of a flattened device (n.xdrv.x12.nsg13_hv_nmos is xdrv)
proc noise::instance {device} {
    set fields [split $device .]
    if {[llength $fields] > 2} {
        return [lindex $fields 1]
    }
    return $device
}

# Root-sum-square by instance, with a check that the sources add up to the
# total within 1%
proc noise::by_instance {listing} {
    set groups [dict create]
    set sum 0.0
    foreach {instance value} [sources $listing] {
        if {![dict exists $groups $instance]} {
            dict set groups $instance 0.0
        }
        dict set groups $instance [expr {[dict get $groups $instance] + $value * $value}]
        set sum [expr {$sum + $value * $value}]
    }
    set total [dict get $listing total]
    if {abs(sqrt($sum) - $total) > 0.01 * $total} {
        error [format "noise: sources add up to %.4g V against a total of %.4g V" [expr {sqrt($sum)}] $total]
    }
    dict for {instance power} $groups {
        dict set groups $instance [expr {sqrt($power)}]
    }
    return $groups
}

# Root-sum-square of some instances, in V
proc noise::combine {groups instances} {
    set power 0.0
    foreach instance $instances {
        if {![dict exists $groups $instance]} {
            error "noise: no sources of instance $instance"
        }
        set power [expr {$power + [dict get $groups $instance] ** 2}]
    }
    return [expr {sqrt($power)}]
}
