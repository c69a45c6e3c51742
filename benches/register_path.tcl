# emq bench: register paths through a pass-gate XOR-XNOR cell, at OpenSTA's least period
#
#   tclsh benches/register_path.tcl CELL        run by signoff at each corner

set bench_folder [file dirname [file normalize [info script]]]
set root [file dirname $bench_folder]
source [file join $root char char.tcl]
source [file join $bench_folder command.tcl]

namespace eval path {
    namespace path ::bench
    variable cycles 12
    variable judged {4 11}
    variable clock_slew 0.05
    variable sample_before 0.01
    variable largest_step 0.005
    variable spec signoff/emq.limits.toml
    variable kit_cell sky130_fd_sc_hd__dfxtp_1

    # inputs each held at each level while the other toggles
    variable cases {
        a_toggles_b_low  {toggling A held B level 0}
        a_toggles_b_high {toggling A held B level 1}
        b_toggles_a_low  {toggling B held A level 0}
        b_toggles_a_high {toggling B held A level 1}
    }
}

# the kit's Liberty of a corner, by its process, temperature and supply
proc path::kit_liberty {corner} {
    set name [format "sky130_fd_sc_hd__%s_%03dC_%dv%02d" [dict get $corner process] \
        [expr {int(round([dict get $corner temp]))}] [expr {int([dict get $corner vdd])}] \
        [expr {int(round(fmod([dict get $corner vdd], 1.0) * 100))}]]
    return [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib $name.lib]
}

