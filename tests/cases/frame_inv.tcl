# test case: a template inverter, 5 sites, for the band comparison with the kit's inv_1
if {[info procs emq::cell_begin] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]
}
if {![info exists case_name]} {
    set case_name emq_case_inv
}

emq::cell_begin $case_name 5 [file join [file dirname [file normalize [info script]]] frame_inv.cdl]
emq::chain n {VGND (A) Y}
emq::chain p {VPWR (A) Y}
emq::place -start [expr {[emq::track 1] - 0.34}]
emq::draw_chains
set out [emq::node_x n Y]
emq::strap $out
set pad [expr {$out - [emq::beside_strap]}]
emq::pad $pad
emq::pad_li [expr {[emq::node_x n VGND] - [emq::rule li.width] / 2.0}] $pad
emq::pin A [emq::track 1] [emq::pad_y] input
emq::pin Y $out [emq::m1_track 3] output
emq::cell_end $case_name
