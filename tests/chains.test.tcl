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
# The PMOS row is moved well right, so no PMOS gate pushes an NMOS gate, and the stack's
# gates are marked joined, so that their lines need no pad between them.
set alone {-apart {n 0} -apart {n 1} -apart {n 2} -space {p 0 3.0} -joined {n 1} -joined {n 2}}
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone
expect_near "chains: contacted gate pitch, 0.54 + 2 x 0.085 + 0.15" \
    [expr {[emq::gate_x n C] - [emq::gate_x n A]}] 0.86
expect_near "chains: stacked gate pitch, 0.15 + 0.24" \
    [expr {[emq::gate_x n B] - [emq::gate_x n C]}] 0.39
expect_near "chains: first contact 0.30 - 0.135 + 0.07 + 0.27 from the cell edge" [emq::node_x n Y] 0.505
expect_value "chains: the inner node of the stack has no contact" \
    [catch {emq::node_x n N1}] 1
expect_near "chains: one contact shared by the two devices on VGND" [emq::node_x n VGND] 1.365
placed {{Y (A) VGND} {VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone
set strips [lsort -real -index 1 [lsearch -all -inline -index 0 $emq::placed(strips) n]]
expect_near "chains: diffusion break is diff/tap.3 adopted, 0.30" \
    [expr {[lindex $strips 1 1] - [lindex $strips 0 2]}] 0.30
expect_near "chains: gates across a break, 2 x (0.43 + 0.34) + 0.30" \
    [expr {[emq::gate_x n C] - [emq::gate_x n A]}] 1.84

# shared lines take the greater of the two rows' least x, whichever row needs more
set stack {-apart {n 1} -apart {n 2} -joined {n 1} -joined {n 2} -joined {p 1} -joined {p 2}}
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] -space {n 0 0.10} {*}$stack
expect_near "chains: shared line follows the NMOS row when it needs more" [emq::gate_x p A] 1.035
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] -space {p 0 0.10} {*}$stack
expect_near "chains: shared line follows the PMOS row when it needs more" [emq::gate_x n A] 1.035

# an unshared gate keeps poly.2 from the other row's gates
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$stack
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
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {n 1 1.785}
} "*n contact on VGND at 1.360 is 0.080 um from the gate (C) on its right; licon.11 needs 0.085*"
expect_ok "chains: the same gate at the contacted pitch passes" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {n 1 1.795}
}
expect_error "chains: stacked gates 0.235 um apart fail on poly.2" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {n 2 2.18}
} "*gates around N1 are 0.235 um apart; poly.2 needs 0.240*"
expect_error "chains: a PMOS gate 0.235 um from an NMOS line fails on poly.2" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {p 0 2.57}
} "*poly lines at 2.185 and 2.570 are 0.235 um apart; poly.2 needs 0.240*"
expect_ok "chains: the same PMOS gate 0.39 um from the NMOS line passes" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone -at {p 0 2.575} -joined {p 0}
}
set emq::width 2.76
expect_error "chains: a row longer than the cell fails" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$stack
} "*p diffusion ends at*and the cell of 2.760 um needs it at 2.595 at most*"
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
puts $channel ".SUBCKT emq_case_chains A Y\nR1 A Y 1k\n.ENDS\n.SUBCKT emq_case_open A Y\nXU1 A Y inv\n.ENDS"
close $channel
expect_error "schematic: a line that is neither a device nor an instance" {
    emq::schematic_read $garbled emq_case_chains
} "schematic: *cannot read the line 'R1 A Y 1k'"
expect_error "schematic: an instance of a subcircuit the file lacks" {
    emq::schematic_read $garbled emq_case_open
} "schematic: *instance XU1 names the subcircuit 'inv', which the file does not hold"
file delete $garbled

# hierarchy: instances are flattened two levels down, inner nets take the instance path
emq::schematic_read [file join $cases hierarchy.cdl] emq_case_top
expect_value "schematic: two levels flatten to eight devices" [llength $emq::schematic(devices)] 8
expect_value "schematic: a device is named by its instance path" \
    [lindex $emq::schematic(devices) 4 0] XPAIR/XU2/MN0
expect_value "schematic: an inner stack node takes the instance path" \
    [lrange [lindex $emq::schematic(devices) 5] 2 4] {XPAIR_XU2_N1 XPAIR_MID VGND}
expect_value "schematic: a net between instances takes the parent's path" \
    [lindex $emq::schematic(devices) 0 2] XPAIR_MID
