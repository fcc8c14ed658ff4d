* ============================================================================
* driver_oppoint.ctl   driver operating point and output-stage current
* ============================================================================
*
* The extraction renames devices, so the output stage is found by its
* connections. The including deck sets oppoint_script and oppoint_netlist
* with setcs, because ngspice lowers the case of every deck line.

set output_devices = ( `tclsh $oppoint_script $oppoint_netlist driver sg13_hv_pmos pbias out vddh xdrv` )
op
let op_vin_v = v(inp)
let op_out_v = v(out)
let op_offset_mv = 1000 * (v(out) - v(inp))
let op_output_ua = 0
foreach device $output_devices
    let op_output_ua = op_output_ua + 1e6 * abs(@{$device}[ids])
end
echo "op_vin_v = $&op_vin_v"
echo "op_out_v = $&op_out_v"
echo "op_offset_mv = $&op_offset_mv"
echo "op_output_ua = $&op_output_ua"
