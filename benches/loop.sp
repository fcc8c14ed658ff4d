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

* In hold the top plate floats, so the operating point starts from the input
.nodeset v(top)={vin}
* The operating point of the driver failed at some corners and inputs from
* a zero start. A guess for the trim divider nodes (0.545 and 0.455 V) is enough.
.nodeset v(xdrv.hi)=0.545 v(xdrv.lo)=0.455


.control
set num_threads=1
save v(x) i(vprobe)
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 1 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 10g

* Loop gain from the two injections
let v1 = ac1.v(x)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(x)
let i2 = ac2.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_db = db(loop_gain)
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
