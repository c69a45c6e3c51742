# emq top-cell router: met2 and met3 between the ports of a compound cell's tiles
#
# A maze search on a grid of 0.05 um. A wire's centre keeps the layer's half width
# plus spacing from every other net's metal, and half a spacing more than its half
# width from the cell edges. A change of layer is a via2 pair, whose two landings must
# fit in the same way. Nets are routed one at a time in the order given, and each
# connection joins the next terminal to the part of the net already routed. A net that
# finds no way is routed again through the others at a cost; the nets in its way are
# taken up and routed after it. The count of such retries is bounded.

namespace eval emq {
    variable grid 0.05
    variable via_cost 12
    variable bend_cost 4
    variable through_cost 60
    variable step_cost {2,e 3 2,w 3 2,n 1 2,s 1 3,e 1 3,w 1 3,n 4 3,s 4}
    variable pieces {}
    variable routes
    array set routes {}
}

# a piece of metal kept for the spacing checks: port pieces are tiles' landings,
# which no retry can move
proc emq::keep {net layer x1 y1 x2 y2 {kind route}} {
    variable pieces
    lassign [span [list $x1 $x2]] left right
    lassign [span [list $y1 $y2]] bottom top
    lappend pieces [list $net $layer $left $bottom $right $top $kind]
}

proc emq::layer_rules {layer} {
    return [dict get {metal2 {m2.width m2.space} metal3 {m3.width m3.space}} $layer]
}

# pieces of a wire of minimum width through the points x1 y1 x2 y2 ...
proc emq::wire_pieces {net layer points} {
    lassign [layer_rules $layer] key_width
    set result {}
    foreach box [path_boxes [rule $key_width] $points] {
        lappend result [list $net $layer {*}$box route]
    }
    return $result
}

# half sizes of a via2 pair's landings along and across the pair, by layer
proc emq::jump_halves {} {
    return [dict create metal2 [pair_landing via2 m2] metal3 [pair_landing via2 m3]]
}

# pieces of the two landings of a via2 pair at (x, y0), h or v
proc emq::jump_pieces {net x y0 direction} {
    set result {}
    dict for {layer halves} [jump_halves] {
        lassign $halves along across
        if {$direction eq "v"} {
            lassign [list $across $along] along across
        }
        lappend result [list $net $layer [expr {$x - $along}] [expr {$y0 - $across}] \
            [expr {$x + $along}] [expr {$y0 + $across}] route]
    }
    return $result
}

# the met2 landings of the tiles' ports, as rectangles by net
proc emq::port_rectangles {terminals} {
    lassign [pair_landing via m2] along short
    set result [dict create]
    dict for {net spots} $terminals {
        foreach spot $spots {
            lassign $spot x y0
            dict lappend result $net [list [expr {$x - $along}] [expr {$y0 - $short}] \
                [expr {$x + $along}] [expr {$y0 + $short}]]
        }
    }
    return $result
}

# grid points whose centre lies closer than REACH_X and REACH_Y to the rectangle,
# as {i1 j1 i2 j2}
proc emq::grid_span {x1 y1 x2 y2 reach_x reach_y} {
    variable grid
    set eps 1e-6
    return [list [expr {int(floor(($x1 - $reach_x) / $grid + $eps)) + 1}] \
        [expr {int(floor(($y1 - $reach_y) / $grid + $eps)) + 1}] \
        [expr {int(ceil(($x2 + $reach_x) / $grid - $eps)) - 1}] \
        [expr {int(ceil(($y2 + $reach_y) / $grid - $eps)) - 1}]]
}

proc emq::inside {bounds key i j} {
    lassign [dict get $bounds $key] i1 j1 i2 j2
    return [expr {$i >= $i1 && $i <= $i2 && $j >= $j1 && $j <= $j2}]
}