expect_value "schematic: ports keep the top-level names" [lindex $emq::schematic(devices) 7 2] Y
expect_error "schematic: an instance with too few nets" {
    emq::schematic_read [file join $cases hierarchy.cdl] emq_case_short
} "schematic: *instance XU1 has 3 nets for the 5 ports of emq_case_nand"
expect_error "schematic: a subcircuit that contains itself" {
    emq::schematic_read [file join $cases hierarchy.cdl] emq_case_loop
} "schematic: *subcircuit emq_case_loop contains itself"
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

# every poly line needs room for a pad: a clocked inverter at the least pitches has none
# for EN, and the PMOS EN_N gate must move 0.94 um to make it
emq::schematic_read [file join $cases clocked_inverter.cdl] emq_case_clocked
expect_error "pads: EN boxed in by the A and EN_N lines fails" {
    placed {{VGND (A) N1 (EN) Y}} {{VPWR (A) P1 (EN_N) Y}} -space {p 1 0.935}
} "place: the EN line at 1.325 has no room for a pad between the lines beside it"
expect_ok "pads: EN_N 0.94 um further leaves EN its pad" {
    placed {{VGND (A) N1 (EN) Y}} {{VPWR (A) P1 (EN_N) Y}} -space {p 1 0.94}
}
expect_error "pads: a line marked joined needs another line of its net" {
    placed {{VGND (A) N1 (EN) Y}} {{VPWR (A) P1 (EN_N) Y}} -space {p 1 0.94} -joined {n 1}
} "place: the EN line is marked joined, but no other line carries EN"
expect_value "pads: a window open at its low end" [emq::window_free 0.5 1.0 {{0.6 1.2}}] 1
expect_value "pads: a window open at its high end" [emq::window_free 0.5 1.0 {{0.3 0.9}}] 1
expect_value "pads: a window closed from both sides" [emq::window_free 0.5 1.0 {{0.3 0.7} {0.69 1.2}}] 0

# -at must not give the two halves of a shared line two positions, in either order
emq::schematic_read [file join $cases chains.cdl] emq_case_chains
expect_error "chains: -at on both halves of a line, NMOS first" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$stack -at {n 0 1.0} -at {p 0 1.5}
} "place: -at gives one shared line two positions, 1.0 and 1.5"
expect_error "chains: -at on both halves of a line, PMOS first" {
    placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$stack -at {p 0 1.5} -at {n 0 1.0}
} "place: -at gives one shared line two positions, 1.0 and 1.5"

# poly under the NMOS row joins two gates of one net with no other gate between
emq::rules_load
emq::frame_derive
placed {{Y (A) VGND (C) N1 (B) Z}} [list $p_chain] {*}$alone
proc ::emq::paint {args} {}
expect_error "under: across the C gate" {emq::under [emq::gate_x n A] [emq::gate_x n B]} \
    "under: 0.935 and 2.185 are not two NMOS gates of one net (found A, B)"
expect_error "under: two gates of different nets" {emq::under [emq::gate_x n C] [emq::gate_x n B]} \
    "under: 1.795 and 2.185 are not two NMOS gates of one net (found B, C)"
emq::schematic_read [file join $test_root cells emq_mux2_1 emq_mux2_1.cdl] emq_mux2_1
placed {{Y (M) VGND (S) S_N} {A0 (S_N) M (S) A1}} {{Y (M) VPWR (S) S_N} {A1 (S_N) M (S) A0}} -apart {n 2}
expect_error "under: the S_N gate between the two S gates" {
    emq::under [emq::gate_x n S 0] [emq::gate_x n S 1]
} "under: the S_N gate at * stands between * and *"
placed {{Y (M) VGND (S) S_N} {A1 (S) M (S_N) A0}} {{Y (M) VPWR (S) S_N} {A1 (S_N) M (S) A0}} -apart {n 3}
expect_ok "under: the two S gates of emq_mux2_1 with no gate between" {
    emq::under [emq::gate_x n S 0] [emq::gate_x n S 1]
}

# devices the template cannot draw as the schematic gives them
foreach {cell what message} {
    emq_case_wide "an NMOS 0.84 um wide" "chains: schematic device MN0 has w=0.84; the template draws w=0.42"
    emq_case_long "an NMOS 0.25 um long" "chains: schematic device MN0 has l=0.25; the template draws l=0.15"
    emq_case_lvt "an lvt NMOS" "chains: schematic device MN0 is a sky130_fd_pr__nfet_01v8_lvt; the template draws sky130_fd_pr__nfet_01v8"
    emq_case_fingers "an NMOS with m=2" "chains: schematic device MN0 has m=2; the template draws m=1"
} {
    emq::schematic_read [file join $cases sizes.cdl] $cell
    expect_error "chains: $what is refused" {
        placed {{VGND (A) Y}} {{VPWR (A) Y}}
    } $message
}
