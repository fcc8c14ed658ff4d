* core_shifter.sp   delay of the drawn level shifter into the switch's gates
*
* A VDD pulse with 100 ps edges drives the input. The outputs drive the
* drawn sampling switch, out on its NMOS gate and outb on its PMOS gate, as
* the sampling phase does, with the switch between 0.575 V and a kit MIM
* capacitor of the array's 4.1 pF. Each delay runs from the input's
* crossing of VDD/2 to the output's crossing of VDDH/2. The average VDDH
* current is that of one such cycle every 200 ns.

.param vdd=1.2
.param vddh=3.3

* Supplies and input
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}
vin   in   0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)

* Shifter and its load
xls  vdd vddh 0 in out outb level_shifter
va   a 0 0.575
xsw  vddh 0 a b out outb sample_switch
xload b 0 cap_cmim w=52.3u l=52.3u m=1

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdd) v(vddh) i(vvddh)
tran 2p 22n 0 10p

let half_vdd = v(vdd)[0] / 2
let half_vddh = v(vddh)[0] / 2
let full_vddh = v(vddh)[0]

* A failed meas keeps the value it had, so each starts out of range
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
meas tran out_rise  trig v(in) val=$&half_vdd rise=1 targ v(out)  val=$&half_vddh rise=1
meas tran outb_fall trig v(in) val=$&half_vdd rise=1 targ v(outb) val=$&half_vddh fall=1
meas tran out_fall  trig v(in) val=$&half_vdd fall=1 targ v(out)  val=$&half_vddh fall=1
meas tran outb_rise trig v(in) val=$&half_vdd fall=1 targ v(outb) val=$&half_vddh rise=1

* VDDH charge of one sample cycle, both edges, drawn at 5 MS/s
let cycle_charge = 1
meas tran cycle_charge integ i(vvddh) from=1n to=21n
let average_ua = -1e6 * cycle_charge * 5e6

* Full swing at the end of each half period
let high_out = -1
let high_outb = -1
let low_out = 1e3
let low_outb = 1e3
meas tran high_out  find v(out)  at=11.5n
meas tran low_outb  find v(outb) at=11.5n
meas tran low_out   find v(out)  at=21.5n
meas tran high_outb find v(outb) at=21.5n

let measured = out_rise gt 0 and out_fall gt 0 and outb_rise gt 0 and outb_fall gt 0
let measured = measured and cycle_charge lt 0
let swing = high_out gt 0.95 * full_vddh and high_outb gt 0.95 * full_vddh
let swing = swing and low_out gt -0.05 * full_vddh and low_out lt 0.05 * full_vddh
let swing = swing and low_outb gt -0.05 * full_vddh and low_outb lt 0.05 * full_vddh
if measured and swing
    let delay = out_rise
    foreach edge out_fall outb_rise outb_fall
        if $edge gt delay
            let delay = $edge
        end
    end
    let delay_ns = 1e9 * delay
    let out_rise_ns = 1e9 * out_rise
    let out_fall_ns = 1e9 * out_fall
    let outb_rise_ns = 1e9 * outb_rise
    let outb_fall_ns = 1e9 * outb_fall
    echo "out_rise_ns = $&out_rise_ns"
    echo "out_fall_ns = $&out_fall_ns"
    echo "outb_rise_ns = $&outb_rise_ns"
    echo "outb_fall_ns = $&outb_fall_ns"
    echo "delay_ns = $&delay_ns"
    echo "average_ua = $&average_ua"
else
    echo "core_shifter: an edge was not measured or the outputs did not swing"
end
.endc
.end
