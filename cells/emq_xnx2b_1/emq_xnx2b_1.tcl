# emq_xnx2b_1 layout: X = A ^ B from two transmission gates, X_N from an output inverter
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

emq::cell_begin emq_xnx2b_1 23 [file join [file dirname [file normalize [info script]]] emq_xnx2b_1.cdl]

proc t {k} {return [emq::track $k]}
set strap [emq::beside_strap]
set bar [emq::beside_bar]

# diffusion: A inverter, transmission gates with the B inverter, X inverter
foreach type {n p} {
    emq::strip $type [t 1] [t 3]
    emq::strip $type [t 6] [t 21]
    foreach k {1 3 6 11 15 19 21} {
        emq::contact $type [t $k]
    }
    emq::tie $type [t 1]
    emq::tie $type [t 19]
}
emq::contact p [t 17]
emq::tie p [t 17]

# gates
emq::column [t 2]
emq::column [t 16]
emq::column [t 20]
emq::transistor p [t 7]
emq::transistor n [t 10]
emq::transistor p [t 12]
emq::transistor n [t 14]

# straps on li: A_N, B, B_N and X_N
foreach k {3 6 15 21} {
    emq::strap [t $k]
}

# X: li from the NMOS contact into the pad row, met1 from there to the PMOS contact
set n0_pad [emq::pad_at_gate [t 10] -1]
set x_landing [expr {$n0_pad + [emq::landing_pitch]}]
emq::split_strap [t 11] $x_landing

# A: pin pad on the lane from the inverter gate to the TG0 PMOS gate, then the channel
# over X to the TG1 NMOS gate
set p0_pad [expr {[t 6] + $strap}]
set n1_pad [expr {[t 15] - $strap}]
emq::pin_pad 4
emq::pad $p0_pad
emq::lane [t 2] $p0_pad
emq::pad $n1_pad
emq::finger [t 7]
emq::finger [t 14]
emq::channel [t 7] [t 14]

# A_N: pad-level met1 from the inverter strap to the TG0 NMOS gate pad, then a poly
# lane under the X strap to the TG1 PMOS gate
set an_landing [emq::landing_left_of [expr {[t 4] - [emq::rule li.width] / 2.0}]]
emq::strap_to_pad [t 3] $an_landing $n0_pad
emq::lane $n0_pad [t 12]

# B: NMOS-level met1 from the B contact to a landing beside the B inverter gate
set b_landing [t 17]
set b_pad [expr {[t 15] + $strap}]
emq::n_link [t 6] $b_landing
emq::pad $b_pad
# the rise sits where the landing and the pad overlap
emq::rise [expr {($b_landing + $b_pad) / 2.0}]

# X to the output inverter: pad-level met1
set x_pad [expr {[t 21] - $strap}]
emq::wire_to_pad $x_landing $x_pad

# pins
set pad_y [emq::pad_y]
emq::pin A [t 4] $pad_y input
emq::pin A [t 7] [emq::channel_y] input
emq::pin B [t 6] [emq::m1_track 4] input
emq::pin B $b_landing [emq::contact_y n] input
emq::pin_m1 B [expr {([t 6] + $b_landing) / 2.0}] [emq::contact_y n] input
emq::pin X [t 11] $pad_y output
emq::pin X [t 11] [emq::contact_y p] output
emq::pin X $x_pad $pad_y output
emq::pin_m1 X $x_landing $pad_y output
emq::pin X_N [t 21] [emq::m1_track 1] output

emq::cell_end emq_xnx2b_1
