# emq row frame: rails, wells, implant bands, boundary and the derived device column

namespace eval emq {
    variable frame
    array set frame {
        height        2.72
        site          0.46
        site_name     unithd
        rail_m1       0.48
        rail_li       0.17
        nwell_bottom  1.305
        nwell_top     2.91
        nwell_out     0.19
        nsdm_bottom  -0.19
        nsdm_top      1.015
        psdm_bottom   1.355
        psdm_top      2.91
        hvtp_bottom   1.25
        hvtp_top      2.72
        li_x_offset   0.23
        li_x_pitch    0.46
        m1_y_offset   0.17
        m1_y_pitch    0.34
        nmos_width    0.42
        pmos_width    0.84
        gate_length   0.15
        tap_distance  14.0
        tap_width     0.46
        kit_diff_edge 0.135
        npc_grow      0.10
    }
    variable y
    array set y {}
    variable width 0
}

# um to Magic internal units (0.005 um)
proc emq::iu {um} {
    return [expr {int(round($um * 200.0))}]
}

# least and greatest of a list of numbers
proc emq::span {values} {
    if {[llength $values] == 0} {
        error "span of an empty list"
    }
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        if {![string is double -strict $value]} {
            error "span: '$value' is not a number"
        }
        if {$value < $least} {set least $value}
        if {$value > $greatest} {set greatest $value}
    }
    return [list $least $greatest]
}

# Widest cell that fits between two taps of a row. The platform's tapcell places taps
# tap_distance apart in a checkerboard, so one row holds a tap every two distances.
proc emq::max_sites {} {
    variable frame
    set room [expr {2.0 * $frame(tap_distance) - $frame(tap_width)}]
    return [expr {int(floor($room / $frame(site) + 1e-9))}]
}

proc emq::check_width {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell width must be a whole number of sites, found '$sites'"
    }
    set limit [max_sites]
    if {$sites > $limit} {
        error "a cell of $sites sites is wider than the $limit sites between two taps of a row"
    }
}

# Diffusion keeps this far from the cell edge. Kit cells keep theirs 0.135 um from the
# edge, so ours keep diff/tap.3 at its adopted value against a kit neighbour.
proc emq::diff_edge {} {
    variable frame
    return [expr {[rule diff.space] - $frame(kit_diff_edge)}]
}

# x of the li track nearest to x
proc emq::track_near {x} {
    variable frame
    set k [expr {int(round(($x - $frame(li_x_offset)) / $frame(li_x_pitch)))}]
    return [track $k]
}

# x of li track k, fixed to the cell origin
proc emq::track {k} {
    variable frame
    return [expr {$frame(li_x_offset) + $k * $frame(li_x_pitch)}]
}

# y of met1 track j
proc emq::m1_track {j} {
    variable frame
    return [expr {$frame(m1_y_offset) + $j * $frame(m1_y_pitch)}]
}

