* core_cdac.sp   bit capacitances, DNL and attenuation of the array
*
* The top plate is driven by a small-signal source at the comparator's
* level, and each bit's capacitance is the current that returns through
* VREF once its bottom plate is switched there, less that of the all-zero
* code. The difference removes whatever else reaches VREF (the VCM divider
* through the comparator), and it is the same coupling that a bottom-plate
* step sees, by reciprocity. The plate inverters' on-resistance costs under
* 1e-5 of a weight at 1 MHz.

.param vddh=3.3
.param top_level=0.55
.param vin=0.55

* Supplies and reference, the reference ideal, so that its current is the
* bottom-plate current
vvddh vddh 0 {vddh}
vvdd  vdd  0 {vdd}
vref_source vref 0 1.0

* Top plate at the comparator's level
vtop top 0 dc {top_level} ac 1

* Bit inputs, all low to start
vbit9 bit9 0 0
vbit8 bit8 0 0
vbit7 bit7 0 0
vbit6 bit6 0 0
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0

* Array
xdac vref vdd 0 top vcm bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 cdac

* Open sampling switch, driver side held at the input
vout out 0 {vin}
vsample_h  sample_h  0 0
vsample_hb sample_hb 0 {vddh}
xsw vddh 0 out top sample_h sample_hb sample_switch
cw_out out 0 20f

* Comparator in reset, outputs loaded as in the channel
vclk clk 0 0
xcmp vdd 0 top vcm clk dec outn comparator
xcmp_load outn_load outn vdd 0 sg13g2_inv_1
xbuf_dec dec_d dec vdd 0 sg13g2_buf_2
cw_dec dec 0 5f

.control
set num_threads=1

* Logic high
op
let supply = v(vdd)
set high = "$&supply"

* Results plot
setplot new
set results = $curplot
let frequency = 1e6
let weights = vector(10)
let dnl = vector(10)

* All-zero code
ac lin 1 1meg 1meg
set zero = $curplot

* One bit high at a time
foreach bit 9 8 7 6 5 4 3 2 1 0
  alter vbit$bit dc = $high
  ac lin 1 1meg 1meg
  set run = $curplot
  setplot $results
  let weights[$bit] = imag({$run}.i(vref_source) - {$zero}.i(vref_source)) / (2 * pi * frequency)
  alter vbit$bit dc = 0
end
setplot $results

* DNL at each bit's transition, the LSB being the ten bits over 1023
let lsb = 10 * mean(weights) / 1023
let below = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  let dnl[$bit] = (weights[$bit] - below) / lsb - 1
  let below = below + weights[$bit]
end
let dnl_lsb = vecmax(abs(dnl))

* Attenuation, the dummy counted as one LSB
let top_cap = -imag({$zero}.i(vtop)) / (2 * pi * frequency)
let array_cap = 1024 * lsb
let attenuation = array_cap / top_cap
let parasitic_ff = 1e15 * (top_cap - array_cap)

* Figures
foreach bit 9 8 7 6 5 4 3 2 1 0
  let weight_ff = 1e15 * weights[$bit]
  let weight_lsb = weights[$bit] / lsb
  let step_dnl = dnl[$bit]
  echo "cap_ff_bit$bit = $&weight_ff"
  echo "weight_lsb_bit$bit = $&weight_lsb"
  echo "dnl_lsb_bit$bit = $&step_dnl"
end
let lsb_ff = 1e15 * lsb
let top_cap_pf = 1e12 * top_cap
echo "lsb_ff = $&lsb_ff"
echo "top_cap_pf = $&top_cap_pf"
echo "parasitic_ff = $&parasitic_ff"
echo "attenuation = $&attenuation"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
