# register path bench: kit files, load runs, OpenSTA's period, the deck's waveforms, the judge
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test_root benches register_path.tcl]

set cases [file join $test_root tests cases]
set work [file join [pwd] build test register_path]
file delete -force $work
file mkdir $work
proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# kit files
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
expect_value "kit Liberty: tt and ss by process, temperature and supply" \
    [list [file tail [path::kit_liberty {process tt temp 25 vdd 1.80}]] [file tail [path::kit_liberty {process ss temp 100 vdd 1.60}]]] \
    {sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__ss_100C_1v60.lib}
expect_value "kit Liberty: D of dfxtp_1 as its tt Liberty gives it" \
    [path::kit_pin_capacitance [file join $kit_lib sky130_fd_sc_hd__tt_025C_1v80.lib]] 0.0016780000
expect_value "case Liberty: D of the flop" [path::kit_pin_capacitance [file join $cases register_path_kit.lib]] 0.0017
expect_error "a Liberty without the flop fails" \
    {path::kit_pin_capacitance [file join $cases register_path_cell.lib]} "*has no pin D*"
write $work/garbled.lib [string map {"capacitance : 0.0017;" "capacitance : low;"} \
    [bench::read_file [file join $cases register_path_kit.lib]]]
expect_error "a garbled D capacitance fails" {path::kit_pin_capacitance $work/garbled.lib} "*gives no capacitance*"
expect_error "a missing Liberty fails" {path::kit_pin_capacitance $work/none.lib} "no file *"
expect_value "kit netlist: the flop's subcircuit, whole" \
    [regexp {^\.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.*\n\.ends$} [path::kit_subcircuit sky130_fd_sc_hd__dfxtp_1]] 1
expect_error "kit netlist: an unknown cell fails" {path::kit_subcircuit nokit_dfxtp_1} "*has no subcircuit nokit_dfxtp_1"

# limits and load runs
set cell_lib [file join $cases register_path_cell.lib]
expect_value "limits: each output's max_capacitance" [path::output_limits $cell_lib register_path_xnx] {X 0.0059 X_N 0.0696}
expect_error "limits: an output without max_capacitance fails" \
    {path::output_limits $cell_lib register_path_open} "*output X of register_path_open has no max_capacitance"
expect_error "limits: a cell that is not there fails" {path::output_limits $cell_lib nokit_xnx} "*has no outputs of nokit_xnx"

proc rounded {runs} {
    set result {}
    dict for {run wires} $runs {
        dict for {output wire} $wires {
            dict set result $run $output [format %.4f $wire]
        }
    }
    return $result
}
expect_value "load runs: X limited below 20.3 fF, X_N above it" [rounded [path::load_runs {X 0.0059 X_N 0.0696} 0.0017]] \
    {mid {X 0.0042 X_N 0.0186} limit {X 0.0042 X_N 0.0679}}
expect_value "load runs: the same with the outputs the other way round" [rounded [path::load_runs {X 0.0696 X_N 0.0059} 0.0017]] \
    {mid {X 0.0186 X_N 0.0042} limit {X 0.0679 X_N 0.0042}}
expect_value "lone runs: X alone where X_N ends the worst path" [rounded [path::lone_runs {X 0.0059 X_N 0.0696} 0.0017 X_N]] \
    {limit_x_only {X 0.0042 X_N 0.0000}}
expect_value "lone runs: X_N alone where X ends it" [rounded [path::lone_runs {X 0.0059 X_N 0.0696} 0.0017 X]] \
    {limit_x_n_only {X 0.0000 X_N 0.0679}}
expect_error "lone runs: a critical output the cell lacks fails" {path::lone_runs {X 0.0059 X_N 0.0696} 0.0017 Y} "*Y is not an output*"
expect_value "critical output: the capture of X_N" \
    [path::read_critical "Startpoint: launch_a (rising)\nEndpoint: capture_x_n (rising edge-triggered)\n" {X X_N}] X_N
expect_value "critical output: the capture of X" \
    [path::read_critical "Endpoint: capture_x (rising edge-triggered)\n" {X X_N}] X
