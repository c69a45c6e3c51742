# QA kit procedures without Magic: geometry, the kit's files, the GDS reader, access
# points against counts from the coordinates, least and greatest, and the readers'
# failures
source [file join [file dirname [info script]] lib.tcl]
foreach part {geometry gds lef_read limits report pin_access lef} {
    source [file join $test_root qa $part.tcl]
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] qa_units[pid]]
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# shapes: an edge in common joins two rectangles, a corner alone does not
expect_value "qa geometry: rectangles sharing an edge are one shape" \
    [llength [qa::components {{0 0 10 10} {10 0 20 10}}]] 1
expect_value "qa geometry: rectangles meeting at a corner are two shapes" \
    [llength [qa::components {{0 0 10 10} {10 10 20 20}}]] 2
expect_value "qa geometry: a chain joined through its middle rectangle is one shape" \
    [llength [qa::components {{0 0 10 10} {30 0 40 10} {5 5 35 8}}]] 1

# covered: edges on the region's edges, one nm past, and across two rectangles
expect_value "qa geometry: a rectangle on the region's edges is inside" [qa::covered {0 0 10 10} {{0 0 10 10}}] 1
expect_value "qa geometry: a rectangle 1 nm past the region is not inside" [qa::covered {0 0 11 10} {{0 0 10 10}}] 0
expect_value "qa geometry: a rectangle across two abutting rectangles is inside" \
    [qa::covered {5 0 15 10} {{0 0 10 10} {10 0 20 10}}] 1
expect_value "qa geometry: a rectangle over a gap is not inside" \
    [qa::covered {5 0 15 10} {{0 0 10 10} {11 0 20 10}}] 0

# gap: a 3-4-5 triangle, and one that meets
expect_near "qa geometry: corner gap of 3 and 4 nm is 5 nm" [qa::gap {0 0 10 10} {13 14 20 20}] 5.0
expect_near "qa geometry: overlapping rectangles have no gap" [qa::gap {0 0 10 10} {5 5 20 20}] 0.0

# least and greatest with unequal values, in both orders
expect_value "qa extremes: least and greatest, greater first" [qa::extremes {{A 3} {B 2}}] {B 2 A 3}
expect_value "qa extremes: least and greatest, lesser first" [qa::extremes {{B 2} {A 3}}] {B 2 A 3}
expect_error "qa extremes: a value that is no number" {qa::extremes {{A 3} {B x}}} "*'x' of B is not a number*"
expect_error "qa extremes: nothing to compare" {qa::extremes {}} "no values to compare"
set items [list [qa::item pass "pin A" "3 points: ..." "at least 2"] [qa::item pass "pin B" "2 points: ..." "at least 2"]]
expect_value "qa pin access: summary extremes, greater first" [qa::pin_access_extremes $items] \
    "least 2 (B), greatest 3 (A) access points"
expect_value "qa pin access: summary extremes, lesser first" [qa::pin_access_extremes [lreverse $items]] \
    "least 2 (B), greatest 3 (A) access points"

# signal pins from the LEF's use; a cell with no LEF macro cannot be judged
set cell [dict create pins {A VGND VNB VPWR X} uses {A SIGNAL VGND GROUND VPWR POWER VNB GROUND}]
expect_value "qa pin access: signal pins are those with no POWER or GROUND use" [qa::signal_pins $cell] {A X}
expect_error "qa pin access: no LEF macro" {qa::signal_pins [dict create pins {A}]} "*no LEF macro*"

# verdicts: no item is an error, never a pass
expect_error "qa report: a check with no item" {qa::verdict {}} "*judged no item*"
expect_value "qa report: one failing item fails the check" \
    [qa::verdict [list [qa::item pass a 1 1] [qa::item fail b 1 1]]] FAIL
expect_value "qa report: only n/a items give N/A" [qa::verdict [list [qa::item n/a a "no pin" 2]]] N/A
expect_error "qa report: an unknown verdict" {qa::item maybe a 1 1} "*verdict 'maybe'*"

