# top-cell router and its spacing checks, without Magic
source [file join [file dirname [info script]] lib.tcl]
foreach part {rules frame devices chains pins cell route} {
    source [file join $test_root template $part.tcl]
}
emq::rules_load
emq::frame_derive
proc ::emq::paint {args} {}
set emq::width 6.0

proc fresh {} {
    set emq::pieces {}
    array unset emq::routes
}

proc steps_of {net kind} {
    set found {}
    foreach step $emq::routes($net) {
        if {[lindex $step 0] eq $kind} {
            lappend found $step
        }
    }
    return $found
}

# open space: two ports joined, every spacing kept
fresh
emq::route_nets [dict create N1 {{1.0 1.0 t} {5.0 1.3 t}}] {N1} 0
expect_value "route: two ports in open space are joined with no fault" [emq::route_check] {}
expect_value "route: the route starts and ends on met2" \
    [list [lindex [steps_of N1 wire] 0 1] [lindex [steps_of N1 wire] end 1]] {metal2 metal2}

# another net's port in the way: the route goes round it, a spacing clear
fresh
emq::route_nets [dict create N1 {{1.0 1.0 t} {5.0 1.0 t}} N2 {{3.0 1.0 t}}] {N1} 0
expect_value "route: a route passes another net's port a spacing clear" [emq::route_check] {}

# a met2 wall across the whole cell: the route crosses it on met3 through via2 pairs
fresh
emq::keep WALL metal2 2.9 0.1 3.1 5.34 port
emq::route_nets [dict create N1 {{1.0 1.0 t} {5.0 1.0 t}}] {N1} 0
expect_value "route: a met2 wall is crossed on met3, with two via2 pairs" [llength [steps_of N1 jump]] 2
expect_value "route: the crossing keeps every spacing" [lsearch -all -inline -not [emq::route_check] "WALL*"] {}

# one gap in a met2 wall, with met3 closed: the second net through it fails with no retry
fresh
emq::keep WALL metal3 0.0 0.0 6.0 5.44 port
emq::keep WALL metal2 2.9 0.1 3.1 0.7 port
emq::keep WALL metal2 2.9 1.4 3.1 5.34 port
set terminals [dict create N1 {{1.0 2.3 t} {5.0 2.3 t}} N2 {{1.0 1.05 t} {5.0 1.05 t}}]
expect_error "route: with no retry, a net blocked by a routed one fails" {
    emq::route_nets $terminals {N2 N1} 0
} "route_nets: N1 is still unrouted after 0 nets were taken up: route: net N1: no path*"

# a port walled in on both layers can't be reached
fresh
emq::keep WALL metal3 0.0 0.0 6.0 5.44 port
emq::keep WALL metal2 0.2 0.2 2.2 0.3 port
emq::keep WALL metal2 0.2 1.7 2.2 1.8 port
emq::keep WALL metal2 0.2 0.2 0.3 1.8 port
emq::keep WALL metal2 2.1 0.2 2.2 1.8 port
expect_error "route: a port walled in on both layers fails" {
    emq::route_nets [dict create N1 {{1.2 1.0 t} {5.0 1.0 t}}] {N1} 3
} "route: net N1: no path to the terminal*"

# the net list
fresh
expect_error "route: a net with ports on two tiles left out of the order fails" {
    emq::route_nets [dict create N1 {{1.0 1.0 t} {5.0 1.0 t}}] {} 0
} "route_nets: nets with ports on several tiles are not in the order: N1"
expect_error "route: a net in the order with no port fails" {
    emq::route_nets [dict create N1 {{1.0 1.0 t} {5.0 1.0 t}}] {N1 N9} 0
} "route_nets: no tile has a port on N9"

# spacing check: just inside and just past the adopted met2 spacing, in both orders
proc pair_at {lower upper gap} {
    fresh
    emq::keep $lower metal2 1.0 1.0 2.0 1.14
    emq::keep $upper metal2 1.0 [expr {1.14 + $gap}] 2.0 1.45
    return [join [emq::route_check] "; "]
}
expect_value "route_check: two nets 0.170 apart on met2 pass" [pair_at A B 0.170] {}
expect_error "route_check: two nets 0.169 apart on met2 fail" {
    error [pair_at A B 0.169]
} "A and B on metal2 are 0.169 apart*"
expect_error "route_check: the same pair in the other order fails" {
    error [pair_at B A 0.169]
} "B and A on metal2 are 0.169 apart*"

# the cell edge, just inside and just past half the met3 spacing
fresh
emq::keep A metal3 0.165 1.0 2.0 1.3
expect_value "route_check: met3 half a spacing from the edge passes" [emq::route_check] {}
fresh
emq::keep A metal3 0.164 1.0 2.0 1.3
expect_error "route_check: met3 0.001 nearer the edge fails" {
    error [join [emq::route_check] "; "]
} "A metal3 at 0.164 *within 0.165 of the cell edge"

# notches between two pieces of one net: filled under the spacing, left at it
fresh
emq::keep A metal2 1.0 1.0 2.0 1.14
emq::keep A metal2 1.0 1.309 2.0 1.45
expect_value "notch_fill: a gap of 0.169 in one net is filled" [emq::notch_fill] 1
fresh
emq::keep A metal2 1.0 1.0 2.0 1.14
emq::keep A metal2 1.0 1.31 2.0 1.45
expect_value "notch_fill: a gap of 0.170 is left" [emq::notch_fill] 0
