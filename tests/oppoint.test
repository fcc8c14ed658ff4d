# ============================================================================
# oppoint.test   tests of the device search by connections
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib oppoint.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test output-source {the PMOS from VDDH to out on pbias, both fingers, either way round} -body {
    oppoint::devices [case oppoint_driver.spice] driver sg13_hv_pmos pbias out vddh
} -result {X10 X12}

test output-sink {the NMOS from out to VSS on o1, found with the nets in either order} -body {
    list [oppoint::devices [case oppoint_driver.spice] driver sg13_hv_nmos o1 out vss] \
        [oppoint::devices [case oppoint_driver.spice] driver sg13_hv_nmos o1 vss out]
} -result {X16 X16}

test output-cell {a device of the same connections in another subcircuit is not taken} -body {
    oppoint::devices [case oppoint_driver.spice] bias sg13_hv_pmos pbias pbias vddh
} -result {X1}

test names {ngspice's names of the kit devices at a path} -body {
    oppoint::ngspice_names {X10 XM7} xdut.xchannel.xdrv sg13_hv_pmos
} -result {n.xdut.xchannel.xdrv.x10.nsg13_hv_pmos n.xdut.xchannel.xdrv.xm7.nsg13_hv_pmos}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test refuse-cell {a netlist without the subcircuit} -body {
    oppoint::devices [case oppoint_driver.spice] comparator sg13_hv_pmos pbias out vddh
} -returnCodes error -result {oppoint: no subcircuit comparator}

test refuse-none {no device with those connections} -body {
    oppoint::devices [case oppoint_driver.spice] driver sg13_hv_pmos nbias out vddh
} -returnCodes error -result {oppoint: no sg13_hv_pmos in driver with gate nbias between out and vddh}

test refuse-garbled {an instance of the model with a net missing} -body {
    oppoint::devices ".subckt driver out pbias vddh\nX10 out pbias vddh sg13_hv_pmos w=1u l=1u\n.ends" \
        driver sg13_hv_pmos pbias out vddh
} -returnCodes error -match glob -result {oppoint: sg13_hv_pmos instance without four nets*}

test refuse-empty {an empty netlist} -body {
    oppoint::devices "" driver sg13_hv_pmos pbias out vddh
} -returnCodes error -result {oppoint: no subcircuit driver}

cleanupTests
