#!/usr/bin/env bash
# Capacitor ratio bench against hand figures
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/capratio
work=build/tests/capratio
bench_log=${CAPRATIO_LOG:-}
coefficients=${PDK_ROOT:-}/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice
width=4.9
length=4.9
units_a=16
units_b=1
band=0.15
ratio_band=0.01
status=0
rm -rf "$work"
mkdir -p "$work"

fail() {
    echo "FAIL $1: $2"
    status=1
}

# Print the one value a log gives a name, failing on a missing, repeated or garbled number
figure() {
    local log=$1 name=$2 values
    [ -f "$log" ] || { echo "    no bench output $log"; return 1; }
    values=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log")
    if [ -z "$values" ]; then
        echo "    no value for $name in $log"
        return 1
    fi
    if [ "$(printf '%s\n' "$values" | wc -l)" -ne 1 ]; then
        echo "    $name is printed more than once in $log"
        return 1
    fi
    if ! [[ $values =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
        echo "    $name in $log is not a number: '$values'"
        return 1
    fi
    echo "$values"
}

# Accept a positive figure within a fraction of a positive reference
within() {
    awk -v figure="$1" -v reference="$2" -v fraction="$3" 'BEGIN {
        error = figure - reference
        if (error < 0) error = -error
        exit !(figure > 0 && reference > 0 && error <= fraction * reference) }'
}

# Print one comparison, and fail when it does not hold
compare() {
    local name=$1 figure=$2 reference=$3 fraction=$4 unit=${5:-}
    echo "    $name: $(printf '%.5g' "$figure")$unit against $(printf '%.5g' "$reference")$unit" \
        "($(awk -v figure="$figure" -v reference="$reference" 'BEGIN { printf "%+.2f%%", 100 * (figure / reference - 1) }')," \
        "limit $(awk -v fraction="$fraction" 'BEGIN { print 100 * fraction }')%)"
    within "$figure" "$reference" "$fraction" || { echo "    $name is outside its limit"; return 1; }
}

# Judge one bench output against the hand figures and against 16
judge() {
    local log=$1 c_a c_b ratio error_pct quotient
    echo "    judging $log"
    [ -n "$hand_a" ] && [ -n "$hand_b" ] || { echo "    no hand figure to judge against"; return 1; }
    c_a=$(figure "$log" c_a_ff) || { echo "$c_a"; return 1; }
    c_b=$(figure "$log" c_b_ff) || { echo "$c_b"; return 1; }
    ratio=$(figure "$log" ratio) || { echo "$ratio"; return 1; }
    error_pct=$(figure "$log" error_pct) || { echo "$error_pct"; return 1; }
    local result=0
    compare c_a_ff "$c_a" "$hand_a" "$band" " fF" || result=1
    compare c_b_ff "$c_b" "$hand_b" "$band" " fF" || result=1
    compare ratio "$ratio" "$units_a" "$ratio_band" || result=1

    # Check the bench's own arithmetic from the printed capacitances
    quotient=$(awk -v a="$c_a" -v b="$c_b" 'BEGIN { if (b != 0) printf "%.9g", a / b }')
    if [ -z "$quotient" ] || ! within "$ratio" "$quotient" 1e-4; then
        echo "    ratio $ratio is not c_a_ff / c_b_ff = ${quotient:-undefined}"
        result=1
    fi
    if ! awk -v error="$error_pct" -v quotient="${quotient:-0}" -v units="$units_a" 'BEGIN {
            expected = 100 * (quotient / units - 1)
            if (expected < 0) expected = -expected
            difference = error - expected
            if (difference < 0) difference = -difference
            exit !(quotient > 0 && difference <= 1e-3) }'; then
        echo "    error_pct $error_pct does not follow from c_a_ff / c_b_ff"
        result=1
    fi
    return $result
}

# Judge a bench output and check the outcome and the line that gives the cause
expect() {
    local name=$1 want=$2 cause=$3 log=$4
    local output="$work/${name// /_}.txt"
    judge "$log" > "$output" 2>&1
    local got=$?
    cat "$output"
    if { [ "$want" = pass ] && [ "$got" -eq 0 ]; } \
            || { [ "$want" = refuse ] && [ "$got" -ne 0 ] && grep -q -- "$cause" "$output"; }; then
        echo "PASS $name"
    else
        fail "$name" "expected the judge to $want${cause:+ on '$cause'}, exit $got"
    fi
}

# Show that a comparison refuses a figure that is scaled away from its reference
refuses() {
    local name=$1 figure=$2 reference=$3 fraction=$4
    if [ -z "$figure" ] || [ -z "$reference" ]; then
        fail "$name" "no figure to feed the comparison"
    elif within "$figure" "$reference" "$fraction"; then
        fail "$name" "the comparison accepts $(printf '%.5g' "$figure") against $(printf '%.5g' "$reference")"
    else
        echo "    $name: $(printf '%.5g' "$figure") against $(printf '%.5g' "$reference") is refused"
        echo "PASS $name"
    fi
}

