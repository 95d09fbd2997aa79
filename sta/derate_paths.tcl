# ----------------------------------------------------------------------
# derate_paths.tcl  Every input-to-output path of a design, both edges
# ----------------------------------------------------------------------

# The caller sets liberty_file, netlist_file, top, input_slew, output_load,
# sdc_file (empty for none), through_file (empty for none) and slew_limits,
# a list of cell, input edge and slew limit. Times are printed in ns.

proc section {name body} {
  puts "@@ begin $name"
  uplevel 1 $body
  puts "@@ end $name"
}

proc ns {seconds} {
  return [format %.6f [expr {$seconds * 1e9}]]
}

# One line per path: start, end, end edge, delay type, arrival, then each
# point's pin and arrival
proc path_line {from to edge delay path_end} {
  set fields [list $from $to $edge $delay [ns [$path_end data_arrival_time]]]
  foreach point [get_property $path_end points] {
    lappend fields [get_full_name [$point pin]] [ns [$point arrival]]
  }
  return [join $fields " "]
}

# Design
read_liberty $liberty_file
read_verilog $netlist_file
link_design $top
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# Derates, fenced so that a warning on reading them is told apart
section read_sdc {
  if {$sdc_file ne ""} {
    read_sdc $sdc_file
  }
}

# Names to objects; bus ports such as A[0] are never passed as patterns
foreach port [all_inputs] {
  set input_port([get_full_name $port]) $port
}
foreach port [all_outputs] {
  set output_port([get_full_name $port]) $port
}
foreach pin [get_pins -of_objects [get_cells *]] {
  set instance_pin([get_full_name $pin]) $pin
}

section instances {
  foreach instance [get_cells *] {
    puts "[get_full_name $instance] [get_property $instance ref_name]"
  }
}

# Worst path of every start, end, end edge and delay type
section paths {
  foreach from [lsort [array names input_port]] {
    foreach to [lsort [array names output_port]] {
      foreach edge {rise fall} {
        foreach delay {max min} {
          foreach path_end [find_timing_paths -from $input_port($from) -${edge}_to $output_port($to) \
                              -path_delay $delay -unconstrained] {
            puts [path_line $from $to $edge $delay $path_end]
          }
        }
      }
    }
  }
}

# Given paths, each timed through every one of its pins
section through {
  if {$through_file ne ""} {
    set handle [open $through_file]
    while {[gets $handle line] >= 0} {
      lassign $line from to edge delay
      set points {}
      foreach pin [lrange $line 4 end] {
        lappend points -through $instance_pin($pin)
      }
      foreach path_end [find_timing_paths -from $input_port($from) {*}$points -${edge}_to $output_port($to) \
                          -path_delay $delay -unconstrained] {
        puts [path_line $from $to $edge $delay $path_end]
      }
    }
    close $handle
  }
}

# Input slew of every instance of a cell whose derate holds below a limit.
# OpenSTA takes set_max_transition on designs, ports and clocks only, so
# the limit is checked here.
section slews {
  foreach {cell edge limit} $slew_limits {
    foreach instance [get_cells -filter "ref_name == $cell" *] {
      foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
        puts "[get_full_name $pin] $cell $edge [format %.6f [get_property $pin slew_max_$edge]] $limit"
      }
    }
  }
}

puts "@@ done"
