# emq_dfbbp_1 layout: master-slave flip-flop on the rising edge of CLK, asynchronous SET_B and RESET_B
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

emq::cell_begin emq_dfbbp_1 47 [file join [file dirname [file normalize [info script]]] emq_dfbbp_1.cdl]

# Clock inverters, then one long NMOS chain from D through both latches, and the output
# inverters. Each latch shares the NMOS input gate's line with the PMOS feedback clock,
# and the feedback stacks share their lines with the PMOS feedback pairs. The spaces
# give the pad row room for a pad on every line and for the risers between them.
emq::chain n {CLK_N (CLK) VGND (CLK_N) CLK_P}
emq::chain n {D (CLK_N) M (M_N) MK (SET_B) MKS (CLK_P) VGND (RESET_B) MF (M) M_N (CLK_P) S_N (RESET_B) SK (CLK_N) SKS (S) VGND (SET_B) SF (S_N) S}
emq::chain n {Q_N (S) VGND (S_N) Q}
emq::chain p {CLK_N (CLK) VPWR (CLK_N) CLK_P}
emq::chain p {D (CLK_P) M (CLK_N) MKP (M_N) VPWR (SET_B) MKP}
emq::chain p {M_N (RESET_B) VPWR (M) M_N (CLK_N) S_N (CLK_P) SKP (RESET_B) VPWR (S) SKP}
emq::chain p {VPWR (SET_B) S (S_N) VPWR (S) Q_N}
emq::chain p {VPWR (S_N) Q}
emq::place -space {n 5 0.30} -space {p 8 0.36} -space {p 10 0.45} -space {n 10 0.45} \
    -space {n 11 0.47} -joined {n 2}
emq::draw_chains

proc t {k} {return [emq::track $k]}
set reach [emq::strap_reach]
set beside [emq::beside_strap]
set pitch [emq::pad_pitch]
set half_li [expr {[emq::rule li.width] / 2.0}]
set half_m1 [expr {[emq::rule m1.width] / 2.0}]
set landing [emq::landing_m1_half]
set via_half [lindex [emq::pair_landing via m1] 0]
set pad_y [emq::pad_y]
set n_y [emq::contact_y n]
set p_y [emq::contact_y p]
lassign [emq::contact_span n] n_bottom n_top

# The long nets run on met2: CLK_N at NMOS contact height, CLK_P at pad height (its
# vias sit on the pads), RESET_B at channel height and SET_B at PMOS contact height.
set clkn_track $n_y
set clkp_track $pad_y
set reset_track [emq::channel_y]
set set_track 2.14
proc m2 {points} {emq::path metal2 [emq::rule m2.width] $points}

# A pad with its landing on the line at x, no further left than floor; with a track, a
# via onto it: on the landing at pad height, as one block at channel height, and at
# the end of a bar down to NMOS contact height. Returns the pad's x.
proc landed_pad {x floor {track ""}} {
    set pad [emq::pad_on_line $x $floor]
    emq::pad $pad
    emq::pad_landing $pad
    if {$track eq ""} {
        return $pad
    }
    if {abs($track - [emq::channel_y]) < 1e-6} {
        emq::channel_via $pad
    } else {
        emq::m1_bar $pad [emq::pad_y] $track
        emq::via_pair $pad $track
    }
    return $pad
}

# clock inverters: CLK_N strap, CLK pad over tracks 1 and 2, CLK_N pad, CLK_P strap
set clkn_strap [expr {[emq::node_x n CLK_N] - $reach}]
emq::strap $clkn_strap
set clk_pad [expr {$clkn_strap + $beside}]
emq::pad $clk_pad
emq::pad_li [expr {$clk_pad - [emq::landing_half]}] [expr {[t 2] + $half_li}]
set clkn_pad [expr {$clk_pad + $pitch}]
emq::pad $clkn_pad
set clkp_strap [expr {[emq::node_x n CLK_P] + $reach}]
emq::strap $clkp_strap

# CLK_N: channel li from its strap to its pad, poly under the NMOS row to the master's
# CLK_N line, and a via on its NMOS contact onto its track
emq::channel [expr {$clkn_strap - $half_li}] [expr {$clkn_pad + $half_li}]
emq::finger $clkn_pad
emq::under [emq::gate_x n CLK_N 0] [emq::gate_x n CLK_N 1]
emq::mcon_pair [emq::node_x n CLK_N] $clkn_track
emq::via_pair [emq::node_x n CLK_N] $clkn_track
set clkn_taps [list [emq::node_x n CLK_N]]

