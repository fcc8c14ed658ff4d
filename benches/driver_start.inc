* ============================================================================
* driver_start.inc   driver node set from an operating point in track
* ============================================================================
*
* From a zero start, gmin and source stepping fail at 1.0 V, and in hold at
* some corners, because the folded cascode and its self-biased load fold
* back on the stepping path. A first operating point in track at 0.575 V
* converges at every corner. The deck copies its driver nodes into the
* start parameters, sets start_known and resets, so its own operating point
* starts from them. The input pair's tail follows the input.

.param start_known = 0
.param start_vin = 0
.param start_tail = 0
.param start_fold_a = 0
.param start_fold_b = 0
.param start_xa = 0
.param start_xb = 0
.param start_ya = 0
.param start_za = 0
.param start_vcn = 0
.param start_o1 = 0

.if (start_known > 0.5)
.nodeset v(xdrv.tail)={start_tail + vin - start_vin}
+ v(xdrv.fold_a)={start_fold_a} v(xdrv.fold_b)={start_fold_b}
+ v(xdrv.xa)={start_xa} v(xdrv.xb)={start_xb}
+ v(xdrv.ya)={start_ya} v(xdrv.za)={start_za}
+ v(xdrv.vcn)={start_vcn} v(xdrv.o1)={start_o1}
.endif
