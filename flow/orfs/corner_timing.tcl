# Routed timing at one Liberty corner

foreach name {CORNER_NAME CORNER_LIB DESIGN_ODB DESIGN_SPEF CONTROLLER_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "error: corner_timing.tcl needs $name"
    exit 1
  }
}

# Load the routed design with this corner alone
read_db $::env(DESIGN_ODB)
read_liberty $::env(CORNER_LIB)
read_spef $::env(DESIGN_SPEF)

# Read the SDC as after the tree, then the parasitics again, because the
# SDC sets the port loads after the first read
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef $::env(DESIGN_SPEF)
set_propagated_clock [all_clocks]

# Count loaded nets without parasitics
# The tree builder's dummy loads drive no net (NULL), so they are left out.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { set pin [get_ports -quiet $name] }
  if {$pin eq ""} {
    puts stderr "error: cannot find unannotated driver $name"
    exit 1
  }
  if {[get_nets -quiet -of_objects $pin] ni {"" NULL}} { incr unannotated }
}

# Count constraint warnings
with_output_to_variable setup_warnings { check_setup -verbose }
set warnings [llength [regexp -all -inline -line {^Warning.*$} $setup_warnings]]

# Write the figures of this corner
puts "corner_timing corner $::env(CORNER_NAME)"
puts "corner_timing endpoints [sta::endpoint_count]"
puts "corner_timing unannotated_nets $unannotated"
puts "corner_timing setup_warnings $warnings"
puts "corner_timing setup_slack [format %.4f [sta::worst_slack -max]]"
puts "corner_timing hold_slack [format %.4f [sta::worst_slack -min]]"

# Report the worst paths for the log
puts $setup_warnings
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Check antennas on the final layout
check_antennas
