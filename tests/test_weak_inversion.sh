#!/usr/bin/env bash
# Weak-inversion check tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/weak_inversion
status=0
mkdir -p build/tests

# Run the check and look for the line that names the outcome
expect() {
    local name=$1 want=$2 line=$3
    shift 3
    local log="build/tests/weak_inversion_${name// /_}.txt"
    python3 sizing/weak_inversion.py "$@" > "$log" 2>&1
    local got=$?
    sed 's/^/    /' "$log"
    if { [ "$want" = pass ] && [ "$got" -eq 0 ]; } || { [ "$want" = fail ] && [ "$got" -ne 0 ]; } && grep -q -- "$line" "$log"; then
        echo "PASS $name"
    else
        echo "FAIL $name: expected the check to $want with '$line', exit $got"
        status=1
    fi
}

expect "schematic at tt" pass "least gm/ID"
expect "just inside 20" pass "PASS gm_id_m1 = 20.010" --log "$cases/just_inside.txt"
expect "M1 just past 20" fail "FAIL gm_id_m1 = 19.990" --log "$cases/m1_just_past.txt"
expect "M4 just past 20" fail "FAIL gm_id_m4 = 19.990" --log "$cases/m4_just_past.txt"
expect "least on M1" pass "least gm/ID on gm_id_m1" --log "$cases/m1_least.txt"
expect "least on M4" pass "least gm/ID on gm_id_m4" --log "$cases/m4_least.txt"
expect "M4 missing" fail "no value for gm_id_m4" --log "$cases/m4_missing.txt"
expect "garbled value" fail "is not a number" --log "$cases/garbled.txt"
expect "missing log" fail "no log" --log "$cases/no_such.txt"
expect "missing schematic" fail "no schematic" --schematic "$cases/no_such.spice"
exit $status
