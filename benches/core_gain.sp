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
alter vin_source dc = 0.575
op
alterparam start_vin = $&v(inp)
alterparam start_tail = $&v(xdrv.tail)
alterparam start_fold_a = $&v(xdrv.fold_a)
alterparam start_fold_b = $&v(xdrv.fold_b)
alterparam start_xa = $&v(xdrv.xa)
alterparam start_xb = $&v(xdrv.xb)
alterparam start_ya = $&v(xdrv.ya)
alterparam start_za = $&v(xdrv.za)
alterparam start_vcn = $&v(xdrv.vcn)
alterparam start_o1 = $&v(xdrv.o1)
alterparam start_known = 1
reset

save v(x) i(vprobe) v(out) v(inp)

* Operating point of the linearisation, with the output stage found by its
* connections because the extraction renames devices
* ngspice lowers the case of every deck line, so the script and netlist paths
* pass through case-keeping variables
setcs oppoint_script = "$ROOT/scripts/lib/oppoint.tcl"
setcs oppoint_netlist = "cells.spice"
set output_devices = ( `tclsh $oppoint_script $oppoint_netlist driver sg13_hv_pmos pbias out vddh xdrv` )
op
let op_vin_v = v(inp)
let op_out_v = v(out)
let op_offset_mv = 1000 * (v(out) - v(inp))
let op_output_ua = 0
foreach device $output_devices
    let op_output_ua = op_output_ua + 1e6 * abs(@{$device}[ids])
end
echo "op_vin_v = $&op_vin_v"
echo "op_out_v = $&op_out_v"
echo "op_offset_mv = $&op_offset_mv"
echo "op_output_ua = $&op_output_ua"

alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 5 1 10
set voltage_injection = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 5 1 10
set current_injection = $curplot

* Loop gain from the two injections
let v1 = {$voltage_injection}.v(x)
let i1 = {$voltage_injection}.i(vprobe)
let v2 = {$current_injection}.v(x)
let i2 = {$current_injection}.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_db = db(loop_gain)
meas ac dc_gain_db find gain_db at=1
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
