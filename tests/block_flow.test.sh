#!/usr/bin/env bash
# the column's flow hooks in openroad: taps at the same x in every row, and the power
# grid's stacks taken out of emq_cmp42_1 with the grid still in one piece
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
test=block_flow
source "$root/tests/lib.sh"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export EMQ_ROOT=$root
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

flow_case() {
    EMQ_CASE_SITES=$1 EMQ_CASE_ROWS=$2 EMQ_CASE_PLACES=$3 \
        openroad -no_init -no_splash -exit "$root/tests/cases/block_flow_case.tcl" > "$work/case.log" 2>&1
}

# taps every 60 sites from the row's start, and one at the end where more than 30 sites
# follow the last; the same in every row
for case in "142:0 60 120" "150:0 60 120" "152:0 60 120 151"; do
    sites=${case%%:*}
    if flow_case "$sites" 3 ""; then
        rows=$(grep '^case: taps' "$work/case.log" | sed 's/^case: taps ROW_[0-9]* //' | sort -u | tr '\n' '|')
        expect "taps in rows of $sites sites" "$rows" "${case#*:}|"
    else
        echo "FAIL block_flow: taps in rows of $sites sites: $(tail -3 "$work/case.log")"
    fi
done

# one emq_cmp42_1 under the VSS strap at x = 43.01: the stacks go, the cell is FIRM
if flow_case 142 23 "30.36 24.48"; then
    expect "no grid via or pad below met4 is left inside the cell" "$(grep '^case: left' "$work/case.log")" "case: left inside 0"
    expect "the cell is kept in place" "$(grep '^case: first' "$work/case.log")" "case: first FIRM"
    expect "the hook says what it took out" "$(grep -c '^emq: [1-9][0-9]* power-grid vias and pads below met4 taken out of 1 emq_cmp42_1' "$work/case.log")" 1
else
    echo "FAIL block_flow: one emq_cmp42_1: $(tail -3 "$work/case.log")"
fi

# two on one row pair, under both VSS straps: the pair's VGND rails lose every stack
flow_case_printed() {
    flow_case "$@"
    local status=$?
    cat "$work/case.log"
    return $status
}
expect_failure "two cells under both straps of a rail stop the flow" "PSM-0069" flow_case_printed 142 23 "2.76 2.72 30.36 2.72"
