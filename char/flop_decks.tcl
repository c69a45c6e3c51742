# emq characteriser: ngspice decks of a flip-flop

namespace eval char {}

proc char::is_flop {name} {
    return [dict exists [cell $name] flop]
}

# Decks of a flip-flop: one for the clock's arcs, one for each asynchronous pin's arcs,
# one for its states, and one for each kind of constraint search
proc char::flop_parts {name} {
    set pins [flop_pins [cell $name]]
    return [concat [dict get $pins clock] [dict keys [dict get $pins controls]] \
        states setup hold recovery removal width]
}

# Nets of the cell's subcircuit, from its device lines
proc char::netlist_nets {netlist name} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase "\n\\.subckt\\s+$name\\s\[^\n\]*\n(.*?)\n\\.ends" "\n$text" -> body]} {
        error "$netlist has no subcircuit $name"
    }
    set nets {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*([mxcr])\S*\s+(.*)$} $line -> kind rest]} {
            set fields [regexp -all -inline {\S+} $rest]
            set count [expr {[string equal -nocase $kind m] || [string equal -nocase $kind x] ? 4 : 2}]
            foreach net [lrange $fields 0 [expr {$count - 1}]] {
                dict set nets [string tolower $net] 1
            }
        }
    }
    return [dict keys $nets]
}

# Header of a flip-flop deck: the supply, the cell, a load on each output, and the
# .nodeset that puts both latches in the state of the parameter 'stored'
proc char::flop_header {title name corner netlist sources} {
    variable loads
    set cell [cell $name]
    set ports [netlist_ports $netlist $name]
    set nets [netlist_nets $netlist $name]
    set lines [deck_header $title $netlist $corner]
    lappend lines ".param vdd=[dict get $corner vdd] stored=0 load=[lindex $loads 0]p offset=0"
    lappend lines "VSUPPLY vdd 0 {vdd}" {*}$sources [instance $name $ports]
    foreach output [dict keys [dict get $cell outputs]] {
        lappend lines "CLOAD_$output $output 0 {load}"
    }
    set settings {}
    dict for {net function} [dict get $cell storage] {
        if {[string tolower $net] ni $nets} {
            error "$netlist: $name has no net $net to hold its state"
        }
        set level [dict get {IQ stored IQ_N (1-stored)} $function]
        lappend settings "v(XCELL.$net)={$level*vdd}"
    }
    lappend lines ".nodeset [join $settings]"
    return $lines
}

# A source with several edges: 'start' is its level at first, and each time parameter is
# the start of a full-swing ramp of 'ramp_PIN' to the other rail.
proc char::edge_source {pin start times} {
    set level $start
    set points [list 0 "{$level*vdd}"]
    foreach time $times {
        lappend points "{$time}" "{$level*vdd}"
        set level [expr {1 - $level}]
        lappend points "{$time+ramp_$pin}" "{$level*vdd}"
    }
    return "V$pin $pin 0 pwl([join $points])"
}

# Windows of one grid point of an edge deck, each a name, the pin whose ramp starts it,
# its start and end in ns, and whether outputs move in it. An output that moves needs
# its load's settling time; otherwise only the cell's inner nets settle. The pin's own
# edges, in which no output moves, do not hang on the load, so above the smallest load
# the run ends with the last window in which outputs move.
proc char::flop_windows {name corner plan slew load} {
    variable slews
    variable loads
    set ramp [expr {$slew / (($char::slew_upper - $char::slew_lower) / 100.0)}]
    set moving [expr {$ramp + [settle_time $name $corner $load]}]
    set still [expr {$ramp + [settle_time $name $corner [lindex $loads 0]]}]
    set data_ramp [expr {[lindex $slews 0] / (($char::slew_upper - $char::slew_lower) / 100.0)}]
    set last 0
    set count 0
    foreach {window pin moves} $plan {
        incr count
        if {$moves || $load == [lindex $loads 0]} {
            set last $count
        }
    }
    set time 0.1
    set windows {}
    foreach {window pin moves} [lrange $plan 0 [expr {3 * $last - 1}]] {
        if {$pin ne [lindex $plan 1]} {
            set length [expr {$data_ramp + [settle_time $name $corner [lindex $loads 0]]}]
        } elseif {$moves} {
            set length $moving
        } else {
            set length $still
        }
        lappend windows [dict create name $window pin $pin start $time end [expr {$time + $length}] moves $moves]
        set time [expr {$time + $length}]
    }
    return $windows
}

