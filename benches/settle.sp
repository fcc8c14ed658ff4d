* settle.sp   driver settling into the sampled array
*
* The input steps as the track phase starts, while the array still holds the
* previous level. The first sample is taken track_ns later; a second, long
* track at the same input gives the settled sample, so the pedestal cancels.
* The top plate must stay quiet at the end of the long track, because the
* comparator is held in reset while sample is high. The supplies rise from 0
* in 200 ns, so the run starts from a simple operating point, and the first
* track lasts until the bias and driver have settled at 2 us. The bench
* reference is there from the start.

.include $ROOT/benches/solver.inc
.include $ROOT/benches/latch_step.inc

.param step_low=0.15
.param step_up=1
.param step_size=0.5
.param track_ns=45
.param trim_code=16
.param vddh=3.3

* ----------------------------------------------------------------------------
* Timing, on 80 MHz clock edges
* ----------------------------------------------------------------------------
.param period   = 12.5n
.param first_hold  = {160 * period}
.param first_read  = {168 * period}
.param step_time={track_ns * -1n + first_read}
.param second_track = {170 * period}
.param second_read = {200 * period}
.param read_delay  = 4n
.param fall={step_size * (1 - step_up)}
.param v_start={step_low + fall}
.param v_final={step_up * step_size + step_low}

* ----------------------------------------------------------------------------
* Supplies, reference, clock and input
* ----------------------------------------------------------------------------
vvddh  vddh  0 pwl(0 0 200n {vddh})
vvdd   vdd   0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})
vref_source vref_source 0 1.0
rref   vref_source vref 10

* The clock starts two cycles before the first hold, once the supplies and
* bias are up, because the comparator rests in track and the clocked part
* of the run costs most of its time
vclk   clk_source 0 pulse(0 {vdd} {158 * period} 100p 100p {period / 2 - 100p} {period})
xclk   clk_pin clk_source vbench 0 sg13g2_buf_4

vin_source vin_source 0 pwl(0 {v_start} {step_time} {v_start} {step_time + 1n} {v_final})
rin    vin_source vin 1k

* Sample phase as the control logic drives it, 100 ps edges
vsample sample_source 0 pwl(0 0 200n {vdd}
+ {first_hold} {vdd} {first_hold + 100p} 0
+ {step_time} 0 {step_time + 100p} {vdd}
+ {first_read} {vdd} {first_read + 100p} 0
+ {second_track} 0 {second_track + 100p} {vdd}
+ {second_read} {vdd} {second_read + 100p} 0)
xsample sample_d sample_source vbench 0 sg13g2_buf_2

* Array at the sampling code 512
vcode_high code_high 0 pwl(0 0 200n {vdd})

* Trim code, offset binary, 16 at the nominal zero
.param trim_b4={floor(trim_code / 16)}
.param trim_b3={floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param trim_b2={floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_b1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_b0={trim_code - 2 * floor(trim_code / 2)}
vtrim4 trim4 0 pwl(0 0 200n {vdd * trim_b4})
vtrim3 trim3 0 pwl(0 0 200n {vdd * trim_b3})
vtrim2 trim2 0 pwl(0 0 200n {vdd * trim_b2})
vtrim1 trim1 0 pwl(0 0 200n {vdd * trim_b1})
vtrim0 trim0 0 pwl(0 0 200n {vdd * trim_b0})

* ----------------------------------------------------------------------------
* Macro analog top, logic side held
* ----------------------------------------------------------------------------
* idle_d follows sample_d, so the comparator decides in every hold
xdut vddh vdd 0 vref vin clk_pin
+ trim4 trim3 trim2 trim1 trim0
+ sample_d sample_d code_high 0 0 0 0 0 0 0 0 0
+ dec_d clk_d rivet_analog

.include $ROOT/spice/channel.spice
.include $ROOT/spice/rivet_analog.spice

* Read times, carried to the control block
vread_first  read_first  0 {first_read + read_delay}
vread_second read_second 0 {second_read + read_delay}

.control
set num_threads=1
save v(xdut.xchannel.top) v(read_first) v(read_second) v(vdd) v(vddh)
+ v(sample_d) v(xdut.xchannel.sample_h) v(xdut.xchannel.sample_hb) v(xdut.xchannel.xcmp.tail)

* The largest step is 20 ns, not the 1 ns default, because the quiet
* power-up took a fifth of the run at 1 ns steps. The truncation error sets
* the step everywhere else.
tran 1n 2510n 0 20n
let at_first = v(read_first)[0]
let at_second = v(read_second)[0]
meas tran first  find v(xdut.xchannel.top) at=$&at_first
meas tran second find v(xdut.xchannel.top) at=$&at_second
meas tran ripple pp v(xdut.xchannel.top) from=2450n to=2500n
let error = 1000 * (first - second)
let track_ripple_mv = 1000 * ripple
* Top plate and the comparator's input gate, for over-range inputs
let input_gate = v(xdut.xchannel.top) - v(xdut.xchannel.xcmp.tail)
meas tran top_max max v(xdut.xchannel.top) from=2000n to=2500n
meas tran input_gate_max max input_gate from=2000n to=2500n

* Phase level shifter delay as the track ends
let half_vdd = v(vdd)[length(v(vdd)) - 1] / 2
let half_vddh = v(vddh)[length(v(vddh)) - 1] / 2
let shifter_fall = -1
let shifter_rise = -1
meas tran shifter_fall trig v(sample_d) val=$&half_vdd fall=1 targ v(xdut.xchannel.sample_h) val=$&half_vddh td=1.9u fall=1
meas tran shifter_rise trig v(sample_d) val=$&half_vdd fall=1 targ v(xdut.xchannel.sample_hb) val=$&half_vddh td=1.9u rise=1
let shifter_fall_ns = 1e9 * shifter_fall
let shifter_rise_ns = 1e9 * shifter_rise
echo "sampled_v = $&second"
echo "error_mv = $&error"
echo "track_ripple_mv = $&track_ripple_mv"
echo "shifter_fall_ns = $&shifter_fall_ns"
echo "shifter_rise_ns = $&shifter_rise_ns"
echo "top_max_v = $&top_max"
echo "input_gate_max_v = $&input_gate_max"

* Waveform for the datasheet
wrdata settle_top.txt v(xdut.xchannel.top)
.endc
.end
