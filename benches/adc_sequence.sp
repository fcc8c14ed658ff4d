* adc_sequence.sp   whole converter on a monitoring sequence
*
* The input moves to the next monitored level as each track phase starts:
* 0.25, 0.95 and 0.55 V, three conversions each. Conversion n tracks from
* 2.0 us + n x 200 ns and samples 50 ns later.

.param vddh=3.3

vin_steps vin_source 0 pwl(0 0.25 2600n 0.25 2601n 0.95 3200n 0.95 3201n 0.55)

.include $ROOT/benches/converter.inc
.include $ROOT/spice/channel.spice
.include $ROOT/spice/rivet_analog.spice
* Clock to output of the synthesized control is about 250 ps
.model control d_cosim simulation="$ROOT/build/logic/sar_ctrl_cosim.so" delay=250p

.control
set num_threads=1
save v(vin_source) v(sample_d) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 3900n

let conversions = 9
.include $ROOT/benches/conversion_loop.ctl
.endc
.end
