# ============================================================================
# noise.test   tests of the noise grouping by instance
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib noise.tcl]

proc case {name} {
    file join $::here cases noise_$name.txt
}

proc microvolts {groups instances} {
    format %.3f [expr {1e6 * [noise::combine $groups $instances]}]
}

test noise-groups {sources add up by instance, device lines left out} -body {
    set groups [noise::by_instance [noise::read_listing [case good]]]
    list [microvolts $groups {xdrv xbias}] [microvolts $groups rin] \
        [microvolts $groups xsw] [microvolts $groups {xdac}]
} -result {5.000 1.200 1.600 0.900}

test noise-instance {flattened names fall to their top-level instance} -body {
    list [noise::instance n.xdrv.x12.nsg13_hv_nmos] [noise::instance r.xdac.xcb0\[0\].r1] \
        [noise::instance rin]
} -result {xdrv xdac rin}

test noise-post {the post script prints the figures in uV} -setup {
    set directory [makeDirectory noise_run]
    file copy -force [case good] [file join $directory noise_contributions.txt]
} -body {
    set env(SIGNOFF_DIR) $directory
    exec tclsh [file join $here .. scripts noise_post.tcl]
} -cleanup {
    removeDirectory noise_run
} -result "driver_noise_uv = 5.00\nsource_noise_uv = 1.20\nswitch_noise_uv = 1.60\narray_noise_uv = 0.90"

test noise-garbled {a garbled value fails} -body {
    noise::read_listing [case garbled]
} -returnCodes error -match glob -result {*is no number*}

test noise-nan {a nan source fails} -body {
    noise::read_listing [case nan]
} -returnCodes error -match glob -result {*nan*}

test noise-negative {a negative source fails} -body {
    noise::read_listing [case negative]
} -returnCodes error -match glob -result {*negative*}

test noise-short {sources that miss the total fail} -body {
    noise::by_instance [noise::read_listing [case short]]
} -returnCodes error -match glob -result {*add up*}

test noise-orphan {a source after another device's line fails} -body {
    noise::sources [dict create total 1e-6 names {rin_thermal} values {1e-6}]
} -returnCodes error -match glob -result {*follows no device line*}

test noise-untotalled {a listing without its total fails} -body {
    noise::read_listing [case untotalled]
} -returnCodes error -match glob -result {*no onoise_total*}

test noise-missing {a missing listing fails} -body {
    noise::read_listing [case absent]
} -returnCodes error -match glob -result {*no listing*}

test noise-unknown-instance {an instance without sources fails} -body {
    noise::combine [noise::by_instance [noise::read_listing [case good]]] xmissing
} -returnCodes error -match glob -result {*no sources*}

cleanupTests