# The clock deck's plan: a capture of each level, with the data changing while the clock
# is low between them, and then the clock's own edges, in which no output moves
proc char::clock_plan {name} {
    set pins [flop_pins [cell $name]]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    return [list capture_high $clock 1 own_fall_high $clock 0 data $data 0 capture_low $clock 1 \
        own_fall_low $clock 0 own_rise_low $clock 0 own_fall_low_again $clock 0]
}

# The plan of an asynchronous pin's deck: it asserts and moves the outputs, releases,
# and asserts again with the outputs already where it puts them
proc char::control_plan {pin} {
    return [list assert $pin 1 release $pin 0 own_assert $pin 0]
}

# Measures of an output that moves in a window: delay from the pin's edge, transition,
# and level at the window's end
proc char::window_measures {window pin edge output going vdd} {
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    set middle [expr {$vdd * $delay_threshold / 100.0}]
    set from [expr {$vdd * ($going eq "rise" ? $slew_lower : $slew_upper) / 100.0}]
    set to [expr {$vdd * ($going eq "rise" ? $slew_upper : $slew_lower) / 100.0}]
    set start [dict get $window start]
    set key [string tolower "${output}_$going"]
    return [list \
        "meas tran delay_$key trig v($pin) val=$middle $edge=1 td=[ns $start] targ v($output) val=$middle $going=1 td=[ns $start]" \
        "meas tran slew_$key trig v($output) val=$from $going=1 td=[ns $start] targ v($output) val=$to $going=1 td=[ns $start]" \
        "meas tran level_$key find v($output) at=[ns [expr {[dict get $window end] - 0.001}]]"]
}

