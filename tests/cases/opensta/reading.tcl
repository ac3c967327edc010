# OpenSTA reading of @CELL@ at @CORNER@
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design cell_top

# Load Y with one measured external load
set_input_transition @SLEW@ [all_inputs]
set_load @LOAD@ [get_ports @OUTPUT@]

puts "section net"
report_net -digits 7 @OUTPUT@
puts "section arcs"
@ARCS@
puts "section pin"
puts "slew rise [get_property [get_pins dut/@OUTPUT@] slew_max_rise]"
puts "slew fall [get_property [get_pins dut/@OUTPUT@] slew_max_fall]"
