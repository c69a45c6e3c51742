# emq_xnx2_1 layout: X = A ^ B from one transmission gate, a B-gated PMOS and an NMOS
# stack; X_N from an output inverter
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

emq::cell_begin emq_xnx2_1 15 [file join [file dirname [file normalize [info script]]] emq_xnx2_1.cdl]

set places [emq::xor3c {A A B B X X X_N X_N A_N A_N N1 N1}]
dict with places {}
proc t {k} {return [emq::track $k]}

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
