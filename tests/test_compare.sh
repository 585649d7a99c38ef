#!/usr/bin/env bash
# Sizing and bench comparison tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/compare
status=0

# Run one comparison and check its exit status
expect() {
    local name=$1 want=$2
    shift 2
    local log="build/tests/compare_${name// /_}.txt"
    python3 sizing/compare_bench.py "$@" > "$log" 2>&1
    local got=$?
    sed 's/^/    /' "$log"
    if { [ "$want" = pass ] && [ "$got" -eq 0 ]; } || { [ "$want" = fail ] && [ "$got" -ne 0 ]; }; then
        echo "PASS $name"
    else
        echo "FAIL $name: expected the comparison to $want, exit $got"
        status=1
    fi
}

# Extract the layout that make built
mkdir -p build/tests
if signoff extract signoff/lna.toml lna_ota > build/tests/compare_extract.txt 2>&1; then
    echo "PASS layout extracted for the comparison"
else
    sed 's/^/    /' build/tests/compare_extract.txt
    echo "FAIL layout extracted for the comparison"
    status=1
fi

expect "extracted layout agrees with the sizing" pass
expect "agreeing log" pass --log "$cases/agreeing.log"
expect "doubled current" fail --log "$cases/current_doubled.log"
expect "halved transconductance" fail --log "$cases/gm_halved.log"
expect "negated headroom" fail --log "$cases/headroom_negated.log"
expect "missing figure" fail --log "$cases/missing_figure.log"
expect "garbled figure" fail --log "$cases/garbled.log"
expect "figure printed twice" fail --log "$cases/printed_twice.log"
expect "missing log" fail --log "$cases/no_such.log"
expect "missing netlist" fail --netlist "$cases/no_such.spice"
exit $status
