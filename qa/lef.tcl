# QA LEF check: sign-off's lef group on the cells given, and each LEF pin rectangle inside
# a shape that carries the pin's label

# Write a sign-off configuration for CELLS of GDS with LEFS and SCHEMATIC (a path that
# may hold {cell}; the kit's own cells need none) in FOLDER, run the lef group there,
# and return its items as a dict of cell to {status name text} lists. Raises an error
# when the run gives no readable lef section.
proc qa::signoff_lef {cells gds lefs schematic folder} {
    file mkdir $folder
    set config [file join $folder qa_lef.toml]
    set quoted [lmap path $lefs {format {"%s"} [file normalize $path]}]
    set channel [open $config w]
    puts $channel "# written by qa/run.tcl for sign-off's lef group on the cells the QA kit was given"
    puts $channel "kind = \"cells\""
    puts $channel "kit = \"sky130\""
    puts $channel "\[library\]"
    puts $channel "cells = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $channel "layout = \"[file normalize $gds]\""
    puts $channel "lef = \[[join $quoted {, }]\]"
    if {$schematic ne ""} {
        puts $channel "schematic = \"[file normalize $schematic]\""
    }
    close $channel

    set report [file join $folder build signoff qa_lef report.json]
    file delete $report
    set here [pwd]
    cd $folder
    set status [catch {exec signoff run qa_lef.toml --only lef 2>@1} output]
    cd $here
    if {![file isfile $report]} {
        error "signoff run gave no report.json: [lindex [split [string trim $output] \n] end]"
    }
    return [read_lef_report $report]
}

# the lef items of sign-off's report.json, as a dict of cell to {status name text} lists
proc qa::read_lef_report {path} {
    package require json
    if {[catch {json::json2dict [read_text $path "sign-off report"]} data]} {
        error "cannot read $path: $data"
    }
    if {![dict exists $data checks lef items]} {
        error "$path has no lef section"
    }
    set found [dict create]
    foreach entry [dict get $data checks lef items] {
        foreach key {name status text} {
            if {![dict exists $entry $key]} {
                error "$path has a lef item without its $key"
            }
        }
        set name [dict get $entry name]
        set cell [lindex [split $name /] 0]
        dict lappend found $cell [list [dict get $entry status] $name [dict get $entry text]]
    }
    return $found
}

# LEF files that exist and their macros; a missing file is noted, not fatal, since
# sign-off's items say the same for every cell
proc qa::read_cell_lefs {paths} {
    set macros [dict create]
    set missing {}
    foreach path $paths {
        if {![file isfile $path]} {
            lappend missing $path
            continue
        }
        set macros [dict merge $macros [cell_lefs [list $path]]]
    }
    return [list $macros $missing]
}

# A LEF pin shape lies in a labelled shape of its pin on its own layer; a cut carries no
# label, so it lies in one of its two metals' labelled shapes
proc qa::pin_shape_inside {cell pin layer rect} {
    variable layer_map
    variable cut_map
    if {[dict exists $cut_map $layer]} {
        foreach metal [dict get $cut_map $layer] {
            if {[covered $rect [carriers $cell $pin $metal]]} {
                return 1
            }
        }
        return 0
    }
    return [covered $rect [carriers $cell $pin $layer]]
}

proc qa::lef {cell limits signoff_items macros} {
    variable layer_map
    variable cut_map
    set name [dict get $cell name]
    set items {}

    # sign-off's own items for the cell
    if {![dict exists $signoff_items $name]} {
        lappend items [item fail "signoff lef" "no item for this cell" "sign-off's lef group judges the cell"]
    } else {
        foreach entry [dict get $signoff_items $name] {
            lassign $entry status item_name text
            set part [join [lrange [split $item_name /] 1 end] /]
            if {$part eq ""} {
                set part cell
            }
            set verdict [expr {$status eq "pass" ? "pass" : "fail"}]
            lappend items [item $verdict "signoff $part" "$status: $text" "sign-off's lef group"]
        }
    }

    # each pin rectangle inside a shape that carries the pin's label
    if {![dict exists $macros $name]} {
        lappend items [item fail "pin shapes" "no MACRO $name in the LEF files" "each LEF pin rectangle inside a labelled shape"]
        return $items
    }
    set limit "inside a shape labelled with the pin"
    dict for {pin entry} [dict get $macros $name pins] {
        lassign $entry use shapes
        if {[llength $shapes] == 0} {
            lappend items [item fail "pin $pin" "no PORT shape" $limit]
            continue
        }
        set outside {}
        foreach shape $shapes {
            lassign $shape layer kind numbers
            if {$kind ne "RECT"} {
                lappend outside "a $kind on $layer, which the kit does not judge"
            } elseif {![dict exists $layer_map $layer] && ![dict exists $cut_map $layer]} {
                lappend outside "a RECT on $layer, which the kit does not judge"
            } elseif {![pin_shape_inside $cell $pin $layer $numbers]} {
                lappend outside "RECT [join [lmap value $numbers {um $value}]] on $layer"
            }
        }
        set count [llength $shapes]
        if {[llength $outside] == 0} {
            lappend items [item pass "pin $pin" "$count of $count shapes inside" $limit]
        } else {
            lappend items [item fail "pin $pin" "[llength $outside] of $count shapes outside, first [lindex $outside 0]" $limit]
        }
    }
    return $items
}
