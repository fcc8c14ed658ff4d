* ============================================================================
* converter.inc   supplies, clock and control around the analog top
* ============================================================================
*
* The including deck sets the input (vin_source), the parameters vddh and
* vdd, the d_cosim model "control", and includes the analog top, the channel
* and the kit's standard cells.

.include $ROOT/benches/solver.inc
.include $ROOT/benches/latch_step.inc

* Supplies rise from 0 in 200 ns, so the run starts from a simple operating
* point and the bias starts as it does on power-up. The bench reference is
* there from the start, because VCM (4 pF behind 250 kOhm) would take 9 us
* to settle after it.
* Reset is released before the clock edge at first_conversion, where
* conversion 0 starts. A deck may set a later start after the include.
vvddh  vddh   0 pwl(0 0 200n {vddh})
vvdd   vdd    0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})
vref_source vref_source 0 1.0
rref   vref_source vref 10

* Clock into a bench buffer
.param period = 12.5n
* The clock starts at 1.9 us, once the supplies and bias are up, to keep
* the power-up short
.param first_conversion = 2u
vclk   clk_source 0 pulse(0 {vdd} {first_conversion - 8 * period} 100p 100p {period / 2 - 100p} {period})
xclk   clk_pin clk_source vbench 0 sg13g2_buf_4
vreset reset_pin 0 pwl(0 0 {first_conversion - 5n} 0 {first_conversion - 4.9n} {vdd})

* Trim pins at the mid code 16
vtrim_high trim_high 0 pwl(0 0 200n {vdd})

* Input through 1 kOhm
rin vin_source vin 1k

* Macro analog top
xdut vddh vdd 0 vref vin clk_pin
+ trim_high 0 0 0 0
+ sample_d idle_d bit_d9 bit_d8 bit_d7 bit_d6 bit_d5 bit_d4 bit_d3 bit_d2 bit_d1 bit_d0
+ dec_d clk_d rivet_analog

* SAR control, co-simulated
abridge_in [clk_d reset_pin dec_d] [clk_logic reset_logic dec_logic] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p
acontrol [clk_logic reset_logic dec_logic]
+ [sample_logic idle_logic b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 valid_logic]
+ null control
abridge_out [sample_logic idle_logic b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
+ [sample_d idle_d bit_d9 bit_d8 bit_d7 bit_d6 bit_d5 bit_d4 bit_d3 bit_d2 bit_d1 bit_d0] logic_out
abridge_code [o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 valid_logic]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15
