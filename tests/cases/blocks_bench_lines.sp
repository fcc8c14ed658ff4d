* blocks_bench_lines.sp   hand-written deck for the line and control options
.param vddh=3.3
vclk clk 0 pwl(0 0 1n 0
+ 1.1n {vdd})
vin_source vin_source 0 0.5
.nodeset v(clk)=0
.nodeset v(vin_source)=0.5
.control
tran 1n 10n
.endc
.end
