* core_startup.sp   drawn bias starting with the drawn driver as its load
*
* VDDH ramps from 0 in ramp_us. A copy of the reference PMOS (MP1) in the
* bench mirrors the reference current, with its drain held 1 V below VDDH
* as MP1's is, and the current is read 10 us after the ramp ends. The
* driver, in unity gain at trim code 16, drives a kit MIM capacitor of the
* array's 4.1 pF.

.param ramp_us=1
.param vddh=3.3
.param ramp    = {ramp_us * 1u}

* Supplies, reference, input
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vdrain drain_level 0 pwl(0 0 {ramp} {vddh - 1.0})
vref_source vref_source 0 1.0
rref  vref_source vref 10
vin_source vin_source 0 0.575
rin   vin_source inp 1k

* Bias and driver
xbias vddh 0 pbias nbias bias
xdrv  vddh 0 vref inp out out pbias nbias vddh 0 0 0 0 driver
xload out 0 cap_cmim w=52.3u l=52.3u m=1

* Reference mirror
xmirror mirror_drain pbias vddh vddh sg13_hv_pmos w=20u l=2u ng=2 m=1
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u
vmirror mirror_drain drain_level 0

* Read time, carried to the control block
vread read_time 0 {ramp + 10u}

.control
set num_threads=1
save i(vmirror) v(read_time) v(out)
tran 10n 111u 0 20n
let at_read = v(read_time)[0]
meas tran mirror_current find i(vmirror) at=$&at_read
meas tran output find v(out) at=$&at_read
let current_ua = 1e6 * mirror_current
echo "current_ua = $&current_ua"
echo "output_v = $&output"
.endc
.end
