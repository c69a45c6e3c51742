# column: OpenSTA at one corner on the final netlist with its parasitics (make block-timing)
# inputs
foreach name {EMQ_CORNER EMQ_LIBERTY EMQ_NETLIST EMQ_SPEF EMQ_SDC} {
  if {![info exists ::env($name)]} {
    puts "emq: $name is not set"
    exit 1
  }
}
foreach file [concat $::env(EMQ_LIBERTY) $::env(EMQ_NETLIST) $::env(EMQ_SPEF) $::env(EMQ_SDC)] {
  if {![file readable $file]} {
    puts "emq: no file $file"
    exit 1
  }
}
foreach liberty $::env(EMQ_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(EMQ_NETLIST)
link_design column
read_sdc $::env(EMQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(EMQ_SPEF)

# drivers without parasitics; in the column these are the outputs left open
report_parasitic_annotation -report_unannotated

# every endpoint timed, every register clocked, no loop
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops]} {
  puts "emq: check_setup found an untimed endpoint, an unclocked register or a loop"
  exit 1
}

puts "== worst setup path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
puts "== worst hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
# the pass-gate output of emq_xnx2b_1 is characterised from an ideal ramp; the worst setup
# path through it is named here (X of b_xor12 is left open)
foreach pin {b_xor34/X} {
  puts "== worst setup path through $pin (pass-gate output)"
  report_checks -path_delay max -through [get_pins $pin] -fields {slew cap} -digits 3
}
set resets [get_pins -quiet */RESET_B]
if {[llength $resets]} {
  puts "== reset recovery and removal"
  report_checks -path_delay max -to $resets -format end -group_path_count 1
  report_checks -path_delay min -to $resets -format end -group_path_count 1
}
puts "== slew, capacitance and fanout limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# the line that block/slack.tcl judges
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "emq: corner %s setup_slack_ns %.3f hold_slack_ns %.3f" \
  $::env(EMQ_CORNER) [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
