# emq characteriser: Liberty of a flip-flop from the results of its decks

namespace eval char {}

# Table lines over any index points
proc char::index_table {indent group template indices rows} {
    set lines [list "$indent$group (\"$template\") \{"]
    set number 0
    foreach index $indices {
        lappend lines "$indent    index_[incr number]([row $index]);"
    }
    set formatted {}
    foreach values $rows {
        lappend formatted [row $values]
    }
    lappend lines "$indent    values([join $formatted ", \\\n$indent           "]);"
    lappend lines "$indent\}"
    return $lines
}

# Leakage in nW of every state of a flip-flop, as the input state, the stored bit and the
# power. The outputs at each operating point must show the state that the .nodeset asked for.
proc char::flop_leakage {name corner folder} {
    set cell [cell $name]
    set path [file join $folder states result.txt]
    set results [cached_results $path]
    set vdd [dict get $corner vdd]
    set leakages {}
    foreach entry [flop_states $cell] {
        lassign $entry state stored
        set point [list [state_code $state]$stored leakage]
        dict for {output level} [flop_outputs $cell $stored $state] {
            set measured [value $results $point level_[string tolower $output] $path]
            if {abs($measured - $level * $vdd) > 0.1 * $vdd} {
                error "$path: $output is at $measured V in state '$point', not [expr {$level ? "high" : "low"}],\
                    so the operating point did not take the stored state"
            }
        }
        set current [value $results $point current $path]
        lappend leakages [list $state $stored [expr {-$current * $vdd * 1e9}]]
    }
    return $leakages
}

# leakage in W of one state, for the energy windows
proc char::state_leakage {leakages state stored} {
    foreach entry $leakages {
        lassign $entry other other_stored power
        if {$other eq $state && $other_stored == $stored} {
            return [expr {$power * 1e-9}]
        }
    }
    error "no leakage for state [state_code $state]$stored"
}

# Pin capacitance in pF from the state deck: the charge that the pin's source gives over
# a rise and takes back over a fall, divided by the swing, the largest over the states in
# which the pin rests at its idle level (high for an active-low pin, which falls first)
proc char::flop_capacitance {name corner folder pin} {
    set cell [cell $name]
    set path [file join $folder states result.txt]
    set results [cached_results $path]
    set vdd [dict get $corner vdd]
    set pins [flop_pins $cell]
    set rest [expr {[dict exists $pins controls $pin] ? ![dict get $pins controls $pin active] : 0}]
    set rise 0
    set fall 0
    set count 0
    foreach entry [flop_states $cell] {
        lassign $entry state stored
        if {[dict get $state $pin] != $rest} {
            continue
        }
        set point [list [state_code $state]$stored $pin]
        set first [value $results $point charge_first $path]
        set second [value $results $point charge_second $path]
        if {$rest} {
            lassign [list $second $first] first second
        }
        set rise [expr {max($rise, -$first / $vdd * 1e12)}]
        set fall [expr {max($fall, $second / $vdd * 1e12)}]
        incr count
    }
    if {$count == 0} {
        error "$path: no pin charge of $pin"
    }
    return [list $rise $fall]
}

# Energy of one window in pJ: the supply's charge times the supply, less the leakage of
# the state it leads to, and less C V^2 of each output that rose where the supply gave
# at least half its charge
proc char::flop_window_energy {charge length leakage vdd risen load} {
    set charge [expr {-$charge - $leakage / $vdd * $length * 1e-9}]
    set load_charge [expr {$risen * $load * 1e-12 * $vdd}]
    if {$charge >= 0.5 * $load_charge} {
        set charge [expr {$charge - $load_charge}]
    }
    return [expr {$charge * $vdd * 1e12}]
}

# The input state and stored bit after each window of an edge deck's plan
proc char::plan_states {cell plan state stored} {
    set pins [flop_pins $cell]
    set after {}
    foreach {window pin moves} $plan {
        dict set state $pin [expr {![dict get $state $pin]}]
        set forced [forced_state $cell $state]
        if {$forced ne ""} {
            set stored $forced
        } elseif {$pin eq [dict get $pins clock] && [dict get $state $pin]} {
            set stored [dict get $state [dict get $pins data]]
        }
        dict set after $window [list $state $stored]
    }
    return $after
}

