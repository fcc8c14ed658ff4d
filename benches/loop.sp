* loop.sp   unity-gain loop of the driver into its real load
*
* Tian's probe breaks the feedback wire between out and inn. The switch
* and array load the output in track (hold = 0) and in hold (hold = 1),
* with the comparator in reset as it is while sample is high.

.param vin=0.575
.param hold=0
.param vddh=3.3
.param switch_gate = {hold > 0.5 ? 0 : vddh}

* Supplies, reference, input
vvddh vddh 0 {vddh}
vvdd  vdd  0 {vdd}
vref_source vref_source 0 1.0
rref  vref_source vref 10
vin_source vin_source 0 {vin}
rin   vin_source inp 1k

* Bias and driver, trim at its mid code 16. The trim and switch gates are
* static here, so they come from the VDDH levels that the level shifters
* give; the shifters' latches only slow the operating point down.
xbias vddh 0 pbias nbias bias
xdrv  vddh 0 vref inp x out pbias nbias
+     vddh 0 0 0 0 driver

* Tian probe
vprobe x out dc 0 ac 0
iprobe 0 x dc 0 ac 0

* Switch, array at the sampling code, comparator in reset
vsample_h  sample_h  0 {switch_gate}
vsample_hb sample_hb 0 {vddh - switch_gate}
xsw  vddh 0 out top sample_h sample_hb sample_switch
vcode_high code_high 0 {vdd}
xdac vref vdd 0 top vcm code_high 0 0 0 0 0 0 0 0 0 cdac
xcmp vdd 0 top vcm 0 outp outn comparator
xcmp_loadp outp_load outp vdd 0 sg13g2_inv_1
xcmp_loadn outn_load outn vdd 0 sg13g2_inv_1
cw_out out 0 20f

* In hold the top plate floats and the operating point had no level for it.
* 1 TH holds it at the output's level at DC, as the sample leaves it, and is
* open over the whole sweep (6 TOhm at 1 Hz against the array's 30 GOhm).
lhold_top out top 1t

* Operating point start: a guess for the trim divider, and the driver's
* other nodes from a first operating point in track
.nodeset v(xdrv.hi)=0.545 v(xdrv.lo)=0.455
.include $ROOT/benches/driver_start.inc

.control
set num_threads=1

* Driver node set from a first operating point in track at 0.575 V
alter vsample_h dc = $&@vvddh[dc]
alter vsample_hb dc = 0
.include $ROOT/benches/driver_start.ctl

save v(x) i(vprobe) v(out) v(inp)

* Operating point of the linearisation
setcs oppoint_script = "$ROOT/scripts/lib/oppoint.tcl"
setcs oppoint_netlist = "cells.spice"
.include $ROOT/benches/driver_oppoint.ctl

set ac_points = 20
set ac_stop = 10g
.include $ROOT/benches/tian_loop.ctl
let phase_deg = 180 / pi * cph(loop_gain)
meas ac crossover when gain_db=0 fall=1
meas ac crossover_phase find phase_deg at=crossover
meas ac dc_gain_db find gain_db at=1
let phase_margin_deg = 180 + crossover_phase
let unity_gain_mhz = crossover / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"

* Curves for the datasheet
wrdata loop_gain.txt gain_db phase_deg
.endc
.end
