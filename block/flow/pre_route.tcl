# column, before global routing, with every cell in its final place: pdngen built the grid
# before placement, with a via stack from each met4 strap down to each met1 rail it
# crosses. Where emq_cmp42_1 now sits under a strap, the stack's via1 to via3 and its met2
# and met3 pads would land on the cell's own met2 and met3. They are taken out, and the
# met4 strap passes over the cell. A rail keeps its stacks on the other straps of its
# net, 27.14 um apart, unless cells sit under all of them.
source $::env(EMQ_ROOT)/block/flow/emq.tcl
set block [ord::get_db_block]
set removed 0
foreach inst [emq_instances emq_cmp42_1] {
  # the global route step still legalises placement after its repairs, and a moved
  # cell could land on a stack that stays
  $inst setPlacementStatus FIRM
  set cell [$inst getBBox]
  foreach net [$block getNets] {
    if {![$net isSpecial]} {
      continue
    }
    foreach swire [$net getSWires] {
      foreach sbox [$swire getWires] {
        if {[$sbox isVia]} {
          if {[emq_via_top $sbox] eq "met5"} {
            continue
          }
        } elseif {[[$sbox getTechLayer] getName] ni {met2 met3}} {
          continue
        }
        if {[$sbox xMax] > [$cell xMin] && [$sbox xMin] < [$cell xMax]
            && [$sbox yMax] > [$cell yMin] && [$sbox yMin] < [$cell yMax]} {
          odb::dbSBox_destroy $sbox
          incr removed
        }
      }
    }
  }
}
puts "emq: $removed power-grid vias and pads below met4 taken out of [llength [emq_instances emq_cmp42_1]] emq_cmp42_1"

# a rail whose every stack sat under emq_cmp42_1 is cut off; stop here
foreach net {VDD VSS} {
  check_power_grid -net $net
}
