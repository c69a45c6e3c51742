# flow case for the column's hooks (tests/block_flow.test.sh), in openroad:
#   EMQ_CASE_SITES   sites in a row of the core
#   EMQ_CASE_ROWS    rows of the core
#   EMQ_CASE_PLACES  x y of each emq_cmp42_1 placed, in um, or nothing for taps alone
set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $::env(EMQ_ROOT)/cells/emq_cmp42_1/emq_cmp42_1.lef
read_verilog $::env(EMQ_ROOT)/tests/cases/block_flow_case.v
link_design block_flow_case

# core at the column's origin
set width [expr {$::env(EMQ_CASE_SITES) * 0.46}]
set height [expr {$::env(EMQ_CASE_ROWS) * 2.72}]
initialize_floorplan -site unithd -core_area [list 2.3 2.72 [expr {2.3 + $width}] [expr {2.72 + $height}]] \
  -die_area [list 0 0 [expr {4.6 + $width}] [expr {5.44 + $height}]]
source $platform/make_tracks.tcl
set ::env(TAP_CELL_NAME) sky130_fd_sc_hd__tapvpwrvgnd_1
source $::env(EMQ_ROOT)/block/flow/tapcell.tcl

# taps of each row, in sites from the row's start
set block [ord::get_db_block]
foreach row [$block getRows] {
  set origin [lindex [$row getOrigin] 0]
  set at {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $::env(TAP_CELL_NAME)
        && [lindex [$inst getLocation] 1] == [lindex [$row getOrigin] 1]} {
      lappend at [expr {([lindex [$inst getLocation] 0] - $origin) / 460}]
    }
  }
  puts "case: taps [$row getName] [lsort -integer $at]"
}
if {$::env(EMQ_CASE_PLACES) eq ""} {
  exit
}

# the cells, then the platform's grid and the hook
set names {first second}
foreach {x y} $::env(EMQ_CASE_PLACES) {
  set names [lassign $names name]
  set inst [$block findInst $name]
  $inst setOrient R0
  $inst setLocation [expr {round($x * 1000)}] [expr {round($y * 1000)}]
  $inst setPlacementStatus PLACED
}
foreach name $names {
  odb::dbInst_destroy [$block findInst $name]
}
source $platform/pdn.tcl
pdngen
source $::env(EMQ_ROOT)/block/flow/pre_route.tcl

# grid vias and pads below met4 left inside a cell
set left 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "emq_cmp42_1"} {
    continue
  }
  set cell [$inst getBBox]
  foreach net {VDD VSS} {
    foreach swire [[$block findNet $net] getSWires] {
      foreach sbox [$swire getWires] {
        if {[$sbox isVia]} {
          set low [expr {[emq_via_top $sbox] ne "met5"}]
        } else {
          set low [expr {[[$sbox getTechLayer] getName] in {met2 met3}}]
        }
        if {$low && [$sbox xMax] > [$cell xMin] && [$sbox xMin] < [$cell xMax]
            && [$sbox yMax] > [$cell yMin] && [$sbox yMin] < [$cell yMax]} {
          incr left
        }
      }
    }
  }
  puts "case: [$inst getName] [$inst getPlacementStatus]"
}
puts "case: left inside $left"
