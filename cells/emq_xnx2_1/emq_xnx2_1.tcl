# emq_xnx2_1 layout: X = A ^ B from one transmission gate, a B-gated PMOS and an NMOS
# stack; X_N from an output inverter
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

emq::cell_begin emq_xnx2_1 15 [file join [file dirname [file normalize [info script]]] emq_xnx2_1.cdl]

# The inverters share their rail contacts. In the core the PMOS half of the
# transmission gate shares the A line with the stack, and the NMOS half (gate A_N)
# sits past the end of the PMOS row.
emq::chain n {X_N (X) VGND (A) A_N}
emq::chain n {VGND (A) N1 (B) X (A_N) B}
emq::chain p {X_N (X) VPWR (A) A_N}
emq::chain p {B (A) X (B) A}
emq::place
emq::draw_chains

proc t {k} {return [emq::track $k]}
set reach [emq::strap_reach]
set beside [emq::beside_strap]
set step [emq::li_pitch]
set half_pad [emq::pad_half]
set half_line [expr {$emq::frame(gate_length) / 2.0}]

# inverters: X_N strap, X and A pads at the least pitch, A_N strap
set xn_strap [expr {[emq::node_x n X_N] - $reach}]
emq::strap $xn_strap
set x_pad [expr {$xn_strap + $beside}]
emq::pad $x_pad
set a_pad [expr {$x_pad + [emq::pad_pitch]}]
emq::pad $a_pad
set an_strap [expr {$a_pad + $beside}]
emq::strap $an_strap

# A: poly lane from the inverter's pad to the core's A line, under the A_N strap, and a
# finger on track 3 for the pin's access points
set a_line [emq::gate_x n A 1]
emq::lane $a_pad $a_line
emq::finger [t 3]

# B: PMOS contact down into the pad row, pad-row li to the B line's pad
set b_drop [expr {[emq::node_x p B] + $reach}]
emq::drop_to_pad $b_drop
set b_line [emq::gate_x n B]
set b_pad [expr {$a_line + $half_line + [emq::rule poly.space] + $half_pad}]
emq::pad $b_pad
emq::pad_li $b_drop $b_pad

# X crosses from its PMOS contact to its NMOS contact in the channel
set x_drop [expr {[emq::node_x p X] - $reach}]
set x_rise [expr {$b_pad + $beside}]
emq::cross $x_rise $x_drop

# A_N: pad on the NMOS gate beyond the crossing
set an_pad [expr {$x_rise + $beside}]
emq::pad $an_pad

# B, NMOS side: contact up into the pad row, landing clear of the A_N landing above
set landing [emq::landing_m1_half]
set b_rise [expr {$an_pad + [emq::landing_half] + $step - [emq::rule li.width] / 2.0}]
emq::rise $b_rise
set b_landing [expr {$an_pad + 2.0 * $landing + [emq::rule m1.space]}]
emq::pad_li $b_rise [expr {$b_landing + [emq::landing_half]}]

# B: pad-level met1 from the B pad to the NMOS side
emq::pad_landing $b_pad
emq::pad_landing $b_landing
emq::pad_wire $b_pad $b_landing

# A_N: channel-level met1 from the strap to the NMOS gate pad
set an_landing [expr {$b_drop - $step - [emq::landing_half] + [emq::rule li.width] / 2.0}]
emq::channel $an_strap $an_landing
emq::channel_landing $an_landing
emq::finger $an_pad
emq::channel_landing $an_pad
emq::channel_wire $an_landing $an_pad

# X: NMOS-level met1 back to the inverter's pad
set x_bar [expr {$x_pad + [emq::landing_half] - [emq::rule m1.width] / 2.0}]
emq::mcon_pair [emq::node_x n X] [emq::contact_y n]
emq::m1_path [list [emq::node_x n X] [emq::contact_y n] $x_bar [emq::contact_y n] $x_bar [emq::pad_y]]
emq::pad_landing $x_pad

# A: PMOS-level met1 from the MP2 source back to the inverter's pad
set a_bar [expr {$a_pad - [emq::landing_half] + [emq::rule m1.width] / 2.0}]
emq::mcon_pair [emq::node_x p A] [emq::contact_y p]
emq::m1_path [list [emq::node_x p A] [emq::contact_y p] $a_bar [emq::contact_y p] $a_bar [emq::pad_y]]
emq::pad_landing $a_pad

# pins, with a label on every li and met1 piece of a pin's net
set pad_y [emq::pad_y]
emq::pin X_N [t 1] [emq::m1_track 1] output
emq::pin X [t 1] $pad_y output
emq::pin X [t 10] [emq::m1_track 1] output
emq::pin_m1 X [expr {($x_bar + [emq::node_x n X]) / 2.0}] [emq::contact_y n] output
emq::pin A [t 3] $pad_y input
emq::pin A [t 10] [emq::m1_track 6] input
emq::pin_m1 A [expr {($a_bar + [emq::node_x p A]) / 2.0}] [emq::contact_y p] input
emq::pin B [t 8] $pad_y input
emq::pin B [t 12] [emq::m1_track 1] input
emq::pin_m1 B [expr {($b_pad + $b_landing) / 2.0}] $pad_y input

emq::cell_end emq_xnx2_1
