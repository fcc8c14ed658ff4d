# ============================================================================
# noise_post.tcl   driver bench noise, grouped by instance
# ============================================================================

source [file join [file dirname [info script]] lib noise.tcl]

set listing [file join $env(SIGNOFF_DIR) noise_contributions.txt]
if {[catch {
    set groups [noise::by_instance [noise::read_listing $listing]]
    set driver [noise::combine $groups {xdrv xbias}]
    set source [noise::combine $groups rin]
    set switch [noise::combine $groups xsw]
    # Array, its reference and the comparator in reset
    set others [dict keys $groups]
    foreach instance {xdrv xbias rin xsw} {
        set others [lsearch -all -inline -exact -not $others $instance]
    }
    set array [noise::combine $groups $others]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

puts [format "driver_noise_uv = %.2f" [expr {1e6 * $driver}]]
puts [format "source_noise_uv = %.2f" [expr {1e6 * $source}]]
puts [format "switch_noise_uv = %.2f" [expr {1e6 * $switch}]]
puts [format "array_noise_uv = %.2f" [expr {1e6 * $array}]]