expect_error "critical output: no endpoint fails" {path::read_critical "No paths found.\n" {X X_N}} "OpenSTA gave no endpoint"
expect_error "critical output: an endpoint of no output fails" \
    {path::read_critical "Endpoint: capture_y (rising)\n" {X X_N}} "*capture of no output"
expect_ok "load runs: a limit equal to the capture flop's D" {path::load_runs {X 0.0017 X_N 0.0696} 0.0017}
expect_error "load runs: a limit just under the capture flop's D fails" \
    {path::load_runs {X 0.00169 X_N 0.0696} 0.0017} "*of X is less than the capture flop's D"

# OpenSTA's period against the sum worked out on paper from the case tables: the worst
# path is A rising (0.30 ns) to X_N falling (0.60 ns) with the falling setup (0.08 ns)
set verilog $work/register_path.v
write $verilog [path::netlist register_path_xnx]
write $work/timing.tcl [path::timing_script [list [file join $cases register_path_kit.lib] $cell_lib] $verilog {X 0.0042 X_N 0.0186}]
if {[catch {exec sta -no_init -no_splash -exit $work/timing.tcl 2>@1} log]} {
    puts "FAIL period: OpenSTA did not run ($log)"
} else {
    expect_near "period: OpenSTA's least period is 0.30 + 0.60 + 0.08 ns" [path::read_period $log] 0.98 1e-4
}
expect_near "period: 100 ns less the worst slack" [path::read_period "x\npath slack 98.84071\n"] 1.15929 1e-9
expect_error "period: no slack line fails" {path::read_period "report\n"} "OpenSTA gave no worst slack"
expect_error "period: a garbled slack fails" {path::read_period "path slack met\n"} "OpenSTA gave no worst slack"
expect_error "period: a slack beyond the clock fails" {path::read_period "path slack 100.2\n"} "*gives no period"

# The deck's waveforms: each D is steady from a ramp before every edge to a ramp after
# it and holds the bit that the edge must sample, the clock rises at each edge, and each
# capture is read 10 ps before the next edge.
proc pwl_at {points time} {
    set previous_time 0
    set previous_value [lindex $points 1]
    foreach {at value} $points {
        set at [expr {[string trimright $at n]}]
        if {$time <= $at} {
            if {$at == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($at - $previous_time)}]
        }
        set previous_time $at
        set previous_value $value
    }
    return $previous_value
}
set env(SIGNOFF_HEADER) $work/header.spice
set env(SIGNOFF_NETLIST) $work/cells.spice
set period 2.0
set deck [path::deck emq_xnx2_1 {A B VGND VNB VPB VPWR X X_N} $period {X 0.0042 X_N 0.0186} 1.8]
regexp {VCLOCK clk 0 pwl\(([^)]*)\)} $deck -> clock
set wrong {}
for {set edge 0} {$edge <= $path::cycles} {incr edge} {
    set at [path::edge_time $period $edge]
    if {[pwl_at $clock [expr {$at - 0.001}]] != 0 || [pwl_at $clock [expr {$at + 0.1}]] != 1.8} {
        lappend wrong "clock at edge $edge"
    }
    dict for {label case} $path::cases {
        foreach input {a b} {
            regexp "VDATA_${input}_$label \[^ \]+ 0 pwl\\((\[^)\]*)\\)" $deck -> data
            set bit [path::data_bit $case [string toupper $input] $edge]
            foreach offset {-0.1 0 0.1} {
                if {[pwl_at $data [expr {$at + $offset}]] != $bit * 1.8} {
                    lappend wrong "D of $input in $label at edge $edge$offset"
                }
            }
        }
    }
}
expect_value "deck: the clock rises at each edge and each D holds its bit across it" $wrong {}
expect_value "deck: a capture of the judged edges is read 10 ps before the next edge" \
    [lrange [regexp -all -inline {meas tran x_a_toggles_b_low_\d+ find v\(captured_x_a_toggles_b_low\) at=([0-9.]+)n} $deck] 0 3] \
    {{meas tran x_a_toggles_b_low_4 find v(captured_x_a_toggles_b_low) at=11.99n} 11.99 {meas tran x_a_toggles_b_low_5 find v(captured_x_a_toggles_b_low) at=13.99n} 13.99}
