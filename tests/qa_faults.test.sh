#!/usr/bin/env bash
# The QA kit's planted faults: each patch of tests/faults applied to a copy, emq_mux2_1
# built there and judged with its committed LEF. The fault must fail exactly the items
# named below, every other item of the cell must still pass, and no item may go missing.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
test=qa_faults
source "$root/tests/lib.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cell=emq_mux2_1

# every item of the three reports, as "check/item verdict", one a line
judge() {
    local copy=$1
    (cd "$copy" && EMQ_BUILD=build EMQ_CELL_SOURCE=cells/$cell/$cell.tcl magic -dnull -noconsole \
        -rcfile "$magicrc" template/build.tcl > build.log 2>&1) || { echo "build failed"; return; }
    (cd "$copy" && magic -dnull -noconsole -rcfile "$magicrc" qa/run.tcl --lef cells/$cell/$cell.lef \
        --schematic cells/$cell/$cell.cdl build/gds/$cell.gds build/qa $cell > qa.log 2>&1)
    for check in grid pin_access lef; do
        awk -v check="$check" '/^(pass|fail|n\/a) / { line = $0; verdict = $1; sub(/^[a-z\/]+ +/, "", line);
            sub(/  +.*/, "", line); print check "/" line " " verdict }' "$copy/build/qa/$cell/$check.rpt"
    done
}

copy() {
    mkdir -p "$1"
    cp -r "$root/template" "$root/qa" "$root/cells" "$1/"
}

copy "$work/clean"
judge "$work/clean" > "$work/clean.txt"
expect "the clean cell passes every item" "$(grep -vc ' pass$' "$work/clean.txt")" 0

# fault, then the items it must fail, comma-separated
check_fault() {
    local name=$1 expected=$2
    copy "$work/$name"
    if ! (cd "$work/$name" && patch -p1 --batch --quiet < "$root/tests/faults/$name.patch"); then
        echo "FAIL qa_faults: $name does not apply"
        return
    fi
    judge "$work/$name" > "$work/$name.txt"
    expect "$name: the same items as the clean cell" \
        "$(awk '{ $NF = ""; print }' "$work/$name.txt" | sort)" \
        "$(awk '{ $NF = ""; print }' "$work/clean.txt" | sort)"
    expect "$name: the items that fail" "$(grep ' fail$' "$work/$name.txt" | sed 's/ fail$//' | paste -sd, -)" "$expected"
}

# The width fault also fails sign-off's size item in the LEF check: a LEF that keeps the
# 14 sites differs from the wider boundary, and one true to it is no whole number of sites.
check_fault width_off_site "grid/width,lef/signoff size"
check_fault pin_off_track "pin_access/pin S"
