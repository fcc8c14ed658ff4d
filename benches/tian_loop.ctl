* ============================================================================
* tian_loop.ctl   loop gain from Tian's two injections
* ============================================================================
*
* The including control block sets ac_points (a decade) and ac_stop, and
* the deck holds the probe pair vprobe and iprobe at node x.

alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec $ac_points 1 $ac_stop
set voltage_injection = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec $ac_points 1 $ac_stop
set current_injection = $curplot

let v1 = {$voltage_injection}.v(x)
let i1 = {$voltage_injection}.i(vprobe)
let v2 = {$current_injection}.v(x)
let i2 = {$current_injection}.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_db = db(loop_gain)
