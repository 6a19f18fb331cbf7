# ----------------------------------------------------------------------------
# corner.tcl    Routed slack at one Liberty corner
# ----------------------------------------------------------------------------
# Run by flow.py in sta, one corner a run, with the routed netlist and
# the flow's extracted parasitics.

if {[catch {
  read_liberty $::env(FLOW_LIBERTY)
  read_verilog $::env(FLOW_NETLIST)
  link_design trim_search
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(FLOW_SPEF)

  # Derate here too, whatever the SDC sets
  set_timing_derate -late 1.05
  set_timing_derate -early 0.95

  report_parasitic_annotation
  check_setup -verbose
  report_checks -path_delay max -digits 4
  report_checks -path_delay min -digits 4
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
} message]} {
  puts "error: $message"
  exit 1
}
exit 0