# Where NET may not put a wire centre (wall(L,i,j), L 2 or 3) or a via2 pair
# (fence(D,i,j), D h or v): each holds the nets in the way, "port" for a tile's
# landing. Returns the grid's bounds by layer and by via direction.
proc emq::route_map {net wall_name fence_name} {
    upvar 1 $wall_name wall $fence_name fence
    variable pieces
    variable width
    variable frame
    variable grid
    array unset wall
    array unset fence
    set height [expr {2.0 * $frame(height)}]
    set halves [jump_halves]
    set bounds [dict create]
    foreach {layer level} {metal2 2 metal3 3} {
        lassign [layer_rules $layer] key_width key_space
        set half [expr {[rule $key_width] / 2.0}]
        set space [rule $key_space]
        set edge [expr {$half + $space / 2.0}]
        dict set bounds $level [list [expr {int(ceil($edge / $grid - 1e-6))}] \
            [expr {int(ceil($edge / $grid - 1e-6))}] \
            [expr {int(floor(($width - $edge) / $grid + 1e-6))}] \
            [expr {int(floor(($height - $edge) / $grid + 1e-6))}]]
        lassign [dict get $halves $layer] along across
        foreach {direction reach_x reach_y} [list h $along $across v $across $along] {
            set edge_x [expr {$reach_x + $space / 2.0}]
            set edge_y [expr {$reach_y + $space / 2.0}]
            set box [list [expr {int(ceil($edge_x / $grid - 1e-6))}] [expr {int(ceil($edge_y / $grid - 1e-6))}] \
                [expr {int(floor(($width - $edge_x) / $grid + 1e-6))}] \
                [expr {int(floor(($height - $edge_y) / $grid + 1e-6))}]]
            if {[dict exists $bounds $direction]} {
                lassign [dict get $bounds $direction] a b c d
                lassign $box e f g h
                set box [list [expr {max($a, $e)}] [expr {max($b, $f)}] [expr {min($c, $g)}] [expr {min($d, $h)}]]
            }
            dict set bounds $direction $box
        }

        foreach piece $pieces {
            lassign $piece owner piece_layer x1 y1 x2 y2 kind
            if {$piece_layer ne $layer} {
                continue
            }
            if {$owner eq $net} {
                # Magic can't stack a via2 on a port's via1, which shares its met2
                if {$kind eq "port"} {
                    foreach {direction reach_x reach_y} [list h $along $across v $across $along] {
                        lassign [grid_span $x1 $y1 $x2 $y2 $reach_x $reach_y] i1 j1 i2 j2
                        for {set i $i1} {$i <= $i2} {incr i} {
                            for {set j $j1} {$j <= $j2} {incr j} {
                                lappend fence($direction,$i,$j) port
                            }
                        }
                    }
                }
                continue
            }
            set who [expr {$kind eq "port" ? "port" : $owner}]
            set reach [expr {$half + $space}]
            lassign [grid_span $x1 $y1 $x2 $y2 $reach $reach] i1 j1 i2 j2
            for {set i $i1} {$i <= $i2} {incr i} {
                for {set j $j1} {$j <= $j2} {incr j} {
                    lappend wall($level,$i,$j) $who
                }
            }
            foreach {direction reach_x reach_y} [list h $along $across v $across $along] {
                lassign [grid_span $x1 $y1 $x2 $y2 [expr {$reach_x + $space}] [expr {$reach_y + $space}]] i1 j1 i2 j2
                for {set i $i1} {$i <= $i2} {incr i} {
                    for {set j $j1} {$j <= $j2} {incr j} {
                        lappend fence($direction,$i,$j) $who
                    }
                }
            }
        }
    }
    return $bounds
}

# Walls around one of the net's own landings on LEVEL: a wire may leave the landing's
# core only straight across its edge, so that no sliver narrower than a wire is left
# between the two. With CLOSED set, the landing is walled all round, as another net's.
proc emq::own_walls {wall_name level rectangle closed} {
    upvar 1 $wall_name wall
    variable grid
    lassign [layer_rules [dict get {2 metal2 3 metal3} $level]] key_width key_space
    set half [expr {[rule $key_width] / 2.0}]
    set reach [expr {$half + [rule $key_space]}]
    lassign $rectangle x1 y1 x2 y2
    lassign [grid_span $x1 $y1 $x2 $y2 $reach $reach] i1 j1 i2 j2
    for {set i $i1} {$i <= $i2} {incr i} {
        set x [expr {$i * $grid}]
        set along_x [expr {$x >= $x1 + $half - 1e-6 && $x <= $x2 - $half + 1e-6}]
        for {set j $j1} {$j <= $j2} {incr j} {
            set y0 [expr {$j * $grid}]
            set along_y [expr {$y0 >= $y1 + $half - 1e-6 && $y0 <= $y2 - $half + 1e-6}]
            if {$closed || !($along_x || $along_y)} {
                lappend wall($level,$i,$j) port
            }
        }
    }
}

