# tclsh qa_nudge_label.tcl IN.gds OUT.gds STRUCTURE TEXT: a copy of IN with the label TEXT
# of STRUCTURE moved 1 database unit (1 nm in Magic's GDS) right, off the 5 nm grid
lassign $argv in out structure text
set channel [open $in rb]
set data [read $channel]
close $channel

set position 0
set current ""
set xy_at -1
set moved 0
while {$position < [string length $data]} {
    binary scan $data "@${position}Sucu" size record
    set body_at [expr {$position + 4}]
    switch -- $record {
        6 {set current [string trimright [string range $data $body_at [expr {$position + $size - 1}]] "\0"]}
        12 {set xy_at -1}
        16 {set xy_at $body_at}
        25 {
            set string [string trimright [string range $data $body_at [expr {$position + $size - 1}]] "\0"]
            if {$current eq $structure && $string eq $text && $xy_at >= 0} {
                binary scan $data "@${xy_at}I" x
                set data [string replace $data $xy_at [expr {$xy_at + 3}] [binary format I [expr {$x + 1}]]]
                incr moved
            }
        }
    }
    incr position $size
}
if {$moved != 1} {
    puts stderr "qa_nudge_label: found $moved labels $text in $structure, expected one"
    exit 1
}
set channel [open $out wb]
puts -nonewline $channel $data
close $channel
