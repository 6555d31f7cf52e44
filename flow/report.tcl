# Curlew control final timing at one corner

# Read the inputs
# flow.py sets these; each session loads one corner's Liberty alone.
foreach name {CURLEW_LIBERTY CURLEW_ODB CURLEW_SDC CURLEW_RCX CURLEW_CORNER} {
  if {![info exists ::env($name)] || ![file exists $::env($name)] && $name ne "CURLEW_CORNER"} {
    puts "report: missing $name"
    exit 1
  }
}
read_liberty $::env(CURLEW_LIBERTY)
read_db $::env(CURLEW_ODB)
read_sdc $::env(CURLEW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CURLEW_RCX)
set spef [file join [file dirname $::env(CURLEW_ODB)] curlew_ctrl_$::env(CURLEW_CORNER).spef]
write_spef $spef
read_spef $spef

# Report the constraints' coverage
puts "== corner $::env(CURLEW_CORNER)"
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== end check_setup"

# Report the worst slacks
puts "== setup"
report_worst_slack -max -digits 4
report_tns -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
report_tns -min -digits 4

# Report the area and cells
puts "== design"
report_design_area
set cells 0
set fill 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_SPACER"} {
    incr fill
  } else {
    incr cells
  }
}
puts "cells $cells"
puts "fill_cells $fill"
puts "== end"

# Report the worst paths
puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_clock_skew -digits 3