# D: PMOS-level met1 from its PMOS contact, down at the left edge of its landing to its
# NMOS contact, whose li reaches left for the pin's second access point
set d_bar [expr {[emq::node_x p D] - $landing + $half_m1}]
set d_landing [expr {[emq::node_x n M] - 2.0 * $landing - [emq::rule m1.space]}]
emq::mcon_pair [emq::node_x p D] $p_y
emq::mcon_pair $d_landing $n_y
emq::li [expr {[t 7] - $half_li}] $n_bottom [emq::node_x n D] $n_top
emq::m1_path [list [emq::node_x p D] $p_y $d_bar $p_y $d_bar $n_y $d_landing $n_y]

# CLK_P: pad-row li from its strap to the master's PMOS CLK_P pad right of D's bar, and a
# via there
set clkp_floor [expr {max($clkp_strap + $beside, $d_bar + $half_m1 + [emq::rule m1.space] + $landing)}]
set clkp_taps [list [landed_pad [emq::gate_x p CLK_P 0] $clkp_floor $clkp_track]]
emq::pad_li $clkp_strap [lindex $clkp_taps 0]

# M crosses in the channel; NMOS-level met1 takes it to the NAND's pad
set m_rise [expr {[emq::node_x n M] - $reach}]
emq::cross $m_rise [expr {[emq::node_x p M] + $reach}]
emq::mcon_pair [emq::node_x n M] $n_y

# MKP: PMOS-level met1 between its two contacts
emq::mcon_pair [emq::node_x p MKP 0] $p_y
emq::mcon_pair [emq::node_x p MKP 1] $p_y
emq::m1_wire $p_y [emq::node_x p MKP 0] [emq::node_x p MKP 1]

# master pad row: M_N (a finger into the channel), SET_B, CLK_P, RESET_B, M
set mn_pad [expr {$m_rise + $beside}]
emq::pad $mn_pad
emq::finger $mn_pad
set set_pad [landed_pad [emq::gate_x n SET_B 0] [expr {$mn_pad + $pitch}] $reset_track]
lappend clkp_taps [landed_pad [emq::gate_x n CLK_P 0] [expr {$set_pad + $pitch}] $clkp_track]
set reset_pad [landed_pad [emq::gate_x n RESET_B 0] [expr {[lindex $clkp_taps end] + $pitch}] $reset_track]
set m_pad [landed_pad [emq::gate_x n M 0] [expr {$reset_pad + $pitch}]]
emq::m1_path [list [emq::node_x n M] $n_y $m_pad $n_y $m_pad $pad_y]

# M_N: channel li from the feedback's pad to the NAND's PMOS contacts, which the slave's
# input gate shares, and a riser from its NMOS contact
set mn_riser [expr {[emq::node_x n M_N] - $reach}]
set mn_drop [expr {[emq::node_x p M_N 1] + $reach}]
emq::channel [expr {$mn_pad - $half_li}] [expr {$mn_drop + $half_li}]
emq::drop [expr {[emq::node_x p M_N 0] - $reach}]
emq::drop $mn_drop
emq::riser $mn_riser

# slave pad row: PMOS CLK_N, CLK_P, the S_N riser, RESET_B, NMOS CLK_N, S
lappend clkn_taps [landed_pad [emq::gate_x p CLK_N 2] [expr {$mn_riser + $beside}] $clkn_track]
lappend clkp_taps [landed_pad [emq::gate_x n CLK_P 1] [expr {[lindex $clkn_taps end] + $pitch}] $clkp_track]
set sn_riser [expr {max([lindex $clkp_taps end] + $beside, [emq::node_x n S_N] - $reach)}]
if {$sn_riser > [emq::node_x n S_N] + $reach + 1e-6} {
    error "emq_dfbbp_1: the S_N riser at $sn_riser misses its NMOS contact"
}
emq::cross $sn_riser [expr {[emq::node_x p S_N] + $reach}]
set reset_pad2 [landed_pad [emq::gate_x n RESET_B 1] [expr {$sn_riser + $beside}] $reset_track]
lappend clkn_taps [landed_pad [emq::gate_x n CLK_N 2] [expr {$reset_pad2 + $pitch}] $clkn_track]
set s_pad [landed_pad [emq::gate_x n S 0] [expr {[lindex $clkn_taps end] + $pitch}]]

