# ----------------------------------------------------------------------------
# crossing_buffers.tcl Own driver for each direct crossing into clk_logic
# ----------------------------------------------------------------------------
# Runs before clock tree synthesis (PRE_CTS_TCL). A clk_ref register whose Q
# feeds a clk_logic register directly mostly feeds the deep next-state logic
# as well, so the hold repair cannot pad the short branch without slowing the
# long one. A buffer in front of each such D pin lets it pad that pin alone.
set ref_registers [all_registers -clock clk_ref -cells]
set inserted 0
foreach data_pin [all_registers -clock clk_logic -data_pins] {
  if { ![string match */D [get_full_name $data_pin]] } {
    continue
  }
  set net [get_nets -of_objects $data_pin]
  set drivers [get_pins -of_objects $net -filter "direction == output"]
  if { [llength $drivers] != 1 } {
    continue
  }
  set driver [get_cells -of_objects $drivers]
  if { [lsearch -exact $ref_registers $driver] < 0 } {
    continue
  }
  if { [llength [get_pins -of_objects $net -filter "direction == input"]] < 2 } {
    continue
  }
  insert_buffer -buffer_cell sky130_fd_sc_hd__buf_1 -load_pins [list [get_full_name $data_pin]] \
    -buffer_name crossing_buffer_$inserted -net_name crossing_net_$inserted
  incr inserted
}
puts "crossing_buffers: $inserted buffers ahead of clk_logic data pins"
