* ============================================================================
* latch_step.inc   step control for comparator decisions in the channel
* ============================================================================
*
* An implicit step longer than about 1.5 times the latch's regeneration time
* constant (85 ps at slow_hot) has no solution near the last point. Newton
* then diverges, because the kit's PSP models limit no step, and the run
* stops with "timestep too small" once an iterate has turned to NaN. The
* latch nodes hold less charge than chgtol, so the truncation test lets such
* steps through early in a decision. This copy of the latch's differential
* voltage loads nothing, and from 10 mV on it carries enough charge for the
* relative test, which then keeps each step to about a third of the time
* constant.

esense_latch latch_sense 0 xdut.xchannel.xcmp.regen_p xdut.xchannel.xcmp.regen_n 1
csense_latch latch_sense 0 1p
