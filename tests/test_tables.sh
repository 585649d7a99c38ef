#!/usr/bin/env bash
# gm/ID table check tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/tables
work=build/tests/tables
failed=0

# Indent check output so the driver does not count its lines as cases
show() {
    sed 's/^/    /' "$@"
}

report() {
    echo "$1 $2"
    [ "$1" = PASS ] || failed=1
}

rm -rf "$work"
mkdir -p "$work"

# Check the generated tables
echo "check sizing/tables"
python3 sizing/check_tables.py --tables sizing/tables > "$work/generated.log" 2>&1
status=$?
if [ "$status" -eq 0 ] && ! grep -q '^FAIL ' "$work/generated.log"; then
    show <(tail -n 1 "$work/generated.log")
    report PASS generated_tables
else
    show "$work/generated.log"
    report FAIL "generated_tables check exited with status $status"
fi

# Check each case, built from the generated tables with its own files laid over them
for case in "$cases"/*/; do
    case=${case%/}
    name=$(basename "$case")
    folder="$work/$name"
    log="$work/$name.log"
    echo "check case $name"

    patterns=$(grep -v '^$' "$case/expect" 2>/dev/null)
    if [ -z "$patterns" ]; then
        report FAIL "$name has no expected failures in $case/expect"
        continue
    fi
    mkdir -p "$folder"
    cp sizing/tables/*.csv "$folder"/
    for table in "$case"/*.csv; do
        [ -e "$table" ] && cp "$table" "$folder"/
    done
    if [ -f "$case/remove" ]; then
        while read -r table; do
            [ -n "$table" ] && rm -f "$folder/$table"
        done < "$case/remove"
    fi

    python3 sizing/check_tables.py --tables "$folder" > "$log" 2>&1
    status=$?

    # Require every expected failure and no other
    missing=$(while read -r pattern; do
        grep -q -E "$pattern" "$log" || echo "$pattern"
    done <<< "$patterns")
    unexpected=$(grep '^FAIL ' "$log" | grep -v -E -e "$patterns")
    if [ "$status" -ne 0 ] && [ -z "$missing" ] && [ -z "$unexpected" ]; then
        show <(grep '^FAIL ' "$log")
        report PASS "$name"
    else
        show "$log"
        [ -n "$missing" ] && show <(echo "$missing" | sed 's/^/expected and missing: /')
        [ -n "$unexpected" ] && show <(echo "$unexpected" | sed 's/^/not expected: /')
        report FAIL "$name check exited with status $status"
    fi
done

exit "$failed"
