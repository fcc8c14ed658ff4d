* model_cap.sp   small-signal capacitance of the floating top plate
*
* The top plate is held at each level of the table by a DC source with an AC
* magnitude of 1 V, and the capacitance is read from the imaginary part of
* that source's current at 1 MHz. The model bench reads the cap_top lines as
* the top-plate capacitance table.

.param vddh=3.3

.include $ROOT/benches/top_plate.inc
vclk clk 0 0
vtop top 0 dc 0 ac 1

.control
set num_threads=1
set frequency = 1e6
foreach level -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
alter vtop dc = $level
ac lin 1 $frequency $frequency
let cap = -imag(i(vtop)) / (2 * pi * $frequency)
echo "cap_top $level $&cap"
destroy all
end
.endc
.end
