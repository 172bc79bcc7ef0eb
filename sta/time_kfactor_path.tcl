# Path of the k-factor study in OpenSTA at each operating condition

# The caller sets liberty_file, netlist, top, slew and load (library units), stages (the output pin of every
# stage in path order), held (port, instance, pin and output of every side pin tied high) and conditions
# (operating_conditions names) before sourcing this file.
puts "reading $liberty_file"
read_liberty $liberty_file
read_verilog $netlist
link_design $top

# Drive the input and load the output
set_input_transition $slew [get_ports a]
set_load $load [get_ports y]

# Hold the side pins high and cut their arcs
# OpenSTA 3.1.0 merges the output slews of arcs whose related pin is held by case analysis, so the arcs are
# disabled as well.
foreach {port instance pin output} $held {
  set_case_analysis 1 [get_ports $port]
  set_disable_timing -from $pin -to $output [get_cells $instance]
}

# Delay of every stage from report_checks, since 3.1.0 has no Tcl call for the arrival at an inner pin
proc time_path {label edge} {
  global stages
  sta::redirect_string_begin
  report_checks -${edge}_from [get_ports a] -to [get_ports y] -unconstrained -digits 8
  set report [sta::redirect_string_end]
  set fields [list conditions=$label input=$edge]
  foreach stage $stages {
    set name [string map {/ _} $stage]
    if {![regexp -line "^\\s+(\\S+)\\s+\\S+\\s+\[\\^v\]\\s+[string map {/ \\/} $stage] \\(" $report match delay]} {
      puts "cevtqa sta error: no row of $stage in the $edge path at $label"
      puts $report
      exit 1
    }
    lappend fields $name=$delay
  }
  if {![regexp -line "^\\s+(\\S+)\\s+data arrival time" $report match path]} {
    puts "cevtqa sta error: no data arrival time in the $edge path at $label"
    puts $report
    exit 1
  }
  lappend fields path=$path time_scale=[sta::unit_scale time]
  puts "cevtqa sta [join $fields]"
}

# Time both input edges before any condition is set, then at each condition
foreach edge {rise fall} { time_path default $edge }
foreach condition $conditions {
  set_operating_conditions $condition
  foreach edge {rise fall} { time_path $condition $edge }
}
puts "cevtqa sta done"
