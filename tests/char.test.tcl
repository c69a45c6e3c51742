# characteriser: corners, arcs, the results reader, table assembly and the specify writer
source [file join [file dirname [info script]] lib.tcl]
source [file join $test_root char char.tcl]
set cases [file join $test_root tests cases]
close [file tempfile work]
file delete $work
file mkdir $work

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# corners of the specification
set spec [file join $test_root signoff emq.limits.toml]
set tt [char::corner $spec tt]
set ss [char::corner $spec ss]
expect_value "corners: tt is the tt process at 1.80 V and 25 C" \
    [list [dict get $tt process] [dict get $tt vdd] [dict get $tt temp]] {tt 1.80 25}
expect_value "corners: ss is the ss process at 1.60 V and 100 C" \
    [list [dict get $ss process] [dict get $ss vdd] [dict get $ss temp]] {ss 1.60 100}
expect_value "corners: the tt Liberty is named from the specification" [char::library_name $tt] emq_tt_025C_1v80
expect_error "corners: a corner the specification lacks stops the characteriser" \
    {char::corner $spec ff} "*has no corner named ff*"
expect_error "corners: a missing specification stops the characteriser" \
    {char::corner [file join $work none.toml] tt} "no specification at*"
write $work/garbled.toml "\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8 volts\n"
expect_error "corners: a garbled value stops the reader" \
    {char::corner $work/garbled.toml tt} "*the value of vdd*"
