# emq characteriser: Liberty functions evaluated over input states, and the arcs they give

namespace eval char {}

# A Liberty function (! & | ^ and parentheses) evaluated with the inputs of one state,
# a dict of pin and 0 or 1.
proc char::evaluate {function state} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "function '$function' holds a character outside ! & | ^ ( ) and pin names"
    }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
    set expression $function
    foreach name $names {
        if {![dict exists $state $name]} {
            error "function '$function' reads $name, which is not an input"
        }
        regsub -all "\\m$name\\M" $expression [dict get $state $name] expression
    }
    if {[catch {expr "($expression) & 1"} value]} {
        error "function '$function' does not parse: $value"
    }
    return $value
}

# every state of the inputs, the first input most significant
proc char::states {inputs} {
    set states {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set index 0} {$index < $count} {incr index} {
            dict set state [lindex $inputs $index] [expr {($code >> ($count - 1 - $index)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Liberty condition of one state, over the pins it names
proc char::condition {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Arcs of one cell: for each input and each state of the other inputs, the outputs that
# follow the input and in which sense. Returns a list of
# {pin side outputs} with outputs a dict of output and sense (positive or negative).
proc char::side_states {inputs functions} {
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [states $others] {
            set outputs {}
            dict for {output function} $functions {
                set low [evaluate $function [dict merge $side [list $pin 0]]]
                set high [evaluate $function [dict merge $side [list $pin 1]]]
                if {$low != $high} {
                    dict set outputs $output [expr {$high ? "positive" : "negative"}]
                }
            }
            if {[dict size $outputs] > 0} {
                lappend arcs [list $pin $side $outputs]
            }
        }
    }
    return $arcs
}

# A flip-flop's pins from its ff group: the clock, the data and each asynchronous pin
# with the level that asserts it and the state it forces, in the order clear, preset
proc char::flop_pins {cell} {
    set flop [dict get $cell flop]
    set pins [dict create clock [dict get $flop clocked_on] data [dict get $flop next_state] controls {}]
    foreach kind {clear preset} {
        if {![dict exists $flop $kind]} {
            continue
        }
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} [dict get $flop $kind] -> complement pin]} {
            error "ff $kind '[dict get $flop $kind]' is not a pin or its complement"
        }
        dict set pins controls $pin [dict create kind $kind active [expr {$complement eq "!" ? 0 : 1}] \
            forces [expr {$kind eq "preset"}]]
    }
    return $pins
}

# The states that the asynchronous pins asserted in one input state force, one for each
proc char::asserted_forces {cell state} {
    set forces {}
    dict for {pin control} [dict get [flop_pins $cell] controls] {
        if {[dict get $state $pin] == [dict get $control active]} {
            lappend forces [dict get $control forces]
        }
    }
    return $forces
}

# The state that the asynchronous pins force in one input state, or "" if they leave the
# stored state alone. With both asserted, clear_preset_var1 decides.
proc char::forced_state {cell state} {
    set forces [asserted_forces $cell $state]
    switch -- [llength $forces] {
        0 {return ""}
        1 {return [lindex $forces 0]}
        default {
            return [dict get {H 1 L 0} [dict get $cell flop clear_preset_var1]]
        }
    }
}

# Every state of a flip-flop's inputs with each stored value that it can hold, as the
# input state and IQ
proc char::flop_states {cell} {
    set states {}
    foreach state [states [dict get $cell inputs]] {
        set forced [forced_state $cell $state]
        foreach stored [expr {$forced eq "" ? {0 1} : $forced}] {
            lappend states [list $state $stored]
        }
    }
    return $states
}

# Output levels for a stored value, from functions IQ and IQ_N. In an input state that
# asserts clear and preset at once, clear_preset_var1 and clear_preset_var2 give IQ and IQ_N,
# which need not be complements.
proc char::flop_outputs {cell stored {state {}}} {
    set iq $stored
    set iq_n [expr {!$stored}]
    if {$state ne "" && [both_asserted $cell $state]} {
        set iq [dict get {H 1 L 0} [dict get $cell flop clear_preset_var1]]
        set iq_n [dict get {H 1 L 0} [dict get $cell flop clear_preset_var2]]
    }
    set levels {}
    dict for {output function} [dict get $cell outputs] {
        switch -- $function {
            IQ {dict set levels $output $iq}
            IQ_N {dict set levels $output $iq_n}
            default {error "output $output of a flip-flop has function '$function', not IQ or IQ_N"}
        }
    }
    return $levels
}

# true when an input state asserts both asynchronous pins
proc char::both_asserted {cell state} {
    return [expr {[llength [asserted_forces $cell $state]] >= 2}]
}
