#!/usr/bin/env bash
# Layout check tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/layout_check
work=build/tests/layout_check
cells=$work/cells
magic=${MAGIC:-magic}
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
passed=0
failed=0
rm -rf "$work"
mkdir -p "$cells"

fail() {
    echo "FAIL $1: $2"
    failed=$((failed + 1))
}

# Check the tools, whose absence fails every case below through its runs
command -v "$magic" > /dev/null || echo "    $magic is not on the PATH"
[ -f "$magicrc" ] || echo "    no Magic startup file at '$magicrc' (is PDK_ROOT set?)"

# Draw a test cell with its script into $cells, extra settings given as NAME=VALUE
draw() {
    local script=$1 cell=$2
    shift 2
    env CASE_OUTPUT="$cells" CASE_CELL="$cell" "$@" timeout 120 "$magic" -dnull -noconsole -rcfile "$magicrc" \
        "$cases/$script" < /dev/null > "$cells/$cell.log" 2>&1
    local got=$?
    if [ "$got" -ne 0 ] || [ ! -f "$cells/$cell.gds" ] || [ ! -f "$cells/$cell.spice" ]; then
        grep '^case:' "$cells/$cell.log" | sed 's/^/    /'
        echo "    drawing $cell with $script failed (exit $got), see $cells/$cell.log"
        return 1
    fi
    echo "    drew $cell with $script"
}

# Run the check on a cell and look for the line that names the outcome
expect() {
    local name=$1 want=$2 line=$3 cell=$4 layout=$5 netlist=$6 structures=$7
    local log="$work/${name// /_}.txt"
    CHECK_CELL=$cell CHECK_LAYOUT=$layout CHECK_NETLIST=$netlist CHECK_STRUCTURES=$structures CHECK_WORK="$work/check/$cell" \
        timeout 300 "$magic" -dnull -noconsole -rcfile "$magicrc" checks/layout_check.tcl < /dev/null > "$log" 2>&1
    local got=$?
    grep '^layout_check:' "$log" | sed 's/^/    /'
    local last verdict
    last=$(grep '^layout_check:' "$log" | tail -n 1)
    if [ "$last" = "layout_check: $cell: pass" ]; then
        verdict=pass
    elif [[ $last =~ ^layout_check:\ $cell:\ fail\ \([0-9]+\ problems?\)$ ]]; then
        verdict=fail
    else
        fail "$name" "the check ended without a pass or fail line (exit $got), see $log"
        return
    fi
    if { [ "$verdict" = pass ] && [ "$got" -ne 0 ]; } || { [ "$verdict" = fail ] && [ "$got" -eq 0 ]; }; then
        fail "$name" "the check printed $verdict but exited with $got"
    elif [ "$verdict" != "$want" ]; then
        fail "$name" "expected the check to $want, it gave $verdict (exit $got)"
    elif ! grep -qE -- "$line" "$log"; then
        fail "$name" "the check gave $verdict without '$line'"
    else
        echo "PASS $name"
        passed=$((passed + 1))
    fi
}

# Run a case on a cell drawn by its own script with the shared declarations
case_on() {
    local name=$1 want=$2 line=$3 script=$4 cell=$5
    shift 5
    if draw "$script" "$cell" "$@"; then
        expect "$name" "$want" "$line" "$cell" "$cells/$cell.gds" "$cells/$cell.spice" "$cases/structures.tcl"
    else
        fail "$name" "the test cell $cell could not be drawn"
    fi
}

# Pairs, rings and dummies
case_on "clean pair passes" pass "ring body: psubdiff on B closed around 4 devices" clean_pair.tcl clean_pair
case_on "missing dummy fails" fail "problem: dummies rows: the row .* has no dummy at its left end" \
    missing_dummy.tcl missing_dummy
case_on "dummy narrower than its finger fails" fail \
    "problem: dummies rows: the left dummy .* is W = 1\.500 um, L = 0\.500 um, unlike the W = 3\.000 um" \
    narrow_dummy.tcl narrow_dummy
case_on "ring with a gap fails" fail "problem: ring body has a gap: 4 devices of 4 can be reached" ring_gap.tcl ring_gap
case_on "deleted ring fails" fail "problem: ring body is missing" deleted_ring.tcl deleted_ring
case_on "off-centre pair fails" fail "problem: pair centroid is off centre by [0-9.]+ nm in x" off_centre.tcl off_centre
case_on "offset of one grid step passes" pass "pair centroid: .* offset 5\.0 nm in x and 0\.0 nm in y" \
    one_step.tcl one_step
case_on "offset of two grid steps fails" fail "problem: pair centroid is off centre by 10\.0 nm in x and 0\.0 nm in y" \
    two_steps.tcl two_steps
case_on "worst offset with the smaller one first" fail "worst centroid offset 10\.0 nm \(pair upper\)" \
    two_pairs.tcl small_offset_first "CASE_SHIFTS=0.01 0.02"
case_on "worst offset with the larger one first" fail "worst centroid offset 10\.0 nm \(pair lower\)" \
    two_pairs.tcl large_offset_first "CASE_SHIFTS=0.02 0.01"
case_on "nested rings pass" pass "ring inner: psubdiff on B inside ring outer closed around 4 devices" \
    nested_rings.tcl nested_rings
case_on "inner ring deleted inside an outer ring fails" fail "problem: ring inner is missing" \
    nested_rings.tcl inner_ring_deleted
case_on "rows in rings sharing a strip pass" pass "ring bands: psubdiff on B closed around 8 devices" \
    banded_rows.tcl banded_rows