# SKP: PMOS-level met1 between its two contacts
emq::mcon_pair [emq::node_x p SKP 0] $p_y
emq::mcon_pair [emq::node_x p SKP 1] $p_y
emq::m1_wire $p_y [emq::node_x p SKP 0] [emq::node_x p SKP 1]

# SET_B: the slave NAND's pad, up across the channel level to a via on its track left
# of the S landing
set set_pad2 [emq::pad_on_line [emq::gate_x n SET_B 1] [expr {$s_pad + $pitch}]]
set set_via [expr {[emq::node_x p S] - $landing - [emq::rule m1.space] - $via_half}]
landed_pad $set_pad2 $set_pad2
emq::m1_path [list $set_pad2 $pad_y $set_pad2 $set_track $set_via $set_track]
emq::via_pair $set_via $set_track

# S_N: channel li from its crossing to fingers into the NAND's S_N pad and, past the
# output stage of Q_N, the Q inverter's pad
set sn_pad [emq::pad_on_line [emq::gate_x n S_N 0] [expr {$set_pad2 + $pitch}]]
emq::pad $sn_pad
emq::finger $sn_pad

# S: NMOS-level met1 from the feedback's pad to the NAND's NMOS contact; PMOS-level met1
# from its PMOS contact to the output inverter's pad, with a bar down to that contact
set s_n [emq::node_x n S]
set s_out_pad [emq::pad_on_line [emq::gate_x n S 1] [expr {$sn_pad + $pitch}]]
emq::mcon_pair $s_n $n_y
emq::m1_path [list $s_pad $pad_y $s_pad $n_y $s_n $n_y]
emq::mcon_pair [emq::node_x p S] $p_y
emq::m1_path [list [emq::node_x p S] $p_y $s_out_pad $p_y $s_out_pad $pad_y]
emq::m1_bar $s_n $n_y $p_y
landed_pad $s_out_pad $s_out_pad

# Q_N: PMOS contact down to NMOS level and its NMOS contact
set qn_p [emq::node_x p Q_N]
set qn_n [emq::node_x n Q_N]
emq::mcon_pair $qn_p $p_y
emq::mcon_pair $qn_n $n_y
emq::m1_path [list $qn_p $p_y $qn_p $n_y $qn_n $n_y]

# Q: the inverter's pad on S_N's channel li, which runs from S_N's riser
set q_pad [emq::pad_on_line [emq::gate_x n S_N 1] [expr {$s_out_pad + $pitch}]]
emq::pad $q_pad
emq::finger $q_pad
emq::channel [expr {$sn_riser - $half_li}] [expr {$q_pad + $half_li}]

# met2: SET_B leaves the RESET_B track at once for its own
m2 [list $reset_pad $reset_track $reset_pad2 $reset_track]
m2 [list $set_pad $reset_track $set_pad $set_track $set_via $set_track]
m2 [list [lindex $clkn_taps 0] $clkn_track [lindex $clkn_taps end] $clkn_track]
m2 [list [lindex $clkp_taps 0] $clkp_track [lindex $clkp_taps end] $clkp_track]

# pins, each over two access points
emq::pin CLK [t 1] $pad_y input
emq::pin CLK [t 2] $pad_y input
emq::pin D [t 8] [emq::m1_track 1] input
emq::pin D [t 7] [emq::m1_track 1] input
emq::pad_li [expr {$reset_pad2 - [emq::landing_half]}] [expr {[t 27] + $half_li}]
emq::li_column [t 27] [expr {[emq::m1_track 2] - $half_li}] $pad_y
emq::pin RESET_B [t 27] $pad_y input
emq::pin RESET_B [t 27] [emq::m1_track 2] input
emq::pad_li [expr {$set_pad2 - [emq::landing_half]}] [expr {[t 34] + $half_li}]
emq::pin SET_B [t 33] $pad_y input
emq::pin SET_B [t 34] $pad_y input
emq::strap [t 45]
emq::pin Q [t 45] [emq::m1_track 1] output
emq::pin Q [t 45] [emq::m1_track 6] output
emq::pin Q_N [t 41] [emq::m1_track 6] output
emq::pin Q_N [t 39] [emq::m1_track 1] output

emq::cell_end emq_dfbbp_1
