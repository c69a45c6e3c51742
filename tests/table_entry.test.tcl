# table entry bench: side states, when strings, the Liberty entry, the deck, the reader and the figures
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test_root benches table_entry.tcl]

set lib [file join $test_root tests cases table_entry_cell.lib]

# side states and when strings
expect_value "side: pins and levels" [entry::side_levels A0=0,A1=1] {A0 0 A1 1}
expect_error "side: a level other than 0 or 1 fails" {entry::side_levels A0=2} "*is not of the form*"
expect_error "side: a pin without a level fails" {entry::side_levels A0,A1=1} "*is not of the form*"
expect_value "when: a sum of products, each way" \
    [list [entry::holds "!A1&!S | A1&!S" {A1 1 S 0}] [entry::holds "!A1&!S | A1&!S" {A1 1 S 1}]] {1 0}
expect_value "when: names that share a prefix" [entry::holds "RESET&!RESET_B" {RESET 1 RESET_B 0}] 1
expect_error "when: a pin the state lacks fails" {entry::holds "A0&S" {A0 1}} "*names S*"
expect_error "when: an expression that is no product of pins fails" {entry::holds "A0+S" {A0 1 S 0}} "*not a product*"

# the Liberty entry: the group whose when holds, the table of the output's edge, row by
# input transition and column by load
expect_value "entry: S falling with A0 low and A1 high moves Y up, at 1.5 ns and 0.5 fF" \
    [entry::liberty_entry $lib table_entry_mux S fall Y {A0 0 A1 1} 1.5 0.0005] {rise 0.031}
expect_value "entry: the same at 0.1225 ns and 69.6 fF" \
    [entry::liberty_entry $lib table_entry_mux S fall Y {A0 0 A1 1} 0.1225 0.0696] {rise 0.022}
expect_value "entry: S rising with A0 high and A1 low moves Y up" \
    [entry::liberty_entry $lib table_entry_mux S rise Y {A0 1 A1 0} 1.5 0.0005] {rise 0.231}
expect_value "entry: S falling with A0 high and A1 low moves Y down" \
    [entry::liberty_entry $lib table_entry_mux S fall Y {A0 1 A1 0} 1.5 0.0005] {fall 0.331}
expect_value "entry: a table's own index before its template's" \
    [entry::liberty_entry $lib table_entry_mux A1 fall Y {A0 0 S 1} 0.2 0.0005] {rise 0.421}
expect_error "entry: a point of the template but not of the table's own index fails" \
    {entry::liberty_entry $lib table_entry_mux A1 fall Y {A0 0 S 1} 0.1225 0.0005} "*no point of index_1*"
expect_error "entry: a load off the grid fails" \
    {entry::liberty_entry $lib table_entry_mux S fall Y {A0 0 A1 1} 1.5 0.001} "*no point of index_2*"
expect_error "entry: two groups whose when holds fail" \
    {entry::liberty_entry $lib table_entry_mux A1 fall Y {A0 1 S 1} 1.5 0.0005} "*has 2 timing groups*"
expect_error "entry: no group whose when holds fails" \
    {entry::liberty_entry $lib table_entry_mux S fall Y {A0 1 A1 1} 1.5 0.0005} "*has 0 timing groups*"
expect_error "entry: a group without the table fails" \
    {entry::liberty_entry $lib table_entry_mux A1 rise Y {A0 0 S 1} 1.5 0.0005} "*no fall_transition*"
expect_error "entry: a missing Liberty fails" \
    {entry::liberty_entry [file join $test_root tests cases none.lib] table_entry_mux S fall Y {A0 0 A1 1} 1.5 0.0005} "no file *"