# met2 grid points in a terminal's core, where a wire lies wholly inside it
proc emq::terminal_points {rectangle bounds wall_name} {
    upvar 1 $wall_name wall
    variable grid
    set half [expr {[rule m2.width] / 2.0}]
    lassign $rectangle x1 y1 x2 y2
    set points {}
    for {set i [expr {int(ceil(($x1 + $half) / $grid - 1e-6))}]} {$i * $grid <= $x2 - $half + 1e-6} {incr i} {
        for {set j [expr {int(ceil(($y1 + $half) / $grid - 1e-6))}]} {$j * $grid <= $y2 - $half + 1e-6} {incr j} {
            if {![info exists wall(2,$i,$j)] && [inside $bounds 2 $i $j]} {
                lappend points "2,$i,$j"
            }
        }
    }
    return $points
}

# the nets in the way at one key of a wall or fence map
proc emq::blockers {array_name key} {
    upvar 1 $array_name map
    if {![info exists map($key)]} {
        return {}
    }
    return [lsort -unique $map($key)]
}

# The route of NET through its terminals (met2 rectangles), as a list of drawing
# steps {wire LAYER POINTS} and {jump X Y DIRECTION}, and the routed nets passed.
# With THROUGH unset, other routed nets are walls; set, they cost THROUGH_COST a step.
proc emq::route_search {net terminals through} {
    variable grid
    variable via_cost
    variable bend_cost
    variable step_cost
    variable through_cost
    set bounds [route_map $net base_wall fence]
    set steps {}
    set passed {}
    set landings {}
    array unset tree
    set joined [list [lindex $terminals 0]]

    foreach target [lrange $terminals 1 end] {
        array unset wall
        array set wall [array get base_wall]
        foreach pad $terminals {
            own_walls wall 2 $pad [expr {$pad ni $joined && $pad ne $target}]
        }
        foreach landing $landings {
            own_walls wall {*}$landing 0
        }
        if {[array size tree] == 0} {
            foreach point [terminal_points [lindex $terminals 0] $bounds wall] {
                set tree($point) 1
            }
            if {[array size tree] == 0} {
                error "route: net $net: its terminal [lindex $terminals 0] has no free grid point"
            }
        }
        lappend joined $target
        array unset aim
        foreach point [terminal_points $target $bounds wall] {
            set aim($point) 1
        }
        if {[array size aim] == 0} {
            error "route: net $net: the terminal $target has no free grid point"
        }

        # uniform-cost search from the tree over (layer, i, j, heading). Steps cost
        # least along each layer's direction, met2 up and down and met3 across, so
        # that the two layers cross rather than block each other; a turn adds
        # BEND_COST and a via pair costs VIA_COST.
        # The search is ordered by cost so far plus the grid distance to the target,
        # which never overestimates, so the first arrival is a cheapest one.
        set aim_i {}
        set aim_j {}
        foreach point [array names aim] {
            lassign [split $point ,] layer i j
            lappend aim_i $i
            lappend aim_j $j
        }
        lassign [span $aim_i] ai1 ai2
        lassign [span $aim_j] aj1 aj2
        array unset cost
        array unset from
        array unset bucket
        set reached ""
        set highest 0
        set level -1
        foreach point [array names tree] {
            lassign [split $point ,] layer i j
            set state "$point,-"
            set cost($state) 0
            set guess [expr {max(0, $ai1 - $i, $i - $ai2) + max(0, $aj1 - $j, $j - $aj2)}]
            lappend bucket($guess) $state
            if {$level < 0 || $guess < $level} {
                set level $guess
            }
            set highest [expr {max($highest, $guess)}]
        }
        while {$reached eq "" && $level <= $highest} {
            if {![info exists bucket($level)]} {
                incr level
                continue
            }
            set states $bucket($level)
            unset bucket($level)
            foreach state $states {
                lassign [split $state ,] layer i j heading
                set spent $cost($state)
                if {$spent + max(0, $ai1 - $i, $i - $ai2) + max(0, $aj1 - $j, $j - $aj2) != $level} {
                    continue
                }
                if {[info exists aim($layer,$i,$j)]} {
                    set reached $state
                    break
                }
                set moves {}
                foreach {di dj toward} {1 0 e -1 0 w 0 1 n 0 -1 s} {
                    set step [expr {[dict get $step_cost $layer,$toward] \
                        + ($heading eq "-" || $heading eq $toward ? 0 : $bend_cost)}]
                    lappend moves [list $layer [expr {$i + $di}] [expr {$j + $dj}] $toward $step \
                        "$layer,[expr {$i + $di}],[expr {$j + $dj}]" {}]
                }
                set choice [via_choice $bounds fence $i $j]
                if {$choice ne ""} {
                    lappend moves [list [expr {5 - $layer}] $i $j - $via_cost "" [lindex $choice 1]]
                }
                foreach move $moves {
                    lassign $move next_layer ni nj toward step key in_way
                    if {![inside $bounds $next_layer $ni $nj]} {
                        continue
                    }
                    if {$key ne ""} {
                        set in_way [blockers wall $key]
                    }
                    if {[llength $in_way] > 0} {
                        if {!$through || "port" in $in_way} {
                            continue
                        }
                        incr step $through_cost
                    }
                    set next "$next_layer,$ni,$nj,$toward"
                    set next_cost [expr {$spent + $step}]
                    if {![info exists cost($next)] || $cost($next) > $next_cost} {
                        set cost($next) $next_cost
                        set from($next) $state
                        set rank [expr {$next_cost + max(0, $ai1 - $ni, $ni - $ai2) + max(0, $aj1 - $nj, $nj - $aj2)}]
                        lappend bucket($rank) $next
                        if {$rank > $highest} {
                            set highest $rank
                        }
                    }
                }
            }
        }
        if {$reached eq ""} {
            error "route: net $net: no path to the terminal $target"
        }

        # back to the tree
        set chain [list $reached]
        while {[info exists from([lindex $chain end])]} {
            lappend chain $from([lindex $chain end])
        }
        set path {}
        foreach state $chain {
            lassign [split $state ,] layer i j
            set point "$layer,$i,$j"
            if {[lindex $path end] ne $point} {
                lappend path $point
            }
            set tree($point) 1
            if {[info exists wall($point)]} {
                foreach who [lsort -unique $wall($point)] {
                    if {$who ni $passed} {
                        lappend passed $who
                    }
                }
            }
        }
        lassign [route_steps $path fence $bounds] path_steps path_landings
        lappend steps {*}$path_steps
        lappend landings {*}$path_landings
        foreach step $path_steps {
            if {[lindex $step 0] eq "jump"} {
                lassign $step kind x y0 direction
                set i [expr {int(round($x / $grid))}]
                set j [expr {int(round($y0 / $grid))}]
                foreach who [blockers fence $direction,$i,$j] {
                    if {$who ni $passed} {
                        lappend passed $who
                    }
                }
            }
        }
    }
    return [list $steps $passed]
}

