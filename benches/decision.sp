* decision.sp   comparator decision into the SAR control's flop
*
* The clock reaches the comparator as in the analog top: the bench clock
* into buf_4 (clk_d), then the NOR clock gate with idle low. The top plate
* and VCM each sit on 5.3 pF, so the kick-back is common mode, and each
* takes its DC level through 1 MOhm, which holds it through the run. The
* top plate's capacitor is stepped like an array's bottom plate at the
* rising edge between the two decisions. The first decision (previous) sets
* the NOR latch and the flop to 0, and the second (residue) must reach the
* flop by the next rising edge.
*
* dec_d drives the control's slowest dec path as the stock flow routes it
* (the slow library's worst setup path from dec, into dout[4]): port
* buffer, nand2, o21ai and the mux into a dfrbpq_1. Each wire carries the
* routed net's capacitance less the pin it drives. The flop's clock passes
* the routed tree's two buf_4 stages. Side inputs hold the path open, so D
* follows dec.

.param common=0.55
.param residue=0.3m
.param previous=-1m

* ----------------------------------------------------------------------------
* Timing, on 80 MHz clock edges
* ----------------------------------------------------------------------------
.param period = 12.5n
.param first_fall  = 2n
.param step_edge   = {first_fall + period / 2}
.param second_fall = {first_fall + period}
.param capture     = {second_fall + period / 2}

* ----------------------------------------------------------------------------
* Supplies, clock, reset
* ----------------------------------------------------------------------------
vvdd   vdd   0 pwl(0 0 0.5n {vdd})
vclk   clk   0 pulse({vdd} 0 {first_fall - 50p} 100p 100p {period / 2 - 100p} {period})
vreset reset_b 0 pwl(0 0 1n 0 1.1n {vdd})
vidle  idle  0 0

* ----------------------------------------------------------------------------
* Comparator with its clock gate, dec buffer and loads
* ----------------------------------------------------------------------------
xclk_buf  clk_d   clk   vdd 0 sg13g2_buf_4
xclk_cmp  cmp_clk clk_d idle vdd 0 sg13g2_nor2_2
xcmp      vdd 0 top vcm cmp_clk dec outn comparator
xcmp_load outn_load outn vdd 0 sg13g2_inv_1
xbuf_dec  dec_d dec vdd 0 sg13g2_buf_2
cw_dec    dec 0 5f

* Top plate and VCM
vtop_level top_level 0 {common + residue}
vvcm_level vcm_level 0 {common}
rtop  top_level top 1meg
rvcm  vcm_level vcm 1meg
vplate plate 0 pwl(0 0 1n 0 1.1n {previous - residue} {step_edge} {previous - residue} {step_edge + 100p} 0)
xctop top plate cap_cmim w=59.4u l=59.4u m=1
xcvcm vcm 0     cap_cmim w=59.4u l=59.4u m=1

* ----------------------------------------------------------------------------
* Control's dec path and clock tree
* ----------------------------------------------------------------------------
cw_port  dec_d     0 2.9f
xport    dec_buf   dec_d     vdd 0 sg13g2_buf_1
cw_buf   dec_buf   0 29.3f
xnand    nand_y    dec_buf   vdd       vdd 0 sg13g2_nand2_1
cw_nand  nand_y    0 3.9f
xoai     oai_y     nand_y    0         vdd vdd 0 sg13g2_o21ai_1
cw_oai   oai_y     0 4.4f
xmux     d         oai_y     0         0   vdd 0 sg13g2_mux2_1
cw_mux   d         0 0.7f
xflop    q         flop_clk  d         reset_b vdd 0 sg13g2_dfrbpq_1
xq_load  q_load    q         vdd 0 sg13g2_inv_1

cw_clk   clk_d     0 6.5f
xtree0   tree      clk_d     vdd 0 sg13g2_buf_4
cw_tree0 tree      0 22.5f
xtree1   flop_clk  tree      vdd 0 sg13g2_buf_4
cw_tree1 flop_clk  0 23.4f

* Read times, carried to the control block
vread_step     read_step     0 {step_edge - 1n}
vread_capture  read_capture  0 {capture - 1n}
vread_previous read_previous 0 {step_edge - 0.2n}
vread_residue  read_residue  0 {second_fall - 0.2n}
vread_q        read_q        0 {capture + 2n}

.control
set num_threads=1
save v(vdd) v(clk_d) v(dec_d) v(d) v(q) v(flop_clk) v(top) v(vcm)
+ v(read_step) v(read_capture) v(read_previous) v(read_residue) v(read_q)
tran 5p 23.5n 0 5p

let half = v(vdd)[length(v(vdd)) - 1] / 2
set half = "$&half"

* A failed meas keeps its value, so each starts out of range
let clk_rise = -1
let dec_valid = -1
let d_valid = -1
let flop_edge = -1
let q_after = -1
let previous_high = 1e3
let held_q = 1e3
let at_step = v(read_step)[0]
let at_capture = v(read_capture)[0]
let at_previous = v(read_previous)[0]
let at_residue = v(read_residue)[0]
let at_q = v(read_q)[0]
let input_gap = v(top) - v(vcm)
meas tran residue_v find input_gap at=$&at_residue
meas tran clk_rise  when v(clk_d)=$half rise=1 td=$&at_step
meas tran dec_valid when v(dec_d)=$half rise=1 td=$&at_step
meas tran d_valid   when v(d)=$half rise=1 td=$&at_step
meas tran flop_edge when v(flop_clk)=$half rise=1 td=$&at_capture
meas tran q_after find v(q) at=$&at_q
meas tran previous_high find v(dec_d) at=$&at_previous
meas tran held_q find v(q) at=$&at_residue
if previous_high gt half or held_q gt half
    echo "decision: the previous decision left dec or the flop high"
    quit
end
if clk_rise lt 0 or flop_edge lt 0 or q_after lt 0
    echo "decision: a clock edge or the flop output was not measured"
    quit
end

let residue_mv = 1000 * residue_v
let taken = q_after gt half
echo "residue_mv = $&residue_mv"
echo "taken = $&taken"
if dec_valid gt clk_rise and d_valid gt clk_rise
    let dec_valid_ns = 1e9 * (dec_valid - clk_rise)
    let d_lead_ns = 1e9 * (flop_edge - d_valid)
    echo "dec_valid_ns = $&dec_valid_ns"
    echo "d_lead_ns = $&d_lead_ns"
else
    echo "decision: dec_d or D did not rise after the clock edge"
end
.endc
.end