# the deck: a rail-to-rail ramp of the transition over 60% of the swing, the side state
# on its own sources, the load on the output only
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
lassign [entry::deck table_entry_mux {A0 A1 S VGND VNB VPB VPWR Y} S fall {A0 0 A1 1} 1.5 0.0005 1.8 0.001] lines stop
set text [join $lines \n]
expect_value "deck: S falls from the supply in 2.5 ns" [regexp {VPIN S 0 pwl\(0 1.8 0.1n 1.8 2.6n 0(\.0)?\)} $text] 1
expect_value "deck: A0 low and A1 high" [list [regexp {VSIDE_A0 A0 0 0\M} $text] [regexp {VSIDE_A1 A1 0 1.8\M} $text]] {1 1}
expect_value "deck: the load on Y alone" [regexp -all -inline {CLOAD_\S+ \S+ 0 \S+} $text] {{CLOAD_Y Y 0 0.0005p}}
expect_value "deck: the cell's ports in order" [regexp {XCELL A0 A1 S 0 0 vdd vdd Y table_entry_mux} $text] 1
expect_near "deck: the run ends 2 ns after the ramp" $stop 4.6 1e-9
set control [join [entry::control Y rise 1.8 $stop 0.001] \n]
expect_value "deck: a rising output is timed from 20 to 80%, at the step and half of it" \
    [regexp -all -inline {tran 0.1p \S+ 0 \S+|meas tran \S+ trig v\(Y\) val=\S+ rise=1 targ v\(Y\) val=\S+ rise=1} $control] \
    {{tran 0.1p 4.6n 0 0.001n} {meas tran slew_step trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1} {tran 0.1p 4.6n 0 0.0005n} {meas tran slew_half trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1}}

# the reader
expect_value "reader: both runs" [entry::read_run "entry step 3.44E-11\nx\nentry half 3.4408E-11\nentry done\n"] {step 3.44E-11 half 3.4408E-11}
expect_error "reader: a failed measure fails" {entry::read_run "entry step failed\nentry half 3.4E-11\nentry done\n"} "*no transition at the step step*"
expect_error "reader: a missing run fails" {entry::read_run "entry step 3.4E-11\nentry done\n"} "*no transition at the half step"
expect_error "reader: a run that stopped fails" {entry::read_run "entry step 3.4E-11\nentry half 3.4E-11\n"} "*stopped before the end*"

# The figures against a calculation on paper: 40.3 ps in the Liberty against 34.4 ps is
# 5.9 ps over a 2 ps bound; against 60 ps the bound is 5%, 3 ps. Just past the bound and
# just inside it, with the Liberty above and below ngspice.
proc ratio {liberty simulated} {
    return [dict get [entry::figures $liberty $simulated $simulated] error_over_bound]
}
set figures [entry::figures 0.0403 34.4e-12 34.41e-12]
expect_near "figures: the Liberty in ps" [dict get $figures liberty_ps] 40.3 1e-9
expect_near "figures: ngspice in ps" [dict get $figures ngspice_ps] 34.4 1e-9
expect_near "figures: the change at half the step" [dict get $figures step_change_ps] 0.01 1e-9
expect_near "figures: 5.9 ps over 2 ps" [dict get $figures error_over_bound] 2.95 1e-9
expect_near "figures: 3 ps over 5% of 60 ps" [ratio 0.063 60e-12] 1.0 1e-9
expect_value "figures: 2.01 ps above and below 34.4 ps lie past the bound" \
    [list [expr {[ratio 0.03641 34.4e-12] > 1}] [expr {[ratio 0.03239 34.4e-12] > 1}]] {1 1}
expect_value "figures: 1.99 ps above and below lie inside it" \
    [list [expr {[ratio 0.03639 34.4e-12] < 1}] [expr {[ratio 0.03241 34.4e-12] < 1}]] {1 1}

# the command outside signoff
expect_error "main: the command needs signoff's environment" \
    {entry::main {emq_mux2_1 S fall Y A0=0,A1=1 1.5 0.0005}} "SIGNOFF_CORNER is not set*"
expect_error "main: seven arguments" {entry::main {emq_mux2_1 S fall}} "usage:*"
expect_error "main: an edge other than rise or fall" {entry::main {emq_mux2_1 S up Y A0=0,A1=1 1.5 0.0005}} "EDGE is rise or fall*"
