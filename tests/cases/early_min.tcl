# Early and late arrival through two XOR2_X1

# Read the libraries in the caller's order
foreach read $reads {
  puts "read_liberty $read"
  read_liberty {*}$read
}
read_verilog $netlist
link_design two_xor2

# Drive the path from a
set_input_transition $input_slew [all_inputs]
set_load $output_load [get_ports y]

# OpenSTA keeps the least or greatest slew over every arc into a pin. Disable the B arcs so that each
# stage has one driving arc and the arrival follows the A to Y tables alone.
set_disable_timing -from B -to Y [get_cells {u1 u2}]

# Report both arrivals
report_checks -path_delay min -from [get_ports a] -to [get_ports y] -unconstrained -digits 6
report_checks -path_delay max -from [get_ports a] -to [get_ports y] -unconstrained -digits 6
