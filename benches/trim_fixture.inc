* ============================================================================
* trim_fixture.inc   channel held at mid-scale for one decision
* ============================================================================
*
* The operating point is taken in track. The sample phase falls at 0.5 ns,
* the clock falls at 6.25 ns so that the comparator decides, and the
* decision is read at 12 ns, before the next rising edge.

vvddh  vddh   0 {vddh}
vvdd   vdd    0 {vdd}
vbench vbench 0 {vdd}
vref_source vref_source 0 1.0
rref   vref_source vref 10

.param period = 12.5n
vclk   clk_source 0 pwl(0 {vdd} {period / 2} {vdd} {period / 2 + 100p} 0)
xclk   clk_pin clk_source vbench 0 sg13g2_buf_4
vsample sample_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xsample sample_d sample_source vbench 0 sg13g2_buf_2

vin_source vin_source 0 dc 0.55
rin vin_source vin 1k

vcode_high code_high 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* idle_d follows sample_d, so the comparator decides once the sample is held
xdut vddh vdd 0 vref vin clk_pin
+ trim4 trim3 trim2 trim1 trim0
+ sample_d sample_d code_high 0 0 0 0 0 0 0 0 0
+ dec_d clk_d rivet_analog

.include $ROOT/benches/latch_step.inc

* The operating point of the driver failed at some corners and inputs from
* a zero start. A guess for the trim divider nodes (0.545 and 0.455 V) is enough.
.nodeset v(xdut.xchannel.xdrv.hi)=0.545 v(xdut.xchannel.xdrv.lo)=0.455

* The comparator's output latch starts from a held 0, because at the
* operating point it rests at its balanced midpoint, where a node set does
* not move it, and it would fall to one side during the decision, kicking the
* regeneration nodes.
.ic v(xdut.dec)=0 v(xdut.xchannel.outn)={vdd}
