# frame and device helpers without Magic: the derived column, its budget checks and
# the helpers that pick a least or greatest value
source [file join [file dirname [info script]] lib.tcl]
foreach part {rules frame devices} {
    source [file join $test_root template $part.tcl]
}
emq::rules_load
emq::frame_derive

# the derived column against the hand-worked budget
expect_near "frame: poly-contact row top, licon.9 0.14 below psdm at 1.355" $emq::y(pc_top) 1.215
expect_near "frame: poly-contact row bottom" $emq::y(pc_bottom) 1.045
expect_near "frame: NMOS diffusion top, licon.14 0.22 below the row" $emq::y(ndiff_top) 0.825
expect_near "frame: NMOS diffusion bottom" $emq::y(ndiff_bottom) 0.405
expect_near "frame: PMOS diffusion bottom" $emq::y(pdiff_bottom) 1.515
expect_near "frame: PMOS diffusion top" $emq::y(pdiff_top) 2.355
expect_near "frame: gate pad li bottom" $emq::y(padli_bottom) 0.965
expect_near "frame: channel bottom" $emq::y(channel_bottom) 1.495
expect_near "frame: li track 3" [emq::track 3] 1.61
expect_near "frame: met1 track 1" [emq::m1_track 1] 0.51
expect_near "frame: PMOS contact met1 0.17 + 0.145 below the VPWR rail at 2.48" $emq::y(pm1) 2.165
expect_near "frame: NMOS contact met1 on the cut row" $emq::y(nm1) 0.58
expect_near "frame: diffusion 0.30 - 0.135 from the cell edge" [emq::diff_edge] 0.165
expect_near "frame: NPC band 0.10 around the pad cuts" [expr {$emq::y(npc_top) - $emq::y(npc_bottom)}] 0.37

# placement offsets against hand sums of the adopted rules
expect_near "devices: pad beside a li strap, 0.085 + 0.20 + 0.28" [emq::beside_strap] 0.565
expect_near "devices: pad pitch, 2 x 0.35 + 0.24" [emq::pad_pitch] 0.94
expect_near "devices: landing pitch, 2 x 0.37 + 0.17" [emq::landing_pitch] 0.91

# budget checks, just inside and just past: derive with one row's adopted value changed
proc derive_with {name adopted} {
    set row [lsearch -inline -index 0 $emq::rule_table $name]
    lassign $row name kit minimum
    set margin [format %.3f [expr {$adopted - $minimum}]]
    emq::rules_load [table_with $name [list $name $kit $minimum $adopted $margin "test"]]
    emq::frame_derive
}
expect_ok "frame: li spacing of 0.22 still fits the contact column" {derive_with li.space 0.220}
expect_error "frame: li spacing of 0.225 breaks the contact column" {derive_with li.space 0.225} \
    "frame: NMOS contact li to gate pad li is 0.220 um, the rule table needs 0.225"
expect_ok "frame: poly contact to p-diffusion of 0.30 still fits" {derive_with licon.pdiff_space 0.300}
expect_error "frame: poly contact to p-diffusion of 0.301 breaks the budget" {derive_with licon.pdiff_space 0.301} \
    "frame: poly contact to p-diffusion is 0.300 um, the rule table needs 0.301"
expect_ok "frame: poly contact 0.245 below psdm still keeps the NMOS mcons on their li" \
    {derive_with licon.psdm_space 0.245}
expect_error "frame: poly contact 0.25 below psdm pushes the NMOS mcons off their li" \
    {derive_with licon.psdm_space 0.250} \
    "frame: NMOS contact mcon inside its li is -0.005 um, the rule table needs 0.000"
expect_error "frame: a missing rule row stops the derivation" {
    unset emq::rules(li.space)
    emq::frame_derive
} "rule table has no row 'li.space'"
emq::rules_load

# the mcons on a contact take the cut row unless a rail is nearer than met1.2 allows,
# on either row and either way round
derive_with m1.space 0.140
expect_near "frame: NMOS contact met1 on the cut row when the rail is far" $emq::y(nm1) 0.58
expect_near "frame: PMOS contact met1 on the cut row when the rail is far" $emq::y(pm1) 2.18
derive_with m1.space 0.200
expect_near "frame: NMOS contact met1 moved up when the VGND rail is near" $emq::y(nm1) 0.585
expect_near "frame: PMOS contact met1 moved down when the VPWR rail is near" $emq::y(pm1) 2.135
emq::rules_load
emq::frame_derive

# least and greatest
expect_value "span: ascending" [emq::span {1 2}] {1 2}
expect_value "span: descending" [emq::span {2 1}] {1 2}
expect_value "span: greatest first, least last" [emq::span {3 2 -1}] {-1 3}
expect_error "span: empty list fails" {emq::span {}} "span of an empty list"
expect_error "span: a non-number fails" {emq::span {1 x 2}} "span: 'x' is not a number"

# the landing width follows the wider of the licon and mcon pairs, either way round
emq::rules_load
expect_near "devices: landing half from the mcon pair when it is wider" [emq::landing_half] 0.28
derive_with licon.space 0.240
expect_near "devices: landing half from the licon pair when it is wider" [emq::landing_half] 0.29
emq::rules_load

# the NMOS top is the lower of the band limit and the contact-row limit, either way round
emq::rules_load
set emq::frame(nsdm_top) 0.975
emq::frame_derive
expect_near "frame: NMOS top from the nsdm band when it is lower" $emq::y(ndiff_top) 0.82
set emq::frame(nsdm_top) 1.015
emq::frame_derive
expect_near "frame: NMOS top from the contact row when it is lower" $emq::y(ndiff_top) 0.825

# width budget between taps: 2 x 14 um less the 0.46 um tap, in 0.46 um sites
expect_value "frame: 59 sites fit between two taps" [emq::max_sites] 59
expect_ok "frame: a 59-site cell starts" {emq::check_width 59}
expect_error "frame: a 60-site cell is refused" {emq::check_width 60} \
    "a cell of 60 sites is wider than the 59 sites between two taps of a row"
expect_error "frame: a width that is no whole number of sites is refused" {emq::check_width 21.5} \
    "cell width must be a whole number of sites, found '21.5'"