# the direction of a via2 pair at a grid point with the fewest nets in the way, and
# those nets; "" where neither direction fits in the cell
proc emq::via_choice {bounds fence_name i j} {
    upvar 1 $fence_name fence
    set best ""
    foreach direction {h v} {
        if {![inside $bounds $direction $i $j]} {
            continue
        }
        set in_way [blockers fence $direction,$i,$j]
        if {$best eq "" || [llength $in_way] < [llength [lindex $best 1]]} {
            set best [list $direction $in_way]
        }
    }
    return $best
}

# drawing steps of a path of grid points: straight wires, and a via2 pair at each
# change of layer, in the direction that fits; with the landings of those pairs
proc emq::route_steps {path fence_name bounds} {
    upvar 1 $fence_name fence
    variable grid
    set steps {}
    set landings {}
    set run {}
    set run_layer ""
    foreach point $path {
        lassign [split $point ,] layer i j
        set x [expr {$i * $grid}]
        set y0 [expr {$j * $grid}]
        if {$run_layer ne "" && $layer != $run_layer} {
            lappend steps [list wire [dict get {2 metal2 3 metal3} $run_layer] [route_corners $run]]
            set direction [lindex [via_choice $bounds fence $i $j] 0]
            lappend steps [list jump $x $y0 $direction]
            foreach piece [jump_pieces "" $x $y0 $direction] {
                lassign $piece owner layer_name x1 y1 x2 y2
                lappend landings [list [dict get {metal2 2 metal3 3} $layer_name] [list $x1 $y1 $x2 $y2]]
            }
            set run {}
        }
        set run_layer $layer
        lappend run $x $y0
    }
    lappend steps [list wire [dict get {2 metal2 3 metal3} $run_layer] [route_corners $run]]
    return [list $steps $landings]
}