# Tables of an edge deck. For each grid point and each output that moves: the delay of
# the slowest side state and its transition, and the energy of the moving window, less
# the pin's own energy of that edge, shared by the outputs that move, averaged over the
# side states. The pin's own energy, in the windows where no output moves, is averaged
# over its windows of each edge and the side states, at the smallest load, which the
# loads list first.
proc char::flop_edge_tables {name corner folder pin} {
    variable slews
    variable loads
    set cell [cell $name]
    set pins [flop_pins $cell]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set controls [dict get $pins controls]
    set vdd [dict get $corner vdd]
    set path [file join $folder $pin result.txt]
    set results [cached_results $path]
    set leakages [flop_leakage $name $corner $folder]

    set base [dict create $clock 0 $data 0]
    dict for {control entry} $controls {
        dict set base $control [expr {![dict get $entry active]}]
    }
    if {$pin eq $clock} {
        set plan [clock_plan $name]
        set sides [list {}]
        dict set base $data 1
        set stored 0
        set edge rise
    } else {
        set plan [control_plan $pin]
        set sides [states [list $clock $data]]
        set stored [expr {![dict get $controls $pin forces]}]
        set edge [expr {[dict get $controls $pin active] ? "rise" : "fall"}]
    }

    set tables {}
    foreach slew $slews {
        foreach load $loads {
            set own {rise {} fall {}}
            set moving {}
            set slowest {}
            foreach side $sides {
                set point [list [state_code $side] $slew $load]
                set windows [flop_windows $name $corner $plan $slew $load]
                set after [plan_states $cell $plan [dict merge $base $side] $stored]
                set level $stored
                set own_here {rise {} fall {}}
                set moved {}
                foreach window $windows {
                    set window_name [dict get $window name]
                    if {[dict get $window pin] ne $pin} {
                        continue
                    }
                    lassign [dict get $after $window_name] state_after stored_after
                    set way [expr {[dict get $state_after $pin] ? "rise" : "fall"}]
                    set length [expr {[dict get $window end] - [dict get $window start]}]
                    set leakage [state_leakage $leakages $state_after $stored_after]
                    set charge [value $results $point charge_$window_name $path]
                    if {![dict get $window moves]} {
                        dict lappend own_here $way [flop_window_energy $charge $length $leakage $vdd 0 $load]
                        continue
                    }

                    # outputs of a moving window: settled, and the slowest side state's delay
                    set outputs [flop_outputs $cell $stored_after]
                    set risen 0
                    dict for {output value} $outputs {
                        set going [expr {$value ? "rise" : "fall"}]
                        incr risen $value
                        set key [string tolower "${output}_$going"]
                        set settled [value $results $point level_$key $path]
                        if {($value && $settled < 0.95 * $vdd) || (!$value && $settled > 0.05 * $vdd)} {
                            error "$path: $output of $name did not settle at point '$point' ($settled V at the window's end)"
                        }
                        set delay [expr {[value $results $point delay_$key $path] * 1e9}]
                        set transition [expr {[value $results $point slew_$key $path] * 1e9}]
                        if {![dict exists $slowest $output $going] || $delay > [lindex [dict get $slowest $output $going] 0]} {
                            dict set slowest $output $going [list $delay $transition]
                        }
                    }
                    lappend moved [list $way [flop_window_energy $charge $length $leakage $vdd $risen $load] [dict size $outputs] $outputs]
                }
                foreach way {rise fall} {
                    if {[llength [dict get $own_here $way]] > 0} {
                        dict lappend own $way [mean [dict get $own_here $way]]
                    }
                }
                lappend moving {*}$moved
            }

            # energies: own per edge at the smallest load, and each moving window's rest
            # shared by its outputs
            if {$load == [lindex $loads 0]} {
                foreach way {rise fall} {
                    if {[llength [dict get $own $way]] == 0} {
                        error "$path: no window of $pin's own $way at point '$slew $load'"
                    }
                    dict set tables own $way $slew [mean [dict get $own $way]]
                }
            }
            set shares {}
            foreach entry $moving {
                lassign $entry way energy count outputs
                set rest [expr {($energy - [dict get $tables own $way $slew]) / $count}]
                dict for {output value} $outputs {
                    dict lappend shares [list $output [expr {$value ? "rise" : "fall"}]] $rest
                }
            }
            dict for {key values} $shares {
                lassign $key output going
                dict set tables energy $output $going $slew $load [mean $values]
            }
            dict for {output ways} $slowest {
                dict for {going entry} $ways {
                    dict set tables delay $output $going $slew $load [lindex $entry 0]
                    dict set tables transition $output $going $slew $load [lindex $entry 1]
                }
            }
        }
    }
    return $tables
}