expect_value "deck: an output with no wire gets no capacitor" \
    [regexp {CWIRE_x_n_} [path::deck emq_xnx2_1 {A B VGND VNB VPB VPWR X X_N} $period {X 0.0042 X_N 0} 1.8]] 0
expect_value "deck: the cell's ports in its own order" \
    [regexp {XDUT_b_toggles_a_high b_b_toggles_a_high a_b_toggles_a_high 0 vdd x_b_toggles_a_high x_n_b_toggles_a_high emq_xnx2_1} \
        [path::deck emq_xnx2_1 {B A VGND VPWR X X_N} $period {X 0.0042 X_N 0} 1.8]] 1

# The judge: an ngspice log in which every capture is right, then one wrong capture,
# X_N with the sense of X, a missing sample, a garbled one, and a run that stopped.
proc sample_log {change} {
    set lines {}
    lassign $path::judged first last
    dict for {label case} $path::cases {
        for {set edge $first} {$edge <= $last} {incr edge} {
            set bit [expr {[path::data_bit $case A [expr {$edge - 1}]] ^ [path::data_bit $case B [expr {$edge - 1}]]}]
            foreach output {x x_n} value [list [expr {$bit * 1.8}] [expr {(1 - $bit) * 1.8}]] {
                set line "path sample $label $output $edge $value"
                lappend lines [apply [list {line label output edge} $change] $line $label $output $edge]
            }
        }
    }
    lappend lines "path done"
    return [join [lsearch -all -inline -not -exact $lines ""] \n]
}
set right {return $line}
expect_value "judge: every capture right" [path::judge [sample_log $right] 1.8] \
    {a_toggles_b_low 0 a_toggles_b_high 0 b_toggles_a_low 0 b_toggles_a_high 0}
set one {
    if {$label eq "b_toggles_a_high" && $output eq "x" && $edge == 7} {
        return [regsub { (\S+)$} $line " [expr {1.8 - [lindex $line end]}]"]
    }
    return $line
}
expect_value "judge: one wrong capture is counted in its case" [path::judge [sample_log $one] 1.8] \
    {a_toggles_b_low 0 a_toggles_b_high 0 b_toggles_a_low 0 b_toggles_a_high 1}
set just {
    if {$label eq "a_toggles_b_low" && $output eq "x"} {
        return [regsub { (\S+)$} $line " [expr {[lindex $line end] > 0.9 ? 0.91 : 0.89}]"]
    }
    return $line
}
expect_value "judge: levels just past half the supply read right" [path::judge [sample_log $just] 1.8] \
    {a_toggles_b_low 0 a_toggles_b_high 0 b_toggles_a_low 0 b_toggles_a_high 0}
set sense {
    if {$output eq "x_n"} {
        return [regsub { (\S+)$} $line " [expr {1.8 - [lindex $line end]}]"]
    }
    return $line
}
expect_value "judge: X_N with the sense of X is wrong at every edge" [path::judge [sample_log $sense] 1.8] \
    {a_toggles_b_low 8 a_toggles_b_high 8 b_toggles_a_low 8 b_toggles_a_high 8}
set missing {
    if {$label eq "a_toggles_b_high" && $output eq "x_n" && $edge == 11} {
        return ""
    }
    return $line
}
expect_error "judge: a missing sample fails" {path::judge [sample_log $missing] 1.8} "*no sample of x_n for a_toggles_b_high at edge 11"
set garbled {
    if {$edge == 5 && $output eq "x"} {
        return [regsub { (\S+)$} $line " failed"]
    }
    return $line
}
expect_error "judge: a garbled sample fails" {path::judge [sample_log $garbled] 1.8} "*no value for x of *"
expect_error "judge: a run that stopped fails" \
    {path::judge [string map {"path done" ""} [sample_log $right]] 1.8} "*stopped before the end*"

# the command outside signoff
unset env(SIGNOFF_HEADER)
expect_error "main: the command needs signoff's environment" {path::main emq_xnx2_1} "SIGNOFF_CORNER is not set*"
expect_error "main: one cell" {path::main {}} "usage:*"

file delete -force $work
