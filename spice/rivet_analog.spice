* ============================================================================
* rivet_analog.spice   analog top with its logic interface cells
* ============================================================================
*
* The logic side (sample_d, idle_d, bit_d, dec_d, clk_d) runs on VDD and
* connects to the SAR control. Every net between the control and the analog
* passes through a kit standard cell. idle_d holds the comparator in reset in
* every cycle whose decision is not read.

.subckt rivet_analog VDDH VDD VSS VREF VIN CLK
+ TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ sample_d idle_d bit_d[9] bit_d[8] bit_d[7] bit_d[6] bit_d[5] bit_d[4] bit_d[3] bit_d[2] bit_d[1] bit_d[0]
+ dec_d clk_d

* Clock and comparator clock
xclk_buf  clk_d  CLK VDD VSS sg13g2_buf_4
xclk_cmp  cmp_clk clk_d idle VDD VSS sg13g2_nor2_2

* Control to analog
xbuf_sample sample sample_d VDD VSS sg13g2_buf_2
xbuf_idle   idle   idle_d   VDD VSS sg13g2_buf_2
xbuf_bit9 bit[9] bit_d[9] VDD VSS sg13g2_buf_2
xbuf_bit8 bit[8] bit_d[8] VDD VSS sg13g2_buf_2
xbuf_bit7 bit[7] bit_d[7] VDD VSS sg13g2_buf_2
xbuf_bit6 bit[6] bit_d[6] VDD VSS sg13g2_buf_2
xbuf_bit5 bit[5] bit_d[5] VDD VSS sg13g2_buf_2
xbuf_bit4 bit[4] bit_d[4] VDD VSS sg13g2_buf_2
xbuf_bit3 bit[3] bit_d[3] VDD VSS sg13g2_buf_2
xbuf_bit2 bit[2] bit_d[2] VDD VSS sg13g2_buf_2
xbuf_bit1 bit[1] bit_d[1] VDD VSS sg13g2_buf_2
xbuf_bit0 bit[0] bit_d[0] VDD VSS sg13g2_buf_2

* Trim pins
xbuf_trim4 trim[4] TRIM[4] VDD VSS sg13g2_buf_1
xbuf_trim3 trim[3] TRIM[3] VDD VSS sg13g2_buf_1
xbuf_trim2 trim[2] TRIM[2] VDD VSS sg13g2_buf_1
xbuf_trim1 trim[1] TRIM[1] VDD VSS sg13g2_buf_1
xbuf_trim0 trim[0] TRIM[0] VDD VSS sg13g2_buf_1

* Channel
xchannel VDDH VDD VSS VREF VIN sample cmp_clk
+ bit[9] bit[8] bit[7] bit[6] bit[5] bit[4] bit[3] bit[2] bit[1] bit[0]
+ trim[4] trim[3] trim[2] trim[1] trim[0] dec channel

* Analog to control
xbuf_dec dec_d dec VDD VSS sg13g2_buf_2

.ends rivet_analog