proc char::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# rows of a 5 by 5 table from a dict of slew, load and value
proc char::grid_rows {entries} {
    variable slews
    variable loads
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get $entries $slew $load]
        }
        lappend rows $row
    }
    return $rows
}

# Energy of the data pin at each transition: its rise and fall with the clock still, in
# every such state, averaged
proc char::flop_data_energy {name corner folder} {
    variable slews
    variable loads
    set cell [cell $name]
    set data [dict get [flop_pins $cell] data]
    set path [file join $folder states result.txt]
    set results [cached_results $path]
    set leakages [flop_leakage $name $corner $folder]
    set vdd [dict get $corner vdd]
    set energies {}
    foreach slew $slews {
        set ramp [expr {$slew / 0.6}]
        set length [expr {$ramp + [settle_time $name $corner [lindex $loads 0]]}]
        set values {rise {} fall {}}
        foreach entry [flop_states $cell] {
            lassign $entry state stored
            if {[dict get $state $data] != 0 || [forced_state $cell [dict merge $state [list $data 1]]] ne ""} {
                continue
            }
            set point [list [state_code $state]$stored $data $slew]
            foreach {way window level} {rise first 1 fall second 0} {
                set leakage [state_leakage $leakages [dict merge $state [list $data $level]] $stored]
                set charge [value $results $point supply_$window $path]
                dict lappend values $way [flop_window_energy $charge $length $leakage $vdd 0 [lindex $loads 0]]
            }
        }
        foreach way {rise fall} {
            dict set energies $way $slew [mean [dict get $values $way]]
        }
    }
    return $energies
}

# Constraint tables: each entry the value its search found; where several searches stand
# for one entry (the captured level of a clock pulse, the side states of a control's
# pulse), the greatest.
proc char::flop_constraints {name corner folder} {
    variable constraint_slews
    set tables {}
    foreach part {setup hold recovery removal width} {
        set path [file join $folder $part result.txt]
        set results [cached_results $path]
        foreach search [flop_searches $name $corner $part] {
            set point [dict get $search name]
            set value [search_value $results $point [dict get $search resolution] $path]
            set key $point
            if {$part eq "width"} {
                set way [expr {[lindex $point 2] eq "high" ? "rise" : "fall"}]
                set key [list width [lindex $point 1] $way [lindex $point end]]
            }
            if {![dict exists $tables $key] || $value > [dict get $tables $key]} {
                dict set tables $key $value
            }
        }
    }
    return $tables
}

proc char::constraint_rows {tables prefix} {
    variable constraint_slews
    set rows {}
    foreach pin_slew $constraint_slews {
        set row {}
        foreach clock_slew $constraint_slews {
            lappend row [dict get $tables [concat $prefix $pin_slew $clock_slew]]
        }
        lappend rows $row
    }
    return $rows
}

