# Delays of sg13g2_ebufn_4 in OpenSTA

# Read the libraries in order, then the netlist
# The caller sets liberty_files, netlist, top and slew (library time unit) before sourcing this file,
# and disabled to name a second driver of net z that must stay off.
# Setting enable times the enabling fall of port te_b instead of port a, with load (library capacitance unit)
# on port z in place of a receiver.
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

# Drive the arc's input ideally and load z
# OpenSTA 3.1.0 ignores the level tied to A on the enable arc and times both edges of Z.
if {[info exists enable]} {
  set from TE_B
  set_input_transition $slew [get_ports te_b]
  set_load $load [get_ports z]
  set arcs {rise "TE_B v -> Z Z1" fall "TE_B v -> Z Z0"}
} else {
  set from A
  set_input_transition $slew [get_ports a]
  set_load 0 [get_nets z]
  set arcs {rise "A ^ -> Z ^" fall "A v -> Z v"}
}

# Show the load as OpenSTA sees it
report_units
report_net -digits 6 z
sta::redirect_string_begin
report_dcalc -from [get_pins drv/$from] -to [get_pins drv/Z] -digits 8
set dcalc [sta::redirect_string_end]
puts $dcalc

# Read the slew, load and delay of each edge's delay table
set number {([-+0-9.eE]+)\n}
foreach {name arc} $arcs {
  set at [string first "$arc\n" $dcalc]
  if {$at < 0
      || ![regexp -start $at "input_net_transition = $number" $dcalc match slew_used($name)]
      || ![regexp -start $at "total_output_net_capacitance = $number" $dcalc match load_used($name)]
      || ![regexp -start $at "Delay = $number" $dcalc match delay($name)]} {
    puts "cevtqa sta error: report_dcalc shows no $name table of drv $from to Z"
    exit 1
  }
}

# Print the figures in OpenSTA's units with their scales, and the library of the receiver
set receiver none
if {[llength [get_cells -quiet rcv]] > 0} {
  set receiver [get_full_name [get_lib_cells -of_objects [get_cells rcv]]]
}
set fields [list rise=$delay(rise) fall=$delay(fall) rise_load=$load_used(rise) fall_load=$load_used(fall)\
  rise_slew=$slew_used(rise) fall_slew=$slew_used(fall) time_scale=[sta::unit_scale time]\
  cap_scale=[sta::unit_scale capacitance] receiver=$receiver]
puts "cevtqa sta [join $fields]$edge_note"
