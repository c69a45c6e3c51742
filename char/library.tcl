# emq characteriser: the library's cells, table grids and measurement points

namespace eval char {
    variable library emq

    # Input transitions span what the kit's hd cells give, 0.01 to 1.5 ns, and loads the
    # kit's drive-1 range, 0.5 to 69.6 fF; both are log-spaced over five points, which
    # keeps the kit's end points and drops two of its seven.
    variable slews {0.01 0.035 0.1225 0.4287 1.5}
    variable loads {0.0005 0.00172 0.0059 0.0203 0.0696}

    # thresholds, in percent of the supply
    variable delay_threshold 50
    variable slew_lower 20
    variable slew_upper 80

    # Each cell: inputs, outputs with their Liberty functions, the time its slowest output
    # takes to come within 2% of a rail after the input ramp ends (ns at tt, at no load,
    # and ns per pF of load), and the largest time step that holds its fastest edges.
    variable cells {
        emq_xnx2_1 {
            inputs {A B}
            outputs {X "A^B" X_N "!(A^B)"}
            settle {0.25 55}
            step 0.005
        }
        emq_xnx2b_1 {
            inputs {A B}
            outputs {X "A^B" X_N "!(A^B)"}
            settle {0.5 60}
            step 0.005
        }
        emq_mux2_1 {
            inputs {A0 A1 S}
            outputs {Y "!(S&A1 | !S&A0)"}
            settle {0.25 35}
            step 0.005
        }
        emq_cmp42_1 {
            inputs {X1 X2 X3 X4 CIN}
            outputs {
                S "X1^X2^X3^X4^CIN"
                C "(X1^X2^X3^X4)&CIN | !(X1^X2^X3^X4)&X4"
                COUT "(X1^X2)&X3 | !(X1^X2)&X1"
            }
            settle {1.1 35}
            step 0.01
        }
    }

    # windows stretch by this factor away from the typical corner
    variable slow_factor 1.8
}

proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no cell $name in the characteriser's table"
    }
    return [dict get $cells $name]
}

# time for the outputs to settle after a ramp, in ns
proc char::settle_time {name corner load} {
    variable slow_factor
    lassign [dict get [cell $name] settle] base per_load
    set settle [expr {$base + $per_load * $load}]
    if {[dict get $corner process] ne "tt"} {
        set settle [expr {$slow_factor * $settle}]
    }
    return $settle
}
