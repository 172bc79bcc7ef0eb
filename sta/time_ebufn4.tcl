# A to Z delays of sg13g2_ebufn_4 in OpenSTA

# Read the libraries in order, then the netlist
# The caller sets liberty_files, netlist, top and slew (library time unit) before sourcing this file,
# and disabled to name a second driver of net z that must stay off.
# The first library that holds a cell supplies it, so a stub read first stands in for a cell of a later one.
foreach file $liberty_files {
  puts "reading $file"
  read_liberty $file
}
read_verilog $netlist
link_design $top

# Disable every arc of the second driver
# Its arcs are disabled outright rather than left to its tied pins, because OpenSTA 3.1.0 still merges the output
# slews of arcs whose related pin is held by case analysis.
set edge_note ""
if {[info exists disabled]} {
  set_disable_timing [get_cells $disabled]
  sta::redirect_string_begin
  report_disabled_edges
  set report [sta::redirect_string_end]
  puts $report
  set off_edges [regexp -all -line "^$disabled \\S+ \\S+ constraint" $report]
  set cell_edges [llength [concat {*}[get_timing_edges -of_objects [get_cells $disabled]]]]
  set edge_note " disabled_edges=$off_edges cell_edges=$cell_edges"
}

# Drive A ideally and keep wire capacitance out of net z
set_input_transition $slew [get_ports a]
set_load 0 [get_nets z]

# Show the load as OpenSTA sees it
report_net -digits 6 z
sta::redirect_string_begin
report_dcalc -from [get_pins drv/A] -to [get_pins drv/Z] -digits 6
set dcalc [sta::redirect_string_end]
puts $dcalc

# Read the load of each edge's delay table
foreach {name arrow} {rise "\\^" fall v} {
  if {![regexp "A $arrow -> Z $arrow.*?total_output_net_capacitance = (\[0-9.eE+-\]+)\n" $dcalc match load($name)]} {
    puts "cevtqa sta error: report_dcalc shows no $name table of drv A to Z"
    exit 1
  }
}

# Print the arc delays and the library of the receiver, in library units
set edge [get_timing_edges -from [get_pins drv/A] -to [get_pins drv/Z]]
set rise [get_property $edge delay_max_rise]
set fall [get_property $edge delay_max_fall]
set receiver [get_full_name [get_lib_cells -of_objects [get_cells rcv]]]
puts "cevtqa sta rise=$rise fall=$fall rise_load=$load(rise) fall_load=$load(fall) receiver=$receiver$edge_note"
