# ============================================================================
# spectrum.tcl   coherent-sampling spectrum and SNDR
# ============================================================================

namespace eval spectrum {
    namespace export power sndr_db
}

package require math::fourier

# Power in each bin of a real record, from DC to half the rate. math::fourier
# takes the FFT for a power-of-two length, which the record must have.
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

    set amplitudes [math::fourier::dft $samples]
    set result {}
    foreach amplitude [lrange $amplitudes 0 [expr {$count / 2}]] {
        lassign $amplitude re im
        lappend result [expr {$re * $re + $im * $im}]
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