proc char::flop_cell_lines {name corner folder} {
    variable slews
    variable loads
    variable constraint_slews
    set cell [cell $name]
    set pins [flop_pins $cell]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set controls [dict get $pins controls]
    set area [lef_area [file join build lef $name.lef] $name]
    set lines [list "    cell (\"$name\") \{" "        area : [format %.4f $area];"]
    set indent "            "

    # leakage, in every state of the inputs and the stored bit
    set leakages [flop_leakage $name $corner $folder]
    set powers {}
    foreach entry $leakages {
        lappend powers [lindex $entry 2]
    }
    lappend lines "        cell_leakage_power : [number [mean $powers]];"
    foreach entry $leakages {
        lassign $entry state stored power
        set condition [concat [condition $state] [condition [flop_outputs $cell $stored $state]]]
        lappend lines "        leakage_power () \{" "            value : [number $power];" \
            "            when : \"[join $condition &]\";" "        \}"
    }

    lappend lines "        ff (\"IQ\",\"IQ_N\") \{"
    dict for {key value} [dict get $cell flop] {
        lappend lines "            $key : \"$value\";"
    }
    lappend lines "        \}"
    lappend lines {*}[supply_pin_lines]

    set edge_tables {}
    foreach pin [concat $clock [dict keys $controls]] {
        dict set edge_tables $pin [flop_edge_tables $name $corner $folder $pin]
    }
    set constraints [flop_constraints $name $corner $folder]
    set data_energy [flop_data_energy $name $corner $folder]

    # inputs
    foreach pin [dict get $cell inputs] {
        lassign [flop_capacitance $name $corner $folder $pin] rise fall
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";"
        if {$pin eq $clock} {
            lappend lines "            clock : true;"
        }
        lappend lines "            capacitance : [number [expr {max($rise, $fall)}]];" \
            "            rise_capacitance : [number $rise];" "            fall_capacitance : [number $fall];" \
            "            max_transition : [lindex $slews end];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"

        # own energy, where no output moves
        lappend lines "            internal_power () \{"
        foreach way {rise fall} {
            set values {}
            foreach slew $slews {
                if {$pin eq $data} {
                    lappend values [dict get $data_energy $way $slew]
                } else {
                    lappend values [dict get $edge_tables $pin own $way $slew]
                }
            }
            lappend lines {*}[index_table "                " ${way}_power energy_5 [list $slews] [list $values]]
        }
        lappend lines "            \}"

        if {$pin eq $clock} {
            lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                "                timing_type : \"min_pulse_width\";"
            foreach way {rise fall} {
                set values {}
                foreach slew $constraint_slews {
                    lappend values [dict get $constraints [list width $clock $way $slew]]
                }
                lappend lines {*}[index_table "                " ${way}_constraint width_3 [list $constraint_slews] [list $values]]
            }
            lappend lines "            \}"
        } elseif {$pin eq $data} {
            foreach kind {setup hold} {
                lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                    "                timing_type : \"${kind}_rising\";"
                foreach way {rise fall} {
                    lappend lines {*}[index_table "                " ${way}_constraint constraint_3x3 \
                        [list $constraint_slews $constraint_slews] [constraint_rows $constraints [list $kind $way]]]
                }
                lappend lines "            \}"
            }
        } else {
            foreach kind {recovery removal} {
                lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                    "                timing_type : \"${kind}_rising\";"
                lappend lines {*}[index_table "                " rise_constraint constraint_3x3 \
                    [list $constraint_slews $constraint_slews] [constraint_rows $constraints [list $kind $pin]]]
                lappend lines "            \}"
            }
            set values {}
            foreach slew $constraint_slews {
                lappend values [dict get $constraints [list width $pin fall $slew]]
            }
            lappend lines "            timing () \{" "                related_pin : \"$pin\";" \
                "                timing_type : \"min_pulse_width\";"
            lappend lines {*}[index_table "                " fall_constraint width_3 [list $constraint_slews] [list $values]]
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # outputs: the clock's edge, then each control's
    dict for {output function} [dict get $cell outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
            "            function : \"$function\";" "            max_capacitance : [max_load $name $output];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
        foreach pin [concat $clock [dict keys $controls]] {
            set tables [dict get $edge_tables $pin]
            set ways [dict keys [dict get $tables delay $output]]
            lappend lines "            timing () \{" "                related_pin : \"$pin\";"
            if {$pin eq $clock} {
                lappend lines "                timing_sense : \"non_unate\";" "                timing_type : \"rising_edge\";"
            } else {
                set kind [expr {$ways eq "rise" ? "preset" : "clear"}]
                set sense [expr {$kind eq "preset" ? "negative_unate" : "positive_unate"}]
                if {[dict get $controls $pin active]} {
                    set sense [expr {$kind eq "preset" ? "positive_unate" : "negative_unate"}]
                }
                lappend lines "                timing_sense : \"$sense\";" "                timing_type : \"$kind\";"
            }
            foreach way {rise fall} {
                if {$way ni $ways} {
                    continue
                }
                lappend lines {*}[index_table "                " cell_$way delay_5x5 [list $slews $loads] \
                    [grid_rows [dict get $tables delay $output $way]]]
                lappend lines {*}[index_table "                " ${way}_transition delay_5x5 [list $slews $loads] \
                    [grid_rows [dict get $tables transition $output $way]]]
            }
            lappend lines "            \}"
        }
        foreach pin [concat $clock [dict keys $controls]] {
            set tables [dict get $edge_tables $pin]
            lappend lines "            internal_power () \{" "                related_pin : \"$pin\";"
            foreach way {rise fall} {
                if {[dict exists $tables energy $output $way]} {
                    lappend lines {*}[index_table "                " ${way}_power energy_5x5 [list $slews $loads] \
                        [grid_rows [dict get $tables energy $output $way]]]
                }
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}
