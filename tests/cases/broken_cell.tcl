# test case: a cell source that asks the rule table for a row it does not hold
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]
emq::cell_begin emq_case_broken 3 [file join [file dirname [file normalize [info script]]] broken_cell.cdl]
emq::paint locali 0.1 0.5 [expr {0.1 + [emq::rule li.widht]}] 1.0
emq::cell_end emq_case_broken