write $work/short.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\nlib = \[\"lib/x.lib\"\]\n"
expect_error "corners: a corner with no temperature stops the reader" \
    {char::corner $work/short.toml tt} "*a corner has no temp*"

# functions and arcs
expect_value "logic: the compressor's C follows CIN when the parity is one" \
    [char::evaluate "(X1^X2^X3^X4)&CIN | !(X1^X2^X3^X4)&X4" {X1 1 X2 0 X3 0 X4 0 CIN 1}] 1
expect_error "logic: a function that reads an unknown pin stops" \
    {char::evaluate "A&Q" {A 1}} "*reads Q*"
expect_error "logic: a function with a character outside the Liberty set stops" \
    {char::evaluate "A+B" {A 1 B 0}} "*outside*"
set mux_arcs [char::side_states {A0 A1 S} {Y "!(S&A1 | !S&A0)"}]
set senses {}
foreach arc $mux_arcs {
    lassign $arc pin side outputs
    lappend senses "$pin [char::condition $side] [dict get $outputs Y]"
}
expect_value "logic: the multiplexer's arcs, with their side states and senses" $senses \
    {{A0 !A1&!S negative} {A0 A1&!S negative} {A1 !A0&S negative} {A1 A0&S negative} {S !A0&A1 negative} {S A0&!A1 positive}}
set count 0
foreach arc [char::side_states {X1 X2 X3 X4 CIN} [dict get [char::cell emq_cmp42_1] outputs]] {
    incr count [dict exists [lindex $arc 2] S]
}
expect_value "logic: S of the compressor follows every input in all 16 side states" $count 80

# results reader
set good "noise\nemq point 01 0.01 0.0005\nemq value delay_y_rise 1.5E-10\nemq done\n"
write $work/good.txt $good
expect_value "results: a point and its value are read" \
    [char::value [char::read_results $work/good.txt] {01 0.01 0.0005} delay_y_rise $work/good.txt] 1.5E-10
write $work/failed.txt "emq point 01 0.01 0.0005\nemq value delay_y_rise \nemq done\n"
expect_error "results: a measure that failed stops the reader" \
    {char::read_results $work/failed.txt} "*measure delay_y_rise at point '01 0.01 0.0005' failed*"
write $work/garbled.txt "emq point 01 0.01 0.0005\nemq value delay_y_rise 1.5E-1O\nemq done\n"
expect_error "results: a garbled value stops the reader" \
    {char::read_results $work/garbled.txt} "*failed or is garbled*"
write $work/truncated.txt "emq point 01 0.01 0.0005\nemq value delay_y_rise 1.5E-10\n"
expect_error "results: output that ends before emq done stops the reader" \
    {char::read_results $work/truncated.txt} "*ended before emq done*"
write $work/orphan.txt "emq value delay_y_rise 1.5E-10\nemq done\n"
expect_error "results: a value before any point stops the reader" \
    {char::read_results $work/orphan.txt} "*before any point*"
write $work/twice.txt "emq point 01 0.01\nemq point 01 0.01\nemq done\n"
expect_error "results: a point given twice stops the reader" \
    {char::read_results $work/twice.txt} "*appears twice*"
expect_error "results: a missing results file stops the reader" \
    {char::read_results $work/none.txt} "no results at*"
expect_error "results: a measure the deck never printed stops the table" \
    {char::value [char::read_results $work/good.txt] {01 0.01 0.0005} slew_y_rise $work/good.txt} "*no measure slew_y_rise*"

# decks
expect_error "deck: a missing netlist stops the characteriser" \
    {char::timing_deck emq_mux2_1 $tt [file join $work none.spice] S} "no extracted netlist at*"
write $work/other.spice ".subckt emq_other A Y\n.ends\n"
expect_error "deck: a netlist without the cell stops the characteriser" \
    {char::timing_deck emq_mux2_1 $tt $work/other.spice S} "*has no subcircuit emq_mux2_1*"
expect_error "deck: a cell outside the table stops the characteriser" \
    {char::timing_deck emq_nothing_1 $tt $work/other.spice A} "no cell emq_nothing_1*"

# Slowest side state: a stand-in multiplexer whose A0 arc has two side states, written
# with the slower one first and then second. Delays are in s as ngspice prints them.
dict set char::cells test_mux {inputs {A0 A1 S} outputs {Y "!(S&A1 | !S&A0)"} settle {0.25 35} step 0.005}
proc mux_results {folder slower level} {
    set lines {}
    foreach code {00 10} {
        foreach slew $char::slews {
            foreach load $char::loads {
                lappend lines "emq point $code $slew $load" "emq value charge_rise 0" "emq value charge_fall 0"
                set delay [expr {$code eq $slower ? 3e-10 : 2e-10}]
                set transition [expr {$code eq $slower ? 5e-10 : 4e-10}]
                foreach {edge going} {rise fall fall rise} {
                    lappend lines "emq value delay_y_$edge $delay" "emq value slew_y_$edge $transition"
                    lappend lines "emq value level_y_$edge [expr {$going eq "rise" ? $level : 0}]"
                }
            }
        }
    }
    lappend lines "emq done"
    write $folder/A0/result.txt [join $lines \n]\n
    set lines {}
    foreach state [char::states {A0 A1 S}] {
        lappend lines "emq point [char::state_code $state] leakage" "emq value current -1e-12"
    }
    lappend lines "emq done"
    write $folder/states/result.txt [join $lines \n]\n
}
set members {{{A1 0 S 0} {Y negative}} {{A1 1 S 0} {Y negative}}}
foreach {slower label} {00 first 10 second} {
    set folder $work/slowest_$slower
    mux_results $folder $slower 1.8
    set tables [char::group_tables test_mux $tt $folder Y A0 negative $members]
    expect_near "slowest side state: the slower state listed $label gives the delay" \
        [lindex [dict get $tables rise delay] 2 2] 0.3 1e-9
    expect_near "slowest side state: the slower state listed $label gives its transition" \
        [lindex [dict get $tables fall transition] 4 0] 0.5 1e-9
}

# an output that ends its window short of the rail
mux_results $work/settled 00 [expr {0.951 * 1.8}]
expect_ok "settling: an output at 95.1% of the supply is taken" \
    {char::group_tables test_mux $tt $work/settled Y A0 negative $members}
mux_results $work/unsettled 00 [expr {0.949 * 1.8}]
expect_error "settling: an output at 94.9% of the supply stops the characteriser" \
    {char::group_tables test_mux $tt $work/unsettled Y A0 negative $members} "*did not settle*"

# Largest pin capacitance over the side states, the largest charge listed first and then
# last: 9 fC at 1.8 V is 5 fF.
proc charge_results {folder first last} {
    set lines {}
    foreach state [char::states {A0 A1 S}] {
        lappend lines "emq point [char::state_code $state] leakage" "emq value current -1e-12"
    }
    foreach code {00 01 10 11} charge [list $first 1.8e-15 1.8e-15 $last] {
        lappend lines "emq point $code A0" "emq value charge_rise -$charge" "emq value charge_fall $charge"
    }
    lappend lines "emq done"
    write $folder/states/result.txt [join $lines \n]\n
}
foreach {first last label} {9e-15 3.6e-15 first 3.6e-15 9e-15 last} {
    charge_results $work/charge_$label $first $last
    expect_near "pin capacitance: the largest charge, listed $label, gives the rise capacitance" \
        [lindex [char::pin_capacitance test_mux $tt $work/charge_$label A0] 0] 0.005 1e-9
}

# Energy of one window, in closed form: 100 fC from the supply at 1.8 V with no leakage, and one
# output rising into 50 fF (90 fC), leaves 10 fC, or 18 fJ. With 40 fC from the supply,
# under half the load's charge, an input charged the load and all 72 fJ stay.
set times {ramp 0.1 rise 0.1 fall 2.0 stop 4.0}
set rising {Y positive}
expect_near "energy: the load's C V^2 comes off where the supply charged it" \
    [char::window_energy {p {charge_rise -1.0e-13}} p rise $times $tt $rising 0.05 0 test] 0.018 1e-9
expect_near "energy: a load that an input charged keeps the supply's whole energy" \
    [char::window_energy {p {charge_rise -4.0e-14}} p rise $times $tt $rising 0.05 0 test] 0.072 1e-9
expect_near "energy: 46 fC is just over half the load's charge, so the load comes off" \
    [char::window_energy {p {charge_rise -4.6e-14}} p rise $times $tt $rising 0.05 0 test] -0.0792 1e-9
expect_near "energy: 44 fC is just under half the load's charge, so it stays" \
    [char::window_energy {p {charge_rise -4.4e-14}} p rise $times $tt $rising 0.05 0 test] 0.0792 1e-9
expect_near "energy: leakage of 1.8 uW over the 1.9 ns window comes off" \
    [char::window_energy {p {charge_rise -1.0e-13}} p rise $times $tt {Y negative} 0.05 1.8e-6 test] 0.17658 1e-9
expect_near "energy: two outputs in one window share it" \
    [char::window_energy {p {charge_fall -1.0e-13}} p fall $times $tt {Y positive Z positive} 0.05 0 test] 0.09 1e-9

# Specify writer on a two-input AND whose tables hold 9 but at their centres
proc centre_table {group centre} {
    set rows {}
    for {set row 0} {$row < 5} {incr row} {
        set values {9 9 9 9 9}
        if {$row == 2} {
            lset values 2 $centre
        }
        lappend rows "\"[join $values {, }]\""
    }
    return "$group (\"delay_5x5\") \{ values([join $rows {, }]); \}"
}
set text "library (\"test\") \{ cell (\"test_and\") \{ area : 1;\n"
append text "pin (\"A\") \{ direction : \"input\"; \}\npin (\"B\") \{ direction : \"input\"; \}\n"
append text "pin (\"Y\") \{ direction : \"output\"; function : \"A&B\";\n"
foreach {pin other rise fall} {A B 0.333 0.777 B A 0.444 0.888} {
    append text "timing () \{ related_pin : \"$pin\"; timing_sense : \"positive_unate\"; when : \"$other\";\n"
    append text "[centre_table cell_rise $rise]\n[centre_table rise_transition 0.555]\n"
    append text "[centre_table cell_fall $fall]\n[centre_table fall_transition 0.666]\n\}\n"
}
append text "\} \} \}\n"
set lib $work/specify.lib
write $lib $text
set model [file join $cases char_specify.v]
set verilog [char::verilog test_and $lib $model]
expect_value "specify: the first line names the table entry the delays take" \
    [string match "*input transition 0.1225 ns and load 0.0059 pF*" [lindex [split $verilog \n] 0]] 1
expect_value "specify: each path takes the centre of cell_rise, then of cell_fall, with its condition" \
    [regexp -all -inline {if \([^\n]*;} $verilog] {{if (B) (A +=> Y) = (0.333, 0.777);} {if (A) (B +=> Y) = (0.444, 0.888);}}
write $work/four.lib [string map {{"9, 9, 9, 9, 9"} {}} [read [open $lib]]]
expect_error "specify: a table without five rows stops the writer" \
    {char::verilog test_and $work/four.lib $model} "*rows, not 5*"
expect_error "specify: a Liberty without the cell stops the writer" \
    {char::verilog emq_nothing_1 $lib $model} "*has no cell emq_nothing_1*"
write $work/open.lib "library (x) \{\n cell (y) \{\n"
expect_error "specify: a Liberty group that is never closed stops the parser" \
    {char::parse_liberty [read [open $work/open.lib]]} "*never closed*"

file delete -force $work

# Limits in the committed Liberty: every output's max_capacitance is its cell's limit, the
# largest load of its tables unless the cell lowers it, and every input's max_transition
# the largest input transition. Only the 5 by 5 tables count, since constraint tables have
# a grid of their own.
expect_value "limits: an output keeps the largest load of the grid" [char::max_load emq_xnx2_1 X_N] 0.0696
expect_value "limits: X of emq_xnx2_1 is lowered to 5.9 fF" [char::max_load emq_xnx2_1 X] 0.0059
expect_error "limits: an output the cell lacks stops the writer" {char::max_load emq_xnx2_1 Y} "*has no output Y"
foreach {limit verdict} {0.0697 outside 0.00049 outside 0.0696 inside 0.0005 inside} {
    set saved $char::cells
    dict set char::cells emq_xnx2_1 max_load X $limit
    set result [expr {[catch {char::max_load emq_xnx2_1 X}] ? "outside" : "inside"}]
    set char::cells $saved
    expect_value "limits: a lowered limit of $limit pF lies $verdict the load grid" $result $verdict
}
foreach corner {emq_tt_025C_1v80 emq_ss_100C_1v60} {
    set handle [open [file join $test_root lib $corner.lib]]
    set text [read $handle]
    close $handle
    set inputs [regexp -all -inline {max_transition : ([0-9.e-]+);} $text]
    set loads {}
    set slews {}
    foreach {match slew load} [regexp -all -inline {_5x5"\) \{\s*(index_1\("[^"]*"\));\s*(index_2\("[^"]*"\))} $text] {
        lappend slews $slew
        lappend loads $load
    }
    set loads [lsort -unique $loads]
    set slews [lsort -unique $slews]
    set largest_slew [string trim [lindex [split [lindex $slews 0] ,] end] {")}]
    set wrong {}
    set outputs 0
    foreach body [lrange [split [string map [list "\n    cell (\"" \x01] $text] \x01] 1 end] {
        set cell [lindex [split $body \"] 0]
        foreach {match pin limit} [regexp -all -inline {pin \("([^"]+)"\) \{\s*direction : "output";\s*function : "[^"]*";\s*max_capacitance : ([0-9.e-]+);} $body] {
            incr outputs
            if {$limit != [char::max_load $cell $pin]} {
                lappend wrong "$cell $pin max_capacitance $limit"
            }
        }
    }
    foreach {line value} $inputs {
        if {$value != $largest_slew} {
            lappend wrong "max_transition $value"
        }
    }
    expect_value "limits: $corner has one load grid and one transition grid" \
        [list [llength $loads] [llength $slews]] {1 1}
    expect_value "limits: $corner gives each output its cell's max_capacitance and each input the largest transition" \
        [list $outputs [expr {[llength $inputs] > 0}] $wrong] {10 1 {}}
}
