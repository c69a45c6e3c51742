# column: judges the timing reports of block/timing.tcl. Every corner named on the command
# line must have one line "emq: corner C setup_slack_ns S hold_slack_ns H" in its report,
# and no slack may be negative. Prints the worst setup and hold slack over the corners.
#   tclsh block/slack.tcl tt=build/block/timing_tt.txt ss=build/block/timing_ss.txt
proc fail {message} {
  puts "emq: block timing FAIL: $message"
  exit 1
}

proc corner_slack {corner file} {
  if {![file readable $file]} {
    fail "no report $file for corner $corner"
  }
  set channel [open $file]
  set found {}
  while {[gets $channel line] >= 0} {
    if {![string match "emq: corner *" $line]} {
      continue
    }
    if {[scan $line "emq: corner %s setup_slack_ns %f hold_slack_ns %f%s" name setup hold rest] != 3} {
      close $channel
      fail "unparsed line in $file: $line"
    }
    if {$name ne $corner} {
      close $channel
      fail "$file reports corner $name, not $corner"
    }
    if {[llength $found]} {
      close $channel
      fail "$file reports corner $corner twice"
    }
    set found [list $setup $hold]
  }
  close $channel
  if {![llength $found]} {
    fail "$file has no slack line for corner $corner"
  }
  return $found
}

if {![llength $argv]} {
  fail "no corners given"
}
set worst {}
foreach argument $argv {
  if {![regexp {^([a-z0-9_]+)=(.+)$} $argument -> corner file]} {
    fail "argument $argument is not corner=report"
  }
  lassign [corner_slack $corner $file] setup hold
  puts [format "emq: block %s setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
  foreach kind {setup hold} {
    set value [set $kind]
    if {![dict exists $worst $kind] || $value < [lindex [dict get $worst $kind] 0]} {
      dict set worst $kind [list $value $corner]
    }
  }
}
set failed 0
foreach kind {setup hold} {
  lassign [dict get $worst $kind] value corner
  puts [format "emq: block worst %s slack %.3f ns at %s" $kind $value $corner]
  if {$value < 0} {
    set failed 1
  }
}
if {$failed} {
  fail "negative slack"
}
puts "emq: block timing PASS"
