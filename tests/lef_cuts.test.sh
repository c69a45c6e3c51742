#!/usr/bin/env bash
# template/lef_cuts.py: cuts of a GDS into the LEF's OBS, on cases from tests/cases
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
python=${PYTHON_EXE:-/opt/eda/bin/python3}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cases=$root/tests/cases
"$python" "$cases/lef_cuts_case.py" "$work" || { echo "FAIL lef_cuts: the cases do not build"; exit 0; }

cuts() {
    "$python" "$root/template/lef_cuts.py" "$@" > "$work/out.txt" 2>&1
}

expect() {
    if [ "$2" = "$3" ]; then echo "PASS lef_cuts: $1"; else echo "FAIL lef_cuts: $1: got '$2', expected '$3'"; fi
}

expect_failure() {
    local name=$1 pattern=$2
    shift 2
    if cuts "$@"; then
        echo "FAIL lef_cuts: $name: it passed"
    elif grep -q "$pattern" "$work/out.txt"; then
        echo "PASS lef_cuts: $name"
    else
        echo "FAIL lef_cuts: $name: no '$pattern' in: $(cat "$work/out.txt")"
    fi
}

# the OBS gets the cuts inside the outline, edges on it included, in um from the GDS's
# database units (hand values: 200 dbu = 1.000 um)
if cuts "$work/cuts.gds" "$cases/lef_cuts_case.lef" "$work/cuts.lef"; then
    obs=$(sed -n '/^  OBS/,/^  END$/p' "$work/cuts.lef" | tr -s ' ' | tr '\n' '|')
    expect "cuts inside the outline are added to the OBS" "$obs" \
        " OBS| LAYER met1 ;| RECT 0.900 0.900 1.250 1.250 ;| LAYER mcon ;| RECT 0.000 0.500 0.170 0.670 ;| LAYER via ;| RECT 1.000 1.000 1.150 1.150 ;| LAYER via2 ;| RECT 2.800 2.520 3.000 2.720 ;| END|"
    expect "the count printed" "$(cat "$work/out.txt")" "emq: emq_case_cuts LEF obstructions on cut layers: 1 mcon, 1 via, 1 via2"
    expect "the rest of the LEF is unchanged" "$(diff <(grep -v 'LAYER mcon\|LAYER via\|RECT 0.000 0.500\|RECT 1.000 1.000\|RECT 2.800' "$work/cuts.lef") "$cases/lef_cuts_case.lef" && echo same)" same
else
    echo "FAIL lef_cuts: the case did not run: $(cat "$work/out.txt")"
fi

# a macro with no OBS gets one
sed '/^  OBS/,/^  END$/d' "$cases/lef_cuts_case.lef" > "$work/no_obs.lef"
if cuts "$work/cuts.gds" "$work/no_obs.lef" "$work/made.lef"; then
    expect "a macro with no OBS gets one before its END" \
        "$(sed -n '/^  END A/,/^END emq_case_cuts/p' "$work/made.lef" | grep -c 'OBS\|RECT')" 4
else
    echo "FAIL lef_cuts: a macro with no OBS: $(cat "$work/out.txt")"
fi

# a GDS with no cuts leaves the LEF as it was
if cuts "$work/none.gds" "$cases/lef_cuts_case.lef" "$work/none.lef"; then
    expect "no cuts, no change" "$(cmp -s "$work/none.lef" "$cases/lef_cuts_case.lef" && echo same)" same
else
    echo "FAIL lef_cuts: no cuts: $(cat "$work/out.txt")"
fi

# what must fail
expect_failure "a cut that is no rectangle fails" "not a rectangle" "$work/crooked.gds" "$cases/lef_cuts_case.lef" "$work/x.lef"
expect_failure "a missing GDS fails" "cannot read" "$work/missing.gds" "$cases/lef_cuts_case.lef" "$work/x.lef"
expect_failure "a missing LEF fails" "cannot read" "$work/cuts.gds" "$work/missing.lef" "$work/x.lef"
sed 's/emq_case_cuts/emq_other/' "$cases/lef_cuts_case.lef" > "$work/other.lef"
expect_failure "a LEF without the GDS's macro fails" "no MACRO emq_case_cuts" "$work/cuts.gds" "$work/other.lef" "$work/x.lef"
sed 's/SIZE 3.000 BY 2.720 ;/SIZE 3.000 2.720 ;/' "$cases/lef_cuts_case.lef" > "$work/garbled.lef"
expect_failure "a garbled SIZE fails" "garbled SIZE" "$work/cuts.gds" "$work/garbled.lef" "$work/x.lef"
sed '/^  OBS/,/^  END$/{/^  END$/d}' "$cases/lef_cuts_case.lef" > "$work/open_obs.lef"
expect_failure "an OBS without its END fails" "has no END" "$work/cuts.gds" "$work/open_obs.lef" "$work/x.lef"
expect_failure "a LEF that has cuts already fails" "already has cuts" "$work/cuts.gds" "$work/cuts.lef" "$work/x.lef"
expect_failure "a wrong argument count fails" "usage" "$work/cuts.gds" "$cases/lef_cuts_case.lef"
