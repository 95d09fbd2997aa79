# ----------------------------------------------------------------------
# library_checks.tcl  Paths, slew and load limits, power of one library
# ----------------------------------------------------------------------

# The caller sets liberty_file, netlist_file, top and constraints_file.
# Each report is fenced by marker lines so that a missing one is seen.

proc section {name body} {
  puts "@@ begin $name"
  uplevel 1 $body
  puts "@@ end $name"
}

# Design
read_liberty $liberty_file
read_verilog $netlist_file
link_design $top
source $constraints_file

# Paths, one per output port
section checks {
  report_checks -unconstrained -group_path_count [llength [all_outputs]] \
    -fields {slew capacitance} -digits 4
}

# Limits, every net on its own
# The -violators form leaves out any pin that misses its limit by less than
# 1e-15 in SI units (1 fF, 1 fs), so each net's worst pin is reported with
# its status instead.
section limits {
  foreach net [get_nets *] {
    report_check_types -max_slew -max_capacitance -net $net -digits 4
  }
}

# Power
section power {
  report_power -digits 6
}
section instance_power {
  report_power -instances [get_cells *] -digits 6
}

puts "@@ done"
