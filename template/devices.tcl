# emq devices: diffusion strips, gates, two-cut contacts, pads, straps and wires
#
# Every source/drain contact and gate pad has two cuts side by side along the row,
# and every li-to-met1 landing has two mcons.

# half width of a two-cut group measured to the outer cut edges
proc emq::pair_half {cut space} {
    return [expr {$cut + $space / 2.0}]
}

# diffusion strip of one device row, from the contact at xfirst to the one at xlast
proc emq::strip {type xfirst xlast} {
    variable y
    set half [expr {[pair_half [rule licon.size] [rule licon.space]] + [rule licon.diff_side]}]
    if {$type eq "n"} {
        paint ndiff [expr {$xfirst - $half}] $y(ndiff_bottom) [expr {$xlast + $half}] $y(ndiff_top)
    } else {
        paint pdiff [expr {$xfirst - $half}] $y(pdiff_bottom) [expr {$xlast + $half}] $y(pdiff_top)
    }
}

# one transistor at x; its poly runs into the pad row unless reach is "none"
proc emq::transistor {type x {reach pad}} {
    variable frame
    variable y
    set half [expr {$frame(gate_length) / 2.0}]
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    set endcap [rule poly.endcap]
    if {$type eq "n"} {
        paint scnfet $x1 $y(ndiff_bottom) $x2 $y(ndiff_top)
        paint poly $x1 [expr {$y(ndiff_bottom) - $endcap}] $x2 $y(ndiff_bottom)
        if {$reach eq "none"} {
            paint poly $x1 $y(ndiff_top) $x2 [expr {$y(ndiff_top) + $endcap}]
        } else {
            paint poly $x1 $y(ndiff_top) $x2 $y(padpoly_top)
        }
    } else {
        paint scpfethvt $x1 $y(pdiff_bottom) $x2 $y(pdiff_top)
        paint poly $x1 $y(pdiff_top) $x2 [expr {$y(pdiff_top) + $endcap}]
        if {$reach eq "none"} {
            paint poly $x1 [expr {$y(pdiff_bottom) - $endcap}] $x2 $y(pdiff_bottom)
        } else {
            paint poly $x1 $y(padpoly_bottom) $x2 $y(pdiff_bottom)
        }
    }
}

# NMOS and PMOS on one poly line
proc emq::column {x} {
    variable y
    variable frame
    transistor n $x
    transistor p $x
    set half [expr {$frame(gate_length) / 2.0}]
    paint poly [expr {$x - $half}] $y(ndiff_top) [expr {$x + $half}] $y(pdiff_bottom)
}

# cut squares of a two-cut group centred at x, between y1 and y1 + cut
proc emq::cut_pair {layer x y1} {
    set cut [rule licon.size]
    set space [rule licon.space]
    set inner [expr {$space / 2.0}]
    set outer [expr {$inner + $cut}]
    paint $layer [expr {$x - $outer}] $y1 [expr {$x - $inner}] [expr {$y1 + $cut}]
    paint $layer [expr {$x + $inner}] $y1 [expr {$x + $outer}] [expr {$y1 + $cut}]
}

# half width of li that holds two side-by-side cuts or mcons
proc emq::landing_half {} {
    set licon [pair_half [rule licon.size] [rule licon.space]]
    set mcon [pair_half [rule mcon.size] [rule mcon.space]]
    return [lindex [span [list $licon $mcon]] 1]
}

# source/drain contact at x: two cuts and their li
proc emq::contact {type x} {
    variable y
    set half [landing_half]
    if {$type eq "n"} {
        paint locali [expr {$x - $half}] $y(nli_bottom) [expr {$x + $half}] $y(nli_top)
        cut_pair ndc $x $y(ncut_bottom)
    } else {
        paint locali [expr {$x - $half}] $y(pli_bottom) [expr {$x + $half}] $y(pli_top)
        cut_pair pdc $x $y(pcut_bottom)
    }
}

# li from the contact at x to its rail
proc emq::tie {type x} {
    variable y
    variable frame
    set half [landing_half]
    if {$type eq "n"} {
        paint locali [expr {$x - $half}] 0 [expr {$x + $half}] $y(nli_top)
    } else {
        paint locali [expr {$x - $half}] $y(pli_bottom) [expr {$x + $half}] $frame(height)
    }
}

