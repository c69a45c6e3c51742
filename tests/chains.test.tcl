# chain placement without Magic: pitches, contacts, shared lines and refused chains
source [file join [file dirname [info script]] lib.tcl]
foreach part {rules frame devices chains} {
    source [file join $test_root template $part.tcl]
}
emq::rules_load
emq::frame_derive
set cases [file join $test_root tests cases]
emq::schematic_read [file join $cases chains.cdl] emq_case_chains
set emq::width 0

proc placed {nchains pchains args} {
    emq::chains_reset
    foreach chain $nchains {emq::chain n $chain}
    foreach chain $pchains {emq::chain p $chain}
    return [emq::place {*}$args]
}
set p_chain {Y (A) VPWR (B) Z (C) VPWR}

# pitches against hand sums of the adopted rules:
# contacted 0.17 + 0.20 + 0.17 + 2 x 0.085 + 0.15, stacked 0.15 + 0.24, break 0.30.
# The PMOS row is moved well right, so no PMOS gate pushes an NMOS gate.
set alone {-apart {n 0} -apart {n 1} -apart {n 2} -space {p 0 3.0}}
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone
expect_near "chains: contacted gate pitch, 0.54 + 2 x 0.085 + 0.15" \
    [expr {[emq::gate_x n C] - [emq::gate_x n A]}] 0.86
expect_near "chains: stacked gate pitch, 0.15 + 0.24" \
    [expr {[emq::gate_x n B] - [emq::gate_x n C]}] 0.39
expect_near "chains: first contact 0.15 + 0.07 + 0.27 from the cell edge" [emq::node_x n Y] 0.49
expect_value "chains: the inner node of the stack has no contact" \
    [catch {emq::node_x n N1}] 1
expect_near "chains: one contact shared by the two devices on VGND" [emq::node_x n VGND] 1.35
placed {{Y (A) VGND} {VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone
set strips [lsort -real -index 1 [lsearch -all -inline -index 0 $emq::placed(strips) n]]
expect_near "chains: diffusion break is diff/tap.3 adopted, 0.30" \
    [expr {[lindex $strips 1 1] - [lindex $strips 0 2]}] 0.30
expect_near "chains: gates across a break, 2 x (0.43 + 0.34) + 0.30" \
    [expr {[emq::gate_x n C] - [emq::gate_x n A]}] 1.84

# shared lines take the greater of the two rows' least x, whichever row needs more
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] -space {n 0 0.10}
expect_near "chains: shared line follows the NMOS row when it needs more" [emq::gate_x p A] 1.02
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] -space {p 0 0.10}
expect_near "chains: shared line follows the PMOS row when it needs more" [emq::gate_x n A] 1.02

# an unshared gate keeps poly.2 from the other row's gates
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] -apart {n 1}
set near {}
foreach gate [dict get $emq::placed(gates) p] {
    lappend near [expr {abs([dict get $gate x] - [emq::gate_x n C])}]
}
expect_value "chains: unshared NMOS gate 0.39 or more from every PMOS gate" \
    [expr {[lindex [emq::span $near] 0] >= 0.39 - 1e-9}] 1

# the longest common run of gate nets, from either row
expect_value "align: NMOS row starts with an extra net" [emq::align {X A B} {A B X}] {{1 0} {2 1}}
expect_value "align: PMOS row starts with an extra net" [emq::align {A B X} {X A B}] {{0 1} {1 2}}
expect_value "align: no common net" [emq::align {A} {B}] {}

# the rule check stops on a forced position
expect_error "chains: gates 0.01 um inside the contacted pitch fail on licon.11" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {n 1 1.77}
} "*n contact on VGND at 1.345 is 0.080 um from the gate (C) on its right; licon.11 needs 0.085*"
expect_ok "chains: the same gate at the contacted pitch passes" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {n 1 1.78}
}
expect_error "chains: stacked gates 0.235 um apart fail on poly.2" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {n 2 2.165}
} "*gates around N1 are 0.235 um apart; poly.2 needs 0.240*"
expect_error "chains: a PMOS gate 0.235 um from an NMOS line fails on poly.2" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {p 0 2.405}
} "place: poly lines at 2.170 and 2.405 are 0.085 um apart*"
expect_ok "chains: the same PMOS gate 0.39 um from the NMOS line passes" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {p 0 2.56}
}
set emq::width 2.76
expect_error "chains: a row longer than the cell fails" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain]
} "*p diffusion ends at*and the cell of 2.760 um needs it at 2.610 at most*"
set emq::width 0

