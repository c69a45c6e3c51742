#!/usr/bin/env bash
# the compressor bench's expected table against the functional Verilog, all 32 vectors
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases
model=$root/cells/emq_cmp42_1/emq_cmp42_1.functional.v
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Rows of the deck's 'compose table values' block: vector, X1 X2 X3 X4 CIN, S C COUT.
# Writes the inputs for $readmemb and the expected outputs, and prints what is wrong.
read_table() {
    local deck=$1 vectors=$2 expected=$3
    if [ ! -f "$deck" ]; then
        echo "no deck at $deck"
        return 1
    fi
    awk -v vectors="$vectors" -v expected="$expected" '
        BEGIN { blocks = 0; rows = 0; inside = 0; bad = 0; misnumbered = 0 }
        /^[ \t]*compose[ \t]+table[ \t]+values[ \t]*$/ { blocks++; inside = 1; next }
        inside && /^\+/ {
            count = split(substr($0, 2), field)
            if (count != 9) {
                printf "table row %d holds %d entries, not 9\n", rows, count
                bad = 1
            } else {
                if ((field[1] !~ /^[0-9]+$/ || field[1] + 0 != rows) && !misnumbered) {
                    printf "table row %d is numbered %s\n", rows, field[1]
                    misnumbered = 1
                    bad = 1
                }
                for (column = 2; column <= 9; column++) {
                    if (field[column] !~ /^[01]$/) {
                        printf "table row %d column %d holds \"%s\", not 0 or 1\n", rows, column - 1, field[column]
                        bad = 1
                    }
                }
                inputs = field[2] field[3] field[4] field[5] field[6]
                if (inputs in seen) {
                    printf "table rows %d and %d both apply %s\n", seen[inputs], rows, inputs
                    bad = 1
                }
                seen[inputs] = rows
                print inputs > vectors
                print rows, field[7], field[8], field[9] > expected
            }
            rows++
            next
        }
        { inside = 0 }
        END {
            if (blocks != 1) {
                printf "the deck has %d \"compose table values\" blocks, not 1\n", blocks
                exit 1
            }
            if (rows != 32) {
                printf "the table has %d rows, not 32\n", rows
                bad = 1
            }
            exit bad
        }
    ' "$deck"
}

# Compares a deck's table with the model; prints each disagreement and fails on any.
check_table() {
    local deck=$1 model=$2 name
    name=$(basename "$deck" .sp)
    : > "$work/$name.vectors"
    : > "$work/$name.expected"
    read_table "$deck" "$work/$name.vectors" "$work/$name.expected" || return 1

    # model outputs
    if [ ! -f "$model" ]; then
        echo "no functional model at $model"
        return 1
    fi
    if ! command -v iverilog > /dev/null || ! command -v vvp > /dev/null; then
        echo "iverilog and vvp are needed to run the functional model"
        return 1
    fi
    if ! iverilog -g2012 -o "$work/$name.vvp" "$cases/cmp42_table_bench.v" "$model" > "$work/$name.iverilog" 2>&1; then
        echo "the functional model does not compile:"
        sed 's/^/    /' "$work/$name.iverilog"
        return 1
    fi
    vvp -n "$work/$name.vvp" +vectors="$work/$name.vectors" > "$work/$name.vvp.out" 2>&1
    grep -E '^[0-9]+ [01xz] [01xz] [01xz]$' "$work/$name.vvp.out" > "$work/$name.model"
    if [ "$(wc -l < "$work/$name.model")" -ne 32 ]; then
        echo "the model printed $(wc -l < "$work/$name.model") rows, not 32:"
        sed 's/^/    /' "$work/$name.vvp.out" | head -5
        return 1
    fi

    # table against model
    awk '
        BEGIN { split("S C COUT", output, " "); wrong = 0 }
        NR == FNR { table[$1] = $0; next }
        {
            split(table[$1], listed, " ")
            for (column = 2; column <= 4; column++) {
                if ($column != listed[column]) {
                    printf "row %d: %s is %s by the model, the table has %s\n", $1, output[column - 1], $column, listed[column]
                    wrong++
                }
            }
        }
        END { exit wrong > 0 }
    ' "$work/$name.expected" "$work/$name.model"
}

# the bench's table
if output=$(check_table "$root/benches/cmp42_vectors.sp" "$model"); then
    echo "PASS cmp42_expected: the bench's table agrees with the functional model on all 32 vectors"
else
    echo "FAIL cmp42_expected: the bench's table and the functional model disagree or could not be compared:"
    echo "$output" | sed 's/^/    /'
fi

# broken tables must fail, naming the fault
expect_failure() {
    local deck=$1 pattern=$2 what=$3 output
    if output=$(check_table "$deck" "$model"); then
        echo "FAIL cmp42_expected: $what passed"
    elif grep -q -- "$pattern" <<< "$output"; then
        echo "PASS cmp42_expected: $what fails"
    else
        echo "FAIL cmp42_expected: $what failed without naming the fault:"
        echo "$output" | sed 's/^/    /'
    fi
}
expect_failure "$cases/cmp42_garbled.sp" 'table row 7 column 7 holds "o", not 0 or 1' \
    "a table with a letter in place of a digit"
expect_failure "$cases/cmp42_missing_row.sp" "the table has 31 rows, not 32" \
    "a table with row 20 missing"
expect_failure "$cases/cmp42_absent.sp" "no deck at" \
    "a missing deck"
expect_failure "$cases/cmp42_no_table.sp" '0 "compose table values" blocks' \
    "a deck without its table"
expect_failure "$cases/cmp42_swapped.sp" "row 3: S is 1 by the model, the table has 0" \
    "a table with S of rows 3 and 4 swapped"

# a model that cannot be run fails too
if output=$(check_table "$root/benches/cmp42_vectors.sp" "$work/absent.v"); then
    echo "FAIL cmp42_expected: a missing functional model passed"
elif grep -q "no functional model at" <<< "$output"; then
    echo "PASS cmp42_expected: a missing functional model fails"
else
    echo "FAIL cmp42_expected: a missing functional model failed without saying so:"
    echo "$output" | sed 's/^/    /'
fi
