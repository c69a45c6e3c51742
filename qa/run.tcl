# QA kit entry: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   qa/run.tcl [--lef FILE]... [--schematic PATH] [--only CHECKS] [--all] [--batch K/N] GDS OUT [CELL ...]
# Exit status: 0 when every item passes or is N/A, 1 on a finding, 2 when a check cannot run.

set qa_root [file dirname [file normalize [info script]]]
foreach part {geometry gds lef_read limits report layout grid pin_access lef} {
    source [file join $qa_root $part.tcl]
}

namespace eval qa {
    variable checks {grid pin_access lef}
}

proc qa::usage {message} {
    puts stderr "qa: $message"
    puts stderr "usage: qa/run.tcl \[--lef FILE\]... \[--schematic PATH\] \[--only CHECKS\] \[--all\] \[--batch K/N\] GDS OUT \[CELL ...\]"
    exit 2
}

# the words after this script on Magic's command line
proc qa::arguments {} {
    set script [file normalize [info script]]
    set words $::argv
    set start -1
    set index 0
    foreach word $words {
        if {[file normalize $word] eq $script} {
            set start $index
        }
        incr index
    }
    if {$start < 0} {
        usage "cannot find qa/run.tcl on Magic's command line"
    }
    return [lrange $words [expr {$start + 1}] end]
}

proc qa::parse_options {words} {
    variable checks
    set options [dict create lefs {} schematic "" only $checks all 0 batch {1 1} positional {}]
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        switch -- $word {
            --lef {
                dict lappend options lefs [lindex $words [incr index]]
            }
            --schematic {
                dict set options schematic [lindex $words [incr index]]
            }
            --only {
                set only [split [lindex $words [incr index]] ,]
                foreach check $only {
                    if {$check ni $checks} {
                        usage "no check '$check'; the checks are [join $checks {, }]"
                    }
                }
                dict set options only $only
            }
            --all {
                dict set options all 1
            }
            --batch {
                if {![regexp {^(\d+)/(\d+)$} [lindex $words [incr index]] -> part parts]
                        || $part < 1 || $part > $parts} {
                    usage "--batch takes K/N with 1 <= K <= N"
                }
                dict set options batch [list $part $parts]
            }
            default {
                if {[string match --* $word]} {
                    usage "unknown option $word"
                }
                dict lappend options positional $word
            }
        }
    }
    set positional [dict get $options positional]
    if {[llength $positional] < 2} {
        usage "a GDS and an output folder are needed"
    }
    if {[llength $positional] == 2 && ![dict get $options all]} {
        usage "no cell named, and no --all"
    }
    if {[llength [dict get $options only]] == 0} {
        usage "--only names no check"
    }
    if {[llength [dict get $options lefs]] == 0} {
        foreach check {pin_access lef} {
            if {$check in [dict get $options only]} {
                usage "the $check check needs at least one --lef file"
            }
        }
    }
    return $options
}

proc qa::fail_run {message} {
    puts stderr "qa: $message"
    exit 2
}

