#!/usr/bin/env bash
# template bands against the kit's inv_1, both read from GDS with KLayout
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
python=${PYTHON_EXE:-/opt/eda/bin/python3}
magicrc=$pdk_root/sky130A/libs.tech/magic/sky130A.magicrc
kit_gds=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

build_case() {
    EMQ_BUILD=$work/build EMQ_CELL_SOURCE=$root/tests/cases/$1.tcl \
        magic -dnull -noconsole -rcfile "$magicrc" "$root/template/build.tcl" > "$work/$1.log" 2>&1
}

compare() {
    "$python" "$root/tests/compare_bands.py" "$1" "$2" "$kit_gds" sky130_fd_sc_hd__inv_1
}

# the template inverter matches the kit on every band
if build_case frame_inv; then
    compare "$work/build/gds/emq_case_inv.gds" emq_case_inv
else
    echo "FAIL bands: the template inverter does not build (see its Magic log)"
    cat "$work/frame_inv.log"
fi

# a case just past one limit must fail on that item alone
expect_alone() {
    local case=$1 cell=$2 pattern=$3 what=$4 output status failures
    if ! build_case "$case"; then
        echo "FAIL bands: the test case $case does not build"
        return
    fi
    output=$(compare "$work/build/gds/$cell.gds" "$cell")
    status=$?
    failures=$(grep -c '^FAIL' <<< "$output")
    if [ "$status" -ne 0 ] && [ "$failures" -eq 1 ] && grep -q "^FAIL bands: $pattern" <<< "$output"; then
        echo "PASS bands: $what fails that item only"
    else
        echo "FAIL bands: $what was not caught alone:"
        echo "$output" | sed 's/^/    /'
    fi
}
expect_alone frame_nsdm_high emq_case_nsdm_high "nsdm: y -190..1020" \
    "the case with its nsdm band 0.005 um above the kit's"
expect_alone frame_pad_high emq_case_pad_high "poly licon to psdm is 105 nm" \
    "the case with its pad cuts 0.105 um below psdm"
expect_alone frame_npc_short emq_case_npc_short "npc: x 0..2295 nm on a 2300 nm cell" \
    "the case with its NPC band 0.005 um short of the right edge"

# missing and garbled files fail
if compare "$work/none.gds" emq_case_inv > "$work/missing.out"; then
    echo "FAIL bands: a missing GDS passed"
else
    echo "PASS bands: a missing GDS fails"
fi
head -c 4096 /dev/urandom > "$work/garbled.gds"
if compare "$work/garbled.gds" emq_case_inv > "$work/garbled.out"; then
    echo "FAIL bands: a garbled GDS passed"
else
    echo "PASS bands: a garbled GDS fails"
fi
if compare "$work/build/gds/emq_case_inv.gds" emq_case_misspelt > "$work/name.out"; then
    echo "FAIL bands: a cell name the GDS lacks passed"
else
    echo "PASS bands: a cell name the GDS lacks fails"
fi
