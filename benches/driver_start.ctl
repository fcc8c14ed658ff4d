* ============================================================================
* driver_start.ctl   driver node set from an operating point in track
* ============================================================================
*
* Included in a control block after driver_start.inc. The deck puts its
* switch in track first where it has one.

alter vin_source dc = 0.575
op
alterparam start_vin = $&v(inp)
alterparam start_tail = $&v(xdrv.tail)
alterparam start_fold_a = $&v(xdrv.fold_a)
alterparam start_fold_b = $&v(xdrv.fold_b)
alterparam start_xa = $&v(xdrv.xa)
alterparam start_xb = $&v(xdrv.xb)
alterparam start_ya = $&v(xdrv.ya)
alterparam start_za = $&v(xdrv.za)
alterparam start_vcn = $&v(xdrv.vcn)
alterparam start_o1 = $&v(xdrv.o1)
alterparam start_known = 1
reset
