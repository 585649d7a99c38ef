#!/usr/bin/env bash
# Project test driver
set -u
cd "$(dirname "$0")/.."

tests=${TESTS:-tests}
pending=${PENDING:-signoff/pending}
logs=${LOGS:-build/tests}
passed=0
failed=0
listed=0
mkdir -p "$logs"
[ -f "$pending" ] || { echo "FAIL no list of open items at $pending"; echo "0 passed, 1 failed"; exit 1; }

# Read the own test cases listed as misses in the open items
misses="$logs/misses"
grep -E '^# miss \| ' "$pending" | awk -F' \\| ' '{ print $2 " | " $3 }' > "$misses"

# Run each test script and count its cases
for test in "$tests"/test_*; do
    [ -x "$test" ] || continue
    name=$(basename "$test")
    echo "== $name"
    log="$logs/$name.log"
    "$test" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}
    cases_passed=$(grep -c '^PASS ' "$log")
    cases_failed=0

    # Count failures, keeping listed misses apart
    while IFS= read -r line; do
        case_name=${line#FAIL }
        case_name=${case_name%%: *}
        if grep -Fxq "$name | $case_name" "$misses"; then
            echo "listed miss: $name | $case_name"
            listed=$((listed + 1))
        else
            cases_failed=$((cases_failed + 1))
        fi
    done < <(grep '^FAIL ' "$log")

    # Fail a listed miss that now passes, so its row is removed
    while IFS= read -r line; do
        case_name=${line#PASS }
        case_name=${case_name%%: *}
        if grep -Fxq "$name | $case_name" "$misses"; then
            echo "FAIL listed miss passes now, remove it from signoff/pending: $name | $case_name"
            cases_failed=$((cases_failed + 1))
        fi
    done < <(grep '^PASS ' "$log")
    if [ "$status" -ne 0 ] && ! grep -q '^FAIL ' "$log"; then
        echo "FAIL $name exited with status $status and named no failed case"
        cases_failed=1
    fi
    if ! grep -q -E '^(PASS|FAIL) ' "$log"; then
        echo "FAIL $name reported no case"
        cases_failed=1
    fi
    passed=$((passed + cases_passed))
    failed=$((failed + cases_failed))
done

echo "listed misses: $listed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
