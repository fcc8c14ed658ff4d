# ============================================================================
# sequence_post.tcl   code spread of each level of the sequence
# ============================================================================

source [file join [file dirname [info script]] lib conversions.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
if {[catch {
    set records [conversions::read $log 9 2.05e-6 200e-9]
    set spread [conversions::spread [dict get $records codes] 3]
} message]} {
    puts stderr "sequence_post: $message"
    exit 1
}

puts "sequence codes: [join [dict get $records codes] { }]"
puts [format "code_spread_lsb = %d" $spread]
