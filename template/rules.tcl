# emq rule table: name, kit rule, kit minimum, adopted value and margin in um, reason
#
# The generator takes every width, spacing and enclosure from this table, and so
# will the QA kit's yield check. A row whose margin is under 0.03 um carries the
# reason in its last field.

namespace eval emq {
    variable rule_table {
        {licon.size         licon.1    0.170 0.170 0.000 "a cut is drawn at exactly the kit's size"}
        {licon.space        licon.2    0.170 0.200 0.030 ""}
        {licon.diff_side    licon.5a   0.040 0.070 0.030 ""}
        {licon.diff_end     licon.5c   0.060 0.090 0.030 ""}
        {licon.gate_space   licon.11   0.055 0.085 0.030 ""}
        {licon.poly_side    licon.8    0.050 0.080 0.030 ""}
        {licon.poly_end     licon.8a   0.080 0.110 0.030 ""}
        {licon.ndiff_space  licon.14   0.190 0.220 0.030 ""}
        {licon.pdiff_space  licon.9    0.235 0.265 0.030 ""}
        {licon.psdm_space   licon.9    0.110 0.140 0.030 ""}
        {li.width           li.1       0.170 0.170 0.000 "straps stay at the minimum width, which the two-cut pads exceed"}
        {li.space           li.3       0.170 0.200 0.030 ""}
        {li.licon_end       li.5       0.080 0.080 0.000 "the contact column has no slack: 0.11 would bring NMOS contact li and gate pad li to 0.16 apart"}
        {mcon.size          mcon.1     0.170 0.170 0.000 "a cut is drawn at exactly the kit's size"}
        {mcon.space         mcon.2     0.190 0.220 0.030 ""}
        {m1.width           met1.1     0.140 0.140 0.000 "wires stay at the minimum width away from cuts"}
        {m1.space           met1.2     0.140 0.170 0.030 ""}
        {m1.mcon_side       met1.4     0.030 0.060 0.030 ""}
        {m1.mcon_end        met1.5     0.060 0.090 0.030 ""}
        {via.size           via.1a     0.150 0.150 0.000 "a cut is drawn at exactly the kit's size"}
        {via.space          via.2      0.170 0.200 0.030 ""}
        {m1.via_side        via.4a     0.055 0.085 0.030 ""}
        {m1.via_end         via.5a     0.085 0.115 0.030 ""}
        {m2.width           met2.1     0.140 0.140 0.000 "wires stay at the minimum width away from cuts"}
        {m2.space           met2.2     0.140 0.170 0.030 ""}
        {m2.via_side        met2.4     0.055 0.085 0.030 ""}
        {m2.via_end         met2.5     0.085 0.115 0.030 ""}
        {via2.size          via2.1a    0.200 0.200 0.000 "a cut is drawn at exactly the kit's size"}
        {via2.space         via2.2     0.200 0.230 0.030 ""}
        {m2.via2_side       via2.4     0.040 0.070 0.030 ""}
        {m2.via2_end        via2.4a    0.085 0.115 0.030 ""}
        {m3.width           met3.1     0.300 0.300 0.000 "wires stay at the minimum width away from cuts"}
        {m3.space           met3.2     0.300 0.330 0.030 ""}
        {m3.via2_side       met3.4     0.065 0.095 0.030 ""}
        {poly.space         poly.2     0.210 0.240 0.030 ""}
        {poly.diff_space    poly.4     0.075 0.105 0.030 ""}
        {poly.endcap        poly.8     0.130 0.160 0.030 ""}
        {diff.space         diff/tap.3 0.270 0.300 0.030 ""}
        {nwell.pdiff_encl   diff/tap.8 0.180 0.210 0.030 ""}
        {nwell.ndiff_space  diff/tap.9 0.340 0.370 0.030 ""}
        {nsdm.ndiff_grow    nsd.5a     0.125 0.155 0.030 ""}
    }

    # every row the generator and the yield check read
    variable rule_names {
        licon.size licon.space licon.diff_side licon.diff_end licon.gate_space
        licon.poly_side licon.poly_end licon.ndiff_space licon.pdiff_space licon.psdm_space
        li.width li.space li.licon_end mcon.size mcon.space
        m1.width m1.space m1.mcon_side m1.mcon_end
        via.size via.space m1.via_side m1.via_end m2.width m2.space m2.via_side m2.via_end
        via2.size via2.space m2.via2_side m2.via2_end m3.width m3.space m3.via2_side
        poly.space poly.diff_space poly.endcap diff.space
        nwell.pdiff_encl nwell.ndiff_space nsdm.ndiff_grow
    }

    variable rules
    array set rules {}
}

# parse and check a rule table; returns a list of error strings
proc emq::rules_check {table} {
    set errors {}
    set names {}
    set line 0
    foreach row $table {
        incr line
        if {[llength $row] != 6} {
            lappend errors "row $line: expected 6 fields (name, kit rule, minimum, adopted, margin, reason), found [llength $row]: $row"
            continue
        }
        lassign $row name kit minimum adopted margin reason
        if {![string is double -strict $minimum] || ![string is double -strict $adopted]
                || ![string is double -strict $margin]} {
            lappend errors "row $line ($name): minimum, adopted and margin must be numbers, found '$minimum', '$adopted' and '$margin'"
            continue
        }
        if {abs($adopted - $minimum - $margin) > 1e-9} {
            lappend errors "row $line ($name): margin $margin is not adopted $adopted less minimum $minimum"
        }
        if {$name in $names} {
            lappend errors "row $line ($name): name appears twice"
        }
        lappend names $name
        if {$adopted < $minimum - 1e-9} {
            lappend errors "row $line ($name): adopted $adopted is below the kit minimum $minimum of $kit"
        }
        if {$margin < 0.03 - 1e-9 && [string trim $reason] eq ""} {
            lappend errors "row $line ($name): margin $margin is under 0.03 um and no reason is given"
        }
    }
    return $errors
}

# load a checked table into the lookup array
proc emq::rules_load {{table ""}} {
    variable rule_table
    variable rule_names
    variable rules
    if {$table eq ""} {
        set table $rule_table
    }
    set errors [rules_check $table]
    set present {}
    foreach row $table {
        lappend present [lindex $row 0]
    }
    set missing {}
    foreach name $rule_names {
        if {$name ni $present} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        lappend errors "missing rows: [join $missing {, }]"
    }
    if {[llength $errors] > 0} {
        error "rule table: [join $errors {; }]"
    }
    array unset rules
    foreach row $table {
        lassign $row name kit minimum adopted
        set rules($name) [list $kit $minimum $adopted]
    }
}

proc emq::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "rule table has no row '$name'"
    }
    return [lindex $rules($name) 2]
}

proc emq::rule_minimum {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "rule table has no row '$name'"
    }
    return [lindex $rules($name) 1]
}
