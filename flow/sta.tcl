read_liberty $::env(SEQUENCER_LIB)
read_verilog $::env(SEQUENCER_RESULTS)/6_final.v
link_design sequencer
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc [file join [file dirname [info script]] constraint.sdc]

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
