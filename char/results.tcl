# emq characteriser: the values that a deck echoes

namespace eval char {}

# Reads the "emq point", "emq value" and "emq done" lines of one ngspice output into a
# dict of point and a dict of measure and value. Stops on a measure that printed no
# number, a value outside a point, a repeated point and a run with no "emq done".
proc char::read_results {path} {
    if {![file readable $path]} {
        error "no results at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set points {}
    set point ""
    set done 0
    foreach line [split $text \n] {
        if {![string match "emq *" $line]} {
            continue
        }
        if {$done} {
            error "$path: '$line' follows emq done"
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 1] {
            point {
                set point [lrange $fields 2 end]
                if {[llength $point] == 0} {
                    error "$path: a point with no name"
                }
                if {[dict exists $points $point]} {
                    error "$path: point '$point' appears twice"
                }
                dict set points $point {}
            }
            value {
                if {$point eq ""} {
                    error "$path: '$line' comes before any point"
                }
                set measure [lindex $fields 2]
                set value [lindex $fields 3]
                if {[llength $fields] != 4 || ![string is double -strict $value]} {
                    error "$path: measure $measure at point '$point' failed or is garbled ('$line')"
                }
                dict set points $point $measure $value
            }
            done {
                set done 1
            }
            default {
                error "$path: unknown line '$line'"
            }
        }
    }
    if {!$done} {
        error "$path: the run ended before emq done, so its results are incomplete"
    }
    return $points
}

# one value, which must be there
proc char::value {results point measure path} {
    if {![dict exists $results $point]} {
        error "$path: no point '$point'"
    }
    if {![dict exists $results $point $measure]} {
        error "$path: no measure $measure at point '$point'"
    }
    return [dict get $results $point $measure]
}
