# emq modules of the paper that more than one cell draws

# Fig. 3(c), the nine-transistor XOR-XNOR, as a row of its own: X = A ^ B, X_N = !X,
# with the input inverter's A_N. NETS maps A B X X_N A_N N1 to the cell's nets. Returns
# the x of the places that the caller's pins and ports use.
proc emq::xor3c {nets} {
    foreach role {A B X X_N A_N N1} {
        set $role [dict get $nets $role]
    }

    # The inverters share their rail contacts. In the core the PMOS half of the
    # transmission gate shares the A line with the stack, and the NMOS half (gate A_N)
    # sits past the end of the PMOS row.
    emq::chain n [list $X_N ($X) VGND ($A) $A_N]
    emq::chain n [list VGND ($A) $N1 ($B) $X ($A_N) $B]
    emq::chain p [list $X_N ($X) VPWR ($A) $A_N]
    emq::chain p [list $B ($A) $X ($B) $A]
    emq::place
    emq::draw_chains

    set reach [emq::strap_reach]
    set beside [emq::beside_strap]
    set step [emq::li_pitch]
    set half_pad [emq::pad_half]
    set half_line [expr {$emq::frame(gate_length) / 2.0}]

    # inverters: X_N strap, X and A pads at the least pitch, A_N strap
    set xn_strap [expr {[emq::node_x n $X_N] - $reach}]
    emq::strap $xn_strap
    set x_pad [expr {$xn_strap + $beside}]
    emq::pad $x_pad
    set a_pad [expr {$x_pad + [emq::pad_pitch]}]
    emq::pad $a_pad
    set an_strap [expr {$a_pad + $beside}]
    emq::strap $an_strap

    # A: poly lane from the inverter's pad to the core's A line, under the A_N strap, and a
    # finger on track 3 for the pin's access points
    set a_line [emq::gate_x n $A 1]
    emq::lane $a_pad $a_line
    emq::finger [emq::track 3]

    # B: PMOS contact down into the pad row, pad-row li to the B line's pad
    set b_drop [expr {[emq::node_x p $B] + $reach}]
    emq::drop_to_pad $b_drop
    set b_pad [expr {$a_line + $half_line + [emq::rule poly.space] + $half_pad}]
    emq::pad $b_pad
    emq::pad_li $b_drop $b_pad

    # X crosses from its PMOS contact to its NMOS contact in the channel
    set x_drop [expr {[emq::node_x p $X] - $reach}]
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
    emq::mcon_pair [emq::node_x n $X] [emq::contact_y n]
    emq::m1_path [list [emq::node_x n $X] [emq::contact_y n] $x_bar [emq::contact_y n] $x_bar [emq::pad_y]]
    emq::pad_landing $x_pad

    # A: PMOS-level met1 from the MP2 source back to the inverter's pad
    set a_bar [expr {$a_pad - [emq::landing_half] + [emq::rule m1.width] / 2.0}]
    emq::mcon_pair [emq::node_x p $A] [emq::contact_y p]
    emq::m1_path [list [emq::node_x p $A] [emq::contact_y p] $a_bar [emq::contact_y p] $a_bar [emq::pad_y]]
    emq::pad_landing $a_pad

    return [dict create x_pad $x_pad a_pad $a_pad b_pad $b_pad b_landing $b_landing \
        x_bar $x_bar a_bar $a_bar an_strap $an_strap an_pad $an_pad xn_strap $xn_strap]
}

