# emq characteriser: ngspice decks, one per corner, cell and input pin, and one for the
# states of each cell

namespace eval char {}

# The cell's port order, from the .subckt line of the extracted netlist
proc char::netlist_ports {netlist name} {
    if {![file readable $netlist]} {
        error "no extracted netlist at $netlist; run signoff extract first"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$netlist has no subcircuit $name"
    }
    return [string trim $ports]
}

# supplies and wells; every other port is a pin of the cell table
proc char::port_node {port} {
    switch -- $port {
        VPWR - VPB {return vdd}
        VGND - VNB {return 0}
        default {return $port}
    }
}

# The MOS part of one corner's section of the kit's sky130.lib.spice: its .param lines and
# its parameter, global and FET model files, as absolute paths. A cell's extracted netlist
# holds MOS devices and capacitors only, and the bipolar, diode, resistor and legacy models
# that the whole section loads take 9 of the 10 s that a deck spent loading models.
proc char::kit_models {library process} {
    if {![file readable $library]} {
        error "no kit models at $library"
    }
    set handle [open $library]
    set text [read $handle]
    close $handle
    if {![regexp -lineanchor -nocase "^\\.lib\\s+$process\\s*\n(.*?)^\\.endl\\s+$process\\s*$" $text -> section]} {
        error "$library has no .lib section $process"
    }
    set folder [file dirname $library]
    set lines {}
    set kept {}
    foreach line [split $section \n] {
        set line [string trim $line]
        if {[string match -nocase ".param *" $line]} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.include\s+(\S+)$} $line -> file]} {
            set tail [file tail $file]
            if {[string match parameters_*.spice $tail] || $tail in {models_global.spice models_fet.spice}} {
                lappend lines ".include \"[file join $folder $file]\""
                lappend kept $tail
            }
        }
    }
    foreach needed {parameters_fet_*.spice models_global.spice models_fet.spice} {
        if {[lsearch -glob $kept $needed] < 0} {
            error "the .lib section $process of $library does not include $needed"
        }
    }
    return $lines
}

proc char::deck_header {title netlist corner} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list $title]
    lappend lines {*}[kit_models $kit [dict get $corner process]]
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

proc char::instance {name ports} {
    set nodes {}
    foreach port $ports {
        lappend nodes [port_node $port]
    }
    return "XCELL [join $nodes] $name"
}

# Times of one grid point: the input rises at 'rise', falls at 'fall', and the run ends
# at 'stop'. Each window holds the ramp and the settling, which grows with the load.
proc char::window {name corner slew load} {
    set ramp [expr {$slew / (($char::slew_upper - $char::slew_lower) / 100.0)}]
    set settle [settle_time $name $corner $load]
    set rise 0.1
    set fall [expr {$rise + $ramp + $settle}]
    set stop [expr {$fall + $ramp + $settle}]
    return [dict create ramp $ramp rise $rise fall $fall stop $stop]
}

# Largest time step: the cell's own, sized for its fastest output edges. Behind their
# output stages the outputs switch in tens of picoseconds however slow the input ramp is,
# so the step is the same at every ramp.
proc char::largest_step {name} {
    return [dict get [cell $name] step]
}

# the state code of a side state, for names in the results
proc char::state_code {side} {
    set code ""
    dict for {pin value} $side {
        append code $value
    }
    if {$code eq ""} {
        return none
    }
    return $code
}