proc qa::main {} {
    variable checks
    set options [parse_options [arguments]]
    lassign [dict get $options positional] gds out
    set named [lrange [dict get $options positional] 2 end]
    set only [dict get $options only]

    if {[catch {read_limits} limits]} {
        fail_run "cannot read the kit's limits: $limits"
    }
    if {[catch {gds_read $gds [concat [dict get $limits pin_pairs] [dict get $limits bound_pairs]]} layout]} {
        fail_run "cannot read the GDS: $layout"
    }
    set structures [dict get $layout structures]

    # cells: those named, or every structure of the GDS, then this batch's share
    set cells $named
    if {[dict get $options all]} {
        set cells [lsort [dict keys $structures]]
    }
    lassign [dict get $options batch] part parts
    set share {}
    set index 0
    foreach cell $cells {
        if {$index % $parts == $part - 1} {
            lappend share $cell
        }
        incr index
    }

    file mkdir $out
    set work [file join $out .work[pid]]
    file mkdir $work
    if {[catch {magic_read_gds $gds} message]} {
        fail_run "Magic cannot read $gds: $message"
    }

    # the LEF macros, and sign-off's lef group once for the share of cells in the GDS
    set signoff_items {}
    set signoff_error ""
    set macros {}
    set lef_error ""
    if {[catch {read_cell_lefs [dict get $options lefs]} found]} {
        set lef_error "cannot read the LEF files: $found"
    } else {
        lassign $found macros missing
    }
    set present [lmap cell $share {expr {[dict exists $structures $cell] ? $cell : [continue]}}]
    if {"lef" in $only && [llength $present] > 0} {
        if {[catch {signoff_lef $present $gds [dict get $options lefs] \
                [dict get $options schematic] [file join $work signoff]} signoff_items]} {
            set signoff_error $signoff_items
            set signoff_items {}
        }
    }

    set status 0
    foreach cell $share {
        set folder [file join $out $cell]
        file mkdir $folder
        foreach check $checks {
            file delete [file join $folder $check.rpt]
        }
        set lines {}
        if {![dict exists $structures $cell]} {
            lappend lines [summary_line $cell load FAIL "no structure $cell in $gds"]
            set status [expr {max($status, 1)}]
            write_lines [file join $folder summary.txt] $lines
            continue
        }
        if {[catch {magic_cell $cell $work} loaded]} {
            if {[string match qa-finding:* $loaded]} {
                lappend lines [summary_line $cell load FAIL [string trim [string range $loaded 11 end]]]
                set status [expr {max($status, 1)}]
            } else {
                lappend lines [summary_line $cell load ERROR $loaded]
                set status 2
            }
            write_lines [file join $folder summary.txt] $lines
            continue
        }

        # the pins: ports, labels on the GDS's label layers and the LEF macro's pins
        dict set loaded pins [cell_pins $loaded [dict get $structures $cell] $limits $macros]
        if {[dict exists $macros $cell]} {
            dict set loaded uses [dict map {pin entry} [dict get $macros $cell pins] {lindex $entry 0}]
        }

        # other nets' metal around each signal pin, for pin access
        if {"pin_access" in $only && [dict exists $loaded uses]} {
            if {[catch {
                foreach pin [signal_pins $loaded] {
                    dict set loaded blockers $pin [magic_other_nets $loaded $pin {MET1 MET2} $work]
                }
            } message]} {
                puts stderr "qa: $cell: $message"
            }
        }

        foreach check $only {
            set report [file join $folder $check.rpt]
            set result [catch {
                if {$lef_error ne "" && $check in {pin_access lef}} {
                    error $lef_error
                }
                switch -- $check {
                    grid {grid $loaded $limits $layout}
                    pin_access {pin_access $loaded $limits}
                    lef {
                        if {$signoff_error ne ""} {
                            error $signoff_error
                        }
                        lef $loaded $limits $signoff_items $macros
                    }
                }
            } items]
            if {$result == 0 && [catch {verdict $items} verdict]} {
                set result 1
                set items $verdict
            }
            if {$result != 0} {
                set items [lindex [split $items \n] 0]
                write_lines $report [list "# $check of $cell" "error: $items"]
                lappend lines [summary_line $cell $check ERROR $items]
                set status 2
                continue
            }
            report_write $report $check $cell $items
            lassign [counts $items] passed failed skipped
            set detail "$passed pass, $failed fail"
            if {$verdict eq "N/A"} {
                set detail [lindex $items 0 2]
            } elseif {$check eq "pin_access" && [pin_access_extremes $items] ne ""} {
                append detail "; [pin_access_extremes $items]"
            }
            lappend lines [summary_line $cell $check $verdict $detail]
            if {$verdict eq "FAIL"} {
                set status [expr {max($status, 1)}]
            }
        }
        write_lines [file join $folder summary.txt] $lines
    }
    file delete -force $work
    exit $status
}

# Every pin of a cell: its port labels, the texts of its GDS structure on a layer that
# has pin shapes (a text outside its pin shape is no port in Magic), and its LEF pins
proc qa::cell_pins {cell elements limits macros} {
    set pins [lmap label [dict get $cell labels] {expr {[lindex $label 3] ? [lindex $label 0] : [continue]}}]
    set layers [lmap pair [dict get $limits pin_pairs] {lindex [split $pair /] 0}]
    foreach element $elements {
        if {[dict get $element kind] eq "text" && [dict get $element layer] in $layers} {
            lappend pins [dict get $element text]
        }
    }
    set name [dict get $cell name]
    if {[dict exists $macros $name]} {
        lappend pins {*}[dict keys [dict get $macros $name pins]]
    }
    return [lsort -unique $pins]
}

proc qa::write_lines {path lines} {
    set channel [open $path w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

if {[catch {qa::main} message]} {
    if {$message ne ""} {
        puts stderr "qa: $::errorInfo"
    }
    exit 2
}
