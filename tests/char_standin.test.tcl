# characteriser end to end in ngspice, on stand-in cells whose figures follow from closed forms
source [file join [file dirname [info script]] lib.tcl]
source [file join $test_root char char.tcl]
set cases [file join $test_root tests cases]
set runner [file join $test_root char run.sh]
close [file tempfile work]
file delete $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
foreach tool {ngspice bash} {
    if {[auto_execok $tool] eq ""} {
        puts "FAIL char stand-in: $tool is not installed"
        exit 1
    }
}

set tt [char::corner [file join $test_root signoff emq.limits.toml] tt]
dict set char::cells standin_inv {inputs {A} outputs {Y "!A"} settle {0.2 100} step 0.002}

# writes and runs one deck; returns the run's error message, or "" if it ran
proc run_deck {folder netlist part} {
    global tt runner
    if {$part eq "states"} {
        set text [char::state_deck standin_inv $tt $netlist]
    } else {
        set text [char::timing_deck standin_inv $tt $netlist $part]
    }
    char::write_file $folder/$part/deck.sp $text
    if {[catch {exec bash $runner $folder/$part} message]} {
        return $message
    }
    return ""
}

# whole grid on the stand-in
set folder $work/standin
set netlist [file join $cases char_standin.spice]
foreach part {A states} {
    set message [run_deck $folder $netlist $part]
    if {$message ne ""} {
        puts "FAIL char stand-in: the $part deck did not run: $message"
        exit 1
    }
}
set tables [char::group_tables standin_inv $tt $folder Y A negative {{{} {Y negative}}}]

# Delay and transition at 122.5 ps and 5.9 fF: an RC step from half the input swing, so
# the delay is ln 2 R C and the 20 to 80% transition ln 4 R C, with R 20 kohm up and
# 10 kohm down.
set load 0.0059e-12
foreach {going resistance} {rise 20e3 fall 10e3} {
    set tau [expr {$resistance * $load * 1e9}]
    expect_near "stand-in: $going delay at the grid centre is ln 2 R C" \
        [lindex [dict get $tables $going delay] 2 2] [expr {log(2) * $tau}] [expr {0.02 * log(2) * $tau}]
    expect_near "stand-in: $going transition at the grid centre is ln 4 R C" \
        [lindex [dict get $tables $going transition] 2 2] [expr {log(4) * $tau}] [expr {0.02 * log(4) * $tau}]
}

# Energy at 10 ps and 5.9 fF: as Y rises the supply also charges the 10 fF inner node,
# 32.4 fJ at 1.8 V; as Y falls the supply gives only the leakage that is taken off.
expect_near "stand-in: rise energy is the inner node's C V^2" \
    [lindex [dict get $tables rise energy] 0 2] 0.0324 [expr {0.02 * 0.0324}]
expect_near "stand-in: fall energy is none once leakage is taken off" \
    [lindex [dict get $tables fall energy] 0 2] 0 0.0005

# leakage and pin capacitance
set leakages [char::leakage standin_inv $tt $folder]
expect_near "stand-in: leakage with A high is V^2 over 1 Mohm" [dict get $leakages {A 1}] 3240 [expr {0.005 * 3240}]
expect_near "stand-in: leakage with A low is next to none" [dict get $leakages {A 0}] 0 0.01
lassign [char::pin_capacitance standin_inv $tt $folder A] rise fall
expect_near "stand-in: A draws 3 fF of charge over its rise" $rise 0.003 [expr {0.01 * 0.003}]
expect_near "stand-in: A gives back 3 fF of charge over its fall" $fall 0.003 [expr {0.01 * 0.003}]

# failures, on three grid points
set char::slews {0.01 0.035 0.1225}
set char::loads {0.0059}
set folder $work/stuck
run_deck $folder [file join $cases char_standin_stuck.spice] A
expect_error "stand-in: a deck whose delay measure fails stops the characteriser" \
    {char::group_tables standin_inv $tt $folder Y A negative {{{} {Y negative}}}} "*measure delay_y_* failed*"
set folder $work/slow
run_deck $folder [file join $cases char_standin_slow.spice] A
run_deck $folder [file join $cases char_standin_slow.spice] states
expect_error "stand-in: an output that never settles stops the characteriser" \
    {char::group_tables standin_inv $tt $folder Y A negative {{{} {Y negative}}}} "*did not settle*"

file delete -force $work
