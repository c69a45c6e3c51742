#!/usr/bin/env bash
# QA kit runner in Magic on the painted cases of tests/cases/qa_cells.tcl: each limit
# just inside and just past, one pin against its count from the coordinates, missing and
# garbled inputs
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
test=qa_run
source "$root/tests/lib.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work" || exit 1

magic -dnull -noconsole -rcfile "$magicrc" "$root/tests/cases/qa_cells.tcl" "$work/cases" \
    > "$work/paint.log" 2>&1
[ -f "$work/cases/qa_cases.gds" ] || { echo "FAIL qa_run: the cases do not paint"; cat "$work/paint.log"; exit 0; }
gds=$work/cases/qa_cases.gds

qa() {
    magic -dnull -noconsole -rcfile "$magicrc" "$root/qa/run.tcl" "$@" > "$work/run.log" 2>&1
}

# the verdict and measured value of one item of a report
item() {
    awk -v name="$3" '{ line = $0; sub(/^[a-z\/]+ +/, "", line) }
        index(line, name " ") == 1 { verdict = $1; sub(/^[a-z\/]+ +/, "", $0); sub(name " +", "", $0); sub(/ \|.*/, "", $0); print verdict " " $0 }' \
        "$1/$2"
}

# the failing items of a report, by name
failing() {
    awk '$1 == "fail" { line = $0; sub(/^fail +/, "", line); sub(/  +.*/, "", line); print line }' "$1" | paste -sd, -
}

