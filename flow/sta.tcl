read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design cal_ctrl
read_spef $::env(SPEF)
set ::clock_tree_built 1
read_sdc $::env(SDC)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# an unconstrained design reports an infinite slack
foreach {name side} {setup_slack max hold_slack min} {
  set slack [worst_slack -$side]
  if {abs($slack) > 1e6} {
    error "no constrained path for $name"
  }
  puts [format "%s %.4f" $name $slack]
}
