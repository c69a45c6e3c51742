# tclsh qa_records.tcl OUT: QA kit test cells that Magic cannot paint, written record by
# record into OUT/qa_records.gds, with their LEF in OUT/qa_records.lef. Coordinates are
# in nm, the GDS's database unit.
set out [lindex $argv 0]
file mkdir $out

# 8-byte GDS real: excess-64 base-16 exponent, 56-bit mantissa
proc real8 {value} {
    set exponent 64
    while {$value >= 1} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide($value * (wide(1) << 56))}]
    set bytes [list $exponent]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    return [binary format c8 $bytes]
}

proc record {type datatype {body ""}} {
    return [binary format Sucuc [expr {[string length $body] + 4}] $type $datatype]$body
}

proc text_body {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

proc box {layer datatype x1 y1 x2 y2} {
    return [record 8 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 16 3 [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]][record 17 0]
}

proc path {layer datatype width args} {
    return [record 9 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 15 3 [binary format I $width]][record 16 3 [binary format I* $args]][record 17 0]
}

proc label {layer texttype x y text} {
    return [record 12 0][record 13 2 [binary format S $layer]][record 22 2 [binary format S $texttype]][record 16 3 [binary format I* [list $x $y]]][record 25 6 [text_body $text]][record 17 0]
}

proc node {layer args} {
    return [record 21 0][record 13 2 [binary format S $layer]][record 42 2 [binary format S 0]][record 16 3 [binary format I* $args]][record 17 0]
}

proc structure {name body} {
    set date [binary format S* {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    return [record 5 2 $date][record 6 6 [text_body $name]]$body[record 7 0]
}

# boundary and met1 rails with their pin boxes and labels, three sites wide
proc frame {} {
    set body [box 235 4 0 0 1380 2720]
    foreach {y name} {0 VGND 2720 VPWR} {
        append body [box 68 20 0 [expr {$y - 240}] 1380 [expr {$y + 240}]]
        append body [box 68 16 145 [expr {$y - 85}] 315 [expr {$y + 85}]]
        append body [label 68 5 230 $y $name]
    }
    return $body
}

# B: a li strap with two access points, its pin box and label
proc pin_b {} {
    return [box 67 20 1065 425 1235 935][box 67 16 1065 425 1235 935][label 67 5 1150 510 B]
}

set cells {}

# A's pin shape a path 0.175 um wide on the 0.23 track: its long edges lie at 0.1425 and
# 0.3175 um, off the 5 nm grid, though its centre line is on it
lappend cells qa_case_path_pin "[frame][box 67 20 145 340 315 1360][path 67 16 175 230 425 230 1275][label 67 5 230 510 A][pin_b]"

# A's label on A's li but outside A's pin box, so Magic makes it no port
lappend cells qa_case_label_outside "[frame][box 67 20 145 340 315 1360][box 67 16 145 425 315 595][label 67 5 230 850 A][pin_b]"

# a NODE element, which no mask layer uses
lappend cells qa_case_node "[frame][pin_b][node 67 1065 425 1235 425 1235 935 1065 935 1065 425]"

set data [record 0 2 [binary format S 600]][record 1 2 [binary format S* {2026 1 1 0 0 0 2026 1 1 0 0 0}]]
append data [record 2 6 [text_body qa_records]] [record 3 5 [real8 0.001][real8 1e-9]]
foreach {name body} $cells {
    append data [structure $name $body]
}
append data [record 4 0]
set channel [open [file join $out qa_records.gds] wb]
puts -nonewline $channel $data
close $channel

# their LEF: A and B signal pins on their li, the rails
set channel [open [file join $out qa_records.lef] w]
foreach {name body} $cells {
    puts $channel "MACRO $name\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 1.380 BY 2.720 ;\n  SITE unithd ;"
    foreach {pin use layer rect} {
        A SIGNAL li1 {0.145 0.340 0.315 1.360}
        B SIGNAL li1 {1.065 0.425 1.235 0.935}
        VGND GROUND met1 {0.000 -0.240 1.380 0.240}
        VPWR POWER met1 {0.000 2.480 1.380 2.960}
    } {
        if {$pin eq "A" && $name eq "qa_case_node"} {
            continue
        }
        puts $channel "  PIN $pin\n    USE $use ;\n    PORT\n      LAYER $layer ;\n        RECT $rect ;\n    END\n  END $pin"
    }
    puts $channel "END $name"
}
puts $channel "END LIBRARY"
close $channel