case_lefs=$(for lef in "$work"/cases/lef/*.lef; do printf -- '--lef %s ' "$lef"; done)
cells="qa_case_ok qa_case_one_point qa_case_width_off qa_case_origin_off qa_case_blocked_under
    qa_case_blocked_at qa_case_met1_pin qa_case_double_strap qa_case_no_boundary qa_case_no_pin qa_case_missing"
qa --only grid,pin_access $case_lefs "$gds" "$work/out" $cells
expect "a run with findings exits 1" "$?" 1
out=$work/out

# the count from the coordinates: li 0.145..0.315 by 0.34..1.36 holds the via's square at met1 tracks
# 0.51, 0.85 and 1.19 on li track 0.23 (see tests/qa_units.test.tcl for the sums)
expect "pin A of qa_case_ok against its count from the coordinates" "$(item "$out/qa_case_ok" pin_access.rpt "pin A")" \
    "pass 3 points: (0.230, 0.510) L1M1_PR, (0.230, 0.850) L1M1_PR, (0.230, 1.190) L1M1_PR"
expect "a pin with exactly two points passes" "$(item "$out/qa_case_ok" pin_access.rpt "pin B")" \
    "pass 2 points: (1.150, 0.510) L1M1_PR, (1.150, 0.850) L1M1_PR"
expect "every grid item of qa_case_ok passes" "$(failing "$out/qa_case_ok/grid.rpt")" ""
expect "a pin with one point fails, alone" "$(failing "$out/qa_case_one_point/pin_access.rpt")" "pin A"

# grid: one manufacturing step past a site multiple, and off the origin
expect "a width one grid step past three sites fails that item alone" \
    "$(failing "$out/qa_case_width_off/grid.rpt")" "width"
expect "the width measured" "$(item "$out/qa_case_width_off" grid.rpt width)" \
    "fail 1.385 um, 3.011 sites"
expect "a width of exactly three sites passes" "$(item "$out/qa_case_ok" grid.rpt width)" "pass 1.380 um, 3 sites"
expect "an origin one grid step off fails that item alone" \
    "$(failing "$out/qa_case_origin_off/grid.rpt")" "origin"

# another net's met1 one grid step under the LEF spacing, and at it
expect "met1 0.135 um from a landing takes that point" \
    "$(item "$out/qa_case_blocked_under" pin_access.rpt "pin B")" "fail 1 point: (1.150, 0.850) L1M1_PR"
expect "met1 at 0.14 um leaves both points" \
    "$(item "$out/qa_case_blocked_at" pin_access.rpt "pin B")" \
    "pass 2 points: (1.150, 0.510) L1M1_PR, (1.150, 0.850) L1M1_PR"
expect "a pin on met1 is reached through M1M2_PR" "$(item "$out/qa_case_met1_pin" pin_access.rpt "pin M")" \
    "pass 2 points: (0.690, 0.510) M1M2_PR, (0.690, 0.850) M1M2_PR"

# a signal strap across a row edge is judged by its LEF use, not taken for a rail
expect "a signal strap across the middle row edge is judged" \
    "$(item "$out/qa_case_double_strap" pin_access.rpt "pin A")" "fail 1 point: (0.230, 3.230) L1M1_PR"
expect "a two-row cell's height" "$(item "$out/qa_case_double_strap" grid.rpt height)" "pass 5.440 um, 2 rows"

# cells that cannot be judged
expect "a cell with no boundary" "$(cat "$out/qa_case_no_boundary/summary.txt" | tr -s ' ')" \
    "qa_case_no_boundary load FAIL qa_case_no_boundary has no boundary (prBoundary, Magic's FIXED_BBOX)"
expect "a cell with no pin" "$(cat "$out/qa_case_no_pin/summary.txt" | tr -s ' ')" \
    "qa_case_no_pin load FAIL qa_case_no_pin has no pin (no port label)"
expect "a name that is not in the GDS" "$(cat "$out/qa_case_missing/summary.txt" | tr -s ' ')" \
    "qa_case_missing load FAIL no structure qa_case_missing in $gds"

# a label 1 nm off the grid in the GDS, which Magic's reader would snap back
tclsh "$root/tests/cases/qa_nudge_label.tcl" "$gds" "$work/nudged.gds" qa_case_ok B
qa --only grid "$work/nudged.gds" "$work/nudged" qa_case_ok
expect "a label off the manufacturing grid fails its pin alone" "$(failing "$work/nudged/qa_case_ok/grid.rpt")" "pin B"
expect "the label's place" "$(item "$work/nudged/qa_case_ok" grid.rpt "pin B")" \
    "fail labels 1, pin shapes 1, point (1.1510, 0.5100) um off the grid"

# cells written record by record: a pin shape drawn as a path whose edges are off the
# grid, a label outside its pin box, which Magic makes no port, and a NODE element
tclsh "$root/tests/cases/qa_records.tcl" "$work/records"
qa --only grid,pin_access --lef "$work/records/qa_records.lef" "$work/records/qa_records.gds" "$work/records/out" \
    qa_case_path_pin qa_case_label_outside qa_case_node
records=$work/records/out
expect "a path's edges off the grid fail its pin" "$(item "$records/qa_case_path_pin" grid.rpt "pin A")" \
    "fail labels 1, pin shapes 1, point (0.1425, 0.3375) um off the grid"
expect "a label outside its pin box fails its pin" "$(item "$records/qa_case_label_outside" grid.rpt "pin A")" \
    "fail labels 1, pin shapes 0, label at (0.2300, 0.8500) um outside every pin shape"
expect "a pin whose label is no port is still judged for access" \
    "$(item "$records/qa_case_label_outside" pin_access.rpt "pin A" | cut -d: -f1)" "pass 3 points"
expect "a NODE element is read past" "$(cat "$records/qa_case_node/summary.txt" | awk '{print $3}' | paste -sd, -)" "PASS,PASS"

# a clean run exits 0
qa --only grid,pin_access $case_lefs "$gds" "$work/clean" qa_case_ok
expect "a clean run exits 0" "$?" 0

# missing and garbled GDS stop the run with a message
expect_failure "a missing GDS" "does not exist" \
    magic -dnull -noconsole -rcfile "$magicrc" "$root/qa/run.tcl" --only grid "$work/none.gds" "$work/x" qa_case_ok
head -c 3000 /dev/urandom > "$work/garbled.gds"
expect_failure "a garbled GDS" "garbled" \
    magic -dnull -noconsole -rcfile "$magicrc" "$root/qa/run.tcl" --only grid "$work/garbled.gds" "$work/x" qa_case_ok
expect_failure "the lef check without a LEF" "lef check needs at least one --lef" \
    magic -dnull -noconsole -rcfile "$magicrc" "$root/qa/run.tcl" --only lef "$gds" "$work/x" qa_case_ok
expect_failure "pin access without a LEF, which gives the pins' use" "pin_access check needs at least one --lef" \
    magic -dnull -noconsole -rcfile "$magicrc" "$root/qa/run.tcl" --only pin_access "$gds" "$work/x" qa_case_ok
expect_failure "an empty check list" "names no check" \
    magic -dnull -noconsole -rcfile "$magicrc" "$root/qa/run.tcl" --only "" "$gds" "$work/x" qa_case_ok

# LEF against GDS: each pin's LEF shapes on its labelled shapes, and sign-off's items
lefs="--lef $work/cases/lef/qa_case_ok.lef --lef $work/cases/lef/qa_case_lef.lef"
qa --only lef $lefs --schematic "$root/tests/cases/qa_cells.cdl" "$gds" "$work/lef" qa_case_ok qa_case_lef
expect "every LEF item of qa_case_ok passes" "$(failing "$work/lef/qa_case_ok/lef.rpt")" ""
expect "sign-off's size item is read" "$(item "$work/lef/qa_case_ok" lef.rpt "signoff size")" "pass pass: 1.38 by 2.72 um"
expect "a li piece joined through met1 with no label fails its pin" \
    "$(item "$work/lef/qa_case_lef" lef.rpt "pin A")" \
    "fail 2 of 3 shapes outside, first RECT 1.065 0.340 1.235 1.360 on li1"
expect "sign-off's lef group passes that cell" "$(failing "$work/lef/qa_case_lef/lef.rpt")" "pin A"

# a LEF pin rectangle one grid step past its labelled shape
sed 's/RECT 1.065 0.425 1.235 0.935/RECT 1.065 0.425 1.240 0.935/' "$work/cases/lef/qa_case_ok.lef" > "$work/grown.lef"
qa --only lef --lef "$work/grown.lef" --schematic "$root/tests/cases/qa_cells.cdl" "$gds" "$work/grown" qa_case_ok
expect "a LEF pin rectangle 0.005 um past its shape fails that pin" \
    "$(item "$work/grown/qa_case_ok" lef.rpt "pin B")" "fail 1 of 1 shapes outside, first RECT 1.065 0.425 1.240 0.935 on li1"

# a cell whose LEF is missing fails
qa --only lef,pin_access --lef "$work/none.lef" --schematic "$root/tests/cases/qa_cells.cdl" "$gds" "$work/nolef" qa_case_ok
expect "a missing LEF exits 1" "$?" 1
expect "a missing LEF fails pin access, which takes the pins' use from it" \
    "$(item "$work/nolef/qa_case_ok" pin_access.rpt pins)" "fail no LEF macro gives the use of its pins"
expect "a missing LEF fails the pin shapes item" "$(item "$work/nolef/qa_case_ok" lef.rpt "pin shapes")" \
    "fail no MACRO qa_case_ok in the LEF files"
expect "a missing LEF fails sign-off's item" "$(item "$work/nolef/qa_case_ok" lef.rpt "signoff cell" | cut -c1-24)" \
    "fail error: lef of qa_ca"

# the summary holds every line to its report: a report without its counts line fails
tclsh "$root/qa/summary.tcl" --checks grid,pin_access "$work/clean" qa_case_ok > "$work/summary.txt"
expect "the summary of a clean run passes" "$?" 0
sed -i '$d' "$work/clean/qa_case_ok/grid.rpt"
tclsh "$root/qa/summary.tcl" --checks grid,pin_access "$work/clean" qa_case_ok > "$work/summary.txt"
expect "a report without its counts line fails the summary" "$?" 1
expect "and says so" "$(grep -c 'grid.rpt has no closing counts line' "$work/summary.txt")" 1
rm -f "$work/clean/qa_case_ok/pin_access.rpt"
tclsh "$root/qa/summary.tcl" --checks grid,pin_access "$work/clean" qa_case_ok > "$work/summary.txt"
expect "a missing report fails the summary" "$(grep -c 'pin_access.rpt does not exist' "$work/summary.txt")" 1
tclsh "$root/qa/summary.tcl" --checks grid,pin_access --fail-on error "$work/out" qa_case_ok qa_case_one_point > "$work/summary.txt"
expect "findings alone pass under --fail-on error" "$?" 0
tclsh "$root/qa/summary.tcl" --checks grid,pin_access "$work/out" qa_case_ok qa_case_one_point > "$work/summary.txt"
expect "findings fail under --fail-on fail" "$?" 1
tclsh "$root/qa/summary.tcl" --checks grid,pin_access --fail-on error "$work/out" qa_case_ok qa_case_never_run > "$work/summary.txt"
expect "a cell the run never reached fails" "$?" 1
