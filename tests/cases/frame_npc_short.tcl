# test case: the template inverter with its NPC band 0.005 um short of the right edge
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

# draw the frame as usual, then shorten the NPC band alone
rename emq::frame_draw emq::frame_draw_kit
proc emq::frame_draw {sites} {
    emq::frame_draw_kit $sites
    set right [expr {$emq::width - 0.005}]
    magic::property MASKHINTS_NPC [list 0 [emq::iu $emq::y(npc_bottom)] [emq::iu $right] [emq::iu $emq::y(npc_top)]]
}

set case_name emq_case_npc_short
source [file join [file dirname [file normalize [info script]]] frame_inv.tcl]
