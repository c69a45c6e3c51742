# QA grid check: origin, width in sites, height in rows, pins and labels on the
# manufacturing grid

proc qa::grid {cell limits gds} {
    set name [dict get $cell name]
    lassign [dict get $limits site] site_width row_height
    set site [dict get $limits site_name]
    set grid [dict get $limits tech grid]
    set items {}
    if {![dict exists $gds structures $name]} {
        error "the GDS has no structure $name"
    }

    # the boundary as the GDS holds it, in nm, before Magic's reader snaps it
    set metres [dict get $gds metres]
    set xs {}
    set ys {}
    foreach element [dict get $gds structures $name] {
        if {"[dict get $element layer]/[dict get $element datatype]" in [dict get $limits bound_pairs]
                && [dict get $element kind] ne "text"} {
            foreach {x y} [dict get $element xy] {
                lappend xs [expr {$x * $metres * 1e9}]
                lappend ys [expr {$y * $metres * 1e9}]
            }
        }
    }
    if {[llength $xs] == 0} {
        set limit "a boundary shape on [join [dict get $limits bound_pairs] {, }]"
        return [list [item fail boundary "none in the GDS structure" $limit]]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set y1 [tcl::mathfunc::min {*}$ys]
    set x2 [tcl::mathfunc::max {*}$xs]
    set y2 [tcl::mathfunc::max {*}$ys]

    set verdict [expr {abs($x1) < 1e-6 && abs($y1) < 1e-6 ? "pass" : "fail"}]
    lappend items [item $verdict origin "[qa::um_exact $x1] [qa::um_exact $y1] um" "0.000 0.000 um"]

    set width [expr {$x2 - $x1}]
    set sites [expr {$width / $site_width}]
    set verdict [expr {$width > 0 && abs($sites - round($sites)) < 1e-6 ? "pass" : "fail"}]
    lappend items [item $verdict width "[qa::um_exact $width] um, [qa::count_text $sites site]" \
        "a whole number of [um $site_width] um $site sites"]

    set height [expr {$y2 - $y1}]
    set rows [expr {$height / $row_height}]
    set verdict [expr {$height > 0 && abs($rows - round($rows)) < 1e-6 ? "pass" : "fail"}]
    lappend items [item $verdict height "[qa::um_exact $height] um, [qa::count_text $rows row]" \
        "a whole number of [um $row_height] um $site rows"]

    # labels and pin shapes
    set texts {}
    set shapes {}
    foreach element [dict get $gds structures $name] {
        if {[dict get $element kind] eq "text"} {
            lappend texts $element
        } elseif {[dict get $element kind] in {boundary box path}
                && "[dict get $element layer]/[dict get $element datatype]" in [dict get $limits pin_pairs]} {
            lappend shapes $element
        }
    }
    set limit "on the [um $grid] um manufacturing grid, each label in a pin shape"
    set owned {}
    foreach pin [dict get $cell pins] {
        set points {}
        set count_labels 0
        set count_shapes 0
        set loose ""
        foreach text $texts {
            if {[dict get $text text] ne $pin} {
                continue
            }
            incr count_labels
            lappend points {*}[dict get $text xy]
            set index 0
            set held 0
            foreach shape $shapes {
                if {[gds_holds $shape [dict get $text xy]]} {
                    if {$index ni $owned} {
                        lappend owned $index
                    }
                    incr count_shapes
                    set held 1
                    lappend points {*}[shape_points $shape]
                }
                incr index
            }
            if {!$held && $loose eq ""} {
                lassign [dict get $text xy] x y
                set loose [format "label at (%.4f, %.4f) um outside every pin shape" \
                    [expr {$x * $metres * 1e6}] [expr {$y * $metres * 1e6}]]
            }
        }
        if {$count_labels == 0} {
            lappend items [item fail "pin $pin" "no label $pin in the GDS structure" $limit]
            continue
        }
        set off [off_grid $points $metres $grid]
        set measured "labels $count_labels, pin shapes $count_shapes"
        if {$off ne ""} {
            lappend items [item fail "pin $pin" "$measured, point $off off the grid" $limit]
        } elseif {$loose ne ""} {
            lappend items [item fail "pin $pin" "$measured, $loose" $limit]
        } else {
            lappend items [item pass "pin $pin" "$measured, every point on the grid" $limit]
        }
    }

    # pin shapes that hold no pin's label
    set points {}
    set index 0
    set count 0
    foreach shape $shapes {
        if {$index ni $owned} {
            incr count
            lappend points {*}[shape_points $shape]
        }
        incr index
    }
    if {$count > 0} {
        set off [off_grid $points $metres $grid]
        set verdict [expr {$off eq "" ? "pass" : "fail"}]
        set measured [expr {$off eq "" ? "$count shapes, every point on the grid" : "$count shapes, point $off off the grid"}]
        lappend items [item $verdict "unlabelled pin shapes" $measured "on the [um $grid] um manufacturing grid"]
    }
    return $items
}

# nm to um, with a fourth decimal only where the value needs it
proc qa::um_exact {value} {
    set text [format %.4f [expr {$value / 1000.0}]]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}

# a count of NOUNs, "1 row" and "2 rows" or "3.011 sites"
proc qa::count_text {value noun} {
    if {abs($value - round($value)) < 1e-9} {
        set value [expr {int(round($value))}]
        return [expr {$value == 1 ? "1 $noun" : "$value ${noun}s"}]
    }
    return [format "%.3f %ss" $value $noun]
}

# The points that fix a shape's edges: a path's edges lie half its width either side of
# its centre line, and its ends at most that far past its end points, so they are on
# the grid when its points and its half width are.
proc qa::shape_points {shape} {
    set points [dict get $shape xy]
    if {[dict get $shape kind] ne "path"} {
        return $points
    }
    set half [expr {abs([dict get $shape width]) / 2.0}]
    set edges {}
    foreach {x y} $points {
        lappend edges [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    return [concat $points $edges]
}

# the shape's bounding box holds the point (x y)
proc qa::gds_holds {shape point} {
    lassign $point x y
    set xs {}
    set ys {}
    foreach {px py} [shape_points $shape] {
        lappend xs $px
        lappend ys $py
    }
    if {[llength $xs] == 0} {
        return 0
    }
    return [expr {$x >= [tcl::mathfunc::min {*}$xs] && $x <= [tcl::mathfunc::max {*}$xs]
        && $y >= [tcl::mathfunc::min {*}$ys] && $y <= [tcl::mathfunc::max {*}$ys]}]
}

# the first point of a flat x y list that is off the grid, as "(x, y) um", or ""
proc qa::off_grid {points metres grid} {
    foreach {x y} $points {
        foreach value [list $x $y] {
            set steps [expr {$value * $metres * 1e9 / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                return [format "(%.4f, %.4f) um" [expr {$x * $metres * 1e6}] [expr {$y * $metres * 1e6}]]
            }
        }
    }
    return ""
}
