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
    # and ns per pF of load), and the largest time step that holds its fastest edges. An
    # output's max_capacitance is the largest load of the grid unless the cell lowers it. A
    # flip-flop adds its Liberty ff group and the nets of both latches with the state each
    # holds once the master has passed it on. With SET_B and RESET_B high both states are
    # stable, so every run of a flip-flop starts from an operating point that a .nodeset
    # on those nets steers; a master that is open follows D regardless.
    variable cells {
        emq_xnx2_1 {
            inputs {A B}
            outputs {X "A^B" X_N "!(A^B)"}
            settle {0.25 55}
            step 0.005
            max_load {X 0.0059}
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
        emq_dfbbp_1 {
            inputs {CLK D RESET_B SET_B}
            outputs {Q IQ Q_N IQ_N}
            flop {
                clocked_on CLK next_state D clear !RESET_B preset !SET_B
                clear_preset_var1 L clear_preset_var2 L
            }
            storage {S IQ S_N IQ_N M IQ M_N IQ_N}
            settle {0.6 55}
            step 0.005
        }
    }

    # Constraints and pulse widths are tabled over three transitions, the ends and the
    # centre of the delay grid, at the smallest load.
    variable constraint_slews {0.01 0.1225 1.5}

    # The criterion of every constraint search: the outputs settle within 10% of their
    # rails, an output that stays never strays 10% from its rail, one that moves crosses
    # half the supply once, and each moving output's delay from its edge is under 1% above
    # the reference run's, in which the edges are far apart. On one setup entry of the
    # kit's dfbbp_1, sign-off's arcs check put the cell's failure between 205 and 250 ps,
    # and this criterion puts it at 212 ps.
    variable pushout 0.01
    variable glitch 0.1

    # Each search runs a reference and both ends of its bracket, then scans the bracket in
    # 8 parts from the fail end and bisects the first part that ends working, 8 steps in
    # all counting the scan as 3. Offsets are positive on the safe side. The pass end lies
    # half the two ramps and a margin past coinciding edges, since the output's delay still
    # feels the tail of a slow edge; the fail end lies 35% of the ramps and a margin short
    # of them, which covers inputs that switch anywhere from 15% to 85% of the supply. A
    # width's bracket runs from no pulse to 40% of its two ramps and a margin. The
    # resolution, 2 ps and 3.4 ps for each ns of ramp, grows with the bracket, so that the
    # steps reach it; margins and resolution stretch at the slow corner like the windows.
    variable search_steps 8
    variable search_scan 8

    # Sign-off runs each constraint again 30% short of its value, where the cell must fail,
    # so near zero the last bracket must be narrower than the 30%. After the steps above,
    # a search halves its bracket again, at most 8 times, until it is within a tenth of
    # the value or 0.5 ps.
    variable search_near_zero 0.1
    variable search_floor 0.0005
    variable search_extra_steps 8
    variable search_spread {pass 0.5 fail 0.35 width 0.4}
    variable search_margin {pass 0.3 fail 0.2 width 0.5}
    variable search_resolution {0.002 0.0034}
    variable search_step 0.02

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

# An output's max_capacitance in pF. X of emq_xnx2_1 is joined to A and B by pass gates,
# so its load hangs on the driver of A or B, which the tables take as an ideal source and
# the pin capacitance leaves out. With 5.9 fF on X a register path through the cell still
# captures right at the period that OpenSTA gives (benches/register_path.tcl), and with
# 20.3 fF it does not.
proc char::max_load {name output} {
    variable loads
    set cell [cell $name]
    if {![dict exists $cell outputs $output]} {
        error "$name has no output $output"
    }
    if {![dict exists $cell max_load $output]} {
        return [lindex $loads end]
    }
    set limit [dict get $cell max_load $output]
    if {![string is double -strict $limit] || $limit < [lindex $loads 0] || $limit > [lindex $loads end]} {
        error "$name: max_capacitance '$limit' of $output lies outside the load grid"
    }
    return $limit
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
