#!/usr/bin/env bash
# template/lef_cuts.py: cuts of a GDS into the LEF's OBS, on cases from tests/cases
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
test=lef_cuts
source "$root/tests/lib.sh"
python=${PYTHON_EXE:-/opt/eda/bin/python3}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cases=$root/tests/cases
"$python" "$cases/lef_cuts_case.py" "$work" || { echo "FAIL lef_cuts: the cases do not build"; exit 0; }

lef_cuts() {
    "$python" "$root/template/lef_cuts.py" "$@"
}

cuts() {
    lef_cuts "$@" > "$work/out.txt" 2>&1
}

# cuts inside the outline, edges on it included, in um from the GDS's database units
# (hand values: 200 dbu = 1.000 um); the one on pin A's li goes into A's PORT
if cuts "$work/cuts.gds" "$cases/lef_cuts_case.lef" "$work/cuts.lef"; then
    obs=$(sed -n '/^  OBS/,/^  END$/p' "$work/cuts.lef" | tr -s ' ' | tr '\n' '|')
    expect "cuts on no pin go into the OBS" "$obs" \
        " OBS| LAYER met1 ;| RECT 0.900 0.900 1.250 1.250 ;| LAYER mcon ;| RECT 0.000 0.500 0.170 0.670 ;| LAYER via ;| RECT 1.000 1.000 1.150 1.150 ;| LAYER via2 ;| RECT 2.800 2.520 3.000 2.720 ;| END|"
    port=$(sed -n '/^  PIN A/,/^  END A/p' "$work/cuts.lef" | tr -s ' ' | tr '\n' '|')
    expect "a cut on a pin's metal goes into its PORT" "$port" \
        " PIN A| DIRECTION INPUT ;| USE SIGNAL ;| PORT| LAYER li1 ;| RECT 0.500 0.500 0.670 0.670 ;| LAYER met1 ;| RECT 1.800 0.900 2.000 1.250 ;| LAYER mcon ;| RECT 0.500 0.500 0.670 0.670 ;| END| END A|"
    expect "the count printed" "$(cat "$work/out.txt")" "emq: emq_case_cuts LEF cuts: 1 in pins, 3 in obstructions"
    expect "the rest of the LEF is unchanged" "$(diff <(grep -v 'LAYER mcon\|LAYER via\|RECT 0.000 0.500\|RECT 1.000 1.000\|RECT 2.800\|RECT 0.500 0.500 0.670 0.670' "$work/cuts.lef") <(grep -v 'RECT 0.500 0.500 0.670 0.670' "$cases/lef_cuts_case.lef") && echo same)" same
else
    echo "FAIL lef_cuts: the case did not run: $(cat "$work/out.txt")"
fi

# a macro with no OBS gets one
sed '/^  OBS/,/^  END$/d' "$cases/lef_cuts_case.lef" > "$work/no_obs.lef"
if cuts "$work/cuts.gds" "$work/no_obs.lef" "$work/made.lef"; then
    expect "a macro with no OBS gets one before its END" \
        "$(sed -n '/^  END B/,/^END emq_case_cuts/p' "$work/made.lef" | grep -c 'OBS\|RECT')" 4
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
expect_failure "a cut on the metal of two pins fails" "meets pins A, B" lef_cuts "$work/shared.gds" "$cases/lef_cuts_case.lef" "$work/x.lef"
expect_failure "a cut that is no rectangle fails" "not a rectangle" lef_cuts "$work/crooked.gds" "$cases/lef_cuts_case.lef" "$work/x.lef"
expect_failure "a missing GDS fails" "cannot read" lef_cuts "$work/missing.gds" "$cases/lef_cuts_case.lef" "$work/x.lef"
expect_failure "a missing LEF fails" "cannot read" lef_cuts "$work/cuts.gds" "$work/missing.lef" "$work/x.lef"
sed 's/emq_case_cuts/emq_other/' "$cases/lef_cuts_case.lef" > "$work/other.lef"
expect_failure "a LEF without the GDS's macro fails" "no MACRO emq_case_cuts" lef_cuts "$work/cuts.gds" "$work/other.lef" "$work/x.lef"
sed 's/SIZE 3.000 BY 2.720 ;/SIZE 3.000 2.720 ;/' "$cases/lef_cuts_case.lef" > "$work/garbled.lef"
expect_failure "a garbled SIZE fails" "garbled SIZE" lef_cuts "$work/cuts.gds" "$work/garbled.lef" "$work/x.lef"
sed '/^  OBS/,/^  END$/{/^  END$/d}' "$cases/lef_cuts_case.lef" > "$work/open_obs.lef"
expect_failure "an OBS without its END fails" "has no END" lef_cuts "$work/cuts.gds" "$work/open_obs.lef" "$work/x.lef"
expect_failure "a LEF that has cuts already fails" "already has cuts" lef_cuts "$work/cuts.gds" "$work/cuts.lef" "$work/x.lef"
expect_failure "a wrong argument count fails" "usage" lef_cuts "$work/cuts.gds" "$cases/lef_cuts_case.lef"
