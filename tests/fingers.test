# ============================================================================
# fingers.test   tests of the finger merge of extracted netlists
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib fingers.tcl]

proc netlist {args} {
    join [concat [list "* cell" ".subckt cell a b c"] $args [list ".ends"]] \n
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc setting {line key} {
    foreach word [lrange $line 6 end] {
        if {[regexp "^$key=(.*)\$" $word -> value]} {
            return $value
        }
    }
    return ""
}

test merge-swapped {fingers with source and drain swapped add their junctions to the right side} -body {
    set result [fingers::merge [netlist \
        "X1 a g b v sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=0.45u" \
        "X2 b g a v sg13_hv_pmos ad=10p pd=20u as=30p ps=40u w=3u l=0.45u"]]
    set line [device [dict get $result text] X1]
    list [lrange $line 1 5] [setting $line w] [setting $line ng] [setting $line ad] \
        [setting $line as] [setting $line pd] [setting $line ps] [dict get $result merged] \
        [llength [lsearch -all [split [dict get $result text] \n] X*]]
} -result {{a g b v sg13_hv_pmos} 5e-06 2 3.1e-11 1.3e-11 4.2e-05 2.4e-05 1 1}

test merge-order {each net keeps the same junction whichever finger comes first} -body {
    set result [fingers::merge [netlist \
        "X2 b g a v sg13_hv_pmos ad=10p pd=20u as=30p ps=40u w=3u l=0.45u" \
        "X1 a g b v sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=0.45u"]]
    set line [device [dict get $result text] X2]
    list [lrange $line 1 5] [setting $line w] [setting $line ad] [setting $line as]
} -result {{b g a v sg13_hv_pmos} 5e-06 1.3e-11 3.1e-11}

test merge-apart {fingers that differ in gate, bulk, length or model stay apart} -body {
    set result [fingers::merge [netlist \
        "X1 a g b v sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=0.45u" \
        "X2 a h b v sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=0.45u" \
        "X3 a g b c sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=0.45u" \
        "X4 a g b v sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=0.6u" \
        "X5 a g b v sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.45u"]]
    list [dict get $result merged] [setting [device [dict get $result text] X1] w]
} -result {0 2e-06}

test merge-count {a finger that gives ng counts its own fingers} -body {
    set result [fingers::merge [netlist \
        "X1 a g b v sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u ng=2" \
        "X2 a g b v sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=1u"]]
    set line [device [dict get $result text] X1]
    list [setting $line w] [setting $line ng]
} -result {6e-06 3}

test merge-dummy {a shorted dummy is left out, one with another bulk is kept} -body {
    set result [fingers::merge [netlist \
        "X1 a a a a sg13_hv_pmos ad=1p pd=2u as=0.2n ps=1.8m w=2u l=0.45u" \
        "X2 b b b v sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=0.45u"]]
    list [dict get $result dropped] [expr {[device [dict get $result text] X1] eq ""}] \
        [expr {[device [dict get $result text] X2] ne ""}]
} -result {1 1 1}

test merge-others {capacitors, resistors and capacitor instances pass unchanged} -body {
    set text [netlist \
        "X7 a b v rppd l=34u w=1u" \
        "X8 a b cap_cmim l=26u w=26u" \
        "Cw0 a b 1.464e-16"]
    expr {[dict get [fingers::merge $text] text] eq $text}
} -result 1

test number-scales {scale suffixes, milli and mega included} -body {
    lmap text {2u 0.38p 1.87962m 3meg 1e-6} {format %.6g [fingers::number $text]}
} -result {2e-06 3.8e-13 0.00187962 3e+06 1e-06}

test merge-missing {a finger without its junction areas fails} -body {
    fingers::merge [netlist "X1 a g b v sg13_hv_pmos pd=2u as=1p ps=2u w=2u l=0.45u"]
} -returnCodes error -match glob -result {*X1 has no ad*}

test merge-garbled {a parameter that is no number fails} -body {
    fingers::merge [netlist "X1 a g b v sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2x l=0.45u"]
} -returnCodes error -match glob -result {*'2x' is no number*}

test merge-continuation {a continued line fails rather than being read in part} -body {
    fingers::merge [netlist "X1 a g b v sg13_hv_pmos ad=1p pd=2u" "+ as=1p ps=2u w=2u l=0.45u"]
} -returnCodes error -match glob -result {*continuation lines*}

test merge-empty {a file without a subcircuit fails} -body {
    fingers::merge "* nothing here\n"
} -returnCodes error -match glob -result {*no subcircuit*}

cleanupTests
