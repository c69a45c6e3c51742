# QA kit geometry: rectangles {x1 y1 x2 y2} in integer nanometres

namespace eval qa {}

proc qa::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc qa::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# closed rectangles that share area or a stretch of edge; a corner alone is no contact
proc qa::rects_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

# closed rectangles with any point in common, a label's point included
proc qa::rects_meet {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc qa::translate {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# shapes of one layer: the connected groups of its rectangles
proc qa::components {rects} {
    set count [llength $rects]
    set keyed {}
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
        lappend keyed [list [lindex $rects $i 0] $i]
    }
    set order [lmap pair [lsort -integer -index 0 $keyed] {lindex $pair 1}]

    # sweep in x: a rectangle can only touch those that start before it ends
    for {set m 0} {$m < $count} {incr m} {
        set i [lindex $order $m]
        set a [lindex $rects $i]
        set right [lindex $a 2]
        for {set n [expr {$m + 1}]} {$n < $count} {incr n} {
            set j [lindex $order $n]
            set b [lindex $rects $j]
            if {[lindex $b 0] > $right} {
                break
            }
            if {[rects_touch $a $b]} {
                set root_i [qa::root parent $i]
                set root_j [qa::root parent $j]
                if {$root_i != $root_j} {
                    set parent($root_i) $root_j
                }
            }
        }
    }

    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [qa::root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc qa::root {parent_name index} {
    upvar 1 $parent_name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# what is left of rectangle A after taking B away, as up to four rectangles
proc qa::subtract {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2 || $bx2 <= $ax1 || $by1 >= $ay2 || $by2 <= $ay1} {
        return [list $a]
    }
    set pieces {}
    if {$by1 > $ay1} {lappend pieces [list $ax1 $ay1 $ax2 $by1]}
    if {$by2 < $ay2} {lappend pieces [list $ax1 $by2 $ax2 $ay2]}
    set low [expr {max($ay1, $by1)}]
    set high [expr {min($ay2, $by2)}]
    if {$bx1 > $ax1} {lappend pieces [list $ax1 $low $bx1 $high]}
    if {$bx2 < $ax2} {lappend pieces [list $bx2 $low $ax2 $high]}
    return $pieces
}

# rectangle RECT lies wholly inside the union of REGION's rectangles
proc qa::covered {rect region} {
    set left [list $rect]
    foreach piece $region {
        if {![rects_meet $rect $piece]} {
            continue
        }
        set next {}
        foreach part $left {
            lappend next {*}[subtract $part $piece]
        }
        set left $next
        if {[llength $left] == 0} {
            return 1
        }
    }
    return [expr {[llength $left] == 0}]
}

# Euclidean gap between two rectangles, 0 where they meet
proc qa::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

proc qa::narrow_side {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {min($x2 - $x1, $y2 - $y1)}]
}

# least and greatest of {name value} pairs: {least_name least greatest_name greatest}
proc qa::extremes {pairs} {
    if {[llength $pairs] == 0} {
        error "no values to compare"
    }
    lassign [lindex $pairs 0] least_name least
    set greatest_name $least_name
    set greatest $least
    foreach pair $pairs {
        lassign $pair name value
        if {![string is double -strict $value]} {
            error "'$value' of $name is not a number"
        }
        if {$value < $least} {
            set least $value
            set least_name $name
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_name $name
        }
    }
    return [list $least_name $least $greatest_name $greatest]
}
