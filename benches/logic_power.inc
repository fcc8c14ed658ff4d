* ============================================================================
* logic_power.inc   synthesized control on kit cells, for its supply current
* ============================================================================
*
* Two conversions after reset, with the decision toggling. Each output
* carries the input of its interface buffer and a wire estimate.

vvddh  vddh   0 {vddh}
vvdd   vdd    0 {vdd}
vbench vbench 0 {vdd}

.param period = 12.5n
vclk   clk_source 0 pulse(0 {vdd} 0 100p 100p {period / 2 - 100p} {period})
xclk   clk clk_source vbench 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 95n 0 95.1n {vdd})
xreset rst_n reset_source vbench 0 sg13g2_buf_1
* The decision changes 1 ns after falling edges, as the comparator's does
vdec   dec_source 0 pulse(0 {vdd} {7.5 * period + 1n} 100p 100p {2 * period - 100p} {4 * period})
xdec   dec dec_source vbench 0 sg13g2_buf_1

xcontrol vdd 0 clk rst_n dec sample idle
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_ctrl_cells

cload_sample sample 0 8f
cload_idle idle 0 8f
cload_bit9 bit9 0 8f
cload_bit8 bit8 0 8f
cload_bit7 bit7 0 8f
cload_bit6 bit6 0 8f
cload_bit5 bit5 0 8f
cload_bit4 bit4 0 8f
cload_bit3 bit3 0 8f
cload_bit2 bit2 0 8f
cload_bit1 bit1 0 8f
cload_bit0 bit0 0 8f
cload_dout9 dout9 0 8f
cload_dout8 dout8 0 8f
cload_dout7 dout7 0 8f
cload_dout6 dout6 0 8f
cload_dout5 dout5 0 8f
cload_dout4 dout4 0 8f
cload_dout3 dout3 0 8f
cload_dout2 dout2 0 8f
cload_dout1 dout1 0 8f
cload_dout0 dout0 0 8f
cload_valid valid 0 8f
