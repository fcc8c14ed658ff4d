# ============================================================================
# ramp_post.tcl   INL, offset and gain error of the ramp bench
# ============================================================================

source [file join [file dirname [info script]] lib linearity.tcl]
source [file join [file dirname [info script]] lib conversions.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
if {[catch {
    set records [conversions::read $log 24 2.05e-6 200e-9]
    set report [linearity::inl_report [dict get $records inputs] [dict get $records codes] 10 1.0]
} message]} {
    puts stderr "ramp_post: $message"
    exit 1
}

puts [format "inl_lsb = %.4f" [dict get $report inl_lsb]]
puts [format "offset_lsb = %.3f" [dict get $report offset_lsb]]
puts [format "gain_error_pct = %.3f" [dict get $report gain_error_pct]]
puts [format "first_code = %d" [lindex [dict get $records codes] 0]]
puts [format "last_code = %d" [lindex [dict get $records codes] end]]
