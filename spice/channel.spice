* ============================================================================
* channel.spice   one conversion channel from input pin to decision
* ============================================================================
*
* clk is the comparator clock: high evaluates, low resets.
* dec is high when the sampled top plate lies above VCM.

.subckt channel vddh vdd vss vref vin sample clk
+ bit[9] bit[8] bit[7] bit[6] bit[5] bit[4] bit[3] bit[2] bit[1] bit[0]
+ trim[4] trim[3] trim[2] trim[1] trim[0] dec

* Bias and driver, unity gain
xbias  vddh vss pbias nbias bias
xdrv   vddh vss vref vin out out pbias nbias
+      trim_h[4] trim_h[3] trim_h[2] trim_h[1] trim_h[0] driver

* Phase and trim level shifters
xls_sample vdd vddh vss sample  sample_h  sample_hb  level_shifter
xls_trim4  vdd vddh vss trim[4] trim_h[4] trim_hb[4] level_shifter
xls_trim3  vdd vddh vss trim[3] trim_h[3] trim_hb[3] level_shifter
xls_trim2  vdd vddh vss trim[2] trim_h[2] trim_hb[2] level_shifter
xls_trim1  vdd vddh vss trim[1] trim_h[1] trim_hb[1] level_shifter
xls_trim0  vdd vddh vss trim[0] trim_h[0] trim_hb[0] level_shifter

* Sampling switch and array
xsw  vddh vss out top sample_h sample_hb sample_switch
xdac vref vdd vss top vcm
+    bit[9] bit[8] bit[7] bit[6] bit[5] bit[4] bit[3] bit[2] bit[1] bit[0] cdac

* Comparator, with outn loaded like dec
xcmp vdd vss top vcm clk dec outn comparator
xcmp_load outn_load outn vdd vss sg13g2_inv_1

* Wire load estimates
cw_out    out    vss 20f
cw_sample sample_h vss 10f
cw_dec    dec    vss 5f

.ends channel
