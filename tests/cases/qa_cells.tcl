# QA kit test cells, painted in Magic: magic -dnull -noconsole -rcfile ... qa_cells.tcl OUT
# writes OUT/qa_cases.gds with every cell below and OUT/lef/NAME.lef for each.
# Coordinates are in um; a row is 2.72 high on 0.46 sites, as in the kit.

set out [lindex $argv end]
file mkdir [file join $out lef]
snap internal

proc iu {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# a port label: a 0.17 um square centred at (x, y), numbered by its name
proc pin {name layer x y {use signal}} {
    global ports
    if {![info exists ports($name)]} {
        set ports($name) [expr {[array size ports] + 1}]
    }
    box values [iu [expr {$x - 0.085}]] [iu [expr {$y - 0.085}]] [iu [expr {$x + 0.085}]] [iu [expr {$y + 0.085}]]
    label $name c $layer
    port make $ports($name)
    port use $use
    if {$use ne "signal"} {
        port class inout
        port shape abutment
    }
}

# a cell ROWS high with met1 rails over [x0, x0 + width], VGND and VPWR labelled at the
# left end of the first two unless LABELS is 0, and a boundary unless BOUNDARY is 0
proc frame {name width {x0 0} {boundary 1} {labels 1} {rows 1}} {
    global ports
    array unset ports
    load $name -silent
    select top cell
    erase
    set x1 [expr {$x0 + $width}]
    if {$boundary} {
        property FIXED_BBOX [list [iu $x0] 0 [iu $x1] [iu [expr {2.72 * $rows}]]]
    }
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    for {set row 0} {$row <= $rows} {incr row} {
        set rail [expr {2.72 * $row}]
        rect metal1 $x0 [expr {$rail - 0.24}] $x1 [expr {$rail + 0.24}]
    }
    if {$labels} {
        pin VGND metal1 [expr {$x0 + 0.23}] 0 ground
        pin VPWR metal1 [expr {$x0 + 0.23}] 2.72 power
    }
}

proc finish {name} {
    global out
    select top cell
    lef write [file join $out lef $name.lef]
}

set cells {}

# A: three points, at met1 tracks 0.51, 0.85 and 1.19 on li track 0.23; B: exactly two
frame qa_case_ok 1.38
rect locali 0.145 0.34 0.315 1.36
pin A locali 0.23 0.51
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
finish qa_case_ok
lappend cells qa_case_ok

# A: exactly one point
frame qa_case_one_point 1.38
rect locali 0.145 0.425 0.315 0.595
pin A locali 0.23 0.51
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
finish qa_case_one_point
lappend cells qa_case_one_point

# one manufacturing grid step wider than three sites
frame qa_case_width_off 1.385
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
finish qa_case_width_off
lappend cells qa_case_width_off

# origin one grid step right of 0,0, three sites wide
frame qa_case_origin_off 1.38 0.005
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
finish qa_case_origin_off
lappend cells qa_case_origin_off

# Another net's met1 0.135 um (one grid step under met1's 0.14) right of the L1M1_PR
# landing at (1.15, 0.51); the upright landings there come 0.125 from the VGND rail,
# so that point is lost and the one at 0.85 stays
frame qa_case_blocked_under 1.84
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
rect metal1 1.43 0.40 1.80 0.62
finish qa_case_blocked_under
lappend cells qa_case_blocked_under

# the same met1 at exactly 0.14 um
frame qa_case_blocked_at 1.84
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
rect metal1 1.435 0.40 1.80 0.62
finish qa_case_blocked_at
lappend cells qa_case_blocked_at

# a pin on met1 alone, reached through M1M2_PR at (0.69, 0.51) and (0.69, 0.85)
frame qa_case_met1_pin 1.38
rect metal1 0.53 0.38 0.85 0.98
pin M metal1 0.69 0.51
finish qa_case_met1_pin
lappend cells qa_case_met1_pin

# A on li, joined through met1 to a li piece that carries no label
frame qa_case_lef 1.84
rect locali 0.145 0.34 0.315 1.36
pin A locali 0.23 0.51
rect locali 1.065 0.34 1.235 1.36
rect viali 0.145 1.105 0.315 1.275
rect viali 1.065 1.105 1.235 1.275
rect metal1 0.085 1.075 1.295 1.305
finish qa_case_lef
lappend cells qa_case_lef

# Two rows high: A's li strap crosses the middle row edge under the VPWR rail, and keeps
# one point, at 3.23; the landings at 2.55 and 2.89 meet the rail. The LEF, not the
# shape, says A is a signal pin.
frame qa_case_double_strap 1.38 0 1 1 2
rect locali 0.145 2.30 0.315 3.40
pin A locali 0.23 3.23
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
finish qa_case_double_strap
lappend cells qa_case_double_strap

# no boundary
frame qa_case_no_boundary 1.38 0 0
rect locali 1.065 0.425 1.235 0.935
pin B locali 1.15 0.51
lappend cells qa_case_no_boundary

# a boundary and shapes, but no port label
frame qa_case_no_pin 1.38 0 1 0
rect locali 1.065 0.425 1.235 0.935
lappend cells qa_case_no_pin

# one GDS holds every case
load qa_cases -silent
select top cell
erase
set x 0
foreach cell $cells {
    box values [iu $x] 0 [iu $x] 0
    getcell $cell
    set x [expr {$x + 3.0}]
}
gds write [file join $out qa_cases.gds]
quit -noprompt
