* noise_driver.sp   driver noise sampled on the array
*
* The noise output is the charge that flows through the switch, divided by
* the array capacitance. This is the error that the top plate keeps once the
* switch opens and the plates are driven again. The top-plate voltage itself
* reads far higher in track, because the bottom plates move with it.
* noise_post.tcl splits the sampled noise by instance.

.param vin=0.575
.param vddh=3.3

* ----------------------------------------------------------------------------
* Supplies, reference, input
* ----------------------------------------------------------------------------
vvddh vddh 0 {vddh}
vvdd  vdd  0 {vdd}
vref_source vref_source 0 1.0
rref  vref_source vref 10
vin_source vin_source 0 dc {vin} ac 1
rin   vin_source inp 1k

* ----------------------------------------------------------------------------
* Bias and driver, trim at mid code 16
* ----------------------------------------------------------------------------
xbias vddh 0 pbias nbias bias
xdrv  vddh 0 vref inp out out pbias nbias
+     vddh 0 0 0 0 driver
cw_out out 0 20f

* ----------------------------------------------------------------------------
* Switch in track, array at the sampling code, comparator in reset
* ----------------------------------------------------------------------------
vsample_h  sample_h  0 {vddh}
vsample_hb sample_hb 0 0
xsw   vddh 0 out switch_b sample_h sample_hb sample_switch
vsense switch_b top 0
vcode_high code_high 0 {vdd}
xdac  vref vdd 0 top vcm code_high 0 0 0 0 0 0 0 0 0 cdac
xcmp  vdd 0 top vcm 0 outp outn comparator
xcmp_loadp outp_load outp vdd 0 sg13g2_inv_1
xcmp_loadn outn_load outn vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Sampled charge and probes
* ----------------------------------------------------------------------------
* The capacitor is set to the array's own capacitance before the noise run
fcharge 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1e12 noisy=0
ivcm_probe 0 vcm dc 0 ac 0
btemp temp_probe 0 v=temper

.nodeset v(top)={vin}
.nodeset v(xdrv.hi)=0.545 v(xdrv.lo)=0.455
.include $ROOT/benches/driver_start.inc

.control
set num_threads=1

* Driver node set from a first operating point in track at 0.575 V
.include $ROOT/benches/driver_start.ctl

* Band edges, 20 points a decade. Noise below 1 kHz is slower than any
* conversion record and reads as offset.
set band_low = 1e3
set band_high = 100e9

* Operating point of the linearisation
setcs oppoint_script = "$ROOT/scripts/lib/oppoint.tcl"
setcs oppoint_netlist = "cells.spice"
.include $ROOT/benches/driver_oppoint.ctl
set kelvin_temp = "$&v(temp_probe)"

* Array capacitance and divider impedance at 10 kHz
ac lin 1 10k 10k
let capacitance = mag(i(vsense)) / (2 * pi * 10e3 * mag(v(top)))
let array_capacitance_pf = 1e12 * capacitance
set array_capacitance = "$&capacitance"
echo "array_capacitance_pf = $&array_capacitance_pf"
alter vin_source acmag = 0
alter ivcm_probe acmag = 1
ac lin 1 10k 10k
let resistance = real(v(vcm))
set divider_resistance = "$&resistance"
alter vin_source acmag = 1
alter ivcm_probe acmag = 0
alter ccharge = $array_capacitance

* Sampled charge, with contributions by device for the post script
noise v(charge) vin_source dec 20 $band_low $band_high 1
print all > noise_contributions.txt
set charge_total = "$&onoise_total"

* Share of the top decade, from the spectrum
setplot previous
let cumulative = integ(onoise_spectrum * onoise_spectrum)
let points = length(cumulative)
let top_decade_pct = 100 * (cumulative[points - 1] - cumulative[points - 21]) / cumulative[points - 1]
let integral_ratio = sqrt(cumulative[points - 1]) / $charge_total
echo "top_decade_pct = $&top_decade_pct"
echo "integral_ratio = $&integral_ratio"

* VCM divider at the comparator's inn, against 4kT Re(Z) at 10 kHz
noise v(vcm) vin_source dec 20 $band_low $band_high
let vcm_noise_uv = 1e6 * onoise_total
echo "vcm_noise_uv = $&vcm_noise_uv"
setplot previous
let rppd_noise_ratio = onoise_spectrum[20] / sqrt(4 * boltz * ($kelvin_temp - kelvin) * $divider_resistance)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
