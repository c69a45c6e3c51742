#!/usr/bin/env bash
# block/timing.tcl on a timing case against a hand calculation, and block/slack.tcl on
# written reports
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
test=block_timing
source "$root/tests/lib.sh"
cases=$root/tests/cases
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

timing() {
    (cd "$work" && EMQ_CORNER=tt EMQ_LIBERTY="$root/lib/emq_tt_025C_1v80.lib" \
        EMQ_NETLIST=$cases/block_sta_case.v EMQ_SPEF=$1 EMQ_SDC=${2:-$cases/block_sta_case.sdc} \
        sta -no_init -no_splash -exit "$root/block/timing.tcl") > "$work/timing.txt" 2>&1
}

# Hand calculation: each delay is its table's centre entry, which the specify block of the
# cell's model holds (rise, fall). The case's setup slack is 10 - 2 - 2 less the largest
# delay to X of the two cells, its hold slack 2 + 2 plus the smallest.
delays=$(grep -h '=> X)' "$root/cells/emq_xnx2_1/emq_xnx2_1.v" "$root/cells/emq_xnx2b_1/emq_xnx2b_1.v" \
    | sed 's/.*= (\(.*\), \(.*\));/\1 \2/' | tr ' ' '\n')
hand=$(echo "$delays" | awk 'NR == 1 { max = $1; min = $1 } { if ($1 > max) max = $1; if ($1 < min) min = $1 }
    END { printf "emq: corner tt setup_slack_ns %.3f hold_slack_ns %.3f", 6 - max, 4 + min }')
tclsh "$cases/block_sta_case_spef.tcl" "$work/case.spef"
if timing "$work/case.spef"; then
    expect "the case's slack equals the hand calculation from the table centres" "$(grep '^emq: corner' "$work/timing.txt")" "$hand"
    expect "the worst path through the pass-gate output of emq_xnx2b_1 is named" \
        "$(grep -c '== worst setup path through b_xor34/X (pass-gate output)' "$work/timing.txt")" 1
else
    echo "FAIL block_timing: the case did not run: $(tail -3 "$work/timing.txt")"
fi
if timing "$work/missing.spef"; then
    echo "FAIL block_timing: a missing parasitics file passed"
else
    expect "a missing parasitics file fails" "$(grep -c 'no file' "$work/timing.txt")" 1
fi

if timing "$work/case.spef" "$cases/block_sta_case_untimed.sdc"; then
    echo "FAIL block_timing: outputs without an output delay passed"
else
    expect "outputs without an output delay fail" "$(grep -c 'check_setup found an untimed endpoint' "$work/timing.txt")" 1
fi

slack() {
    tclsh "$root/block/slack.tcl" "$@" > "$work/slack.txt" 2>&1
}

reports=$cases/block_slack
# the worst of each kind, in both orders: setup is worse at ss, hold at tt
for order in "tt ss" "ss tt"; do
    set -- $order
    if slack "$1=$reports/$1.txt" "$2=$reports/$2.txt"; then
        expect "worst setup over $order" "$(grep 'worst setup' "$work/slack.txt")" "emq: block worst setup slack 0.800 ns at ss"
        expect "worst hold over $order" "$(grep 'worst hold' "$work/slack.txt")" "emq: block worst hold slack 0.500 ns at tt"
    else
        echo "FAIL block_timing: positive slack over $order failed: $(cat "$work/slack.txt")"
    fi
done
if slack "tt=$reports/tt_zero.txt"; then
    echo "PASS block_timing: a slack of zero passes"
else
    echo "FAIL block_timing: a slack of zero failed: $(cat "$work/slack.txt")"
fi
expect_failure "a setup slack 1 ps under zero fails" "negative slack" tclsh "$root/block/slack.tcl" "tt=$reports/tt_setup_past.txt"
expect_failure "a hold slack 1 ps under zero fails" "negative slack" tclsh "$root/block/slack.tcl" "tt=$reports/tt_hold_past.txt"
expect_failure "a report without its slack line fails" "no slack line" tclsh "$root/block/slack.tcl" "tt=$reports/tt_missing.txt"
expect_failure "a garbled slack line fails" "unparsed line" tclsh "$root/block/slack.tcl" "tt=$reports/tt_garbled.txt"
expect_failure "a corner reported twice fails" "twice" tclsh "$root/block/slack.tcl" "tt=$reports/tt_twice.txt"
expect_failure "a report of another corner fails" "not ss" tclsh "$root/block/slack.tcl" "ss=$reports/tt.txt"
expect_failure "a missing report fails" "no report" tclsh "$root/block/slack.tcl" "tt=$reports/none.txt"
expect_failure "no corners fail" "no corners" tclsh "$root/block/slack.tcl" 
