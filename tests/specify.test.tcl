# committed Verilog models: each specify delay is the centre entry of its Liberty table
source [file join [file dirname [info script]] lib.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Centre entries of every timing group in one cell of the Liberty text, keyed by
# "related_pin sense when output": a list of cell_rise and cell_fall in ns.
proc liberty_centres {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell in the Liberty"
    }
    set end [string first "\n    cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set body [string range $text $start $end]
    set centres {}
    set output ""
    foreach line [split $body \n] {
        if {[regexp {^\s*pin \("(\w+)"\)} $line -> pin]} {
            set output $pin
        }
        if {[regexp {^\s*related_pin : "(\w+)";} $line -> related]} {
            set tables {}
        }
        regexp {^\s*timing_sense : "(\w+)_unate";} $line -> sense
        regexp {^\s*when : "([^"]*)";} $line -> condition
        if {[regexp {^\s*(cell_rise|cell_fall) \(} $line -> table]} {
            set current $table
            set rows {}
        }
        if {[info exists current] && [regexp {"([-0-9.e, ]+)"} $line -> row] && ![regexp {index_} $line]} {
            lappend rows [split $row ,]
            if {[llength $rows] == 5} {
                dict set tables $current [string trim [lindex $rows 2 2]]
                unset current
                if {[dict size $tables] == 2} {
                    dict set centres "$related $sense {$condition} $output" \
                        [list [dict get $tables cell_rise] [dict get $tables cell_fall]]
                }
            }
        }
    }
    return $centres
}

# what is wrong with one model's specify block against the Liberty
proc check_model {text lib cell} {
    set centres [liberty_centres $lib $cell]
    set paths 0
    set wrong {}
    foreach line [split $text \n] {
        if {![regexp {^\s*if \((.*)\) \((\w+) ([+-])=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);} $line -> condition related polarity output rise fall]} {
            continue
        }
        incr paths
        set sense [expr {$polarity eq "+" ? "positive" : "negative"}]
        set key "$related $sense {$condition} $output"
        if {![dict exists $centres $key]} {
            lappend wrong "no Liberty group for $key"
            continue
        }
        lassign [dict get $centres $key] table_rise table_fall
        if {abs($rise - $table_rise) > 0.0005 || abs($fall - $table_fall) > 0.0005} {
            lappend wrong "$key: ($rise, $fall) against the table's ($table_rise, $table_fall)"
        }
    }
    if {$paths == 0 || $paths != [dict size $centres]} {
        lappend wrong "$paths specify paths for [dict size $centres] timing groups"
    }
    return $wrong
}

set lib [read_text [file join $test_root lib emq_tt_025C_1v80.lib]]
foreach model [glob [file join $test_root cells * emq_*_\[0-9\].v]] {
    set cell [file rootname [file tail $model]]
    expect_value "specify: $cell takes the centre of each cell_rise and cell_fall" \
        [check_model [read_text $model] $lib $cell] {}
}

# the check itself, on doctored copies of emq_mux2_1
set text [read_text [file join $test_root cells emq_mux2_1 emq_mux2_1.v]]
regexp {\(A0 -=> Y\) = \(([0-9.]+), ([0-9.]+)\)} $text whole rise fall
set swapped [string map [list $whole "(A0 -=> Y) = ($fall, $rise)"] $text]
expect_value "specify: rise and fall swapped in one path are found" \
    [llength [check_model $swapped $lib emq_mux2_1]] 1
set doubled [string map [list $whole "(A0 -=> Y) = ([format %.3f [expr {2 * $rise}]], $fall)"] $text]
expect_value "specify: a delay twice its table entry is found" \
    [llength [check_model $doubled $lib emq_mux2_1]] 1
regsub {\n[^\n]*\(A0 -=> Y\)[^\n]*} $text "" dropped
expect_value "specify: a missing path is found" \
    [llength [check_model $dropped $lib emq_mux2_1]] 1