# Fig. 6, the two transmission gates, as a tile: Y = S ? D1 : D0, and with OUT given,
# an inverter from Y to OUT. The gates share the S line, so the PMOS chain sits one
# contact pitch left of the NMOS chain and D1, Y and D0 each cross one column to the
# left on the way up. Returns the tile's spots (see emq::spots).
proc emq::tgpair {nets} {
    foreach role {D0 D1 S S_N Y} {
        set $role [dict get $nets $role]
    }
    set OUT [expr {[dict exists $nets OUT] ? [dict get $nets OUT] : ""}]
    emq::chain n [list $D1 ($S) $Y ($S_N) $D0]
    emq::chain p [list $D1 ($S_N) $Y ($S) $D0]
    if {$OUT ne ""} {
        emq::chain n [list VGND ($Y) $OUT]
        emq::chain p [list VPWR ($Y) $OUT]
    }
    emq::place -apart {n 1}
    emq::draw_chains

    set half_li [expr {[emq::rule li.width] / 2.0}]
    set gap [emq::rule li.space]
    set half_pad [emq::landing_half]
    set step [emq::li_pitch]

    # pad row, left to right: S_N (PMOS), D1 rise, S, Y rise, S_N (NMOS), D0 rise
    set d1_rise [expr {[emq::node_x n $D1] - $half_pad + $half_li}]
    set sn_p_pad [expr {$d1_rise - $half_li - $gap - $half_pad}]
    emq::pad $sn_p_pad
    set s_pad [expr {$d1_rise + $half_li + $gap + $half_pad}]
    emq::pad $s_pad
    set y_rise [expr {$s_pad + $half_pad + $gap + $half_li}]
    set sn_n_pad [expr {$y_rise + $half_li + $gap + $half_pad}]
    emq::pad $sn_n_pad
    set d0_rise [expr {$sn_n_pad + $half_pad + $gap + $half_li}]

    # crossings: each rises from its NMOS contact, runs left in the channel and drops
    # into its PMOS contact, D0's by a stub at the contact's right
    set y_drop [expr {$d1_rise + $step}]
    set d0_drop [expr {$y_rise + $step}]
    emq::cross $d1_rise [emq::node_x p $D1]
    emq::cross $y_rise $y_drop
    emq::cross $d0_rise $d0_drop
    emq::li [emq::node_x n $D0] [lindex [emq::contact_span n] 0] [expr {$d0_rise + $half_li}] [lindex [emq::contact_span n] 1]
    emq::li [emq::node_x p $D0] [lindex [emq::contact_span p] 0] [expr {$d0_drop + $half_li}] [lindex [emq::contact_span p] 1]

    # S_N: both pads up to met1 between the channel and the PMOS landings
    emq::pad_landing $sn_p_pad
    emq::pad_landing $sn_n_pad
    set sn_y [emq::port_y s_n]
    emq::m1_path [list $sn_p_pad [emq::pad_y] $sn_p_pad $sn_y $sn_n_pad $sn_y $sn_n_pad [emq::pad_y]]

    # ports, S_N at the right end of its met1 so that it is reached from above
    emq::pad_landing $s_pad
    emq::mcon_pair [emq::node_x p $D1] [emq::contact_y p]
    emq::mcon_pair [emq::node_x n $Y] [emq::contact_y n]
    emq::mcon_pair [emq::node_x p $D0] [emq::contact_y p]
    set spots [list \
        [list $S $s_pad [emq::pad_y] port] \
        [list $S_N $sn_n_pad $sn_y port] \
        [list $D1 [emq::node_x p $D1] [emq::port_y p] port] \
        [list $D0 [emq::node_x p $D0] [emq::port_y p] port]]
    if {$OUT eq ""} {
        lappend spots [list $Y [emq::node_x n $Y] [emq::port_y n] port]
        return [emq::spots $spots]
    }

    # output inverter: Y on NMOS-level met1 to its pad, OUT on li between its contacts
    set y_pad [emq::gate_x n $Y]
    emq::pad $y_pad
    emq::pad_landing $y_pad
    set bar [expr {$y_pad - [emq::landing_m1_half] + [emq::rule m1.width] / 2.0}]
    emq::m1_path [list [emq::node_x n $Y] [emq::contact_y n] $bar [emq::contact_y n] $bar [emq::pad_y]]
    set out_x [emq::node_x n $OUT]
    emq::strap [expr {$out_x + [emq::strap_reach]}]
    lappend spots [list $OUT [emq::track_near $out_x] [emq::m1_track 1] pin] \
        [list $OUT [emq::track_near $out_x] [emq::m1_track 6] pin]
    return [emq::spots $spots]
}

# A tile's spots: each {net x y kind}, kind port (a via pair on the tile's met1 there,
# for the top cell's wiring) or pin (a li point for the port's label). Draws the via
# pairs; returns the spots.
proc emq::spots {spots} {
    foreach spot $spots {
        lassign $spot net x y0 kind
        if {$kind eq "port"} {
            emq::via_pair $x $y0
        } elseif {$kind ne "pin"} {
            error "spots: $net has the kind '$kind', neither port nor pin"
        }
    }
    return $spots
}

