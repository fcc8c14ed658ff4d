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

.control
set num_threads=1
save v(x) i(vprobe)
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 5 1 10
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 5 1 10

* Loop gain from the two injections
let v1 = ac1.v(x)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(x)
let i2 = ac2.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_db = db(loop_gain)
meas ac dc_gain_db find gain_db at=1
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