# the kit's files
set env(PDK_ROOT) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(FLOW_HOME) [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set limits [qa::read_limits]
set tech [dict get $limits tech]
expect_value "qa limits: manufacturing grid from the technology LEF" [dict get $tech grid] 5
expect_value "qa limits: the platform's site and its size" \
    [list [dict get $limits site_name] [dict get $limits site]] {unithd {460 2720}}
expect_value "qa limits: li1 and met1 tracks from make_tracks.tcl" \
    [list [dict get $limits tracks li1] [dict get $limits tracks met1]] {{230 460 170 340} {170 340 170 340}}
expect_value "qa limits: L1M1_PR's li1 and met1 rectangles" [lindex [qa::vias_between $tech li1 mcon met1] 0] \
    {L1M1_PR {-85 -85 85 85} {-145 -115 145 115}}
expect_value "qa limits: met1 spacing for narrow metal" [qa::spacing $tech met1 2999] 140
expect_value "qa limits: met1 spacing for metal 3 um wide" [qa::spacing $tech met1 3000] 280
expect_value "qa limits: GDS input boundary layers" [dict get $limits bound_pairs] {235/4 81/3 81/4}
expect_value "qa limits: li1 pin shapes are a pin layer" [expr {"67/16" in [dict get $limits pin_pairs]}] 1

set env(QA_TRACKS) [file join $work missing_tracks.tcl]
expect_error "qa limits: a missing track file" {qa::read_limits} "*track file * does not exist*"
write_file [file join $work tracks.tcl] "make_tracks li1 -x_offset 0.23 -x_pitch zero -y_offset 0.17 -y_pitch 0.34\n"
set env(QA_TRACKS) [file join $work tracks.tcl]
expect_error "qa limits: a garbled track line" {qa::read_limits} "*cannot read 'make_tracks li1*"
unset env(QA_TRACKS)
write_file [file join $work garbled.tlef] "VERSION 5.7 ;\nMANUFACTURINGGRID 0.005\nSITE unithd\n"
expect_error "qa limits: a technology LEF statement without its ';'" \
    {qa::tech_lef [file join $work garbled.tlef]} "*has no ';'*"
expect_error "qa limits: a missing technology LEF" {qa::tech_lef [file join $work none.tlef]} "*does not exist*"

# access points from the coordinates: li 0.145 to 0.315 by 0.34 to 1.36 on track x 0.23 holds the
# via's 0.17 square at met1 tracks 0.51, 0.85 and 1.19 (0.17 and 1.53 reach past it);
# the landing at 0.51 keeps 0.155 from the VGND rail's top at 0.24, over met1's 0.14
set rails {{0 -240 1380 240} {0 2480 1380 2960}}
set vias [qa::vias_between $tech li1 mcon met1]
set points [qa::access_points $tech {{145 340 315 1360}} $vias met1 $rails {230 690 1150} {170 510 850 1190 1530 1870 2210 2550}]
expect_value "qa pin access: the count of a li strap on track 0.23 from its coordinates" \
    [lmap point $points {lrange $point 0 1}] {{230 510} {230 850} {230 1190}}
set blocker {1430 400 1800 620}
set points [qa::access_points $tech {{1065 425 1235 935}} $vias met1 [concat $rails [list $blocker]] {1150} {510 850}]
expect_value "qa pin access: met1 0.135 from the landing blocks that point" \
    [lmap point $points {lrange $point 0 1}] {{1150 850}}
set blocker {1435 400 1800 620}
set points [qa::access_points $tech {{1065 425 1235 935}} $vias met1 [concat $rails [list $blocker]] {1150} {510 850}]
expect_value "qa pin access: met1 0.14 from the landing leaves it" \
    [lmap point $points {lrange $point 0 1}] {{1150 510} {1150 850}}

# the GDS reader: missing, garbled and cut-off files fail
expect_error "qa gds: a missing GDS" {qa::gds_read [file join $work none.gds]} "*does not exist*"
set channel [open [file join $work garbled.gds] wb]
puts -nonewline $channel [binary format c* {0 6 0 2 0 5 17 42 99 1 2 3 4 5 6 7 8 9}]
close $channel
expect_error "qa gds: a garbled GDS" {qa::gds_read [file join $work garbled.gds]} "*garbled*"
set kit_gds [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set channel [open $kit_gds rb]
set head [read $channel 4000]
close $channel
set channel [open [file join $work cut.gds] wb]
puts -nonewline $channel $head
close $channel
expect_error "qa gds: a GDS cut off before its end" {qa::gds_read [file join $work cut.gds]} "*garbled*"

# sign-off's report: its lef section is required
write_file [file join $work report.json] {{"verdict": "PARTIAL", "checks": {"drc": {"items": []}}}}
expect_error "qa lef: a sign-off report without its lef section" \
    {qa::read_lef_report [file join $work report.json]} "*has no lef section*"
write_file [file join $work report.json] {{"checks": {"lef": {"items": [{"name": "c/size", "status": "pass"}]}}}}
expect_error "qa lef: a sign-off lef item without its text" \
    {qa::read_lef_report [file join $work report.json]} "*without its text*"
write_file [file join $work report.json] "\{\"checks\": \{"
expect_error "qa lef: a garbled sign-off report" {qa::read_lef_report [file join $work report.json]} "cannot read*"
write_file [file join $work report.json] {{"checks": {"lef": {"items": [{"name": "c/size", "status": "pass", "text": "1 by 2"}, {"name": "d", "status": "error", "text": "no MACRO d"}]}}}}
expect_value "qa lef: sign-off items by cell" [qa::read_lef_report [file join $work report.json]] \
    {c {{pass c/size {1 by 2}}} d {{error d {no MACRO d}}}}

file delete -force $work