# Known miss: with one ring declared over rows that share strips, as for the
# OTA core's bands, the rest of the ladder still encloses every row
case_on "shared strip removed under one declared ring fails" fail "problem: ring bands" \
    banded_rows.tcl shared_strip_removed

case_on "shared strip removed fails with a ring declared per row" fail "problem: ring lower is missing" \
    banded_rows.tcl banded_strip_removed
case_on "deep n-well enclosure passes" pass "ring body: psubdiff on PW inside ring well is closed" \
    enclosure.tcl enclosure
case_on "enclosure without its deep n-well fails" fail "problem: ring well: dnwell does not cover" \
    enclosure.tcl enclosure_without_dnwell
case_on "p-tap ring outside the n-tap ring fails" fail "problem: ring body is missing" \
    swapped_enclosure.tcl swapped_enclosure
case_on "capacitor unit inside a ring of dummy units passes" pass \
    "dummies ring: 8 dummy units on a 3 by 3 grid surround 1 active unit" cap_ring.tcl cap_ring
case_on "capacitor ring short of one dummy unit fails" fail \
    "problem: dummies ring: 1 active unit of 1 can be reached from outside the 7 dummy units" cap_ring.tcl cap_ring_gap
case_on "dummy ring of the 16:1 array passes" pass \
    "dummies ring: 28 dummy units on a 9 by 5 grid surround 17 active units" array_corner.tcl array_ring
case_on "deleted corner unit of an array's dummy ring fails" fail \
    "problem: dummies ring: 1 place on the edge of the 9 by 5 grid holds no dummy unit, the first at \(3\.090, 3\.250\) um" \
    array_corner.tcl array_corner_deleted

# Ports against the netlist
case_on "shorted ports fail" fail "problem: ports DA and DB are shorted" shorted_ports.tcl shorted_ports
clean=$cells/clean_pair
expect "netlist port without a label fails" fail "problem: port EN of the netlist has no label" \
    clean_pair "$clean.gds" "$cases/extra_port.spice" "$cases/structures.tcl"

# Pairs and mirrors on internal nets, named by labels that are not ports
case_on "pair on internal nets passes" pass \
    "pair centroid: \\{gate GA drain DA\\} 2 devices .* offset 0\\.0 nm in x and 0\\.0 nm in y" \
    internal_pair.tcl internal_pair "CASE_ORDER=A B B A"
case_on "pair with one finger swapped out of its order fails" fail "problem: pair centroid is off centre by" \
    internal_pair.tcl swapped_pair "CASE_ORDER=A B A B"
case_on "mirror on internal nets passes" pass \
    "mirror centroid: \\{gate GA drain DA\\} 3 devices .* offset 0\\.0 nm in x and 0\\.0 nm in y" \
    internal_pair.tcl internal_mirror "CASE_ORDER=A B A B A"
case_on "mirror missing a finger fails" fail "problem: mirror centroid has 2 and 2 fingers, not the declared 3 and 2" \
    internal_pair.tcl missing_finger "CASE_ORDER=A B - B A"
internal=$cells/internal_pair
expect "garbled finger counts fail" fail \
    "error: .*garbled_fingers\\.tcl:4: -fingers of pair centroid must be two positive counts" \
    internal_pair "$internal.gds" "$internal.spice" "$cases/garbled_fingers.tcl"
expect "internal net without a label fails" fail "error: unknown net DX" \
    internal_pair "$internal.gds" "$internal.spice" "$cases/unlabelled_net.tcl"

# Missing and garbled inputs
expect "missing layout fails" fail "error: no layout at $work/no_such.gds" \
    clean_pair "$work/no_such.gds" "$clean.spice" "$cases/structures.tcl"
printf 'This is not a GDS stream.\n' > "$work/garbled.gds"
expect "garbled layout fails" fail "error: .*garbled\.gds holds no cell clean_pair" \
    clean_pair "$work/garbled.gds" "$clean.spice" "$cases/structures.tcl"
expect "missing netlist fails" fail "error: no netlist at $work/no_such.spice" \
    clean_pair "$clean.gds" "$work/no_such.spice" "$cases/structures.tcl"
expect "missing declaration file fails" fail "error: no declaration file at $work/no_such.tcl" \
    clean_pair "$clean.gds" "$clean.spice" "$work/no_such.tcl"
if draw undeclared_pair.tcl undeclared_pair; then
    expect "cell without a declaration fails" fail "error: .*structures\.tcl: no declaration for cell undeclared_pair" \
        undeclared_pair "$cells/undeclared_pair.gds" "$cells/undeclared_pair.spice" "$cases/structures.tcl"
else
    fail "cell without a declaration fails" "the test cell undeclared_pair could not be drawn"
fi
expect "garbled declaration fails" fail "error: .*garbled\.tcl:3: unbalanced braces" \
    clean_pair "$clean.gds" "$clean.spice" "$cases/garbled.tcl"
expect "unknown structure kind fails" fail "error: .*unknown_kind\.tcl:5: unknown structure kind 'shield'" \
    clean_pair "$clean.gds" "$clean.spice" "$cases/unknown_kind.tcl"
expect "unknown net fails" fail "error: unknown net GX" \
    clean_pair "$clean.gds" "$clean.spice" "$cases/unknown_net.tcl"
expect "unknown layer fails" fail "error: .*unknown_layer\.tcl:4: unknown tap layer 'ndiff'" \
    clean_pair "$clean.gds" "$clean.spice" "$cases/unknown_layer.tcl"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
