# routed timing at one corner

# Load the corner and the routed layout
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Constrain against the built tree
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Derate cells and nets by 5%
# The SDC sets the same, but the figures are defined at 5% whatever it holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the parasitics again
# A net's reduced model is kept once the SDC has asked for an arrival, so the port loads set
# there reach the timer only through a second read.
read_spef $::env(TIMING_SPEF)

# Check the constraints
if {![check_setup -verbose]} {
  error "check_setup found unclocked or unconstrained pins"
}

# Write the reports
set corner $::env(TIMING_CORNER)
set folder $::env(TIMING_REPORTS)
report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $folder/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $folder/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators > $folder/checks_$corner.rpt

# Print the worst slacks
puts "worst setup $corner [format %.4f [sta::worst_slack -max]]"
puts "worst hold $corner [format %.4f [sta::worst_slack -min]]"
