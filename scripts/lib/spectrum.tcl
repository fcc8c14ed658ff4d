# ============================================================================
# spectrum.tcl   coherent-sampling spectrum and SNDR
# ============================================================================

namespace eval spectrum {
    namespace export power sndr_db
}

# Power in each bin of a real record by radix-2 FFT
proc spectrum::power {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "spectrum: record length $count is not a power of two of at least 8"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: not a number in record: '$value'"
        }
    }

    # Bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset re $reversed [expr {double([lindex $samples $index])}]
    }

    # Butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set partner [expr {$start + $half}]
                set pr [lindex $re $partner]
                set pim [lindex $im $partner]
                set tr [expr {$wr * $pr - $wi * $pim}]
                set ti [expr {$wr * $pim + $wi * $pr}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                lset re $partner [expr {$ar - $tr}]
                lset im $partner [expr {$ai - $ti}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
            }
        }
    }

    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend result [expr {[lindex $re $bin] ** 2 + [lindex $im $bin] ** 2}]
    }
    return $result
}

# SNDR of a coherent record whose signal lies in one bin
proc spectrum::sndr_db {samples signal_bin} {
    set bins [power $samples]
    set last [expr {[llength $bins] - 1}]
    if {$signal_bin < 1 || $signal_bin >= $last} {
        error "spectrum: signal bin $signal_bin lies outside 1 to [expr {$last - 1}]"
    }
    set signal [lindex $bins $signal_bin]
    # The Nyquist bin has no mirror image, so it counts half
    set rest [expr {[lindex $bins $last] / 2.0}]
    for {set bin 1} {$bin < $last} {incr bin} {
        if {$bin != $signal_bin} {
            set rest [expr {$rest + [lindex $bins $bin]}]
        }
    }
    if {$rest <= $signal * 1e-20} {
        error "spectrum: record holds no noise or distortion at all"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}
