# DIVIDER BUFFER
# The divided clock's registers are moved behind one buffer, which carries
# the generated clock. The divider's own feedback stays on the register's output.
set clock_pins {}
foreach pin [get_pins -of_objects [get_nets clk_half]] {
  if {[get_property $pin is_register_clock]} {
    lappend clock_pins $pin
  }
}
if {![llength $clock_pins]} {
  error "no register is clocked by clk_half"
}
set buffer [insert_buffer -buffer_cell sg13g2_buf_1 -net clk_half -load_pins $clock_pins \
  -buffer_name clock_half_buffer -net_name clk_half_buffered]

# insert_buffer numbers the name it is given, and the SDC names the buffer.
# The clock tree builder skips a net whose driver is a buffer that a tool
# inserted, so the buffer is marked as part of the netlist.
set buffer_instance [[ord::get_db_block] findInst [get_full_name $buffer]]
$buffer_instance rename clock_half_buffer
$buffer_instance setSourceType NETLIST

# CONSTRAINTS AGAIN
read_sdc $::env(KOMLET_SDC)
