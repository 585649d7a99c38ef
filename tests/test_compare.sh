#!/usr/bin/env bash
# Sizing and bench comparison tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/compare
status=0

# Run one comparison and check its exit status and the line that names the cause
expect() {
    local name=$1 want=$2 cause=$3
    shift 3
    local log="build/tests/compare_${name// /_}.txt"
    python3 sizing/compare_bench.py "$@" > "$log" 2>&1
    local got=$?
    sed 's/^/    /' "$log"
    if { [ "$want" = pass ] && [ "$got" -eq 0 ]; } || { [ "$want" = fail ] && [ "$got" -ne 0 ] && grep -q -- "$cause" "$log"; }; then
        echo "PASS $name"
    else
        echo "FAIL $name: expected the comparison to $want on '$cause', exit $got"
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

expect "extracted layout agrees with the sizing" pass ""
expect "agreeing log" pass "" --log "$cases/agreeing.txt"
expect "doubled current" fail "FAIL iota_ua" --log "$cases/current_doubled.txt"
expect "halved transconductance" fail "FAIL gm_ms" --log "$cases/gm_halved.txt"
expect "negated headroom" fail "FAIL vsd_m1" --log "$cases/headroom_negated.txt"
expect "doubled output capacitance" fail "FAIL cout_ff" --log "$cases/cout_doubled.txt"
expect "halved loop gain" fail "FAIL loop_gain" --log "$cases/loop_gain_halved.txt"
expect "missing figure" fail "loop_gain: the bench printed no value" --log "$cases/missing_figure.txt"
expect "garbled figure" fail "is not a number" --log "$cases/garbled.txt"
expect "figure printed twice" fail "printed twice" --log "$cases/printed_twice.txt"
expect "missing log" fail "no bench log" --log "$cases/no_such.txt"
expect "missing size table" fail "size table missing" --log "$cases/agreeing.txt" --sizes "$cases/no_such.tcl"
expect "garbled size table" fail "not a number" --log "$cases/agreeing.txt" --sizes "$cases/garbled_sizes.tcl"
expect "size table without MR" fail "no size mr,nf" --log "$cases/agreeing.txt" --sizes "$cases/no_reference_size.tcl"
expect "missing netlist" fail "no netlist" --netlist "$cases/no_such.spice"
exit $status
