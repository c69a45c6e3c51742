# QA pin-access check: for each signal pin, the track crossings where a via from the
# pin's layer lands inside the pin and clear of other nets on the layer above

# Signal pins are those that the cell's LEF does not give USE POWER or GROUND; the GDS
# carries no pin use. Raises an error when no LEF macro was read for the cell.
proc qa::signal_pins {cell} {
    if {![dict exists $cell uses]} {
        error "no LEF macro gives the use of its pins"
    }
    set pins {}
    foreach pin [dict get $cell pins] {
        set use ""
        if {[dict exists $cell uses $pin]} {
            set use [dict get $cell uses $pin]
        }
        if {$use ni {POWER GROUND}} {
            lappend pins $pin
        }
    }
    return $pins
}

# shapes of LEF layer LAYER that carry a label of PIN, as one list of rectangles
proc qa::carriers {cell pin layer} {
    variable layer_map
    set entry [dict get $layer_map $layer]
    if {[dict exists $entry mask]} {
        set rects [dict get $cell masks [dict get $entry mask]]
    } else {
        set rects [dict get $cell paint [dict get $entry paint]]
    }
    set labels {}
    foreach label [dict get $cell labels] {
        lassign $label text type rect
        if {$text eq $pin && $type eq [dict get $entry label]} {
            lappend labels $rect
        }
    }
    set carried {}
    if {[llength $labels] == 0} {
        return $carried
    }
    foreach component [components $rects] {
        set held 0
        foreach piece $component {
            foreach label $labels {
                if {[rects_meet $piece $label]} {
                    set held 1
                }
            }
        }
        if {$held} {
            lappend carried {*}$component
        }
    }
    return $carried
}

# track positions of a layer inside [low, high]: offset + k pitch
proc qa::track_positions {offset pitch low high} {
    set positions {}
    set k [expr {int(ceil(double($low - $offset) / $pitch))}]
    for {set at [expr {$offset + $k * $pitch}]} {$at <= $high} {incr at $pitch} {
        lappend positions $at
    }
    return $positions
}

# Access points on SHAPES: crossings of XS and YS where one of VIAS has its lower
# rectangle inside SHAPES and its upper one at least the LEF spacing of UPPER from each
# of BLOCKERS. Returns {x y via} for each point.
proc qa::access_points {tech shapes vias upper blockers xs ys} {
    set points {}
    if {[llength $shapes] == 0} {
        return $points
    }
    foreach x $xs {
        foreach y $ys {
            foreach via $vias {
                lassign $via name lower landing
                if {![covered [translate $lower $x $y] $shapes]} {
                    continue
                }
                set landing [translate $landing $x $y]
                set clear 1
                foreach blocker $blockers {
                    set width [expr {max([narrow_side $landing], [narrow_side $blocker])}]
                    if {[gap $landing $blocker] < [spacing $tech $upper $width]} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    lappend points [list $x $y $name]
                    break
                }
            }
        }
    }
    return $points
}

# every access point of PIN, on its li1 shapes through L1M1 and on its met1 shapes
# through M1M2, once each
proc qa::pin_points {cell limits pin} {
    set tech [dict get $limits tech]
    set tracks [dict get $limits tracks]
    lassign [dict get $cell boundary] x1 y1 x2 y2
    lassign [dict get $tracks met1] - - y_offset y_pitch
    set ys [track_positions $y_offset $y_pitch $y1 $y2]
    if {![dict exists $cell blockers $pin]} {
        error "no other-net shapes were read for pin $pin"
    }
    set blockers [dict get $cell blockers $pin]

    set found [dict create]
    foreach {layer cut upper mask} {li1 mcon met1 MET1 met1 via met2 MET2} {
        lassign [dict get $tracks [expr {$layer eq "li1" ? "li1" : "met2"}]] x_offset x_pitch
        set xs [track_positions $x_offset $x_pitch $x1 $x2]
        set shapes [carriers $cell $pin $layer]
        set vias [vias_between $tech $layer $cut $upper]
        foreach point [access_points $tech $shapes $vias $upper [dict get $blockers $mask] $xs $ys] {
            lassign $point x y
            if {![dict exists $found "$x $y"]} {
                dict set found "$x $y" $point
            }
        }
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 [dict values $found]]]
}

proc qa::pin_access {cell limits} {
    variable access_points_required
    set limit "at least $access_points_required"
    if {![dict exists $cell uses]} {
        return [list [item fail pins "no LEF macro gives the use of its pins" $limit]]
    }
    set pins [signal_pins $cell]
    if {[llength $pins] == 0} {
        return [list [item n/a pins "no signal pin; supply pins [join [dict get $cell pins] {, }]" $limit]]
    }
    set items {}
    foreach pin $pins {
        set points [pin_points $cell $limits $pin]
        set count [llength $points]
        set listed [join [lmap point $points {
            lassign $point x y via
            format "(%s, %s) %s" [um $x] [um $y] $via
        }] ", "]
        set measured [expr {$count == 1 ? "1 point" : "$count points"}]
        if {$count > 0} {
            append measured ": $listed"
        }
        set verdict [expr {$count >= $access_points_required ? "pass" : "fail"}]
        lappend items [item $verdict "pin $pin" $measured $limit]
    }
    return $items
}

# least and greatest access count over the pins, for the summary
proc qa::pin_access_extremes {items} {
    set pairs {}
    foreach item $items {
        lassign $item verdict name measured
        if {[regexp {^pin (\S+)$} $name -> pin] && [regexp {^(\d+) points?} $measured -> count]} {
            lappend pairs [list $pin $count]
        }
    }
    if {[llength $pairs] == 0} {
        return ""
    }
    lassign [extremes $pairs] least_pin least greatest_pin greatest
    return "least $least ($least_pin), greatest $greatest ($greatest_pin) access points"
}
