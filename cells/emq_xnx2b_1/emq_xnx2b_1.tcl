# emq_xnx2b_1 layout: X = A ^ B from two transmission gates, X_N from an output inverter
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

emq::cell_begin emq_xnx2b_1 17 [file join [file dirname [file normalize [info script]]] emq_xnx2b_1.cdl]

# The B and A inverters share their rail contacts. The transmission gates share both
# gate lines, so B and B_N change sides between the rows: B_N crosses in the channel
# and B in pad-level met1.
emq::chain n {B_N (B) VGND (A) A_N}
emq::chain n {B_N (A) X (A_N) B}
emq::chain n {VGND (X) X_N}
emq::chain p {B_N (B) VPWR (A) A_N}
emq::chain p {B (A) X (A_N) B_N}
emq::chain p {VPWR (X) X_N}
emq::place -start 0.19 -space {n 2 0.10} -space {n 3 0.15}

emq::draw_chains

proc t {k} {return [emq::track $k]}
set reach [emq::strap_reach]
set beside [emq::beside_strap]
set step [emq::li_pitch]
set landing [emq::landing_m1_half]

# inverters: B_N strap, B pad, A pin pad over two tracks, A_N strap
set bn_strap [expr {[emq::node_x n B_N 0] - $reach}]
emq::strap $bn_strap
set b_pad [expr {$bn_strap + $beside}]
emq::pad $b_pad
set a_pad [emq::pin_pad 3]
set an_strap [expr {[t 4] + $step}]
emq::strap $an_strap

# A: poly lane from the pin pad to the transmission gates' A line
emq::lane $a_pad [emq::gate_x n A 1]

# left column of the gates: B_N below, B above
set left [emq::node_x n B_N 1]
set b_drop [expr {[emq::node_x p B] - $reach}]
emq::drop_to_pad $b_drop
set bn_rise [expr {$left + [emq::landing_half]}]
set right [emq::node_x n B]
set bn_drop [expr {[emq::node_x p B_N 1] - $reach}]
emq::cross $bn_rise $bn_drop

# B_N: NMOS-level met1 from the inverter to the left column
emq::mcon_pair [emq::node_x n B_N 0] [emq::contact_y n]
emq::mcon_pair $left [emq::contact_y n]
emq::n_wire [emq::node_x n B_N 0] $left

# B: channel-level met1 from the B pad to the left column, pad-level met1 on to the
# NMOS contact of the right column
emq::finger $b_pad
emq::channel_landing $b_pad
set b_channel [expr {$bn_rise - [emq::rule li.width] / 2.0 - [emq::rule li.space] - [emq::landing_half]}]
emq::channel $b_drop $b_channel
emq::channel_landing $b_channel
emq::channel_wire $b_pad $b_channel
set b_left [expr {$an_strap + [emq::rule li.width] / 2.0 + [emq::rule li.space] + [emq::landing_half]}]
emq::pad_li $b_drop $b_left
emq::pad_landing $b_left
set b_rise [expr {$right - $reach}]
emq::rise $b_rise
set b_right [expr {$b_rise - $reach}]
emq::pad_landing $b_right
emq::pad_li $b_right $b_rise
emq::pad_wire $b_left $b_right

# the two B landings at the left column are one met1 shape
emq::m1 [expr {$b_left - $landing}] [emq::pad_y] [expr {$b_channel + $landing}] [emq::channel_y]

# X: NMOS and PMOS contacts each in met1 to the output inverter's pad
set an_pad [expr {$b_right + [emq::landing_pitch]}]
set x_pad [expr {$an_pad + [emq::pad_pitch]}]
set xn_strap [expr {$x_pad + $beside}]
emq::strap $xn_strap
emq::pad $x_pad
emq::pad_landing $x_pad
set x_bar [expr {$x_pad + [emq::rule m1.width] / 2.0}]
emq::mcon_pair [emq::node_x n X] [emq::contact_y n]
emq::mcon_pair [emq::node_x p X] [emq::contact_y p]
emq::m1_path [list [emq::node_x n X] [emq::contact_y n] $x_bar [emq::contact_y n] \
    $x_bar [emq::contact_y p] [emq::node_x p X] [emq::contact_y p]]

# A_N: poly lane from the gates' A_N line to a pad beyond the right column; PMOS-level
# met1 from the inverter, then channel-level met1 to that pad
emq::pad $an_pad
emq::lane [emq::gate_x n A_N] $an_pad
emq::finger $an_pad
emq::channel_landing $an_pad
set an_bar [expr {$b_channel + $landing + [emq::rule m1.space] + [emq::rule m1.width] / 2.0}]
emq::mcon_pair [emq::node_x p A_N] [emq::contact_y p]
emq::m1_path [list [emq::node_x p A_N] [emq::contact_y p] $an_bar [emq::contact_y p] \
    $an_bar [emq::channel_y] $an_pad [emq::channel_y]]

# pins, with a label on every li and met1 piece of a pin's net
set pad_y [emq::pad_y]
emq::pin A [t 3] $pad_y input
emq::pin B [emq::track 1] $pad_y input
emq::pin B $b_left $pad_y input
emq::pin B $b_right $pad_y input
emq::pin_m1 B $b_pad [emq::channel_y] input
emq::pin_m1 B [expr {($b_left + $b_right) / 2.0}] $pad_y input
emq::pin X [emq::node_x n X] [emq::contact_y n] output
emq::pin X [emq::node_x p X] [emq::contact_y p] output
emq::pin X $x_pad $pad_y output
emq::pin_m1 X $x_bar [emq::channel_y] output
emq::pin X_N $xn_strap [emq::m1_track 3] output

emq::cell_end emq_xnx2b_1
