# ============================================================================
# spectrum.test   tests of the SNDR measurement
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts lib spectrum.tcl]

# Record of tones: each a bin, an amplitude and a phase
proc tones {count dc args} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        set value $dc
        foreach {bin amplitude phase} $args {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend record $value
    }
    return $record
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

test sndr-spur {a spur 40 dB down gives 40 dB} -body {
    near [spectrum::sndr_db [tones 64 0.0 13 1.0 0.3 5 0.01 1.1] 13] 40.0
} -result 1

test sndr-harmonic {a second harmonic 60 dB down gives 60 dB} -body {
    near [spectrum::sndr_db [tones 64 0.0 13 1.0 0.0 26 0.001 0.7] 13] 60.0
} -result 1

test sndr-dc {an offset does not count as noise} -body {
    near [spectrum::sndr_db [tones 64 0.575 13 0.4 0.0 5 0.004 0.0] 13] 40.0
} -result 1

test sndr-nyquist {a tone at half the rate counts once} -body {
    set expected [expr {10.0 * log10(0.5 / 1e-4)}]
    near [spectrum::sndr_db [tones 64 0.0 13 1.0 0.0 32 0.01 0.0] 13] $expected
} -result 1

test sndr-long {a 4096-point record with two spurs} -body {
    set expected [expr {-10.0 * log10(1e-4 + 1e-6)}]
    near [spectrum::sndr_db [tones 4096 0.1 833 1.0 0.2 1666 0.01 0.0 7 0.001 0.0] 833] $expected
} -result 1

test sndr-wrong-bin {the wrong signal bin reads far below} -body {
    expr {[spectrum::sndr_db [tones 64 0.0 13 1.0 0.0 5 0.01 0.0] 5] < -39.0}
} -result 1

test sndr-length {a record that is no power of two fails} -body {
    spectrum::sndr_db [tones 60 0.0 13 1.0 0.0] 13
} -returnCodes error -match glob -result {*not a power of two*}

test sndr-garbled {a sample that is no number fails} -body {
    spectrum::sndr_db [lreplace [tones 64 0.0 13 1.0 0.0] 3 3 nan?] 13
} -returnCodes error -match glob -result {*not a number*}

test sndr-empty {an empty record fails} -body {
    spectrum::sndr_db {} 13
} -returnCodes error -match glob -result {*not a power of two*}

test sndr-clean {a record with no noise at all fails} -body {
    spectrum::sndr_db [tones 64 0.0 16 1.0 0.0] 16
} -returnCodes error -match glob -result {*no noise*}

test sndr-bin-range {a signal bin beyond half the rate fails} -body {
    spectrum::sndr_db [tones 64 0.0 13 1.0 0.0] 40
} -returnCodes error -match glob -result {*outside*}

cleanupTests
