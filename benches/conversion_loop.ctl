* ============================================================================
* conversion_loop.ctl   prints one line per conversion of a run
* ============================================================================
*
* The including control block sets the vector conversions. A failed measure
* keeps its old value, so each is preset to -1 and counted as missing.

let conversion = 0
while conversion < conversions
    let edge = conversion + 1
    let sampled = -1
    let input = -1
    let ready = -1
    meas tran sampled when v(sample_d)=0.6 fall=$&edge
    meas tran input find v(vin_source) at=$&sampled
    meas tran ready when v(valid)=0.6 rise=$&edge
    let read = ready + 6n
    let code = 0
    let weight = 512
    let missing = (sampled lt 0) + (input lt 0) + (ready lt 0)
    foreach bit 9 8 7 6 5 4 3 2 1 0
        let level = -1
        meas tran level find v(dout$bit) at=$&read
        let missing = missing + (level lt 0)
        if level gt 0.6
            let code = code + weight
        end
        let weight = weight / 2
    end
    echo "conversion $&conversion $&sampled $&input $&code $&missing"
    let conversion = conversion + 1
end
