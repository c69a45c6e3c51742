# emq_mux2_1 layout: Y = !(S ? A1 : A0), two transmission gates and an output inverter
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

emq::cell_begin emq_mux2_1 14 [file join [file dirname [file normalize [info script]]] emq_mux2_1.cdl]

# Inverters share the rail contacts. The transmission gates share their S line, so the
# PMOS chain sits one contact pitch left of the NMOS chain and A1, M and A0 each cross
# one column to the left on the way up.
emq::chain n {Y (M) VGND (S) S_N}
emq::chain n {A1 (S) M (S_N) A0}
emq::chain p {Y (M) VPWR (S) S_N}
emq::chain p {A1 (S_N) M (S) A0}
emq::place -start 0.19 -apart {n 3}
emq::draw_chains

proc t {k} {return [emq::track $k]}
set reach [emq::strap_reach]
set beside [emq::beside_strap]
set step [emq::li_pitch]

# Y on li at the left edge of its contacts; M and S pads follow at the least spacing
set y_strap [expr {[emq::node_x n Y] - $reach}]
emq::strap $y_strap
set m_pad [expr {$y_strap + $beside}]
emq::pad $m_pad
set sn_strap [expr {[emq::node_x n S_N] + $reach}]
emq::strap $sn_strap
set s_pad [expr {$sn_strap - $beside}]
emq::pad $s_pad
emq::finger [t 4]

# S also reaches the transmission gates' S line under the NMOS row
emq::under [emq::gate_x n S 0] [emq::gate_x n S 1]

# crossings: A1 rises on track 8, M and A0 follow at li spacing with the S_N pads between
set a1_rise [t 8]
set sn_p_pad [expr {$a1_rise - $beside}]
set m_drop [expr {$a1_rise + $step}]
set a0_rise [expr {[emq::node_x n A0] + $reach}]
set sn_n_pad [expr {$a0_rise - $beside}]
set m_rise [expr {$sn_n_pad - $beside}]
set a0_drop [expr {$m_rise + $step}]
emq::cross $a1_rise [emq::node_x p A1]
emq::cross $m_rise $m_drop
emq::cross $a0_rise $a0_drop

# S_N: pad-row li from its strap to the PMOS gate pad, pad-level met1 to the NMOS gate pad
emq::pad $sn_p_pad
emq::pad_li $sn_strap $sn_p_pad
emq::pad $sn_n_pad
emq::pad_landing $sn_p_pad
emq::pad_landing $sn_n_pad
emq::pad_wire $sn_p_pad $sn_n_pad

# M: PMOS-level met1 from its PMOS contact back to the output inverter's pad
set m_bar [expr {$m_pad + [emq::rule mcon.size] + [emq::rule mcon.space] / 2.0 - [emq::rule m1.width] / 2.0}]
emq::mcon_pair [emq::node_x p M] [emq::contact_y p]
emq::m1_path [list [emq::node_x p M] [emq::contact_y p] $m_bar [emq::contact_y p] $m_bar [emq::pad_y]]
emq::pad_landing $m_pad

# pins
emq::pin Y [t 1] [emq::m1_track 1] output
emq::pin S [t 4] [emq::pad_y] input
emq::pin A1 [t 8] [emq::m1_track 1] input
emq::pin A0 [t 12] [emq::m1_track 1] input

emq::cell_end emq_mux2_1
