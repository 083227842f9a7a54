read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# slack
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"

# antennas
puts "antenna_nets = [check_antennas]"

# unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