# two-cut poly pad centred at x, with its li
proc emq::pad {x} {
    variable y
    variable width
    set outer [pair_half [rule licon.size] [rule licon.space]]
    set poly_half [expr {$outer + [rule licon.poly_side]}]
    set edge [expr {[rule poly.space] / 2.0}]
    if {$x - $poly_half < $edge - 1e-6 || ($width > 0 && $x + $poly_half > $width - $edge + 1e-6)} {
        error [format "pad: the pad at %.3f would come within %.3f um (half of poly.2) of a cell edge" $x $edge]
    }
    paint poly [expr {$x - $poly_half}] $y(padpoly_bottom) [expr {$x + $poly_half}] $y(padpoly_top)
    set half [landing_half]
    paint locali [expr {$x - $half}] $y(padli_bottom) [expr {$x + $half}] $y(padli_top)
    cut_pair pc $x $y(pc_bottom)
}

# poly run in the pad row, from x1 to x2
proc emq::lane {x1 x2} {
    variable y
    paint poly $x1 $y(padpoly_bottom) $x2 $y(padpoly_top)
}

# vertical li strap centred at x; by default it covers every met1 track crossing
# between the rails
proc emq::strap {x {y1 ""} {y2 ""}} {
    variable y
    set reach [expr {[rule li.width] / 2.0}]
    if {$y1 eq ""} {
        set y1 [expr {[m1_track 1] - $reach}]
    }
    if {$y2 eq ""} {
        set y2 [expr {[m1_track 6] + $reach}]
    }
    set half [expr {[rule li.width] / 2.0}]
    paint locali [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc emq::li {x1 y1 x2 y2} {
    paint locali $x1 $y1 $x2 $y2
}

proc emq::m1 {x1 y1 x2 y2} {
    paint metal1 $x1 $y1 $x2 $y2
}

# li wire in the channel above the pad row, from x1 to x2
proc emq::channel {x1 x2} {
    variable y
    paint locali $x1 $y(channel_bottom) $x2 $y(channel_top)
}

# two mcons side by side centred at (x, y0), with their met1 landing
proc emq::mcon_pair {x y0} {
    set cut [rule mcon.size]
    set inner [expr {[rule mcon.space] / 2.0}]
    set outer [expr {$inner + $cut}]
    set half_m1 [expr {$outer + [rule m1.mcon_end]}]
    set rise_m1 [expr {$cut / 2.0 + [rule m1.mcon_side]}]
    paint metal1 [expr {$x - $half_m1}] [expr {$y0 - $rise_m1}] [expr {$x + $half_m1}] [expr {$y0 + $rise_m1}]
    set y1 [expr {$y0 - $cut / 2.0}]
    set y2 [expr {$y0 + $cut / 2.0}]
    paint mcon [expr {$x - $outer}] $y1 [expr {$x - $inner}] $y2
    paint mcon [expr {$x + $inner}] $y1 [expr {$x + $outer}] $y2
}

# two mcons stacked centred at (x, y0), with their met1 landing
proc emq::mcon_stack {x y0} {
    set cut [rule mcon.size]
    set inner [expr {[rule mcon.space] / 2.0}]
    set outer [expr {$inner + $cut}]
    set half_m1 [expr {$cut / 2.0 + [rule m1.mcon_side]}]
    set rise_m1 [expr {$outer + [rule m1.mcon_end]}]
    paint metal1 [expr {$x - $half_m1}] [expr {$y0 - $rise_m1}] [expr {$x + $half_m1}] [expr {$y0 + $rise_m1}]
    set x1 [expr {$x - $cut / 2.0}]
    set x2 [expr {$x + $cut / 2.0}]
    paint mcon $x1 [expr {$y0 - $outer}] $x2 [expr {$y0 - $inner}]
    paint mcon $x1 [expr {$y0 + $inner}] $x2 [expr {$y0 + $outer}]
}

# y of the mcons on a contact of this type, and of met1 at that contact level
proc emq::contact_y {type} {
    variable y
    if {$type eq "n"} {
        return $y(nm1)
    }
    return $y(pm1)
}

proc emq::channel_y {} {
    variable y
    return [expr {($y(channel_bottom) + $y(channel_top)) / 2.0}]
}

proc emq::pad_y {} {
    variable y
    return [expr {($y(pc_bottom) + $y(pc_top)) / 2.0}]
}

# met1 strap joining the NMOS and PMOS contacts at x
proc emq::m1_strap {x} {
    set bottom [contact_y n]
    set top [contact_y p]
    mcon_pair $x $bottom
    mcon_pair $x $top
    set half [expr {[rule m1.width] / 2.0}]
    m1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# vertical li of the least width at x from y1 to y2
proc emq::li_column {x y1 y2} {
    set half [expr {[rule li.width] / 2.0}]
    paint locali [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# li from the pad row up through the channel at x
proc emq::finger {x} {
    variable y
    li_column $x $y(padli_bottom) $y(channel_top)
}

# li from the channel up into the PMOS contact at x
proc emq::drop {x} {
    variable y
    li_column $x $y(channel_bottom) $y(pli_top)
}

# li from the NMOS contact at x up into the pad row
proc emq::rise {x} {
    variable y
    li_column $x $y(nli_bottom) $y(padli_top)
}

# li across the pad row from x1 to x2
proc emq::pad_li {x1 x2} {
    variable y
    paint locali $x1 $y(padli_bottom) $x2 $y(padli_top)
}

# met1 wire at pad level from x1 to x2
proc emq::pad_wire {x1 x2} {
    set half [expr {[rule m1.width] / 2.0}]
    set y0 [pad_y]
    m1 $x1 [expr {$y0 - $half}] $x2 [expr {$y0 + $half}]
}

# met1 landing of two mcons on li in the pad row at x
proc emq::pad_landing {x} {
    set half [landing_half]
    pad_li [expr {$x - $half}] [expr {$x + $half}]
    mcon_pair $x [pad_y]
}

# met1 landing on li over plain NMOS diffusion at x
proc emq::n_landing {x} {
    variable y
    set half [landing_half]
    paint locali [expr {$x - $half}] $y(nli_bottom) [expr {$x + $half}] $y(nli_top)
    mcon_pair $x [contact_y n]
}

# met1 wire at NMOS contact level from x1 to x2
proc emq::n_wire {x1 x2} {
    set half [expr {[rule m1.width] / 2.0}]
    set y0 [contact_y n]
    m1 $x1 [expr {$y0 - $half}] $x2 [expr {$y0 + $half}]
}

# vertical met1 at x from y1 to y2
proc emq::m1_bar {x y1 y2} {
    set half [expr {[rule m1.width] / 2.0}]
    m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Offsets for placing a two-cut pad or landing beside a strap or bar. Each is the
# distance from the strap or bar centre to the centre of the nearest legal pad.
proc emq::beside_strap {} {
    return [expr {[rule li.width] / 2.0 + [rule li.space] + [landing_half]}]
}

proc emq::beside_bar {} {
    set landing [expr {[pair_half [rule mcon.size] [rule mcon.space]] + [rule m1.mcon_end]}]
    return [expr {[rule m1.width] / 2.0 + [rule m1.space] + $landing}]
}

# centre-to-centre distance of two pads whose poly must keep the poly spacing
proc emq::pad_pitch {} {
    set poly_half [expr {[pair_half [rule licon.size] [rule licon.space]] + [rule licon.poly_side]}]
    return [expr {2.0 * $poly_half + [rule poly.space]}]
}

# centre-to-centre distance of two met1 landings of two mcons each
proc emq::landing_pitch {} {
    set landing [expr {[pair_half [rule mcon.size] [rule mcon.space]] + [rule m1.mcon_end]}]
    return [expr {2.0 * $landing + [rule m1.space]}]
}

# centre of a pad whose poly just covers the gate at x from the side given (-1 left, 1 right)
proc emq::pad_at_gate {x side} {
    variable frame
    set poly_half [expr {[pair_half [rule licon.size] [rule licon.space]] + [rule licon.poly_side]}]
    return [expr {$x + $side * ($poly_half - $frame(gate_length) / 2.0)}]
}

# routing patterns shared by the cells

# centre of a landing in the pad row that keeps li spacing left of li starting at x
proc emq::landing_left_of {x} {
    return [expr {$x - [rule li.space] - [landing_half]}]
}

# gate pad spanning li tracks k and k + 1, so a pin on it covers both
proc emq::pin_pad {k} {
    set half [expr {[rule li.width] / 2.0}]
    pad [expr {([track $k] + [track [expr {$k + 1}]]) / 2.0}]
    pad_li [expr {[track $k] - $half}] [expr {[track [expr {$k + 1}]] + $half}]
}

# pad-level met1 from a landing on the li strap at strap_x to a new gate pad at pad_x
proc emq::strap_to_pad {strap_x landing_x pad_x} {
    pad_li $landing_x $strap_x
    pad_landing $landing_x
    pad $pad_x
    pad_landing $pad_x
    pad_wire $landing_x $pad_x
}

# pad-level met1 from the met1 at from_x to a new gate pad at pad_x
proc emq::wire_to_pad {from_x pad_x} {
    pad $pad_x
    pad_landing $pad_x
    pad_wire $from_x $pad_x
}

# NMOS-level met1 from the contact at contact_x to a landing at landing_x
proc emq::n_link {contact_x landing_x} {
    mcon_pair $contact_x [contact_y n]
    n_landing $landing_x
    n_wire $contact_x $landing_x
}

# drain at x joined by li from the NMOS contact into the pad row, and by met1 from a
# landing there at landing_x up to the PMOS contact
proc emq::split_strap {x landing_x} {
    rise $x
    pad_landing $landing_x
    m1_bar $landing_x [pad_y] [contact_y p]
    mcon_pair $x [contact_y p]
}

# diffusion of one row from x1 to x2
proc emq::strip_span {type x1 x2} {
    variable y
    if {$type eq "n"} {
        paint ndiff $x1 $y(ndiff_bottom) $x2 $y(ndiff_top)
    } else {
        paint pdiff $x1 $y(pdiff_bottom) $x2 $y(pdiff_top)
    }
}

# poly under the NMOS row from the gate at x1 to the gate at x2; no other NMOS gate
# may stand between them
proc emq::under {x1 x2} {
    variable y
    variable frame
    set edge [expr {[rule poly.space] / 2.0}]
    if {$y(under_bottom) < $edge - 1e-6} {
        error [format "under: poly under the NMOS row would end %.3f um from the cell edge, the rule table needs %.3f" \
            $y(under_bottom) $edge]
    }
    if {$y(under_top) < $y(ndiff_bottom) - [rule poly.endcap] - 1e-6} {
        error "under: poly under the NMOS row would miss the gate ends"
    }
    set half [expr {$frame(gate_length) / 2.0}]
    lassign [span [list $x1 $x2]] left right
    variable placed
    if {[info exists placed(gates)]} {
        set nets {}
        foreach gate [dict get $placed(gates) n] {
            set x [dict get $gate x]
            if {abs($x - $left) < 1e-6 || abs($x - $right) < 1e-6} {
                lappend nets [dict get $gate net]
            }
        }
        set nets [lsort -unique $nets]
        if {[llength $nets] != 1} {
            error [format "under: %.3f and %.3f are not two NMOS gates of one net (found %s)" \
                $left $right [expr {[llength $nets] ? [join $nets {, }] : "none"}]]
        }
        foreach gate [dict get $placed(gates) n] {
            set x [dict get $gate x]
            if {$x > $left + 1e-6 && $x < $right - 1e-6 && [dict get $gate net] ni $nets} {
                error [format "under: the %s gate at %.3f stands between %.3f and %.3f" \
                    [dict get $gate net] $x $left $right]
            }
        }
    }
    paint poly [expr {$left - $half}] $y(under_bottom) [expr {$right + $half}] $y(under_top)
}

# li from the NMOS contact at x up to the top of the channel
proc emq::riser {x} {
    variable y
    li_column $x $y(nli_bottom) $y(channel_top)
}

# A diffusion net that changes column between the rows: up from the NMOS contact at
# rise_x, along the channel, and up into the PMOS contact at drop_x.
proc emq::cross {rise_x drop_x} {
    riser $rise_x
    channel [expr {$rise_x - [rule li.width] / 2.0}] [expr {$drop_x + [rule li.width] / 2.0}]
    drop $drop_x
}

# met1 wire at PMOS contact level from x1 to x2
proc emq::p_wire {x1 x2} {
    set half [expr {[rule m1.width] / 2.0}]
    set y0 [contact_y p]
    m1 $x1 [expr {$y0 - $half}] $x2 [expr {$y0 + $half}]
}

# met1 path of minimum width through the points x1 y1 x2 y2 ..., each segment
# horizontal or vertical, with its ends extended by half the width
proc emq::m1_path {points} {
    set half [expr {[rule m1.width] / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        lassign [span [list $x1 $x2]] left right
        lassign [span [list $y1 $y2]] bottom top
        m1 [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
    }
}

# li from the PMOS contact at x down through the channel into the pad row
proc emq::drop_to_pad {x} {
    variable y
    li_column $x $y(padli_bottom) $y(pli_top)
}

# met1 landing of two mcons on channel li at x
proc emq::channel_landing {x} {
    set half [landing_half]
    channel [expr {$x - $half}] [expr {$x + $half}]
    mcon_pair $x [channel_y]
}

# met1 wire at channel level from x1 to x2
proc emq::channel_wire {x1 x2} {
    set half [expr {[rule m1.width] / 2.0}]
    set y0 [channel_y]
    m1 $x1 [expr {$y0 - $half}] $x2 [expr {$y0 + $half}]
}
