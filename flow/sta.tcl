# ------------------------------------------------------------------------------
# sta.tcl                    routed slack of khucap_ctrl at one corner
# ------------------------------------------------------------------------------
# Run by run.sh with FLOW_ODB, FLOW_SPEF, FLOW_LIB and FLOW_SDC set.

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Loads are set by the SDC, so the parasitics are read after it.
read_spef $::env(FLOW_SPEF)

# ------------------------------------------------------------------------------
# Constraints and parasitics complete
# ------------------------------------------------------------------------------

if { ![check_setup -verbose] } {
  puts stderr "error: check_setup found unconstrained or unclocked logic"
  exit 1
}

# Only outputs that drive nothing (tie LO, dummy clock load) may lack parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
  if { ![regexp {^ (\S+)$} $line -> name] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if { $net == "" || $net == "NULL" } {
    continue
  }
  if { [llength [get_pins -quiet -of_objects $net]] > 1
       || [llength [get_ports -quiet -of_objects $net]] > 0 } {
    puts stderr "error: $name drives a net without parasitics"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# Paths and electrical checks, for the log
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e-3 } {
    puts stderr "error: no constrained path, worst slack $slack s"
    exit 1
  }
}
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui $hold]]
