#!/usr/bin/env bash
# the XNOR-lag bench against stand-in cells whose lag and supply power are known
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases
deck=$root/benches/xnor_lag.sp
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# tools and inputs
missing=()
command -v ngspice > /dev/null || missing+=("ngspice is not on the PATH")
[ -f "$deck" ] || missing+=("no deck at $deck")
[ -f "$models/sky130.lib.spice" ] || missing+=("no kit models at $models/sky130.lib.spice")
[ -f "$models/spinit" ] || missing+=("no kit spinit at $models/spinit")
if [ ${#missing[@]} -gt 0 ]; then
    echo "FAIL xnor_lag: cannot run the bench:"
    printf '    %s\n' "${missing[@]}"
    exit 1
fi

# Each run has its own folder with the kit's spinit as .spiceinit, one thread, and the
# header that sign-off would write at tt, followed by the stand-ins and the deck.
run_case() {
    local name=$1 standin=$2 bench=$3 folder=$work/$1
    mkdir -p "$folder"
    { cat "$models/spinit"; echo "set num_threads=1"; } > "$folder/.spiceinit"
    {
        echo "xnor_lag test: $name"
        echo ".lib $models/sky130.lib.spice tt"
        echo ".option seed=1"
        echo ".temp 25"
        echo ".param vdd=1.8"
        cat "$cases/xnor_lag_standin.sp" "$cases/$standin"
        tail -n +2 "$bench"
    } > "$folder/run.sp"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1)
}

# The figure NAME from a log, where it is printed exactly once.
figure() {
    local log=$1 name=$2
    awk -v name="$name" '
        $1 == name && $2 == "=" && NF == 3 { count++; value = $3 }
        END { if (count == 1) print value; else exit 1 }
    ' "$log"
}

# Compares every listed figure: NAME VALUE TOLERANCE, the tolerance in the figure's unit
# or, ending in %, relative to VALUE.
check_figures() {
    local name=$1 log=$work/$1/run.log want tolerance got bad=""
    shift
    while [ $# -gt 0 ]; do
        want=$2
        tolerance=$3
        if ! got=$(figure "$log" "$1"); then
            bad+="$1 is not printed exactly once; "
        elif ! awk -v got="$got" -v want="$want" -v tolerance="$tolerance" 'BEGIN {
                limit = tolerance
                if (tolerance ~ /%$/) limit = want * substr(tolerance, 1, length(tolerance) - 1) / 100
                difference = got - want
                if (difference < 0) difference = -difference
                exit !(difference <= limit)
            }'; then
            bad+="$1 = $got, expected $want within $tolerance; "
        fi
        shift 3
    done
    if [ -z "$bad" ]; then
        echo "PASS xnor_lag: $name stand-ins give the hand-calculated figures"
    else
        echo "FAIL xnor_lag: $name stand-ins: ${bad%; }"
        grep '^xnor_lag:' "$log" | sed 's/^/    /'
    fi
}

# A garbled run must print no figure and say why.
check_refused() {
    local name=$1 reason=$2 what=$3 log=$work/$1/run.log
    if grep -Eq '^[A-Za-z_][A-Za-z0-9_]* = ' "$log"; then
        echo "FAIL xnor_lag: $what printed figures:"
        grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$log" | sed 's/^/    /'
    elif grep -q -- "$reason" "$log"; then
        echo "PASS xnor_lag: $what prints no figure"
    else
        echo "FAIL xnor_lag: $what printed no figure without naming the fault:"
        grep -E '^xnor_lag:|[Ee]rror' "$log" | sed 's/^/    /'
    fi
}

# a deck that stops two vectors early
sed 's/^\.tran 1p {9\*t_vector} /.tran 1p {7*t_vector} /' "$deck" > "$work/short.sp"
if cmp -s "$deck" "$work/short.sp"; then
    echo "FAIL xnor_lag: the deck's .tran line is not '.tran 1p {9*t_vector} ...', so no short run was made"
fi

# two runs at a time
run_case known xnor_lag_known.sp "$deck" &
run_case exchanged xnor_lag_exchanged.sp "$deck" &
wait
run_case stuck xnor_lag_stuck.sp "$deck" &
run_case pins_swapped xnor_lag_pins_swapped.sp "$deck" &
wait
run_case feeding xnor_lag_feeding.sp "$deck" &
run_case short xnor_lag_known.sp "$work/short.sp" &
wait

# Lags are exact to the stand-ins' line delays. Power at 1.8 V over 8 vectors of 2 ns:
# vdd^2 / R plus four charges of C vdd^2, 32.4 + 16.2 uW at 100 kOhm and 20 fF, and
# 8.1 + 8.1 uW at 400 kOhm and 10 fF.
check_figures known \
    xnx2b_lag_ps 60 0.5 xnx2b_lag_fall_ps 30 0.5 xnx2b_lag_rise_ps 90 0.5 xnx2b_power_uw 48.6 0.5% \
    xnx2_lag_ps 35 0.5 xnx2_lag_fall_ps 50 0.5 xnx2_lag_rise_ps 20 0.5 xnx2_power_uw 16.2 0.5% \
    power_ratio_b_over_c 3 0.5%
check_figures exchanged \
    xnx2b_lag_ps 35 0.5 xnx2b_lag_fall_ps 50 0.5 xnx2b_lag_rise_ps 20 0.5 xnx2b_power_uw 16.2 0.5% \
    xnx2_lag_ps 60 0.5 xnx2_lag_fall_ps 30 0.5 xnx2_lag_rise_ps 90 0.5 xnx2_power_uw 48.6 0.5% \
    power_ratio_b_over_c 0.333333 0.5%

check_refused stuck "x_n_xnx2 is 1 at the end of vector 1, the table has 0" \
    "emq_xnx2_1 with X_N stuck high"
check_refused pins_swapped "x_xnx2b is 1 at the end of vector 0, the table has 0" \
    "emq_xnx2b_1 with X and X_N swapped"
check_refused feeding "xnx2 draws -" \
    "emq_xnx2_1 returning power to its supply"
check_refused short "the run stopped at" \
    "a run that stops after 7 of 9 vectors"
