current_design dal_ctrl

# CLOCKS
# CLK from the squarer, 32.768 kHz
set clock_period [expr {1.0e9 / 32768}]
create_clock -name clk -period $clock_period [get_ports clk]

# The divided clock is defined on the buffer that the flow places after the
# divider's register, because a generated clock on the register's own output
# stops the clock tree builder. The buffer does not exist when the synthesised
# netlist is first read, so the clock is created once it does.
set divider_buffer [get_pins -quiet clock_half_buffer/X]
if {[llength $divider_buffer]} {
  create_generated_clock -name clk_half -source [get_ports clk] -divide_by 2 $divider_buffer
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# trip changes just after CLK's falling edge, where the comparator samples.
set trip_port [get_ports trip]
set_input_delay -clock clk -clock_fall -max [expr {0.1 * $clock_period}] $trip_port
set_input_delay -clock clk -clock_fall -min 0 $trip_port

# rst_n follows EN, which rises before the oscillator gives its first edge,
# so its release has no hold check.
set reset_port [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.1 * $clock_period}] $reset_port
set_input_delay -clock clk -min 0 $reset_port
set_false_path -hold -from $reset_port

if {[llength $divider_buffer]} {
  set_output_delay -clock clk_half -max [expr {0.1 * $clock_period}] [all_outputs]
  set_output_delay -clock clk_half -min 0 [all_outputs]
}
