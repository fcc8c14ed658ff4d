* blocks_bench_plain.sp   hand-written deck without a control section
.param vddh=3.3
vin_source vin_source 0 0.5
.end