# Device column, set from the frame and the rule table. The poly-contact row sits
# licon.9 below the psdm band. The NMOS top is the lower of two limits: the nsdm band
# less Magic's grow around n-diffusion, and licon.14 below the contact row.
proc emq::frame_derive {} {
    variable frame
    variable y
    set cut [rule licon.size]

    set y(pc_top) [expr {$frame(psdm_bottom) - [rule licon.psdm_space]}]
    set y(pc_bottom) [expr {$y(pc_top) - $cut}]
    set by_band [expr {$frame(nsdm_top) - [rule nsdm.ndiff_grow]}]
    set by_contact [expr {$y(pc_bottom) - [rule licon.ndiff_space]}]
    set y(ndiff_top) [lindex [span [list $by_band $by_contact]] 0]
    set y(ndiff_bottom) [expr {$y(ndiff_top) - $frame(nmos_width)}]
    set y(pdiff_bottom) [expr {$frame(nwell_bottom) + [rule nwell.pdiff_encl]}]
    set y(pdiff_top) [expr {$y(pdiff_bottom) + $frame(pmos_width)}]

    set y(ncut_bottom) [expr {$y(ndiff_bottom) + [rule licon.diff_end]}]
    set y(ncut_top) [expr {$y(ncut_bottom) + $cut}]
    set y(pcut_top) [expr {$y(pdiff_top) - [rule licon.diff_end]}]
    set y(pcut_bottom) [expr {$y(pcut_top) - $cut}]

    set y(nli_bottom) [expr {$y(ncut_bottom) - [rule li.licon_end]}]
    set y(nli_top) [expr {$y(ncut_top) + [rule li.licon_end]}]
    set y(pli_bottom) [expr {$y(pcut_bottom) - [rule li.licon_end]}]
    set y(pli_top) [expr {$y(pcut_top) + [rule li.licon_end]}]
    set y(padli_bottom) [expr {$y(pc_bottom) - [rule li.licon_end]}]
    set y(padli_top) [expr {$y(pc_top) + [rule li.licon_end]}]
    set y(padpoly_bottom) [expr {$y(pc_bottom) - [rule licon.poly_end]}]
    set y(padpoly_top) [expr {$y(pc_top) + [rule licon.poly_end]}]
    set y(channel_bottom) [expr {$y(padli_top) + [rule li.space]}]
    set y(channel_top) [expr {$y(channel_bottom) + [rule li.width]}]

    # poly under the NMOS diffusion, joining two neighbouring gates of one net
    set y(under_top) [expr {$y(ndiff_bottom) - [rule poly.diff_space]}]
    set y(under_bottom) [expr {$y(under_top) - $frame(gate_length)}]

    set y(vgnd_li_top) [expr {$frame(rail_li) / 2.0}]
    set y(vpwr_li_bottom) [expr {$frame(height) - $frame(rail_li) / 2.0}]
    set y(vgnd_m1_top) [expr {$frame(rail_m1) / 2.0}]
    set y(vpwr_m1_bottom) [expr {$frame(height) - $frame(rail_m1) / 2.0}]

    # mcons on the contacts sit on the cut row, or nearer the middle where a met1
    # landing on the cut row would come within met1.2 of a rail
    set rise_m1 [expr {[rule mcon.size] / 2.0 + [rule m1.mcon_side]}]
    set y(nm1) [lindex [span [list [expr {($y(ncut_bottom) + $y(ncut_top)) / 2.0}] \
        [expr {$y(vgnd_m1_top) + [rule m1.space] + $rise_m1}]]] 1]
    set y(pm1) [lindex [span [list [expr {($y(pcut_bottom) + $y(pcut_top)) / 2.0}] \
        [expr {$y(vpwr_m1_bottom) - [rule m1.space] - $rise_m1}]]] 0]

    # NPC band across the cell, as the kit draws it, so that pads near an edge keep
    # npc.2 against any neighbour
    set y(npc_bottom) [expr {$y(pc_bottom) - $frame(npc_grow)}]
    set y(npc_top) [expr {$y(pc_top) + $frame(npc_grow)}]

    # budget checks
    set eps 1e-6
    set checks [list \
        "poly contact to p-diffusion" [expr {$y(pdiff_bottom) - $y(pc_top)}] [rule licon.pdiff_space] \
        "NMOS contact li to gate pad li" [expr {$y(padli_bottom) - $y(nli_top)}] [rule li.space] \
        "gate pad li to PMOS contact li" [expr {$y(pli_bottom) - $y(padli_top)}] [rule li.space] \
        "channel li to PMOS contact li" [expr {$y(pli_bottom) - $y(channel_top)}] [rule li.space] \
        "pad poly to n-diffusion" [expr {$y(padpoly_bottom) - $y(ndiff_top)}] [rule poly.diff_space] \
        "pad poly to p-diffusion" [expr {$y(pdiff_bottom) - $y(padpoly_top)}] [rule poly.diff_space] \
        "n-diffusion to nwell" [expr {$frame(nwell_bottom) - $y(ndiff_top)}] [rule nwell.ndiff_space] \
        "VGND li to NMOS contact li" [expr {$y(nli_bottom) - $y(vgnd_li_top)}] [rule li.space] \
        "PMOS contact li to VPWR li" [expr {$y(vpwr_li_bottom) - $y(pli_top)}] [rule li.space] \
        "NMOS contact met1 to VGND met1" [expr {$y(nm1) - $rise_m1 - $y(vgnd_m1_top)}] [rule m1.space] \
        "PMOS contact met1 to VPWR met1" [expr {$y(vpwr_m1_bottom) - $y(pm1) - $rise_m1}] [rule m1.space] \
        "NMOS contact mcon inside its li" [expr {$y(nli_top) - $y(nm1) - [rule mcon.size] / 2.0}] 0.0 \
        "PMOS contact mcon inside its li" [expr {$y(pm1) - [rule mcon.size] / 2.0 - $y(pli_bottom)}] 0.0 \
        "diffusion to the cell edge, against itself" [expr {2.0 * [diff_edge]}] [rule diff.space] \
    ]
    foreach {what have need} $checks {
        if {$have < $need - $eps} {
            error "frame: $what is [format %.3f $have] um, the rule table needs [format %.3f $need]"
        }
    }
}

proc emq::box {x1 y1 x2 y2} {
    lassign [span [list $x1 $x2]] xa xb
    lassign [span [list $y1 $y2]] ya yb
    magic::box values [iu $xa] [iu $ya] [iu $xb] [iu $yb]
}

proc emq::paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# rails, wells, bands and boundary of a cell SITES wide
proc emq::frame_draw {sites} {
    variable frame
    variable y
    variable width
    set width [expr {$sites * $frame(site)}]
    set height $frame(height)

    # rails
    set half [expr {$frame(rail_m1) / 2.0}]
    paint metal1 0 -$half $width $half
    paint metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    set half [expr {$frame(rail_li) / 2.0}]
    paint locali 0 -$half $width $half
    paint locali 0 [expr {$height - $half}] $width [expr {$height + $half}]
    set cut [rule mcon.size]
    for {set k 0} {$k < $sites} {incr k} {
        set x [track $k]
        foreach rail [list 0 $height] {
            paint mcon [expr {$x - $cut / 2.0}] [expr {$rail - $cut / 2.0}] \
                [expr {$x + $cut / 2.0}] [expr {$rail + $cut / 2.0}]
        }
    }

    # nwell
    paint nwell -$frame(nwell_out) $frame(nwell_bottom) \
        [expr {$width + $frame(nwell_out)}] $frame(nwell_top)

    # boundary and implant bands, as Magic cell properties
    set bbox [list 0 0 [iu $width] [iu $height]]
    magic::property FIXED_BBOX $bbox
    magic::property MASKHINTS_NSDM [list 0 [iu $frame(nsdm_bottom)] [iu $width] [iu $frame(nsdm_top)]]
    magic::property MASKHINTS_PSDM [list 0 [iu $frame(psdm_bottom)] [iu $width] [iu $frame(psdm_top)]]
    magic::property MASKHINTS_HVTP [list 0 [iu $frame(hvtp_bottom)] [iu $width] [iu $frame(hvtp_top)]]
    magic::property MASKHINTS_NPC [list 0 [iu $y(npc_bottom)] [iu $width] [iu $y(npc_top)]]
    magic::property LEFclass CORE
    magic::property LEFsite $frame(site_name)
    magic::property LEFsymmetry "X Y"
}
