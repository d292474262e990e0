# ------------------------------------------------------------------
# slack.tcl  Worst setup and hold slack of the routed logic, one corner
# ------------------------------------------------------------------
# Inputs come from the environment, because sta takes no script arguments
read_liberty $::env(SLACK_LIBERTY)
read_verilog $::env(SLACK_NETLIST)
link_design cancel
read_spef $::env(SLACK_PARASITICS)
read_sdc $::env(SLACK_CONSTRAINTS)
set_propagated_clock [all_clocks]
puts "setup [sta::worst_slack_cmd max]"
puts "hold [sta::worst_slack_cmd min]"
exit
