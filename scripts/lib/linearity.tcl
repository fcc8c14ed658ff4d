# ============================================================================
# linearity.tcl   best-fit line, INL, offset and gain error
# ============================================================================

namespace eval linearity {
    namespace export fit inl_report
}

# Least-squares line through (x, y) pairs
proc linearity::fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "linearity: [llength $xs] inputs but [llength $ys] codes"
    }
    if {$count < 3} {
        error "linearity: need at least 3 points, got $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "linearity: not a number in pair '$x' '$y'"
        }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "linearity: every input is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# INL against the best-fit line, and offset and gain error against
# the ideal transfer code = x * 2^bits / full_scale
proc linearity::inl_report {xs codes bits full_scale} {
    lassign [fit $xs $codes] slope intercept
    set worst 0.0
    foreach x $xs code $codes {
        set deviation [expr {$code - ($slope * $x + $intercept)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    set ideal_slope [expr {(1 << $bits) / double($full_scale)}]
    return [dict create \
        inl_lsb          [expr {abs($worst)}] \
        inl_signed_lsb   $worst \
        offset_lsb       $intercept \
        gain_error_pct   [expr {100.0 * ($slope / $ideal_slope - 1.0)}]]
}