# drop the points of a path that lie on a straight line between their neighbours; a
# single point stays as a wire of no length
proc emq::route_corners {points} {
    set count [expr {[llength $points] / 2}]
    if {$count == 1} {
        return [concat $points $points]
    }
    set kept [lrange $points 0 1]
    for {set k 1} {$k < $count - 1} {incr k} {
        lassign [lrange $points [expr {2 * $k - 2}] [expr {2 * $k + 3}]] xa ya xb yb xc yc
        if {!((abs($xa - $xb) < 1e-9 && abs($xb - $xc) < 1e-9) || (abs($ya - $yb) < 1e-9 && abs($yb - $yc) < 1e-9))} {
            lappend kept $xb $yb
        }
    }
    return [concat $kept [lrange $points end-1 end]]
}

# pieces of a route's drawing steps
proc emq::step_pieces {net steps} {
    set result {}
    foreach step $steps {
        if {[lindex $step 0] eq "wire"} {
            lappend result {*}[wire_pieces $net [lindex $step 1] [lindex $step 2]]
        } else {
            lassign $step kind x y0 direction
            foreach piece [jump_pieces $net $x $y0 $direction] {
                lappend result $piece
            }
        }
    }
    return $result
}

# Route every net of the top cell, in the order given, from compound_top's terminals,
# and paint the result. RETRIES bounds how many times a net may take up others.
proc emq::route_nets {terminals order {retries 40}} {
    variable pieces
    variable routes
    set rectangles [port_rectangles $terminals]
    dict for {net spots} $rectangles {
        foreach spot $spots {
            keep $net metal2 {*}$spot port
        }
    }
    set missing {}
    dict for {net spots} $rectangles {
        if {$net ni $order && [llength $spots] > 1} {
            lappend missing $net
        }
    }
    if {[llength $missing] > 0} {
        error "route_nets: nets with ports on several tiles are not in the order: [join $missing {, }]"
    }
    foreach net $order {
        if {![dict exists $rectangles $net]} {
            error "route_nets: no tile has a port on $net"
        }
    }

    array unset routes
    set queue $order
    set taken 0
    while {[llength $queue] > 0} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set ends [dict get $rectangles $net]
        if {[info exists ::env(EMQ_ROUTE_TRACE)]} {
            puts "emq: route $net ([llength $queue] waiting, $taken taken up)"
        }
        if {[catch {route_search $net $ends 0} found]} {
            if {![string match "route: *" $found]} {
                error $found $::errorInfo
            }
            if {[incr taken] > $retries} {
                route_paint $order
                error "route_nets: $net is still unrouted after $retries nets were taken up: $found"
            }
            lassign [route_search $net $ends 1] steps passed
            foreach other $passed {
                if {$other eq "port" || ![info exists routes($other)]} {
                    continue
                }
                unset routes($other)
                set kept {}
                foreach piece $pieces {
                    if {[lindex $piece 0] ne $other || [lindex $piece 6] eq "port"} {
                        lappend kept $piece
                    }
                }
                set pieces $kept
                lappend queue $other
            }
            set found [route_search $net $ends 0]
        }
        lassign $found steps
        set routes($net) $steps
        lappend pieces {*}[step_pieces $net $steps]
    }

    route_paint $order
    return $taken
}

