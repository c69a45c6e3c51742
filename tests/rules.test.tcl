# rule table: parsing, limits and agreement with the kit's Magic tech file
source [file join [file dirname [info script]] lib.tcl]
source [file join $test_root template rules.tcl]

expect_value "rules: default table is clean" [emq::rules_check $emq::rule_table] {}
expect_ok "rules: default table loads" {emq::rules_load}
expect_near "rules: lookup returns the adopted value" [emq::rule li.space] 0.200
expect_near "rules: lookup of the kit minimum" [emq::rule_minimum li.space] 0.170

# missing and garbled rows
expect_error "rules: a missing row fails the load" {
    emq::rules_load [table_with li.space ""]
} "*missing rows: li.space*"
expect_error "rules: lookup of an unknown row fails" {
    emq::rules_load
    emq::rule li.spacing
} "rule table has no row 'li.spacing'"
expect_error "rules: a row with five fields fails" {
    emq::rules_load [table_with li.space {li.space li.3 0.170 0.200 0.030}]
} "*expected 6 fields*found 5: li.space li.3 0.170 0.200 0.030"
expect_error "rules: a row with a non-number fails" {
    emq::rules_load [table_with li.space {li.space li.3 0.l70 0.200 0.030 ""}]
} "*li.space*must be numbers*0.l70*"
expect_error "rules: a row named twice fails" {
    emq::rules_load [concat $emq::rule_table [list {li.space li.3 0.170 0.200 0.030 ""}]]
} "*li.space*appears twice*"

# adopted against minimum, just inside and just past
expect_ok "rules: adopted equal to the minimum with a reason loads" {
    emq::rules_load [table_with li.space {li.space li.3 0.170 0.170 0.000 "a test reason"}]
}
expect_error "rules: adopted 0.001 below the minimum fails" {
    emq::rules_load [table_with li.space {li.space li.3 0.170 0.169 -0.001 "a test reason"}]
} "*adopted 0.169 is below the kit minimum 0.170*"

# a margin under 0.03 needs a reason
expect_ok "rules: margin of exactly 0.03 needs no reason" {
    emq::rules_load [table_with li.space {li.space li.3 0.170 0.200 0.030 ""}]
}
expect_error "rules: a margin that is not adopted less minimum fails" {
    emq::rules_load [table_with li.space {li.space li.3 0.170 0.200 0.040 ""}]
} "*margin 0.040 is not adopted 0.200 less minimum 0.170*"
expect_error "rules: margin of 0.029 without a reason fails" {
    emq::rules_load [table_with li.space {li.space li.3 0.170 0.199 0.029 ""}]
} "*margin 0.029 is under 0.03 um and no reason is given*"

# Second source: each kit minimum must be one of the values that sky130A.tech gives
# under the same rule name. The tech file counts in nm.
proc tech_values {text kit} {
    set values {}
    foreach line [split $text "\n"] {
        if {[string first "($kit" $line] < 0 || ![regexp "\\($kit\[ ),+\]" $line]} {
            continue
        }
        set head [lindex [split $line "\""] 0]
        foreach token $head {
            if {[string is integer -strict $token]} {
                lappend values $token
                break
            }
        }
    }
    return [lsort -unique -integer $values]
}

proc agrees {text kit minimum} {
    set values [tech_values $text $kit]
    if {[llength $values] == 0} {
        return "the tech file has no rule $kit"
    }
    set nm [expr {int(round($minimum * 1000))}]
    if {$nm ni $values} {
        return "$nm nm is not among the $kit values $values"
    }
    return ""
}

# value in um that the KLayout deck's message for a rule ends with, as in
# "via.4a : min. m1 enclosure of 0.15um via : 0.055um"; met2 rules are spelt m2 there
proc deck_agrees {deck kit minimum} {
    set name [string map {met2. m2. met3. m3.} $kit]
    set pattern "\"[string map {. \\.} $name] : \[^\"\]* : (\[0-9.\]+)um\""
    if {![regexp $pattern $deck -> value]} {
        return "the KLayout deck states no value for $kit"
    }
    set have [expr {int(round($value * 1000))}]
    set nm [expr {int(round($minimum * 1000))}]
    if {$have != $nm} {
        return "$nm nm is not the value of $kit in the KLayout deck, $have"
    }
    return ""
}
set deck_rows {via.size via.space m1.via_side m1.via_end m2.width m2.space m2.via_side m2.via_end
    via2.size via2.space m2.via2_side m2.via2_end m3.width m3.space m3.via2_side}

