# Timing of the routed pt_ctrl at one corner

# Read one corner's Liberty and the routed block
set libraries $::env(TIMING_LIBS)
foreach library $libraries {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Extract the routed nets and read them back
# extract_parasitics only fills the database, so the timer sees the wiring once the SPEF is read.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# List the drivers left without parasitics
sta::redirect_file_begin $::env(TIMING_ANNOTATION)
report_parasitic_annotation -report_unannotated
sta::redirect_file_end

# List every driver with its kind
set drivers [open $::env(TIMING_DRIVERS) w]
foreach port [all_inputs] {
  puts $drivers "[get_full_name $port] port"
}
foreach pin [get_pins -hierarchical -filter "direction == output" *] {
  set net [get_nets -quiet -of_objects $pin]
  set kind cell
  if {[string match TIE* [get_property [get_cells -of_objects $pin] ref_name]]} {
    set kind constant
  } elseif {$net eq "" || $net eq "NULL"} {
    # An unconnected pin, such as the output of a clock tree's dummy load, has the net NULL

    set kind unloaded
  } elseif {[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
    set kind unloaded
  }
  puts $drivers "[get_full_name $pin] $kind"
}
close $drivers

# Check the constraints
set checks_clean [check_setup]
check_setup -verbose > $::env(TIMING_CHECKS)

# Worst slacks with the derate of the constraints
set setup_slack [sta::worst_slack_cmd max]
set hold_slack [sta::worst_slack_cmd min]
set slew_violations [sta::max_slew_violation_count]
set cap_violations [sta::max_capacitance_violation_count]

# Record the worst paths
set paths [open $::env(TIMING_PATHS) w]
close $paths
report_checks -path_delay max -group_path_count 3 -digits 2 -fields {slew cap} >> $::env(TIMING_PATHS)
report_checks -path_delay min -group_path_count 3 -digits 2 -fields {slew cap} >> $::env(TIMING_PATHS)
report_check_types -max_slew -max_capacitance -violators >> $::env(TIMING_PATHS)

# Read the derate back from register outputs, as arrivals with and without it
set outputs [all_registers -output_pins]
proc arrivals { pins } {
  set values {}
  foreach pin $pins {
    lappend values [list \
      [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall] \
      [get_property $pin arrival_min_rise] [get_property $pin arrival_min_fall]]
  }
  return $values
}
set derated [arrivals $outputs]
unset_timing_derate
set plain [arrivals $outputs]

set late_ratio ""
set early_ratio ""
foreach with $derated without $plain {
  lassign $with max_rise max_fall min_rise min_fall
  lassign $without plain_max_rise plain_max_fall plain_min_rise plain_min_fall
  foreach ratio [list [expr {$max_rise / $plain_max_rise}] [expr {$max_fall / $plain_max_fall}]] {
    if {$late_ratio eq "" || $ratio < $late_ratio} { set late_ratio $ratio }
  }
  foreach ratio [list [expr {$min_rise / $plain_min_rise}] [expr {$min_fall / $plain_min_fall}]] {
    if {$early_ratio eq "" || $ratio > $early_ratio} { set early_ratio $ratio }
  }
}

# Write the figures in seconds
set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report "libraries [llength $libraries]"
puts $report "setup_slack_s $setup_slack"
puts $report "hold_slack_s $hold_slack"
puts $report "slew_violations $slew_violations"
puts $report "cap_violations $cap_violations"
puts $report "checks_clean $checks_clean"
puts $report "derate_pins [llength $outputs]"
puts $report "late_derate $late_ratio"
puts $report "early_derate $early_ratio"
puts $report "end"
close $report
