* model_comparator.sp   comparator decision at a DC top-plate level
*
* The top plate is set through 1 MOhm, which holds it for microseconds, so
* it floats through the decision and takes the kick as in the channel. The
* clock passes the bench and macro buffers and the NOR gate of the macro,
* because the kick and with it the offset follow the clock edge (0.65 mV from
* a 100 ps source edge at typical, 0.24 mV through the gates, as in the
* channel). The clock falls at 1 ns and the decision is read 6 ns later.
*
* The model bench drops the control section, and searches the trip point
* with its own decisions in one ngspice session.

.param vddh=3.3
.param common=0.55

.include $ROOT/benches/top_plate.inc

* Clock through the pin and macro gates
vclk clk_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xclk_pin clk_pin clk_source vdd 0 sg13g2_buf_4
xclk_buf clk_d clk_pin vdd 0 sg13g2_buf_4
xclk_cmp clk clk_d 0 vdd 0 sg13g2_nor2_2

* Top plate through 1 MOhm
vinput input 0 {common}
rtop   input top 1meg

* The output latch holds its state through the reset half, and the
* operating point leaves it at its balanced midpoint, where a node set does
* not move it. Started there, it falls to one side during the decision and
* kicks the regeneration nodes by more than the offset being measured, so
* every decision starts from a held 0.
.ic v(dec)=0 v(outn)={vdd}

.control
set num_threads=1

* Reference and top plate before the clock
op
let vcm_v = v(vcm)
let top_v = v(top)
echo "vcm_v = $&vcm_v"
echo "top_v = $&top_v"
destroy all

* One decision, the gap positive when the top plate lies above the trip point
tran 10p 7.2n
let gap = v(xcmp.regen_n) - v(xcmp.regen_p)
meas tran regen_gap_v find gap at=7.1n
.endc
.end
