* core_switch.sp   on-resistance of the drawn sampling switch
*
* The switch is held on (on at VDDH, onb at VSS) and two sources force
* vin + 5 mV on a and vin - 5 mV on b. The on-resistance is the 10 mV
* across it over the current through it.

.param vin=0.575
.param vddh=3.3
.param force=5m

* Supplies and gates
vvddh vddh 0 {vddh}
von   on   0 {vddh}
vonb  onb  0 0

* Forced terminals
va a 0 {vin + force}
vb b 0 {vin - force}

xsw vddh 0 a b on onb sample_switch

.control
set num_threads=1
save i(va) i(vb) v(a) v(b)
op

* A failed operating point leaves no vectors, so no figure is printed
if length(i(va)) = 1
    let current = abs(i(va))
    let balance = abs(i(va) + i(vb)) / current
    if current gt 1e-6 and balance lt 1e-3
        let ron_ohm = (v(a) - v(b)) / current
        echo "ron_ohm = $&ron_ohm"
    else
        echo "core_switch: current $&current A, balance $&balance out of range"
    end
end
.endc
.end
