# QA kit reports: one line per item, a closing line of counts, and the cell's summary lines

namespace eval qa {
    variable verdicts {pass fail n/a}
}

proc qa::item {verdict name measured limit} {
    variable verdicts
    if {$verdict ni $verdicts} {
        error "item $name: verdict '$verdict' is none of $verdicts"
    }
    return [list $verdict $name $measured $limit]
}

# counts of a list of items: {pass fail n/a}
proc qa::counts {items} {
    array set count {pass 0 fail 0 n/a 0}
    foreach item $items {
        incr count([lindex $item 0])
    }
    return [list $count(pass) $count(fail) $count(n/a)]
}

# PASS, FAIL or N/A for a check's items; no items at all is an error, never a pass
proc qa::verdict {items} {
    lassign [counts $items] passed failed skipped
    if {$failed > 0} {
        return FAIL
    }
    if {$passed > 0} {
        return PASS
    }
    if {$skipped > 0} {
        return N/A
    }
    error "the check judged no item and gave no reason"
}

proc qa::report_write {path check cell items} {
    lassign [counts $items] passed failed skipped
    set channel [open $path w]
    puts $channel "# $check of $cell: verdict, item, measured, limit"
    foreach item $items {
        lassign $item verdict name measured limit
        puts $channel [format "%-5s %-24s %s | %s" $verdict $name $measured $limit]
    }
    puts $channel "counts: $passed pass, $failed fail, $skipped n/a"
    close $channel
}

# one summary line per cell and check
proc qa::summary_line {cell check verdict detail} {
    return [format "%-40s %-11s %-5s %s" $cell $check $verdict $detail]
}
