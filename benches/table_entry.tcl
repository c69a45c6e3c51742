# emq bench: one output transition entry of our Liberty against ngspice at a fine time step
#
#   tclsh benches/table_entry.tcl CELL PIN EDGE OUTPUT SIDE TRANSITION LOAD    run by signoff at each corner
#
# SIDE gives the other inputs, as A0=0,A1=1; TRANSITION (ns) and LOAD (pF) are grid points.

set bench_folder [file dirname [file normalize [info script]]]
set root [file dirname $bench_folder]
source [file join $root char char.tcl]
source [file join $bench_folder command.tcl]

namespace eval entry {
    namespace path ::bench
    variable spec signoff/emq.limits.toml
    variable lower 20
    variable upper 80
    variable step 0.001
    variable settle 2.0
    variable bound_ps 2.0
    variable bound_share 0.05
}

# SIDE as a dict of input and level
proc entry::side_levels {text} {
    set side {}
    foreach item [split $text ,] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $item -> pin level]} {
            error "side state '$text' is not of the form PIN=0,PIN=1"
        }
        dict set side $pin $level
    }
    return $side
}

# whether a Liberty when string holds in a state of the inputs
proc entry::holds {when state} {
    set expression [string map {& && | ||} $when]
    foreach name [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $when]] {
        if {![dict exists $state $name]} {
            error "when \"$when\" names $name, which the state does not give"
        }
        regsub -all "\\m$name\\M" $expression [dict get $state $name] expression
    }
    if {![regexp {^[01!&|() ]+$} $expression]} {
        error "when \"$when\" is not a product of pins"
    }
    return [expr $expression]
}