set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
}
set tech_file [file join $pdk_root sky130A libs.tech magic sky130A.tech]
if {[catch {open $tech_file r} channel]} {
    puts "FAIL rules: the kit's tech file cannot be read: $channel"
} else {
    set text [read $channel]
    close $channel
    set text [string map [list "\\\n" " "] $text]
    # sky130A.tech codes licon.9 only as 0.235 um from poly contact to p-diffusion; the
    # 0.110 um to psdm is held against the kit's own inv_1 in tests/bands.test.sh
    set elsewhere {licon.psdm_space}
    foreach row $emq::rule_table {
        lassign $row name kit minimum
        if {$name in $deck_rows} {
            continue
        }
        set problem [agrees $text $kit $minimum]
        if {$name in $elsewhere} {
            if {$problem ne ""} {
                puts "PASS rules: $name minimum is not in sky130A.tech ($problem); bands.test.sh measures it on the kit's inv_1"
            } else {
                puts "FAIL rules: $name minimum is now in sky130A.tech, so it belongs with the other rows"
            }
            continue
        }
        if {$problem eq ""} {
            puts "PASS rules: $name minimum agrees with $kit in sky130A.tech"
        } else {
            puts "FAIL rules: $name: $problem"
        }
    }

    # sky130A.tech folds the lower metal's enclosure into its via rules (via.1a + 2 *
    # via.4a), so the via rows are held against the kit's KLayout deck, and via.1a,
    # via2.1a and via2.4a, which the deck states without a value, against the tech file
    set deck_file [file join $pdk_root sky130A libs.tech klayout drc sky130A_mr.drc]
    if {[catch {open $deck_file r} channel]} {
        puts "FAIL rules: the kit's KLayout deck cannot be read: $channel"
    } else {
        set deck [read $channel]
        close $channel
        foreach name $deck_rows {
            set kit [lindex $emq::rules($name) 0]
            set problem [deck_agrees $deck $kit [emq::rule_minimum $name]]
            if {$name eq "via.size"} {
                set sum [expr {[emq::rule_minimum via.size] + 2.0 * [emq::rule_minimum m1.via_side]}]
                set problem [agrees $text via.1a $sum]
            }
            if {$name eq "via2.size"} {
                set sum [expr {[emq::rule_minimum via2.size] + 2.0 * [emq::rule_minimum m2.via2_side]}]
                set problem [agrees $text via2.1a $sum]
            }
            if {$name eq "m2.via2_end"} {
                set step [expr {[emq::rule_minimum m2.via2_end] - [emq::rule_minimum m2.via2_side]}]
                set problem [agrees $text via2.4a $step]
            }
            if {$problem eq ""} {
                puts "PASS rules: $name minimum agrees with $kit in the kit's rule decks"
            } else {
                puts "FAIL rules: $name: $problem"
            }
        }
        expect_value "rules: deck comparison flags a minimum 1 nm off" \
            [deck_agrees $deck via.4a 0.056] "56 nm is not the value of via.4a in the KLayout deck, 55"
        expect_value "rules: deck comparison flags an unknown rule" \
            [deck_agrees $deck via.99 0.170] "the KLayout deck states no value for via.99"
    }

    # the comparison itself: a minimum 1 nm off and an unknown rule must both disagree
    expect_value "rules: tech comparison flags a minimum 1 nm off" \
        [agrees $text li.3 0.171] "171 nm is not among the li.3 values 170"
    expect_value "rules: tech comparison flags an unknown rule" \
        [agrees $text li.99 0.170] "the tech file has no rule li.99"
}
