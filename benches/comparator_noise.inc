* ============================================================================
* comparator_noise.inc   comparator input noise from .noise, shared body
* ============================================================================
*
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the figure is an estimate. A transient of the cell gives
* the integration time, from the clock edge until the regeneration nodes
* have fallen by a tenth of VDD. A second copy is held by DC sources behind
* inductors at the node levels of mid-integration, with clk high. Its
* .noise from the differential input to the integration nodes, referred to
* the input, is integrated from 1 kHz to 1/(2 Tint), the noise bandwidth
* of an integration window of length Tint.

.param common=0.55
.param difference=1m

* ----------------------------------------------------------------------------
* Supply and inputs at VCM
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vcommon common 0 {common}
vdiff difference 0 dc 0 ac 1
einp inp common difference 0 0.5
einn inn common difference 0 -0.5

* ----------------------------------------------------------------------------
* Cell through one decision
* ----------------------------------------------------------------------------
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
vtran_p tran_p common {difference / 2}
vtran_n tran_n common {difference / -2}
xcmp vdd 0 tran_p tran_n clk outp outn comparator
xcmp_loadp outp_load outp vdd 0 sg13g2_inv_1
xcmp_loadn outn_load outn vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Copy held at mid-integration, levels set after the transient
* ----------------------------------------------------------------------------
* The inductors are 1 nH in the transient, which stalls with 1 GH, and are
* raised to 1 GH before the noise run.
xheld vdd 0 inp inn vdd held_outp held_outn comparator
xheld_loadp held_outp_load held_outp vdd 0 sg13g2_inv_1
xheld_loadn held_outn_load held_outn vdd 0 sg13g2_inv_1
vhold_integ hold_integ 0 {vdd}
vhold_regen hold_regen 0 {vdd}
lhold_integ_p hold_integ xheld.integ_p 1n
lhold_integ_n hold_integ xheld.integ_n 1n
lhold_regen_p hold_regen xheld.regen_p 1n
lhold_regen_n hold_regen xheld.regen_n 1n

.control
set num_threads=1

* Integration time and the levels halfway through it
tran 2p 4n
let clock_level = 0.5 * vecmax(v(clk))
let regen_threshold = 0.9 * vecmax(v(clk))
set clock_level = "$&clock_level"
set regen_threshold = "$&regen_threshold"
let regen = (v(xcmp.regen_p) + v(xcmp.regen_n)) / 2
let integ = (v(xcmp.integ_p) + v(xcmp.integ_n)) / 2

* A failed measure keeps its old value, so each starts below any valid one
* and the run stops without a figure when one is left there
let clock_edge = -1
let regen_edge = -1
let integ_halfway = -1
let regen_halfway = -1
meas tran clock_edge when v(clk)=$clock_level rise=1
meas tran regen_edge when regen=$regen_threshold fall=1
if (clock_edge < 0) | (regen_edge <= clock_edge)
    echo "comparator_noise: no decision within the transient"
    quit
end
let integration_time = regen_edge - clock_edge
let halfway = clock_edge + integration_time / 2
set halfway = "$&halfway"
meas tran integ_halfway find integ at=$halfway
meas tran regen_halfway find regen at=$halfway
if (integ_halfway < 0) | (regen_halfway < 0)
    echo "comparator_noise: no levels at mid-integration"
    quit
end
let band_high = 1 / (2 * integration_time)
let integration_time_ps = 1e12 * integration_time
set band_high = "$&band_high"
set integ_level = "$&integ_halfway"
set regen_level = "$&regen_halfway"
echo "integration_time_ps = $&integration_time_ps"
echo "integ_halfway_v = $integ_level"
echo "regen_halfway_v = $regen_level"

* Held copy, input-referred noise of the integration nodes
alter vhold_integ dc = $integ_level
alter vhold_regen dc = $regen_level
alter lhold_integ_p = 1g
alter lhold_integ_n = 1g
alter lhold_regen_p = 1g
alter lhold_regen_n = 1g

* Operating point of the held copy, with its tail device found by its
* connections
* ngspice lowers the case of every deck line, so the script and netlist paths
* pass through case-keeping variables
setcs oppoint_script = "$ROOT/scripts/lib/oppoint.tcl"
setcs oppoint_netlist = "cells.spice"
set tail_devices = ( `tclsh $oppoint_script $oppoint_netlist comparator sg13_lv_nmos clk tail vss xheld` )
op
let integ_held = (v(xheld.integ_p) + v(xheld.integ_n)) / 2
let op_regen_v = (v(xheld.regen_p) + v(xheld.regen_n)) / 2
let op_tail_ua = 0
foreach device $tail_devices
    let op_tail_ua = op_tail_ua + 1e6 * abs(@{$device}[ids])
end
echo "integ_held_v = $&integ_held"
echo "op_regen_v = $&op_regen_v"
echo "op_tail_ua = $&op_tail_ua"
noise v(xheld.integ_p, xheld.integ_n) vdiff dec 20 1k $band_high
let noise_uv = 1e6 * inoise_total
.endc