# Edge deck of a flip-flop: for the clock, at every grid point a capture of each level
# and the clock's own edges; for an asynchronous pin, in every state of the clock and
# data, the pin asserting from the other state and its own edges. Each output's delay,
# transition and level are measured where it moves, and the supply's charge in every
# window. The time step is the cell's own at every ramp, since the outputs switch
# sharply after a slow clock too: at 14 ps, a 36 ps transition of the kit's flip-flop
# read 2 ps slow.
proc char::flop_edge_deck {name corner netlist part} {
    variable slews
    variable loads
    set cell [cell $name]
    set pins [flop_pins $cell]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set controls [dict get $pins controls]
    set vdd [dict get $corner vdd]

    if {$part eq $clock} {
        set plan [clock_plan $name]
        set sides [list {}]
    } elseif {[dict exists $controls $part]} {
        set plan [control_plan $part]
        set sides [states [list $clock $data]]
    } else {
        error "$name has no edge deck $part"
    }

    # sources: the plan's pin, the data pin in the clock deck, and the rest held
    set sources {}
    set times {}
    foreach {window pin moves} $plan {
        dict lappend times $pin "start_$window"
    }
    set params ".param ramp_$part=1n"
    foreach {window pin moves} $plan {
        append params " start_$window=1n"
    }
    lappend sources $params
    foreach input [dict get $cell inputs] {
        set rest [expr {[dict exists $controls $input] ? ![dict get $controls $input active] : 0}]
        if {$input eq $data && $part eq $clock} {
            set rest 1
        }
        if {[dict exists $times $input]} {
            if {$input ne $part} {
                lappend sources ".param ramp_$input=[expr {[lindex $slews 0] / 0.6}]n"
            }
            lappend sources [edge_source $input $rest [dict get $times $input]]
        } else {
            lappend sources ".param level_$input=$rest" "V$input $input 0 {level_$input*vdd}"
        }
    }

    set title "* $name $part at [dict get $corner name]: delay, transition and energy"
    set lines [flop_header $title $name $corner $netlist $sources]
    lappend lines ".control" "set num_threads=1"
    foreach side $sides {
        if {$part eq $clock} {
            set stored 0
        } else {
            set stored [expr {![dict get $controls $part forces]}]
            dict for {input level} $side {
                lappend lines "alterparam level_$input=$level"
            }
        }
        lappend lines "alterparam stored=$stored"
        foreach slew $slews {
            foreach load $loads {
                set windows [flop_windows $name $corner $plan $slew $load]
                lappend lines "alterparam ramp_$part=[ns [expr {$slew / 0.6}]]" "alterparam load=${load}p"
                set stop [dict get [lindex $windows end] end]
                set count 0
                foreach {window pin moves} $plan {
                    if {$count < [llength $windows]} {
                        set start [dict get [lindex $windows $count] start]
                    } else {
                        set start [expr {$stop + $count}]
                    }
                    lappend lines "alterparam start_$window=[ns $start]"
                    incr count
                }
                lappend lines "reset" "tran 1p [ns $stop] 0 [ns [dict get $cell step]]"
                set names {}
                set level $stored
                foreach window $windows {
                    set window_name [dict get $window name]
                    lappend lines "meas tran charge_$window_name integ i(VSUPPLY) from=[ns [dict get $window start]] to=[ns [dict get $window end]]"
                    lappend names charge_$window_name
                    if {[dict get $window moves]} {
                        set level [expr {$part eq $clock ? !$level : [dict get $controls $part forces]}]
                        set edge [expr {$part eq $clock ? "rise" : ([dict get $controls $part active] ? "rise" : "fall")}]
                        dict for {output value} [flop_outputs $cell $level] {
                            set going [expr {$value ? "rise" : "fall"}]
                            lappend lines {*}[window_measures $window $part $edge $output $going $vdd]
                            set key [string tolower "${output}_$going"]
                            lappend names delay_$key slew_$key level_$key
                        }
                    }
                }
                lappend lines "echo \"emq point [state_code $side] $slew $load\""
                foreach measure $names {
                    lappend lines "echo \"emq value $measure \$&$measure\""
                }
            }
        }
    }
    lappend lines "echo \"emq done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# State deck of a flip-flop: the supply current in every state of the inputs and the
# stored bit from an operating point; each pin's charge over a pulse from its resting
# level in every state of the others, at the grid's centre; and the supply's charge as
# the data pin moves with the clock still, at every transition of the grid.
proc char::flop_state_deck {name corner netlist} {
    variable slews
    variable loads
    set cell [cell $name]
    set inputs [dict get $cell inputs]
    set pins [flop_pins $cell]
    set vdd [dict get $corner vdd]

    set sources {}
    foreach input $inputs {
        lappend sources {*}[pulse_source $input]
    }
    set title "* $name at [dict get $corner name]: leakage, pin charge and data energy"
    set lines [flop_header $title $name $corner $netlist $sources]
    lappend lines ".control" "set num_threads=1"

    # leakage
    foreach entry [flop_states $cell] {
        lassign $entry state stored
        dict for {input level} $state {
            lappend lines "alterparam low_$input=$level" "alterparam high_$input=$level"
        }
        lappend lines "alterparam stored=$stored" "reset" "op" "let leakage = i(VSUPPLY)"
        lappend lines "echo \"emq point [state_code $state]$stored leakage\"" "echo \"emq value current \$&leakage\""
        foreach output [dict keys [dict get $cell outputs]] {
            set key [string tolower $output]
            lappend lines "let level_$key = v($output)" "echo \"emq value level_$key \$&level_$key\""
        }
    }

    # pin charge, and the data pin's energy
    set runs {}
    foreach pin $inputs {
        set rest [expr {[dict exists $pins controls $pin] ? ![dict get $pins controls $pin active] : 0}]
        foreach entry [flop_states $cell] {
            lassign $entry state stored
            if {[dict get $state $pin] == $rest} {
                lappend runs [list $pin $state $stored [lindex $slews 2] [list [state_code $state]$stored $pin]]
            }
        }
    }
    set data [dict get $pins data]
    foreach slew $slews {
        foreach entry [flop_states $cell] {
            lassign $entry state stored
            if {[dict get $state $data] == 0 && [forced_state $cell [dict merge $state [list $data 1]]] eq ""} {
                lappend runs [list $data $state $stored $slew [list [state_code $state]$stored $data $slew]]
            }
        }
    }
    foreach run $runs {
        lassign $run pin state stored slew point
        set ramp [expr {$slew / 0.6}]
        set settle [settle_time $name $corner [lindex $loads 0]]
        set rise 0.1
        set fall [expr {$rise + $ramp + $settle}]
        set stop [expr {$fall + $ramp + $settle}]
        dict for {input level} $state {
            lappend lines "alterparam low_$input=$level" "alterparam high_$input=$level"
        }
        lappend lines "alterparam high_$pin=[expr {1 - [dict get $state $pin]}]" "alterparam ramp_$pin=[ns $ramp]"
        lappend lines "alterparam edge_$pin=[ns [expr {$rise + $ramp / 2}]]" "alterparam span_$pin=[ns [expr {$fall - $rise}]]"
        lappend lines "alterparam stored=$stored" "reset"
        lappend lines "tran 1p [ns $stop] 0 [ns [largest_step $name]]"
        foreach {edge from to} [list first $rise $fall second $fall $stop] {
            lappend lines "meas tran charge_$edge integ i(V$pin) from=[ns $from] to=[ns $to]"
            lappend lines "meas tran supply_$edge integ i(VSUPPLY) from=[ns $from] to=[ns $to]"
        }
        lappend lines "echo \"emq point $point\""
        foreach measure {charge_first charge_second supply_first supply_second} {
            lappend lines "echo \"emq value $measure \$&$measure\""
        }
        lappend lines "alterparam ramp_$pin=1n" "alterparam edge_$pin=1n" "alterparam span_$pin=1"
    }
    lappend lines "echo \"emq done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Bracket and resolution of a search in ns, over the ramps of its edges: an offset
# search's, or with 'width' a pulse's
proc char::search_bracket {corner ramps {kind offset}} {
    variable search_spread
    variable search_margin
    variable search_resolution
    variable slow_factor
    set factor [expr {[dict get $corner process] eq "tt" ? 1.0 : $slow_factor}]
    lassign $search_resolution base per_ramp
    set bracket [dict create resolution [expr {$base * $factor + $per_ramp * $ramps}] factor $factor]
    if {$kind eq "width"} {
        dict set bracket fail 0
        dict set bracket pass [expr {[dict get $search_spread width] * $ramps + [dict get $search_margin width] * $factor}]
    } else {
        dict set bracket fail [expr {-[dict get $search_spread fail] * $ramps - [dict get $search_margin fail] * $factor}]
        dict set bracket pass [expr {[dict get $search_spread pass] * $ramps + [dict get $search_margin pass] * $factor}]
    }
    return $bracket
}

# Waveform parameters of every input for one search: held at its level unless the
# search gives it an edge
proc char::search_params {cell stored levels edges} {
    set params [dict create stored $stored]
    foreach input [dict get $cell inputs] {
        if {[dict exists $edges $input]} {
            lassign [dict get $edges $input] low high edge shift span stretch ramp
        } else {
            set low [dict get $levels $input]
            lassign [list $low 1n 0 1 0 1n] high edge shift span stretch ramp
        }
        foreach key {low high edge shift span stretch ramp} {
            dict set params ${key}_$input [set $key]
        }
    }
    return $params
}

# The searches of one constraint deck, each a dict for search_lines with its kind, the
# pins and slews it stands for, and the offsets in ns. A positive offset is the safe
# side: a data or release edge that far before the clock for setup and recovery, after
# it for hold and removal, and the pulse that long for a width. The reference run lies
# the ramps and the pass margin beyond the pass end, or has no second edge at all.
proc char::flop_searches {name corner part} {
    variable constraint_slews
    variable loads
    variable search_step
    variable search_margin
    set cell [cell $name]
    set pins [flop_pins $cell]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set controls [dict get $pins controls]
    set vdd [dict get $corner vdd]
    set settle [settle_time $name $corner [lindex $loads 0]]
    set idle {}
    dict for {pin control} $controls {
        dict set idle $pin [expr {![dict get $control active]}]
    }

    # what each search varies: pin, its levels before and after, and the state it starts in
    set cases {}
    switch -- $part {
        setup - hold {
            foreach sense {rise fall} {
                set before [expr {$sense eq "fall"}]
                lappend cases [list $sense $data $before [expr {!$before}] {}]
            }
        }
        recovery - removal {
            dict for {pin control} $controls {
                set active [dict get $control active]
                lappend cases [list $pin $pin $active [expr {!$active}] {}]
            }
        }
        width {
            foreach {way low} {high 0 low 1} {
                foreach capture {1 0} {
                    lappend cases [list "$clock $way $capture" $clock $low [expr {!$low}] [list $data $capture]]
                }
            }
            dict for {pin control} $controls {
                set active [dict get $control active]
                foreach side [states [list $clock $data]] {
                    lappend cases [list "$pin [state_code $side]" $pin [expr {!$active}] $active $side]
                }
            }
        }
        default {
            error "$name has no constraint deck $part"
        }
    }

    set searches {}
    foreach entry $cases {
        lassign $entry label pin before after side
        foreach pin_slew $constraint_slews {
            foreach clock_slew [expr {$part eq "width" ? [list $pin_slew] : $constraint_slews}] {
                set ramp [expr {$pin_slew / 0.6}]
                set clock_ramp [expr {$clock_slew / 0.6}]
                set levels [dict merge [dict create $clock 0 $data 0] $idle $side]
                set edges {}
                set search [dict create vdd $vdd step $search_step]
                switch -- $part {
                    setup - recovery {
                        set bracket [search_bracket $corner [expr {$ramp + $clock_ramp}]]
                        set reference [expr {[dict get $bracket pass] + ($ramp + $clock_ramp) / 2 \
                            + [dict get $search_margin pass] * [dict get $bracket factor]}]
                        set at [expr {$reference + $ramp / 2 + 0.1}]
                        if {$part eq "setup"} {
                            set stored $before
                            set final $after
                        } else {
                            set stored [dict get $controls $pin forces]
                            set final [expr {!$stored}]
                            dict set levels $data $final
                        }
                        dict set edges $pin [list $before $after [ns $at] -1 1 0 [ns $ramp]]
                        dict set edges $clock [list 0 1 [ns $at] 0 1 0 [ns $clock_ramp]]
                        set stop [expr {$at + $clock_ramp / 2 + $settle}]
                        dict set search reference $reference
                    }
                    hold - removal {
                        set bracket [search_bracket $corner [expr {$ramp + $clock_ramp}]]
                        set at [expr {max($clock_ramp / 2, $ramp / 2 - [dict get $bracket fail]) + 0.1}]
                        if {$part eq "hold"} {
                            set stored [expr {!$before}]
                            set final $before
                        } else {
                            set stored [dict get $controls $pin forces]
                            set final $stored
                            dict set levels $data [expr {!$stored}]
                        }
                        dict set edges $pin [list $before $after [ns $at] 1 1 0 [ns $ramp]]
                        dict set edges $clock [list 0 1 [ns $at] 0 1 0 [ns $clock_ramp]]
                        set stop [expr {$at + max($clock_ramp / 2, [dict get $bracket pass] + $ramp / 2) + $settle}]
                        dict set search reference 1e9
                    }
                    width {
                        set bracket [search_bracket $corner [expr {2 * $ramp}] width]
                        set at [expr {$ramp / 2 + 0.1}]
                        set reference [expr {[dict get $bracket pass] + 2 * $ramp \
                            + [dict get $search_margin pass] * [dict get $bracket factor]}]
                        dict set edges $pin [list $before $after [ns $at] 0 0 1 [ns $ramp]]
                        if {$pin eq $clock} {
                            set final [dict get $side $data]
                            set stored [expr {!$final}]
                            set stop [expr {$at + $reference + $ramp / 2 + $settle}]
                        } else {
                            set final [dict get $controls $pin forces]
                            set stored [expr {!$final}]
                            set stop [expr {$at + [dict get $bracket pass] + $ramp / 2 + $settle}]
                            set reference 1e9
                        }
                        dict set search reference $reference
                    }
                }

                # The clock's low pulse captures at its second edge, the rest at their first.
                set trigger [list $clock rise]
                if {$part eq "width" && $pin ne $clock} {
                    set trigger [list $pin [expr {$after ? "rise" : "fall"}]]
                }
                set outputs {}
                set start [flop_outputs $cell $stored]
                set end [flop_outputs $cell $final]
                foreach output [dict keys $start] {
                    dict set outputs $output [list [dict get $start $output] [dict get $end $output]]
                }
                set point [concat $part $label $pin_slew [expr {$part eq "width" ? "" : $clock_slew}]]
                dict set search name $point
                dict set search params [search_params $cell $stored $levels $edges]
                dict set search trigger $trigger
                dict set search outputs $outputs
                dict set search stop $stop
                dict for {key value} $bracket {
                    if {$key ne "factor"} {
                        dict set search $key $value
                    }
                }
                lappend searches $search
            }
        }
    }
    return $searches
}

# A deck of constraint searches. The criterion needs delays to a fraction of a
# picosecond, so the truncation tolerance is tightened rather than the step: with 20 ps
# steps, 8 of the 18 setup searches of emq_dfbbp_1 at tt ended one step away from a run
# at 1 ps steps at the default trtol of 7, and 1 of 18 at 0.05, for the same time.
proc char::search_deck {name corner netlist title searches} {
    set sources {}
    foreach input [dict get [cell $name] inputs] {
        lappend sources {*}[pulse_source $input]
    }
    set lines [flop_header $title $name $corner $netlist $sources]
    lappend lines ".option trtol=0.05" ".control" "set num_threads=1"
    foreach search $searches {
        lappend lines {*}[search_lines $search]
    }
    lappend lines "echo \"emq done\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc char::flop_search_deck {name corner netlist part} {
    set title "* $name $part at [dict get $corner name]: constraint searches"
    return [search_deck $name $corner $netlist $title [flop_searches $name $corner $part]]
}

proc char::flop_deck {name corner netlist part} {
    set pins [flop_pins [cell $name]]
    if {$part eq "states"} {
        return [flop_state_deck $name $corner $netlist]
    }
    if {$part eq [dict get $pins clock] || [dict exists $pins controls $part]} {
        return [flop_edge_deck $name $corner $netlist $part]
    }
    return [flop_search_deck $name $corner $netlist $part]
}
