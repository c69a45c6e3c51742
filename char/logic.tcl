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
