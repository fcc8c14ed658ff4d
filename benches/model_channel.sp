* model_channel.sp   channel steps for the held curve, settling and bit weights
*
* The comparator is held in reset while the input steps through the held
* levels, each after a long track. After the switch opens at 0.82, 0.49 and
* 0.65 V, the code steps bit 9 down and up, bits 8 to 5 up and down and
* bits 4 to 0 together. A track of 45 ns from 0.65 to 0.15 V and a long
* track after it give the settling step.
*
* The run starts from a DC operating point at 0.55 V, where it converged at
* all four corners with KLU, while at 0.75 to 1.0 V it failed at some. The
* bias then needs no power-up ramp.

.include $ROOT/benches/solver.inc

.param vddh=3.3

* ----------------------------------------------------------------------------
* Supplies, reference, clock low, idle, trim at mid code 16
* ----------------------------------------------------------------------------
vvddh vddh 0 {vddh}
vvdd  vdd  0 {vdd}
vref_source vref_source 0 1.0
rref vref_source vref 10
vclk clk_pin 0 0
vidle idle_d 0 {vdd}
vtrim_mid trim_mid 0 {vdd}

* ----------------------------------------------------------------------------
* Input, sample phase and code
* ----------------------------------------------------------------------------
* These sources and the run length are written by blocks::channel_sources
* from the model bench's plan, with {vdd} as the logic level. The model bench
* writes them again at its corner, and the tcltest suite holds these equal to
* the plan.
vin_source vin_source 0 pwl(0 0.55 1e-10 0.55 1.1e-09 0.82 3.262e-07 0.82
+ 3.272e-07 1 5.363e-07 1 5.373e-07 0.49 8.624e-07 0.49
+ 8.634e-07 0.32 1.0725e-06 0.32 1.0735e-06 0.65 1.3986e-06 0.65
+ 1.3996e-06 0.15 1.4537e-06 0.15 1.4547e-06 0.15)
rin vin_source vin 1k
vsample sample_d 0 pwl(0 {vdd} 2.001e-07 {vdd} 2.002e-07 0 3.262e-07 0
+ 3.263e-07 {vdd} 5.262e-07 {vdd} 5.263e-07 0 5.363e-07 0
+ 5.364e-07 {vdd} 7.363e-07 {vdd} 7.364e-07 0 8.624e-07 0
+ 8.625e-07 {vdd} 1.0624e-06 {vdd} 1.0625e-06 0 1.0725e-06 0
+ 1.0726e-06 {vdd} 1.2725e-06 {vdd} 1.2726e-06 0 1.3986e-06 0
+ 1.3987e-06 {vdd} 1.4436e-06 {vdd} 1.4437e-06 0 1.4537e-06 0
+ 1.4538e-06 {vdd} 1.6537e-06 {vdd} 1.6538e-06 0)
vbit9 bit_d9 0 pwl(0 {vdd} 2.061e-07 {vdd} 2.062e-07 0 2.161e-07 0
+ 2.162e-07 {vdd} 7.423e-07 {vdd} 7.424e-07 0 7.523e-07 0
+ 7.524e-07 {vdd} 1.2785e-06 {vdd} 1.2786e-06 0 1.2885e-06 0
+ 1.2886e-06 {vdd})
vbit8 bit_d8 0 pwl(0 0 2.261e-07 0 2.262e-07 {vdd} 2.361e-07 {vdd}
+ 2.362e-07 0 7.623e-07 0 7.624e-07 {vdd} 7.723e-07 {vdd}
+ 7.724e-07 0 1.2985e-06 0 1.2986e-06 {vdd} 1.3085e-06 {vdd}
+ 1.3086e-06 0)
vbit7 bit_d7 0 pwl(0 0 2.461e-07 0 2.462e-07 {vdd} 2.561e-07 {vdd}
+ 2.562e-07 0 7.823e-07 0 7.824e-07 {vdd} 7.923e-07 {vdd}
+ 7.924e-07 0 1.3185e-06 0 1.3186e-06 {vdd} 1.3285e-06 {vdd}
+ 1.3286e-06 0)
vbit6 bit_d6 0 pwl(0 0 2.661e-07 0 2.662e-07 {vdd} 2.761e-07 {vdd}
+ 2.762e-07 0 8.023e-07 0 8.024e-07 {vdd} 8.123e-07 {vdd}
+ 8.124e-07 0 1.3385e-06 0 1.3386e-06 {vdd} 1.3485e-06 {vdd}
+ 1.3486e-06 0)
vbit5 bit_d5 0 pwl(0 0 2.861e-07 0 2.862e-07 {vdd} 2.961e-07 {vdd}
+ 2.962e-07 0 8.223e-07 0 8.224e-07 {vdd} 8.323e-07 {vdd}
+ 8.324e-07 0 1.3585e-06 0 1.3586e-06 {vdd} 1.3685e-06 {vdd}
+ 1.3686e-06 0)
vbit4 bit_d4 0 pwl(0 0 3.061e-07 0 3.062e-07 {vdd} 3.161e-07 {vdd}
+ 3.162e-07 0 8.423e-07 0 8.424e-07 {vdd} 8.523e-07 {vdd}
+ 8.524e-07 0 1.3785e-06 0 1.3786e-06 {vdd} 1.3885e-06 {vdd}
+ 1.3886e-06 0)
vbit3 bit_d3 0 pwl(0 0 3.061e-07 0 3.062e-07 {vdd} 3.161e-07 {vdd}
+ 3.162e-07 0 8.423e-07 0 8.424e-07 {vdd} 8.523e-07 {vdd}
+ 8.524e-07 0 1.3785e-06 0 1.3786e-06 {vdd} 1.3885e-06 {vdd}
+ 1.3886e-06 0)
vbit2 bit_d2 0 pwl(0 0 3.061e-07 0 3.062e-07 {vdd} 3.161e-07 {vdd}
+ 3.162e-07 0 8.423e-07 0 8.424e-07 {vdd} 8.523e-07 {vdd}
+ 8.524e-07 0 1.3785e-06 0 1.3786e-06 {vdd} 1.3885e-06 {vdd}
+ 1.3886e-06 0)
vbit1 bit_d1 0 pwl(0 0 3.061e-07 0 3.062e-07 {vdd} 3.161e-07 {vdd}
+ 3.162e-07 0 8.423e-07 0 8.424e-07 {vdd} 8.523e-07 {vdd}
+ 8.524e-07 0 1.3785e-06 0 1.3786e-06 {vdd} 1.3885e-06 {vdd}
+ 1.3886e-06 0)
vbit0 bit_d0 0 pwl(0 0 3.061e-07 0 3.062e-07 {vdd} 3.161e-07 {vdd}
+ 3.162e-07 0 8.423e-07 0 8.424e-07 {vdd} 8.523e-07 {vdd}
+ 8.524e-07 0 1.3785e-06 0 1.3786e-06 {vdd} 1.3885e-06 {vdd}
+ 1.3886e-06 0)

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut vddh vdd 0 vref vin clk_pin trim_mid 0 0 0 0
+ sample_d idle_d bit_d9 bit_d8 bit_d7 bit_d6 bit_d5 bit_d4 bit_d3 bit_d2 bit_d1 bit_d0
+ dec_d clk_d rivet_analog
.nodeset v(xdut.xchannel.xdrv.hi)=0.545 v(xdut.xchannel.xdrv.lo)=0.455
.include $ROOT/spice/channel.spice
.include $ROOT/spice/rivet_analog.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xchannel.top) v(xdut.xchannel.vcm) v(vref)
tran 1n 1.6637e-06
wrdata model_channel.dat v(xdut.xchannel.top) v(xdut.xchannel.vcm) v(vref)
.endc
.end
