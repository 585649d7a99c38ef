#!/usr/bin/env bash
# Test driver cases
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/driver
status=0

# Run the driver on one case folder and compare its exit and count line
expect() {
    local folder=$1 want_exit=$2 want_line=$3
    local output exit_code
    output=$(TESTS="$cases/$folder" PENDING="$cases/$folder/pending" LOGS="build/tests/driver/$folder" tests/run_tests.sh 2>&1)
    exit_code=$?
    if [ "$exit_code" -eq "$want_exit" ] && echo "$output" | grep -Fxq "$want_line"; then
        echo "PASS driver on $folder exits $want_exit with '$want_line'"
    else
        echo "FAIL driver on $folder: exit $exit_code, last line '$(echo "$output" | tail -n 1)'"
        status=1
    fi
}

expect clean 0 "2 passed, 0 failed"
expect unlisted 1 "1 passed, 1 failed"
expect listed 0 "1 passed, 0 failed"
expect stale 1 "2 passed, 1 failed"
expect silent 1 "0 passed, 1 failed"
expect crash 1 "1 passed, 1 failed"

# Refuse a missing list of open items
output=$(TESTS="$cases/clean" PENDING="$cases/clean/no_such_file" LOGS=build/tests/driver/missing tests/run_tests.sh 2>&1)
if [ $? -ne 0 ] && echo "$output" | grep -q "no list of open items"; then
    echo "PASS driver fails without a list of open items"
else
    echo "FAIL driver ran without a list of open items"
    status=1
fi
exit $status
