# OpenSTA arcs of @CELL@ from @INPUT@ at @CORNER@
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design cell_top

# Hold the cell awake and sensitised
@CASES@

# Apply the bench slews and load
set_input_transition -rise @RISE_SLEW@ [get_ports @INPUT@]
set_input_transition -fall @FALL_SLEW@ [get_ports @INPUT@]
set_load @PORT_LOAD@ [get_ports @OUTPUT@]

# Report each output edge
puts "section rise"
report_checks -unconstrained -fall_from [get_ports @INPUT@] -rise_to [get_ports @OUTPUT@] \
    -fields {cap} -digits 6
puts "section fall"
report_checks -unconstrained -rise_from [get_ports @INPUT@] -fall_to [get_ports @OUTPUT@] \
    -fields {cap} -digits 6

# Look for arcs of the wrong sense
puts "section same"
report_checks -unconstrained -rise_from [get_ports @INPUT@] -rise_to [get_ports @OUTPUT@]
report_checks -unconstrained -fall_from [get_ports @INPUT@] -fall_to [get_ports @OUTPUT@]
