* adc_ramp.sp   whole converter on 24 conversions of a slow ramp
*
* Conversion n samples when sample falls at 2.05 us + n x 200 ns. The ramp
* runs from 0.15 V at the first sampling instant to exactly 1.0 V at the
* 24th, and holds there.

.param vddh=3.3

vin_ramp vin_source 0 pwl(0 0.15 2050n 0.15 6650n 1.0)

.include $ROOT/benches/converter.inc
.include $ROOT/spice/channel.spice
.include $ROOT/spice/rivet_analog.spice
* Clock to output of the synthesized control is about 250 ps
.model control d_cosim simulation="$ROOT/build/logic/sar_ctrl_cosim.so" delay=250p

.control
set num_threads=1
save v(vin_source) v(sample_d) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* The largest step is 20 ns, as in the other converter decks, for the
* quiet power-up
tran 1n 6800n 0 20n

let conversions = 24
.include $ROOT/benches/conversion_loop.ctl
.endc
.end
