# emq characteriser: Liberty from the results of one corner

namespace eval char {}

proc char::number {value} {
    return [format %.6g $value]
}

proc char::row {values} {
    set numbers {}
    foreach value $values {
        lappend numbers [number $value]
    }
    return "\"[join $numbers {, }]\""
}

# name of the Liberty file of a corner, from the specification's lib entry
proc char::library_name {corner} {
    return [file rootname [file tail [lindex [dict get $corner lib] 0]]]
}

# pg_pin groups of the four supplies, as the kit's hd cells have them
proc char::supply_pin_lines {} {
    set lines {}
    foreach {pg type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$pg\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pg\";"
        if {$bias ne ""} {
            lappend lines "            related_bias_pin : \"$bias\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }
    return $lines
}

# cell area from the SIZE line of its LEF
proc char::lef_area {path name} {
    if {![file readable $path]} {
        error "no LEF at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO $name\\M.*?SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        error "$path has no SIZE for $name"
    }
    return [expr {$width * $height}]
}

# Arcs grouped by output, related pin and sense: each side state that gives the group,
# with every output that follows the pin in that state
proc char::arc_groups {cell} {
    set groups {}
    foreach arc [side_states [dict get $cell inputs] [dict get $cell outputs]] {
        lassign $arc pin side outputs
        dict for {output sense} $outputs {
            dict lappend groups [list $output $pin $sense] [list $side $outputs]
        }
    }
    return $groups
}

# The window of an input edge that moves an output the given way
proc char::input_edge {sense going} {
    if {($sense eq "positive") == ($going eq "rise")} {
        return rise
    }
    return fall
}

# Energy of one window of one side state, in pJ: the supply's charge times the supply,
# less the leakage of the state the edge leads to over the window, and less C V^2 of the
# outputs that rose where the supply delivered at least half their charge. Where an input
# charged an output through a pass gate, the supply delivered next to none of it, and the
# load's energy is the input's. Outputs that move in the same window share the rest equally.
proc char::window_energy {results point edge times corner outputs load leakage path} {
    set vdd [dict get $corner vdd]
    if {$edge eq "rise"} {
        set length [expr {[dict get $times fall] - [dict get $times rise]}]
    } else {
        set length [expr {[dict get $times stop] - [dict get $times fall]}]
    }
    set charge [expr {-[value $results $point charge_$edge $path] - $leakage / $vdd * $length * 1e-9}]
    set risen 0
    dict for {output sense} $outputs {
        if {[input_edge $sense rise] eq $edge} {
            incr risen
        }
    }
    set load_charge [expr {$risen * $load * 1e-12 * $vdd}]
    if {$charge >= 0.5 * $load_charge} {
        set charge [expr {$charge - $load_charge}]
    }
    return [expr {$charge * $vdd / [dict size $outputs] * 1e12}]
}

# Tables of one group: for each grid point, the slowest side state's delay and its
# transition, and the mean energy over the side states, for each way the output goes.
# Each member of the group is a side state and the outputs that move in it.
proc char::group_tables {name corner folder output pin sense members} {
    variable slews
    variable loads
    set cell [cell $name]
    set path [file join $folder $pin result.txt]
    set results [cached_results $path]
    set vdd [dict get $corner vdd]
    set inputs [dict get $cell inputs]
    set leakages {}
    foreach {state power} [leakage $name $corner $folder] {
        dict set leakages [state_key $inputs $state] $power
    }
    set tables {}
    foreach going {rise fall} {
        set edge [input_edge $sense $going]
        set key [string tolower "${output}_$edge"]
        set delays {}
        set transitions {}
        set energies {}
        foreach slew $slews {
            set delay_row {}
            set transition_row {}
            set energy_row {}
            foreach load $loads {
                set times [window $name $corner $slew $load]
                set slowest -1
                set transition 0
                set energy 0
                foreach member $members {
                    lassign $member side outputs
                    set point [list [state_code $side] $slew $load]
                    set level [value $results $point level_$key $path]
                    if {($going eq "rise" && $level < 0.95 * $vdd) || ($going eq "fall" && $level > 0.05 * $vdd)} {
                        error "$path: $output of $name did not settle at point '$point' ($level V at the window's end)"
                    }
                    set delay [expr {[value $results $point delay_$key $path] * 1e9}]
                    if {$delay > $slowest} {
                        set slowest $delay
                        set transition [expr {[value $results $point slew_$key $path] * 1e9}]
                    }
                    set after [dict merge $side [list $pin [expr {$edge eq "rise"}]]]
                    set leakage [expr {[dict get $leakages [state_key $inputs $after]] * 1e-9}]
                    set energy [expr {$energy + [window_energy $results $point $edge $times $corner $outputs $load $leakage $path]}]
                }
                lappend delay_row $slowest
                lappend transition_row $transition
                lappend energy_row [expr {$energy / [llength $members]}]
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            lappend energies $energy_row
        }
        dict set tables $going [dict create delay $delays transition $transitions energy $energies]
    }
    return $tables
}

# results of one deck, read once
proc char::cached_results {path} {
    variable results_read
    if {![info exists results_read] || ![dict exists $results_read $path]} {
        dict set results_read $path [read_results $path]
    }
    return [dict get $results_read $path]
}

proc char::table_lines {indent group template rows} {
    variable slews
    variable loads
    set lines [list "$indent$group (\"$template\") \{"]
    lappend lines "$indent    index_1([row $slews]);"
    lappend lines "$indent    index_2([row $loads]);"
    set formatted {}
    foreach values $rows {
        lappend formatted [row $values]
    }
    lappend lines "$indent    values([join $formatted ", \\\n$indent           "]);"
    lappend lines "$indent\}"
    return $lines
}

# condition of a group's side states
proc char::when {members} {
    set terms {}
    foreach member $members {
        lappend terms [condition [lindex $member 0]]
    }
    return [join $terms " | "]
}

# Pin capacitance in pF from the state deck: the charge that the pin's source delivers
# over a rise, and takes back over a fall, divided by the swing; the largest over the
# states of the other inputs.
proc char::pin_capacitance {name corner folder pin} {
    set path [file join $folder states result.txt]
    set results [cached_results $path]
    set vdd [dict get $corner vdd]
    set inputs [dict get [cell $name] inputs]
    set rise 0
    set fall 0
    foreach side [states [lsearch -all -inline -exact -not $inputs $pin]] {
        set point [list [state_code $side] $pin]
        set rise [expr {max($rise, -[value $results $point charge_rise $path] / $vdd * 1e12)}]
        set fall [expr {max($fall, [value $results $point charge_fall $path] / $vdd * 1e12)}]
    }
    return [list $rise $fall]
}

# a state's values in the order of the cell's inputs
proc char::state_key {inputs state} {
    set key {}
    foreach input $inputs {
        lappend key [dict get $state $input]
    }
    return $key
}

# Leakage in nW of every input state
proc char::leakage {name corner folder} {
    set path [file join $folder states result.txt]
    set results [cached_results $path]
    set vdd [dict get $corner vdd]
    set leakages {}
    foreach state [states [dict get [cell $name] inputs]] {
        set current [value $results [list [state_code $state] leakage] current $path]
        lappend leakages $state [expr {-$current * $vdd * 1e9}]
    }
    return $leakages
}

proc char::cell_lines {name corner folder} {
    variable loads
    variable slews
    set cell [cell $name]
    set area [lef_area [file join build lef $name.lef] $name]
    set lines [list "    cell (\"$name\") \{"]
    lappend lines "        area : [format %.4f $area];"

    # leakage
    set leakages [leakage $name $corner $folder]
    set total 0
    foreach {state power} $leakages {
        set total [expr {$total + $power}]
    }
    lappend lines "        cell_leakage_power : [number [expr {$total / ([llength $leakages] / 2)}]];"
    foreach {state power} $leakages {
        lappend lines "        leakage_power () \{" "            value : [number $power];" \
            "            when : \"[condition $state]\";" "        \}"
    }

    # supplies
    lappend lines {*}[supply_pin_lines]

    # inputs
    foreach pin [dict get $cell inputs] {
        lassign [pin_capacitance $name $corner $folder $pin] rise fall
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";" \
            "            capacitance : [number [expr {max($rise, $fall)}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : [lindex $slews end];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" "        \}"
    }

    # outputs
    set groups [arc_groups $cell]
    dict for {output function} [dict get $cell outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
            "            function : \"$function\";" \
            "            max_capacitance : [max_load $name $output];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
        dict for {key members} $groups {
            lassign $key group_output pin sense
            if {$group_output ne $output} {
                continue
            }
            set tables [group_tables $name $corner $folder $output $pin $sense $members]
            set condition [when $members]
            lappend lines "            timing () \{" "                related_pin : \"$pin\";" \
                "                timing_sense : \"${sense}_unate\";" "                timing_type : \"combinational\";" \
                "                when : \"$condition\";"
            lappend lines {*}[table_lines "                " cell_rise delay_5x5 [dict get $tables rise delay]]
            lappend lines {*}[table_lines "                " rise_transition delay_5x5 [dict get $tables rise transition]]
            lappend lines {*}[table_lines "                " cell_fall delay_5x5 [dict get $tables fall delay]]
            lappend lines {*}[table_lines "                " fall_transition delay_5x5 [dict get $tables fall transition]]
            lappend lines "            \}"
            lappend lines "            internal_power () \{" "                related_pin : \"$pin\";" \
                "                when : \"$condition\";"
            lappend lines {*}[table_lines "                " rise_power energy_5x5 [dict get $tables rise energy]]
            lappend lines {*}[table_lines "                " fall_power energy_5x5 [dict get $tables fall energy]]
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc char::liberty {corner folder} {
    variable library
    variable cells
    variable slews
    variable loads
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    set name [library_name $corner]
    set vdd [dict get $corner vdd]
    set condition [dict get $corner name]

    set lines [list "/* $name: generated by char/char.tcl from ngspice runs on the netlists of signoff extract */"]
    lappend lines "library (\"$name\") \{"
    lappend lines "    technology (\"cmos\");" "    delay_model : \"table_lookup\";"
    lappend lines "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, \"pf\");"
    foreach way {rise fall} {
        lappend lines "    input_threshold_pct_$way : $delay_threshold;" "    output_threshold_pct_$way : $delay_threshold;" \
            "    slew_lower_threshold_pct_$way : $slew_lower;" "    slew_upper_threshold_pct_$way : $slew_upper;"
    }
    lappend lines "    slew_derate_from_library : 1;"
    lappend lines "    default_max_transition : [lindex $slews end];"
    lappend lines "    nom_process : 1;" "    nom_voltage : $vdd;" "    nom_temperature : [dict get $corner temp];"
    lappend lines "    operating_conditions (\"$condition\") \{" "        process : 1;" "        voltage : $vdd;" \
        "        temperature : [dict get $corner temp];" "    \}"
    lappend lines "    default_operating_conditions : \"$condition\";"
    foreach {pg value} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        lappend lines "    voltage_map (\"$pg\", $value);"
    }
    lappend lines "    lu_table_template (\"delay_5x5\") \{" "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1([row $slews]);" \
        "        index_2([row $loads]);" "    \}"
    lappend lines "    power_lut_template (\"energy_5x5\") \{" "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1([row $slews]);" \
        "        index_2([row $loads]);" "    \}"
    set flops 0
    foreach cell_name [dict keys $cells] {
        incr flops [is_flop $cell_name]
    }
    if {$flops > 0} {
        variable constraint_slews
        lappend lines "    power_lut_template (\"energy_5\") \{" "        variable_1 : \"input_transition_time\";" \
            "        index_1([row $slews]);" "    \}"
        lappend lines "    lu_table_template (\"constraint_3x3\") \{" "        variable_1 : \"constrained_pin_transition\";" \
            "        variable_2 : \"related_pin_transition\";" "        index_1([row $constraint_slews]);" \
            "        index_2([row $constraint_slews]);" "    \}"
        lappend lines "    lu_table_template (\"width_3\") \{" "        variable_1 : \"related_pin_transition\";" \
            "        index_1([row $constraint_slews]);" "    \}"
    }
    foreach cell_name [dict keys $cells] {
        if {[is_flop $cell_name]} {
            lappend lines {*}[flop_cell_lines $cell_name $corner [file join $folder $cell_name]]
        } else {
            lappend lines {*}[cell_lines $cell_name $corner [file join $folder $cell_name]]
        }
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