# one subcircuit of the kit's SPICE netlist, as it stands there
proc path::kit_subcircuit {name} {
    set path [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [read_file $path]
    set start [string first "\n.subckt $name " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "$path has no subcircuit $name"
    }
    return [string range $text [expr {$start + 1}] [expr {$end + 5}]]
}

# max_capacitance of each output of a cell in our Liberty, in pF
proc path::output_limits {liberty name} {
    set library [lindex [char::parse_liberty [read_file $liberty]] 1 0]
    set limits {}
    foreach cell [char::groups_of $library cell] {
        if {[lindex $cell 1 0] ne $name} {
            continue
        }
        foreach pin [char::groups_of $cell pin] {
            if {[char::attribute $pin direction] ne "output"} {
                continue
            }
            set limit [char::attribute $pin max_capacitance]
            if {![string is double -strict $limit] || $limit <= 0} {
                error "$liberty: output [lindex $pin 1 0] of $name has no max_capacitance"
            }
            dict set limits [lindex $pin 1 0] $limit
        }
    }
    if {[dict size $limits] == 0} {
        error "$liberty has no outputs of $name"
    }
    return $limits
}

# Verilog of the path: launch, cell, capture
proc path::netlist {name} {
    variable kit_cell
    set lines [list "module register_path (clk, data_a, data_b, captured_x, captured_x_n);"]
    lappend lines "  input clk, data_a, data_b;" "  output captured_x, captured_x_n;" "  wire a, b, x, x_n;"
    lappend lines "  $kit_cell launch_a (.CLK(clk), .D(data_a), .Q(a));"
    lappend lines "  $kit_cell launch_b (.CLK(clk), .D(data_b), .Q(b));"
    lappend lines "  $name dut (.A(a), .B(b), .X(x), .X_N(x_n));"
    lappend lines "  $kit_cell capture_x (.CLK(clk), .D(x), .Q(captured_x));"
    lappend lines "  $kit_cell capture_x_n (.CLK(clk), .D(x_n), .Q(captured_x_n));"
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# D capacitance of the capture flop in the kit's Liberty, in pF
proc path::kit_pin_capacitance {liberty} {
    variable kit_cell
    set text [read_file $liberty]
    set start [string first "cell (\"$kit_cell\")" $text]
    set pin [string first "pin (\"D\")" $text $start]
    set next [string first "cell (" $text [expr {$start + 1}]]
    if {$start < 0 || $pin < 0 || ($next >= 0 && $pin > $next)} {
        error "$liberty has no pin D of $kit_cell"
    }
    if {![regexp {^\s*\{[^\}]*?\mcapacitance\s*:\s*([0-9.eE+-]+)\s*;} [string range $text [expr {$pin + 9}] [expr {$pin + 2000}]] -> value]
        || ![string is double -strict $value] || $value <= 0} {
        error "$liberty gives no capacitance of pin D of $kit_cell"
    }
    return $value
}

# The runs, each a wire on every output in pF: every output at 20.3 fF or at its limit if
# that is lower, and every output at its limit
proc path::load_runs {limits capture_d} {
    set runs {}
    dict for {output limit} $limits {
        if {$limit < $capture_d} {
            error "max_capacitance $limit pF of $output is less than the capture flop's D"
        }
        dict set runs mid $output [expr {min(0.0203, $limit) - $capture_d}]
        dict set runs limit $output [expr {$limit - $capture_d}]
    }
    return $runs
}

# Each output alone at its limit, the others carrying only the capture flop, so that its
# own path sets the period. The output that sets it with every output at its limit needs
# no run of its own.
proc path::lone_runs {limits capture_d critical} {
    if {![dict exists $limits $critical]} {
        error "the critical output $critical is not an output of the cell"
    }
    set runs {}
    dict for {output limit} $limits {
        if {$output eq $critical} {
            continue
        }
        dict for {other unused} $limits {
            set wire [expr {$other eq $output ? $limit - $capture_d : 0}]
            dict set runs limit_[string tolower $output]_only $other $wire
        }
    }
    return $runs
}

# OpenSTA script: the worst setup slack with each output's wire
proc path::timing_script {libraries verilog wires} {
    variable clock_slew
    set lines {}
    foreach library $libraries {
        lappend lines "read_liberty {$library}"
    }
    lappend lines "read_verilog {$verilog}" "link_design register_path" "set_cmd_units -capacitance pF -time ns"
    lappend lines "create_clock -name clk -period 100 \[get_ports clk\]"
    lappend lines "set_clock_transition $clock_slew \[get_clocks clk\]"
    dict for {output wire} $wires {
        lappend lines "set_load $wire \[get_nets [string tolower $output]\]"
    }
    lappend lines "report_checks -path_delay max -fields {slew cap} -digits 5"
    lappend lines "puts \"path slack \[sta::format_time \[sta::worst_slack_cmd max\] 5\]\""
    return [join $lines \n]\n
}

# the output whose capture flop ends OpenSTA's worst path
proc path::read_critical {log outputs} {
    if {![regexp -line {^Endpoint: capture_(\S+) } $log -> net]} {
        error "OpenSTA gave no endpoint"
    }
    foreach output $outputs {
        if {[string tolower $output] eq $net} {
            return $output
        }
    }
    error "OpenSTA's worst path ends at capture_$net, the capture of no output"
}

# least period from the OpenSTA log: the 100 ns clock less the worst setup slack
proc path::read_period {log} {
    set slack ""
    foreach line [split $log \n] {
        if {[regexp {^path slack (\S+)$} $line -> value]} {
            set slack $value
        }
    }
    if {![string is double -strict $slack]} {
        error "OpenSTA gave no worst slack"
    }
    set period [expr {100.0 - $slack}]
    if {$period <= 0 || $period >= 100} {
        error "OpenSTA's worst slack $slack ns gives no period"
    }
    return $period
}

# Value that each input's flip-flop samples at edge k
proc path::data_bit {case input edge} {
    if {[dict get $case toggling] eq $input} {
        return [expr {$edge % 2}]
    }
    return [dict get $case level]
}

# edge k of the clock rises at one period plus k periods
proc path::edge_time {period edge} {
    return [expr {$period * (1 + $edge)}]
}

# The deck: one clock, and one copy of the path for each case, every output at its total
# load. Each D changes half a period before the edge that samples it. Each capture of
# the judged edges is read just before the next edge.
proc path::deck {name ports period wires vdd} {
    variable cycles
    variable judged
    variable clock_slew
    variable sample_before
    variable largest_step
    variable cases
    variable kit_cell
    variable kit_ports

    set ramp [expr {$clock_slew / 0.6}]
    set lines [list "* register path through $name at a $period ns clock"]
    lappend lines ".include \"[environment SIGNOFF_HEADER]\"" ".include \"[environment SIGNOFF_NETLIST]\""
    lappend lines [kit_subcircuit $kit_cell]
    lappend lines "VSUPPLY vdd 0 $vdd"

    set points [list 0 0]
    for {set edge 0} {$edge <= $cycles} {incr edge} {
        set rise [edge_time $period $edge]
        set fall [expr {$rise + $period / 2.0}]
        lappend points ${rise}n 0 [expr {$rise + $ramp}]n $vdd ${fall}n $vdd [expr {$fall + $ramp}]n 0
    }
    lappend lines "VCLOCK clk 0 pwl([join $points])"

    dict for {label case} $cases {
        foreach input {A B} {
            set points [list 0 [expr {[data_bit $case $input 0] * $vdd}]]
            for {set edge 1} {$edge <= $cycles} {incr edge} {
                set change [expr {[edge_time $period $edge] - $period / 2.0}]
                set before [expr {[data_bit $case $input [expr {$edge - 1}]] * $vdd}]
                set after [expr {[data_bit $case $input $edge] * $vdd}]
                lappend points ${change}n $before [expr {$change + $ramp}]n $after
            }
            set data data_[string tolower $input]_$label
            lappend lines "VDATA_[string tolower $input]_$label $data 0 pwl([join $points])"
            lappend lines [kit_instance launch_[string tolower $input]_$label clk $data [string tolower $input]_$label]
        }
        set nodes {}
        foreach port $ports {
            set node [char::port_node $port]
            lappend nodes [expr {$node eq $port ? "[string tolower $port]_$label" : $node}]
        }
        lappend lines "XDUT_$label [join $nodes] $name"
        foreach output {x x_n} {
            lappend lines [kit_instance capture_${output}_$label clk ${output}_$label captured_${output}_$label]
            set wire [dict get $wires [string toupper $output]]
            if {$wire > 0} {
                lappend lines "CWIRE_${output}_$label ${output}_$label 0 ${wire}p"
            }
        }
    }

    set stop [edge_time $period $cycles]
    lappend lines ".control" "set num_threads=1" "tran 1p ${stop}n 0 ${largest_step}n"
    lassign $judged first last
    dict for {label case} $cases {
        foreach output {x x_n} {
            for {set edge $first} {$edge <= $last} {incr edge} {
                set at [expr {[edge_time $period [expr {$edge + 1}]] - $sample_before}]
                set measure ${output}_${label}_$edge
                lappend lines "meas tran $measure find v(captured_${output}_$label) at=${at}n"
                lappend lines "echo \"path sample $label $output $edge \$&$measure\""
            }
        }
    }
    lappend lines "echo \"path done\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc path::kit_instance {name clock data output} {
    variable kit_cell
    return "X[string toupper $name] $clock $data 0 0 vdd vdd $output $kit_cell"
}

# Wrong captures of each case from ngspice's log: X must hold A ^ B of the edge before,
# X_N its complement. Every judged sample must be there, as a number.
proc path::judge {log vdd} {
    variable cycles
    variable judged
    variable cases
    set samples {}
    set done 0
    foreach line [split $log \n] {
        if {[regexp {^path sample (\S+) (\S+) (\d+) (\S+)$} $line -> label output edge value]} {
            if {![string is double -strict $value]} {
                error "ngspice gave no value for $output of $label at edge $edge ('$value')"
            }
            dict set samples $label $output $edge $value
        } elseif {$line eq "path done"} {
            set done 1
        }
    }
    if {!$done} {
        error "ngspice stopped before the end of the deck"
    }

    lassign $judged first last
    set wrong {}
    dict for {label case} $cases {
        set count 0
        for {set edge $first} {$edge <= $last} {incr edge} {
            set launched [expr {$edge - 1}]
            set expected [expr {[data_bit $case A $launched] ^ [data_bit $case B $launched]}]
            foreach output {x x_n} {
                if {![dict exists $samples $label $output $edge]} {
                    error "ngspice gave no sample of $output for $label at edge $edge"
                }
                set bit [expr {[dict get $samples $label $output $edge] > $vdd / 2.0}]
                set want [expr {$output eq "x" ? $expected : !$expected}]
                if {$bit != $want} {
                    incr count
                }
            }
        }
        dict set wrong $label $count
    }
    return $wrong
}

proc path::run {command log} {
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "[lindex $command 0] failed ($message); log in $log"
    }
    return [read_file $log]
}

proc path::main {arguments} {
    variable spec
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/register_path.tcl CELL"
    }
    set name [lindex $arguments 0]
    set corner [char::corner $spec [environment SIGNOFF_CORNER]]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [dict get $corner vdd]
    set ours [file normalize [lindex [dict get $corner lib] 0]]
    set kit [kit_liberty $corner]
    foreach library [list $ours $kit] {
        if {![file readable $library]} {
            error "no Liberty at $library"
        }
    }
    set ports [char::netlist_ports $netlist $name]
    set capture_d [kit_pin_capacitance $kit]

    set limits [output_limits $ours $name]
    set runs [load_runs $limits $capture_d]

    enter_folder
    char::write_file register_path.v [netlist $name]
    set total 0
    set report {}
    while {[dict size $runs] > 0} {
        set run [lindex [dict keys $runs] 0]
        set wires [dict get $runs $run]
        set runs [dict remove $runs $run]
        char::write_file timing_$run.tcl [timing_script [list $kit $ours] register_path.v $wires]
        set log [run [list sta -no_init -no_splash -exit timing_$run.tcl] timing_$run.log]
        set period [read_period $log]
        if {$run eq "limit"} {
            set runs [dict merge $runs [lone_runs $limits $capture_d [read_critical $log [dict keys $limits]]]]
        }
        char::write_file path_$run.sp [deck $name $ports $period $wires $vdd]
        set wrong [judge [run [list ngspice -b path_$run.sp] path_$run.log] $vdd]
        set count 0
        dict for {label number} $wrong {
            lappend report [format "%-14s %-18s %9.4f ns  %s" $run $label $period $number]
            incr count $number
        }
        puts [format "period_%s_ns = %.4f" $run $period]
        puts "wrong_$run = $count"
        incr total $count
    }
    char::write_file captures.txt "run            case                  period  wrong of 16\n[join $report \n]\n"
    puts "wrong_captures = $total"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {path::main $argv} message]} {
        puts stderr "register_path: $message"
        exit 1
    }
}
