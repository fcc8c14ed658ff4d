* core_gain.sp   open-loop DC gain of the drawn driver and bias
*
* Tian's probe breaks the unity-gain feedback wire between out and inn, so
* the output is held at vin. A kit MIM capacitor of the array's 4.1 pF
* loads the output in place of the switch and array.

.param vin=0.575
.param vddh=3.3

* Supplies, reference, input
vvddh vddh 0 {vddh}
vref_source vref_source 0 1.0
rref  vref_source vref 10
vin_source vin_source 0 {vin}
rin   vin_source inp 1k

* Bias and driver, trim at its mid code 16
xbias vddh 0 pbias nbias bias
xdrv  vddh 0 vref inp x out pbias nbias
+     vddh 0 0 0 0 driver
xload out 0 cap_cmim w=52.3u l=52.3u m=1

* Tian probe
vprobe x out dc 0 ac 0
iprobe 0 x dc 0 ac 0

.nodeset v(xdrv.hi)=0.545 v(xdrv.lo)=0.455
.include $ROOT/benches/driver_start.inc

.control
set num_threads=1

* Driver node set from a first operating point in track at 0.575 V
.include $ROOT/benches/driver_start.ctl

save v(x) i(vprobe) v(out) v(inp)

* Operating point of the linearisation
setcs oppoint_script = "$ROOT/scripts/lib/oppoint.tcl"
setcs oppoint_netlist = "cells.spice"
.include $ROOT/benches/driver_oppoint.ctl

set ac_points = 5
set ac_stop = 10
.include $ROOT/benches/tian_loop.ctl
meas ac dc_gain_db find gain_db at=1
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
