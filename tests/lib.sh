# shell tests' checks, printed as PASS or FAIL lines under the name in $test

expect() {
    if [ "$2" = "$3" ]; then
        echo "PASS $test: $1"
    else
        echo "FAIL $test: $1: got '$2', expected '$3'"
    fi
}

# expect_failure NAME PATTERN COMMAND...: the command fails and prints PATTERN
expect_failure() {
    local name=$1 pattern=$2 output
    shift 2
    if output=$("$@" 2>&1); then
        echo "FAIL $test: $name: it passed"
    elif grep -q -- "$pattern" <<< "$output"; then
        echo "PASS $test: $name"
    else
        echo "FAIL $test: $name: no '$pattern' in: $output"
    fi
}

# the kit, the platform and Magic's rc file, for tests that run Magic
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