# Spots of a Fig. 3(c) tile: ports for X on its NMOS-level met1 at XH, X_N on its
# PMOS contact, A_N on its channel met1 just clear of the B pad, and B on its pad-level
# met1 where WITH_B is set; pins for A and B where emq_xnx2_1 has them.
proc emq::xor3c_spots {nets places xh with_b} {
    set X [dict get $nets X]
    set X_N [dict get $nets X_N]
    set A [dict get $nets A]
    set B [dict get $nets B]
    set via_along [lindex [emq::pair_landing via m1] 0]
    set low [expr {[dict get $places x_bar] + $via_along}]
    set high [expr {[emq::node_x n $X] - $via_along}]
    if {$xh < $low - 1e-6 || $xh > $high + 1e-6} {
        error [format "xor3c_spots: X's port at %.3f must lie between %.3f and %.3f" $xh $low $high]
    }
    emq::mcon_pair [emq::node_x p $X_N] [emq::contact_y p]
    set an_x [expr {[dict get $places b_pad] - [emq::landing_m1_half] - [emq::rule m1.space] - $via_along}]
    set spots [list \
        [list $X $xh [emq::port_y n] port] \
        [list $X_N [emq::node_x p $X_N] [emq::port_y p] port] \
        [list [dict get $nets A_N] $an_x [emq::channel_y] port] \
        [list $A [emq::track 3] [emq::pad_y] pin] \
        [list $A [emq::track 10] [emq::m1_track 6] pin] \
        [list $B [emq::track 8] [emq::pad_y] pin] \
        [list $B [emq::track 12] [emq::m1_track 1] pin]]
    if {$with_b} {
        lappend spots [list $B [dict get $places b_landing] [emq::pad_y] port]
    }
    return [emq::spots $spots]
}

# One or two inverters as a tile, Y = !A and Z = !B, sharing their rail contact. NETS
# holds A and Y, or A, Y, B and Z. LEVELS gives for each output where its port goes
# (n or p, on that contact) or pin for a label on its contacts. Every input has a port
# on its pad; an input in PINS also gets its pad's li over two tracks, and labels.
proc emq::inverters {nets levels {pins {}}} {
    variable frame
    set A [dict get $nets A]
    set Y [dict get $nets Y]
    set two [dict exists $nets B]
    if {$two} {
        set B [dict get $nets B]
        set Z [dict get $nets Z]
        emq::chain n [list $Y ($A) VGND ($B) $Z]
        emq::chain p [list $Y ($A) VPWR ($B) $Z]
    } else {
        emq::chain n [list VGND ($A) $Y]
        emq::chain p [list VPWR ($A) $Y]
    }
    emq::place
    emq::draw_chains

    set reach [emq::strap_reach]
    set beside [emq::beside_strap]
    if {$two} {
        set y_strap [expr {[emq::node_x n $Y] - $reach}]
        set a_pad [expr {$y_strap + $beside}]
        set b_pad [expr {$a_pad + [emq::pad_pitch]}]
        set z_strap [expr {$b_pad + $beside}]
        set inputs [list $A $a_pad $B $b_pad]
        set outputs [list $Y $y_strap $Z $z_strap]
    } else {
        set a_pad [emq::gate_x n $A]
        set inputs [list $A $a_pad]
        set outputs [list $Y [expr {[emq::node_x n $Y] + $reach}]]
    }

    set spots {}
    foreach {net pad} $inputs {
        emq::pad $pad
        emq::pad_landing $pad
        lappend spots [list $net $pad [emq::pad_y] port]
        if {$net in $pins} {
            # the pad's li widened over the next track, for a second access point
            set half [expr {[emq::rule li.width] / 2.0}]
            set first [emq::track_near [expr {$pad - $frame(li_x_pitch) / 2.0}]]
            set second [expr {$first + $frame(li_x_pitch)}]
            emq::pad_li [expr {$first - $half}] [expr {$second + $half}]
            lappend spots [list $net $first [emq::pad_y] pin] [list $net $second [emq::pad_y] pin]
        }
    }
    foreach {net strap} $outputs level $levels {
        emq::strap $strap
        if {$level eq "pin"} {
            set x [emq::track_near [emq::node_x n $net]]
            lappend spots [list $net $x [emq::m1_track 1] pin] [list $net $x [emq::m1_track 6] pin]
        } else {
            emq::mcon_pair [emq::node_x $level $net] [emq::contact_y $level]
            lappend spots [list $net [emq::node_x $level $net] [emq::port_y $level] port]
        }
    }
    return [emq::spots $spots]
}
