# column: the kit's tap at the same x in every row, 60 sites (27.6 um) apart from the row's
# start, so that emq_cmp42_1, two rows high, finds both rows free between two taps (the
# platform's tapcell staggers taps from row to row). A last tap closes the row where more
# than half a pitch is left after the last one, so no point is more than half a pitch
# from a tap in its own row.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
set pitch_sites 60
set count 0
foreach row [$block getRows] {
  set site [[$row getSite] getWidth]
  set sites [$row getSiteCount]
  set tap_sites [expr {[$master getWidth] / $site}]
  set origin [$row getOrigin]
  set places {}
  for {set at 0} {$at + $tap_sites <= $sites} {incr at $pitch_sites} {
    lappend places $at
  }
  set last [expr {$sites - $tap_sites}]
  if {$last - [lindex $places end] > $pitch_sites / 2} {
    lappend places $last
  }
  foreach at $places {
    set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$at"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[lindex $origin 0] + $at * $site}] [lindex $origin 1]
    $inst setPlacementStatus LOCKED
    incr count
  }
}
puts "emq: $count taps, $pitch_sites sites apart and aligned in every row"