proc emq::route_paint {order} {
    variable routes
    foreach net $order {
        if {![info exists routes($net)]} {
            continue
        }
        foreach step $routes($net) {
            if {[lindex $step 0] eq "wire"} {
                lassign $step kind layer points
                lassign [layer_rules $layer] key_width
                path $layer [rule $key_width] $points
            } else {
                lassign $step kind x y0 direction
                via2_pair $x $y0 $direction
            }
        }
    }
}

# Fill the gaps narrower than the layer's spacing between two pieces of one net, which
# a route leaves where it turns back beside itself or beside a via landing.
proc emq::notch_fill {} {
    set fills {}
    foreach pair [layer_pairs] {
        lassign $pair net_a layer ax1 ay1 ax2 ay2 net_b bx1 by1 bx2 by2 space
        if {$net_a ne $net_b} {
            continue
        }
        set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
        set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
        if {max($gap_x, $gap_y) <= 1e-6 || max($gap_x, $gap_y) >= $space - 1e-6} {
            continue
        }
        set x1 [expr {$gap_x > 0 ? min($ax2, $bx2) : max($ax1, $bx1)}]
        set x2 [expr {$gap_x > 0 ? max($ax1, $bx1) : min($ax2, $bx2)}]
        set y1 [expr {$gap_y > 0 ? min($ay2, $by2) : max($ay1, $by1)}]
        set y2 [expr {$gap_y > 0 ? max($ay1, $by1) : min($ay2, $by2)}]
        lappend fills [list $net_a $layer $x1 $y1 $x2 $y2]
    }
    foreach fill $fills {
        lassign $fill net layer x1 y1 x2 y2
        paint $layer $x1 $y1 $x2 $y2
        keep $net $layer $x1 $y1 $x2 $y2
    }
    return [llength $fills]
}

# Every pair of kept pieces of two nets on one layer must keep the layer's adopted
# spacing, and every piece half that spacing from the cell's edges. Returns a list of
# the faults found.
proc emq::route_check {} {
    variable pieces
    variable width
    variable frame
    set faults {}
    set top [expr {2.0 * $frame(height)}]
    foreach piece $pieces {
        lassign $piece net layer x1 y1 x2 y2
        lassign [layer_rules $layer] key_width key_space
        set edge [expr {[rule $key_space] / 2.0}]
        if {$x1 < $edge - 1e-6 || $y1 < $edge - 1e-6 || $x2 > $width - $edge + 1e-6 || $y2 > $top - $edge + 1e-6} {
            lappend faults [format "%s %s at %.3f %.3f %.3f %.3f is within %.3f of the cell edge" \
                $net $layer $x1 $y1 $x2 $y2 $edge]
        }
    }
    foreach pair [layer_pairs] {
        lassign $pair net_a layer ax1 ay1 ax2 ay2 net_b bx1 by1 bx2 by2 space
        if {$net_a eq $net_b} {
            continue
        }
        set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
        set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
        set distance [expr {sqrt($dx * $dx + $dy * $dy)}]
        if {$distance < $space - 1e-6} {
            lappend faults [format "%s and %s on %s are %.3f apart at %.3f %.3f (need %.3f)" \
                $net_a $net_b $layer $distance [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] $space]
        }
    }
    return $faults
}

# every pair of kept pieces on one layer, as {net_a layer ax1 ay1 ax2 ay2 net_b bx1 by1
# bx2 by2 space}, with the layer's adopted spacing
proc emq::layer_pairs {} {
    variable pieces
    set pairs {}
    set count [llength $pieces]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pieces $i] net_a layer_a ax1 ay1 ax2 ay2
        lassign [layer_rules $layer_a] key_width key_space
        set space [rule $key_space]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $pieces $j] net_b layer_b bx1 by1 bx2 by2
            if {$layer_a eq $layer_b} {
                lappend pairs [list $net_a $layer_a $ax1 $ay1 $ax2 $ay2 $net_b $bx1 $by1 $bx2 $by2 $space]
            }
        }
    }
    return $pairs
}