# Scale a figure, leaving a missing one missing
scaled() {
    [ -n "$1" ] && awk -v value="$1" -v factor="$2" 'BEGIN { printf "%.9g", value * factor }'
}

# Work out the unit capacitance from the kit's area and perimeter coefficients. The combined models that
# signoff simulates give the same unit as an area coefficient with an edge bias, 51.0 fF against 51.7 fF here.
name="hand figures from camimc and cpmimc"
echo "    reading camimc and cpmimc from $coefficients"
hand_a=
hand_b=
read_coefficient() {
    awk -v key="$1" '{
        line = $0
        sub(/;.*/, "", line)
        gsub(/[+=]/, " ", line)
        count = split(line, words, " ")
        for (index_word = 1; index_word < count; index_word++) {
            if (words[index_word] == key) value = words[index_word + 1]
        }
    } END { print value }' "$coefficients"
}
number='^[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?$'
if ! command -v awk > /dev/null; then
    fail "$name" "awk is not on the PATH"
elif [ ! -f "$coefficients" ]; then
    fail "$name" "no model file at '$coefficients' (is PDK_ROOT set?)"
else
    area=$(read_coefficient camimc)
    perimeter=$(read_coefficient cpmimc)
    if ! [[ $area =~ $number ]] || ! [[ $perimeter =~ $number ]]; then
        fail "$name" "camimc '$area' or cpmimc '$perimeter' is not a number in $coefficients"
    else
        unit=$(awk -v area="$area" -v perimeter="$perimeter" -v unit_width="$width" -v unit_length="$length" \
            'BEGIN { printf "%.9g", (area * unit_width * unit_length + perimeter * 2 * (unit_width + unit_length)) * 1e15 }')
        hand_a=$(awk -v unit="$unit" -v count="$units_a" 'BEGIN { printf "%.9g", unit * count }')
        hand_b=$(awk -v unit="$unit" -v count="$units_b" 'BEGIN { printf "%.9g", unit * count }')
        echo "    camimc $area F/um2, cpmimc $perimeter F/um, $width x $length um unit of $(printf '%.4g' "$unit") fF"
        echo "    hand figures: $units_a units $(printf '%.5g' "$hand_a") fF, $units_b unit $(printf '%.5g' "$hand_b") fF"
        echo "PASS $name"
    fi
fi

# Run the bench at tt on the extracted array unless a log is given
if [ -z "$bench_log" ]; then
    bench_log=build/signoff/primitives.sim.capratio/spec/capratio/tt/run.log
    echo "    running signoff sim signoff/primitives.toml capratio --corner tt"
    rm -f "$bench_log"
    if ! signoff sim signoff/primitives.toml capratio --corner tt > "$work/sim.txt" 2>&1; then
        echo "    signoff sim failed, see $work/sim.txt"
    fi
fi

# Judge the bench output against the hand figures and against 16
expect "bench output agrees with the hand figures and with 16" pass "" "$bench_log"
c_a=$(figure "$bench_log" c_a_ff 2> /dev/null) || c_a=
c_b=$(figure "$bench_log" c_b_ff 2> /dev/null) || c_b=
ratio=$(figure "$bench_log" ratio 2> /dev/null) || ratio=

# Feed each comparison a doubled and a halved figure
refuses "c_a_ff comparison refuses a doubled figure" "$(scaled "$c_a" 2)" "$hand_a" "$band"
refuses "c_a_ff comparison refuses a halved figure" "$(scaled "$c_a" 0.5)" "$hand_a" "$band"
refuses "c_b_ff comparison refuses a doubled figure" "$(scaled "$c_b" 2)" "$hand_b" "$band"
refuses "c_b_ff comparison refuses a halved figure" "$(scaled "$c_b" 0.5)" "$hand_b" "$band"
refuses "ratio comparison refuses a ratio 2% high" "$(scaled "$ratio" 1.02)" "$units_a" "$ratio_band"
refuses "ratio comparison refuses a ratio 2% low" "$(scaled "$ratio" 0.98)" "$units_a" "$ratio_band"

# Feed the judge outputs that it must refuse
expect "doubled c_a_ff is refused" refuse "c_a_ff is outside its limit" "$cases/a_doubled.txt"
expect "halved c_b_ff is refused" refuse "c_b_ff is outside its limit" "$cases/b_halved.txt"
expect "missing bench output is refused" refuse "no bench output" "$cases/no_such.txt"
expect "output without c_b_ff is refused" refuse "no value for c_b_ff" "$cases/no_c_b.txt"
expect "garbled c_a_ff is refused" refuse "is not a number" "$cases/garbled.txt"
expect "c_a_ff printed twice is refused" refuse "printed more than once" "$cases/printed_twice.txt"
exit $status
