# Timing and routing checks of the final database at one corner

foreach name {FINAL_ODB FINAL_SPEF SEQUENCER_SDC CORNER CORNER_LIBS} {
  if { ![info exists ::env($name)] } {
    puts "error: $name is not set"
    exit 1
  }
}

foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(FINAL_ODB)
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

proc result { name value } {
  puts "result $name $value"
}

result corner $::env(CORNER)

# Constraints
# check_setup returns 1 when every endpoint is constrained and no clock is missing
result constrained [check_setup -verbose]

# Slack
# worst_slack_cmd covers setup and recovery (max) or hold and removal (min), in seconds
result setup_slack_ns [format %.4f [expr { [sta::worst_slack_cmd max] * 1e9 }]]
result hold_slack_ns [format %.4f [expr { [sta::worst_slack_cmd min] * 1e9 }]]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Routing
set block [ord::get_db_block]
result antenna_nets [check_antennas]
result routed [design_is_routed -verbose]
set unrouted 0
set cells 0
foreach net [$block getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
result unrouted_nets $unrouted

# Cells, fill and taps aside
foreach inst [$block getInsts] {
  if { [lsearch {CORE_SPACER CORE_WELLTAP} [[$inst getMaster] getType]] < 0 } {
    incr cells
  }
}
result cells $cells
