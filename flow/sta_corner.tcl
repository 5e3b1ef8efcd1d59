# One corner of the routed pa_ctrl: LIBERTY NETLIST SDC SPEF from the environment
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design pa_ctrl
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# An empty clock list or an untimed design must not read as slack.
set clocks [all_clocks]
if {[llength $clocks] == 0} {
  puts "no clock defined"
  exit 1
}
foreach clock $clocks {
  puts "clock [get_name $clock] = [get_property $clock period]"
}
foreach {name check} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $check]
  if {abs($slack) > 1e3} {
    puts "no $check path timed"
    exit 1
  }
  puts "$name = [sta::format_time $slack 4]"
}
exit 0
