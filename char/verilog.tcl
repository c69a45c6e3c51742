# emq characteriser: Verilog models with specify delays from the typical Liberty

namespace eval char {}

# Liberty text as a tree: each group is {type arguments attributes groups}, attributes a
# list of name and value. Comments and line continuations are dropped.
proc char::parse_liberty {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^]+|[(){}:;,]} $text]
    set position 0
    set root [parse_group_body $tokens position]
    if {$position != [llength $tokens]} {
        error "Liberty: unexpected '[lindex $tokens $position]' at top level"
    }
    return $root
}

proc char::parse_group_body {tokens position_name} {
    upvar 1 $position_name position
    set attributes {}
    set groups {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            break
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$position + 2}]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "Liberty: attribute $name is not ended by ;"
            }
            lappend attributes $name [string trim $value \"]
            incr position 4
        } elseif {$next eq "("} {
            set arguments {}
            set position [expr {$position + 2}]
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "Liberty: $name ( is never closed"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [string trim $token \"]
                }
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq ";"} {
                lappend attributes $name $arguments
                incr position
            } elseif {$after eq "\{"} {
                incr position
                set body [parse_group_body $tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    error "Liberty: group $name is never closed"
                }
                incr position
                lappend groups [list $name $arguments {*}$body]
            } else {
                error "Liberty: '$after' after $name (...)"
            }
        } else {
            error "Liberty: unexpected '$name'"
        }
    }
    return [list $attributes $groups]
}

proc char::groups_of {group type} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc char::attribute {group name {default ""}} {
    set attributes [lindex $group 2]
    if {[dict exists $attributes $name]} {
        return [dict get $attributes $name]
    }
    return $default
}

# Entry at the centre of a 5 by 5 table group, in ns
proc char::centre {table} {
    set rows [attribute $table values]
    if {[llength $rows] != 5} {
        error "table [lindex $table 0] has [llength $rows] rows, not 5"
    }
    set values [split [lindex $rows 2] ,]
    if {[llength $values] != 5} {
        error "table [lindex $table 0] has [llength $values] columns, not 5"
    }
    return [string trim [lindex $values 2]]
}

# specify lines of one cell: one path per timing group, with its condition
proc char::specify_paths {cell} {
    set paths {}
    foreach pin [groups_of $cell pin] {
        set output [lindex $pin 1 0]
        foreach timing [groups_of $pin timing] {
            set related [attribute $timing related_pin]
            set polarity [dict get {positive_unate + negative_unate - non_unate ""} [attribute $timing timing_sense]]
            set delays {}
            foreach table {cell_rise cell_fall} {
                set group [groups_of $timing $table]
                if {[llength $group] != 1} {
                    error "cell [lindex $cell 1] pin $output: the timing group from $related has [llength $group] $table tables"
                }
                lappend delays [format %.3f [centre [lindex $group 0]]]
            }
            set path "($related $polarity=> $output) = ([join $delays {, }]);"
            set condition [attribute $timing when]
            if {$condition ne ""} {
                set path "if ($condition) $path"
            }
            lappend paths $path
        }
    }
    return $paths
}

proc char::verilog {name lib model} {
    if {![file readable $lib]} {
        error "no Liberty at $lib"
    }
    set handle [open $lib]
    set root [parse_liberty [read $handle]]
    close $handle
    set library [lindex [lindex $root 1] 0]
    set cell ""
    foreach candidate [groups_of $library cell] {
        if {[lindex $candidate 1 0] eq $name} {
            set cell $candidate
        }
    }
    if {$cell eq ""} {
        error "$lib has no cell $name"
    }
    variable slews
    variable loads

    if {![file readable $model]} {
        error "no functional model at $model"
    }
    set handle [open $model]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {![string match "//*" [lindex $lines 0]] || [lindex $lines end] ne "endmodule"} {
        error "$model must open with a comment line and end with endmodule"
    }

    set header "// $name: generated by char/char.tcl from the functional model and [file tail $lib];"
    append header " each specify delay is the table entry at input transition [lindex $slews 2] ns and load [lindex $loads 2] pF, the centre of its 5 by 5 table"
    set body [lrange $lines 1 end-1]
    lappend body "" "  specify"
    foreach path [specify_paths $cell] {
        lappend body "    $path"
    }
    lappend body "  endspecify" "endmodule"
    return [join [concat [list $header] $body] \n]\n
}
