# column: procedures shared by the flow's hooks

# instances of our cells in the block
proc emq_instances {{pattern emq_*}} {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match $pattern [[$inst getMaster] getName]]} {
      lappend found $inst
    }
  }
  return $found
}

# dont_touch on or off for the instances of our cells whose master matches pattern
proc emq_dont_touch {value {pattern emq_*}} {
  set count 0
  foreach inst [emq_instances $pattern] {
    $inst setDoNotTouch $value
    incr count
  }
  puts "emq: dont_touch $value on $count instances of $pattern"
}

# the upper routing layer of a special via, block or technology via alike
proc emq_via_top {sbox} {
  set via [$sbox getBlockVia]
  if {$via eq "NULL" || $via eq ""} {
    set via [$sbox getTechVia]
  }
  return [[$via getTopLayer] getName]
}
