# ============================================================================
# constraint.sdc   timing constraints of sar_ctrl at 80 MHz
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n dec}]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
# The comparator is clocked from the clk net ahead of this block's tree
# (clock gate on clk and idle), so every port delay counts from the edge at
# the clk port. dec is valid 11.2 ns after the rising edge, the decision
# bench's slowest corner (slow_cold, a 0.3 mV decision) rounded up, and
# holds its value from one decision to the next.

set_input_delay -clock clk -max 11.2 [get_ports dec]
set_input_delay -clock clk -min 0.2  [get_ports dec]
set_input_delay -clock clk -max 2.0  [get_ports rst_n]
set_input_delay -clock clk -min 0.2  [get_ports rst_n]

# The array's plates must switch within 1.5 ns of the edge to settle
# before the comparison, and sample and idle are held to the same.
set analog_outputs [get_ports {sample idle bit[*]}]
set_output_delay -clock clk -max 11.0 $analog_outputs
set_output_delay -clock clk -min 0.0  $analog_outputs

set digital_outputs [get_ports {dout[*] valid}]
set_output_delay -clock clk -max 2.0 $digital_outputs
set_output_delay -clock clk -min 0.0 $digital_outputs
