* ============================================================================
* top_plate.inc   floating top plate at the sampling code
* ============================================================================
*
* The switch is open with the driver output held at 0.55 V, and the array
* holds code 512 with the bottom plates driven.

vvddh vddh 0 {vddh}
vvdd  vdd  0 {vdd}
vref_source vref_source 0 1.0
rref  vref_source vref 10
vout  out 0 0.55

* Switch open, array at code 512, comparator with its loads
vsample_h  sample_h  0 0
vsample_hb sample_hb 0 {vddh}
xsw   vddh 0 out top sample_h sample_hb sample_switch
vcode_high code_high 0 {vdd}
xdac  vref vdd 0 top vcm code_high 0 0 0 0 0 0 0 0 0 cdac
xcmp  vdd 0 top vcm clk dec outn comparator
xcmp_load outn_load outn vdd 0 sg13g2_inv_1
xbuf_dec  dec_d dec vdd 0 sg13g2_buf_2
cw_dec dec 0 5f
