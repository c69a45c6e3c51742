#!/usr/bin/env bash
# the block's testbench on the column's RTL with our models: it passes as written, and
# fails with each planted patch of the column, applied to a copy
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
models=$(ls "$root"/cells/emq_*/emq_*_[0-9].v)

run() {
    iverilog -g2012 -gspecify -o "$work/column.vvp" "$root/block/tb/column_tb.v" \
        "$root/block/tb/column_model.v" "$1" $models > "$work/compile.log" 2>&1 \
        || { echo "compile failed: $(grep -v 'Timing checks' "$work/compile.log" | head -3)"; return; }
    vvp -n "$work/column.vvp" | grep '^column_tb: \(PASS\|FAIL\)'
}

result=$(run "$root/block/rtl/column.v")
case "$result" in
    "column_tb: PASS 8192 vectors, "*" 0 mismatches") echo "PASS block_faults: the RTL passes every check" ;;
    *) echo "FAIL block_faults: the RTL as written: $result" ;;
esac

for name in column_swap column_reset_open; do
    rm -rf "$work/copy"
    mkdir -p "$work/copy/block/rtl"
    cp "$root/block/rtl/column.v" "$work/copy/block/rtl/"
    if (cd "$work/copy" && patch -p1 --batch --quiet < "$root/tests/faults/$name.patch"); then
        result=$(run "$work/copy/block/rtl/column.v")
        case "$result" in
            "column_tb: FAIL"*) echo "PASS block_faults: the testbench catches $name (${result#column_tb: FAIL })" ;;
            *) echo "FAIL block_faults: $name is not caught: $result" ;;
        esac
    else
        echo "FAIL block_faults: $name does not apply"
    fi
done
