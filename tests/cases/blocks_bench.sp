* blocks_bench.sp   hand-written deck for the body reader
.param vin=0.575
.param vddh=3.3
vin_source vin_source 0 {vin}
.control
print all > noise_contributions.txt
.endc
.end