# Timing deck of one input pin: for each side state in which an output follows the pin,
# and each point of the grid, the pin rises and falls once. Each output that follows it
# gives its delay, transition and settled level at both edges, and the supply gives its
# charge over each window.
proc char::timing_deck {name corner netlist pin} {
    variable slews
    variable loads
    variable delay_threshold
    variable slew_lower
    variable slew_upper

    set cell [cell $name]
    set ports [netlist_ports $netlist $name]
    set vdd [dict get $corner vdd]
    set arcs {}
    foreach arc [side_states [dict get $cell inputs] [dict get $cell outputs]] {
        if {[lindex $arc 0] eq $pin} {
            lappend arcs $arc
        }
    }
    if {[llength $arcs] == 0} {
        error "$name: no output follows pin $pin"
    }

    set lines [deck_header "* $name $pin at [dict get $corner name]: delay, transition and energy" $netlist $corner]
    set first [window $name $corner [lindex $slews 0] [lindex $loads 0]]
    lappend lines ".param vdd=$vdd ramp=[dict get $first ramp]n load=[lindex $loads 0]p"
    lappend lines ".param rise=[dict get $first rise]n fall=[dict get $first fall]n"
    foreach input [dict get $cell inputs] {
        if {$input ne $pin} {
            lappend lines ".param level_$input=0"
        }
    }
    lappend lines "VSUPPLY vdd 0 {vdd}"
    lappend lines "V$pin $pin 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)"
    foreach input [dict get $cell inputs] {
        if {$input ne $pin} {
            lappend lines "V$input $input 0 {level_$input*vdd}"
        }
    }
    lappend lines [instance $name $ports]
    foreach output [dict keys [dict get $cell outputs]] {
        lappend lines "CLOAD_$output $output 0 {load}"
    }

    set middle [expr {$vdd * $delay_threshold / 100.0}]
    set lower [expr {$vdd * $slew_lower / 100.0}]
    set upper [expr {$vdd * $slew_upper / 100.0}]
    lappend lines ".control" "set num_threads=1"
    foreach arc $arcs {
        lassign $arc pin side outputs
        set code [state_code $side]
        dict for {input level} $side {
            lappend lines "alterparam level_$input=$level"
        }
        foreach slew $slews {
            foreach load $loads {
                set times [window $name $corner $slew $load]
                dict with times {}
                lappend lines "alterparam ramp=${ramp}n" "alterparam load=${load}p"
                lappend lines "alterparam rise=${rise}n" "alterparam fall=${fall}n"
                lappend lines "reset"
                lappend lines "tran 1p ${stop}n 0 [largest_step $name]n"
                set names {}
                foreach {edge start end} [list rise $rise $fall fall $fall $stop] {
                    lappend lines "meas tran charge_$edge integ i(VSUPPLY) from=${start}n to=${end}n"
                    lappend names charge_$edge
                    dict for {output sense} $outputs {
                        set going [expr {($sense eq "positive") == ($edge eq "rise") ? "rise" : "fall"}]
                        set key [string tolower "${output}_$edge"]
                        set from [expr {$going eq "rise" ? $lower : $upper}]
                        set to [expr {$going eq "rise" ? $upper : $lower}]
                        lappend lines "meas tran delay_$key trig v($pin) val=$middle $edge=1 targ v($output) val=$middle $going=1 td=${start}n"
                        lappend lines "meas tran slew_$key trig v($output) val=$from $going=1 td=${start}n targ v($output) val=$to $going=1 td=${start}n"
                        lappend lines "meas tran level_$key find v($output) at=[expr {$end - 0.001}]n"
                        lappend names delay_$key slew_$key level_$key
                    }
                }
                lappend lines "echo \"emq point $code $slew $load\""
                foreach measure $names {
                    lappend lines "echo \"emq value $measure \$&$measure\""
                }
            }
        }
    }
    lappend lines "echo \"emq done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# State deck: the supply current in every input state from an operating point, and for
# each pin in each state of the others, the charge it draws over a rise and a fall with
# the smallest load on every output.
proc char::state_deck {name corner netlist} {
    variable slews
    variable loads
    set cell [cell $name]
    set inputs [dict get $cell inputs]
    set ports [netlist_ports $netlist $name]
    set vdd [dict get $corner vdd]
    set slew [lindex $slews 2]

    set lines [deck_header "* $name at [dict get $corner name]: leakage and pin charge" $netlist $corner]
    set times [window $name $corner $slew 0]
    lappend lines ".param vdd=$vdd ramp=[dict get $times ramp]n rise=[dict get $times rise]n fall=[dict get $times fall]n"
    foreach input $inputs {
        lappend lines ".param level_$input=0 swing_$input=0"
    }
    lappend lines "VSUPPLY vdd 0 {vdd}"
    foreach input $inputs {
        lappend lines "V$input $input 0 pwl(0 {level_$input*vdd} {rise} {level_$input*vdd} {rise+ramp} {(level_$input+swing_$input)*vdd} {fall} {(level_$input+swing_$input)*vdd} {fall+ramp} {level_$input*vdd})"
    }
    lappend lines [instance $name $ports]
    foreach output [dict keys [dict get $cell outputs]] {
        lappend lines "CLOAD_$output $output 0 [lindex $loads 0]p"
    }
    lappend lines ".control" "set num_threads=1"

    # leakage
    foreach state [states $inputs] {
        dict for {input level} $state {
            lappend lines "alterparam level_$input=$level"
        }
        lappend lines "reset" "op" "let leakage = i(VSUPPLY)"
        lappend lines "echo \"emq point [state_code $state] leakage\"" "echo \"emq value current \$&leakage\""
    }

    # pin charge
    dict with times {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [states $others] {
            dict for {input level} [dict merge $side [list $pin 0]] {
                lappend lines "alterparam level_$input=$level"
            }
            lappend lines "alterparam swing_$pin=1" "reset"
            lappend lines "tran 1p ${stop}n 0 [largest_step $name]n"
            lappend lines "meas tran charge_rise integ i(V$pin) from=${rise}n to=${fall}n"
            lappend lines "meas tran charge_fall integ i(V$pin) from=${fall}n to=${stop}n"
            lappend lines "echo \"emq point [state_code $side] $pin\""
            lappend lines "echo \"emq value charge_rise \$&charge_rise\"" "echo \"emq value charge_fall \$&charge_fall\""
            lappend lines "alterparam swing_$pin=0"
        }
    }
    lappend lines "echo \"emq done\"" ".endc" ".end"
    return [join $lines \n]\n
}
