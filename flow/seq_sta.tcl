# one corner a session, on the routed database and its extracted parasitics
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_spef $::env(SEQ_SPEF)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# clock gate
set clock_pins [get_pins -of_objects [get_nets clk] -filter "direction == input"]
if { [llength $clock_pins] != 1 } {
  puts "error: PH0 has [llength $clock_pins] loads"
  exit 1
}
set gate [get_cells -of_objects $clock_pins]
set enable_pins {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if { [get_full_name $pin] != [get_full_name $clock_pins] } {
    lappend enable_pins $pin
  }
}
if { [llength $enable_pins] != 1 } {
  puts "error: the clock gate has [llength $enable_pins] enable inputs"
  exit 1
}
set output_pin [get_pins -of_objects $gate -filter "direction == output"]

# The stop flop's output returns to its own clock through the gate, and the timer would
# cut that loop at the gate anyway. The enable is timed instead against PH0 at the gate:
# it may change only while PH0 is high, so it must settle after the rising edge that
# launched it and before the falling edge that follows.
set_disable_timing -from [get_property [lindex $enable_pins 0] lib_pin_name] \
  -to [get_property $output_pin lib_pin_name] $gate
set_data_check -fall_from $clock_pins -to $enable_pins -setup 0.0
set_data_check -rise_from $clock_pins -to $enable_pins -hold 0.0
set_multicycle_path 1 -setup -to $enable_pins
set_multicycle_path -1 -hold -to $enable_pins

# gating check
set gating_setup [get_property [lindex [find_timing_paths -path_delay max -to $enable_pins] 0] slack]
set gating_hold [get_property [lindex [find_timing_paths -path_delay min -to $enable_pins] 0] slack]
if { $gating_setup == "" || $gating_hold == "" } {
  puts "error: no gating check at [get_full_name $enable_pins]"
  exit 1
}

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min_max -to $enable_pins -format full_clock_expanded

puts "gate = [get_full_name $gate] [get_property $gate ref_name]"
puts "gating_setup_ns = [format %.4f $gating_setup]"
puts "gating_hold_ns = [format %.4f $gating_hold]"
puts "setup_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_ns = [format %.4f [sta::worst_slack -min]]"