# The entry of the timing group of OUTPUT from PIN whose when holds in the side state: the
# rise or fall transition table at the grid point of the transition and the load, in ns
proc entry::liberty_entry {liberty name pin edge output side transition load} {
    set library [lindex [char::parse_liberty [read_file $liberty]] 1 0]
    set found {}
    foreach cell [char::groups_of $library cell] {
        if {[lindex $cell 1 0] ne $name} {
            continue
        }
        foreach group [char::groups_of $cell pin] {
            if {[lindex $group 1 0] ne $output} {
                continue
            }
            foreach timing [char::groups_of $group timing] {
                if {[char::attribute $timing related_pin] ne $pin} {
                    continue
                }
                set when [char::attribute $timing when]
                if {$when eq "" || ![holds $when [dict merge $side [list $pin 0]]]} {
                    continue
                }
                set sense [char::attribute $timing timing_sense]
                set going [expr {($sense eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
                lappend found [list $timing $going]
            }
        }
    }
    if {[llength $found] != 1} {
        error "$liberty has [llength $found] timing groups of $name from $pin to $output in that side state, not one"
    }
    lassign [lindex $found 0] timing going
    set tables [char::groups_of $timing ${going}_transition]
    if {[llength $tables] != 1} {
        error "$liberty has no ${going}_transition of $name from $pin to $output"
    }
    set table [lindex $tables 0]
    set row [index_position $library $table index_1 $transition]
    set column [index_position $library $table index_2 $load]
    set values [char::attribute $table values]
    set value [string trim [lindex [split [lindex $values $row] ,] $column]]
    if {![string is double -strict $value]} {
        error "$liberty: no ${going}_transition entry at $transition ns and $load pF"
    }
    return [list $going $value]
}

# position of a grid point in a table's index, its own or its template's
proc entry::index_position {library table index point} {
    set position 0
    foreach value [char::table_index $library $table $index] {
        if {[string is double -strict $value] && abs($value - $point) < 1e-9} {
            return $position
        }
        incr position
    }
    error "$point is no point of $index of the table"
}

# One pin ramps from rail to rail, 20 to 80% in the transition, the others hold the side
# state, every output carries the load. One run at the step and one at half of it.
proc entry::deck {name ports pin edge side transition load vdd step} {
    variable lower
    variable upper
    variable settle
    set ramp [expr {$transition * 100.0 / ($upper - $lower)}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$vdd - $from}]
    set lines [list "* $name: $pin ${edge}s in $transition ns, every output at $load pF"]
    lappend lines ".include \"[environment SIGNOFF_HEADER]\"" ".include \"[environment SIGNOFF_NETLIST]\""
    lappend lines "VSUPPLY vdd 0 $vdd"
    lappend lines "VPIN $pin 0 pwl(0 $from 0.1n $from [expr {0.1 + $ramp}]n $to)"
    set nodes {}
    set outputs {}
    foreach port $ports {
        lappend nodes [char::port_node $port]
        if {[char::port_node $port] eq $port && $port ne $pin && ![dict exists $side $port]} {
            lappend outputs $port
        }
    }
    dict for {input level} $side {
        lappend lines "VSIDE_$input $input 0 [expr {$level * $vdd}]"
    }
    lappend lines "XCELL [join $nodes] $name"
    foreach output $outputs {
        lappend lines "CLOAD_$output $output 0 ${load}p"
    }
    return [list $lines [expr {0.1 + $ramp + $settle}]]
}

proc entry::control {output going vdd stop step} {
    variable lower
    variable upper
    set first [expr {$vdd * ($going eq "rise" ? $lower : $upper) / 100.0}]
    set last [expr {$vdd * ($going eq "rise" ? $upper : $lower) / 100.0}]
    set lines [list ".control" "set num_threads=1"]
    foreach run [list $step [expr {$step / 2.0}]] label {step half} {
        lappend lines "tran 0.1p ${stop}n 0 ${run}n"
        lappend lines "meas tran slew_$label trig v($output) val=$first $going=1 targ v($output) val=$last $going=1"
        lappend lines "echo \"entry $label \$&slew_$label\"" "reset"
    }
    lappend lines "echo \"entry done\"" ".endc" ".end"
    return $lines
}

# both transitions from ngspice's log, in s
proc entry::read_run {log} {
    set found {}
    set done 0
    foreach line [split $log \n] {
        if {[regexp {^entry (step|half) (\S+)$} $line -> label value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "ngspice gave no transition at the $label step ('$value')"
            }
            dict set found $label $value
        } elseif {$line eq "entry done"} {
            set done 1
        }
    }
    if {!$done} {
        error "ngspice stopped before the end of the deck"
    }
    foreach label {step half} {
        if {![dict exists $found $label]} {
            error "ngspice gave no transition at the $label step"
        }
    }
    return $found
}

# The figures, in ps from the Liberty's ns and ngspice's seconds: the Liberty's entry
# against the run at the step, the change when the step is halved, and the error over
# the specification's bound of 5% or 2 ps, whichever is larger
proc entry::figures {liberty simulated halved} {
    variable bound_ps
    variable bound_share
    set liberty [expr {$liberty * 1e3}]
    set simulated [expr {$simulated * 1e12}]
    set halved [expr {$halved * 1e12}]
    set bound [expr {max($bound_ps, $bound_share * $simulated)}]
    return [dict create liberty_ps $liberty ngspice_ps $simulated step_change_ps [expr {abs($halved - $simulated)}] \
        error_over_bound [expr {abs($liberty - $simulated) / $bound}]]
}

proc entry::main {arguments} {
    variable spec
    variable step
    if {[llength $arguments] != 7} {
        error "usage: tclsh benches/table_entry.tcl CELL PIN EDGE OUTPUT SIDE TRANSITION LOAD"
    }
    lassign $arguments name pin edge output side_text transition load
    if {$edge ni {rise fall}} {
        error "EDGE is rise or fall, not '$edge'"
    }
    set side [side_levels $side_text]
    set corner [char::corner $spec [environment SIGNOFF_CORNER]]
    set vdd [dict get $corner vdd]
    set liberty [lindex [dict get $corner lib] 0]
    lassign [liberty_entry $liberty $name $pin $edge $output $side $transition $load] going value

    set ports [char::netlist_ports [environment SIGNOFF_NETLIST] $name]
    lassign [deck $name $ports $pin $edge $side $transition $load $vdd $step] lines stop
    lappend lines {*}[control $output $going $vdd $stop $step]
    set folder [enter_folder]
    char::write_file entry.sp [join $lines \n]\n
    if {[catch {exec ngspice -b entry.sp > entry.log 2>@1} message]} {
        error "ngspice failed ($message); log in $folder/entry.log"
    }
    set runs [read_run [read_file entry.log]]
    dict for {figure number} [figures $value [dict get $runs step] [dict get $runs half]] {
        puts [format "%s = %.4f" $figure $number]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {entry::main $argv} message]} {
        puts stderr "table_entry: $message"
        exit 1
    }
}