# refused chains
expect_error "chains: an empty chain" {
    emq::chains_reset
    emq::chain n {}
} "chain n1: the chain is empty"
expect_error "chains: a gate where a node must stand" {
    emq::chains_reset
    emq::chain n {(A) Y}
} \
    "chain n1: token 1 '(A)' is a gate where a node must stand"
expect_error "chains: an unclosed gate" {
    emq::chains_reset
    emq::chain n {Y (A VGND}
} \
    "chain n1: token 2 '(A' is not a gate written (NET)"
expect_error "chains: two nodes in a row" {
    emq::chains_reset
    emq::chain n {Y VGND}
} \
    "chain n1: token 2 'VGND' is not a gate written (NET)"
expect_error "chains: a chain ending with a gate" {
    emq::chains_reset
    emq::chain n {Y (A)}
} \
    "chain n1: the chain ends with a gate; it must end with a node"
expect_error "chains: an odd token" {
    emq::chains_reset
    emq::chain n {Y (A) VG-ND}
} \
    "chain n1: token 3 'VG-ND' is neither a node nor a gate written (NET)"
expect_error "chains: a row other than n or p" {
    emq::chains_reset
    emq::chain x {Y (A) VGND}
} \
    "chain: row must be n or p, found 'x'"
expect_error "chains: a net the schematic lacks" {
    placed {{Y (A) VGND (C) N1 (B) Q}} [list $p_chain]
} "chain n1: net 'Q' is not in the schematic of emq_case_chains"
expect_error "chains: a device the schematic lacks" {
    placed {{Y (A) VGND (C) N1 (B) Z} {Y (B) VGND}} [list $p_chain]
} "chains: the n device VGND (B) Y is not in the schematic, or is drawn twice"
expect_error "chains: a schematic device left out" {
    placed {{Y (A) VGND}} [list $p_chain]
} "chains: no chain holds the schematic devices n N1 (B) Z, n N1 (C) VGND"
expect_error "chains: no PMOS chain" {
    emq::chains_reset
    emq::chain n {Y (A) VGND (C) N1 (B) Z}
    emq::place
} "place: the PMOS row has no chain"
expect_error "chains: an unknown option" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] -shift 1
} "place: unknown option '-shift'"

# schematic reader: missing, wrong cell, and a line it cannot read
expect_error "schematic: a missing file" {
    emq::schematic_read [file join $cases absent.cdl] emq_case_chains
} "schematic: cannot read *absent.cdl"
expect_error "schematic: a cell the file lacks" {
    emq::schematic_read [file join $cases chains.cdl] emq_case_other
} "schematic: *chains.cdl has no subcircuit emq_case_other"
set garbled [file join [file dirname [info script]] .. build test_garbled.cdl]
file mkdir [file dirname $garbled]
set channel [open $garbled w]
puts $channel ".SUBCKT emq_case_chains A Y\nXU1 A Y inv\n.ENDS"
close $channel
expect_error "schematic: a line that is not a device" {
    emq::schematic_read $garbled emq_case_chains
} "schematic: *cannot read the line 'XU1 A Y inv'"
file delete $garbled
emq::schematic_read [file join $cases chains.cdl] emq_case_chains
expect_value "schematic: continuation lines are joined" [llength $emq::schematic(devices)] 6

# poly under the NMOS row: it reaches the gate ends, and stops at the cell edge
expect_near "under: strip 0.30 um at the top, 0.105 below the NMOS diffusion" $emq::y(under_top) 0.30
proc under_with {adopted} {
    set row [lsearch -inline -index 0 $emq::rule_table licon.psdm_space]
    lassign $row name kit minimum
    emq::rules_load [table_with $name [list $name $kit $minimum $adopted [format %.3f [expr {$adopted - $minimum}]] "test"]]
    emq::frame_derive
    proc ::emq::paint {args} {}
    emq::under 0.5 1.5
}
expect_ok "under: a pad row 0.03 um lower still leaves the strip clear of the edge" {under_with 0.170}
expect_error "under: a pad row 0.035 um lower pushes the strip within poly.2/2 of the edge" \
    {under_with 0.175} "under: poly under the NMOS row would end 0.115 um from the cell edge, the rule table needs 0.120"
