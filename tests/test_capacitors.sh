#!/usr/bin/env bash
# Capacitor cell bench against hand figures
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/capacitors
work=build/tests/capacitors
sizes=design/lna_sizes.tcl
bench_log=${CAPACITORS_LOG:-}
bench_netlist=${CAPACITORS_NETLIST:-}
coefficients=${PDK_ROOT:-}/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice
band=0.15
ratio_band=0.005
coupling_band=0.01
coupling_floor=0.001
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

# Accept a coupling within a fraction of the netlist's sum, or within an absolute floor of it
near() {
    awk -v figure="$1" -v reference="$2" -v fraction="$3" -v floor="$4" 'BEGIN {
        error = figure - reference
        if (error < 0) error = -error
        allowed = fraction * reference
        if (allowed < floor) allowed = floor
        exit !(figure >= 0 && reference >= 0 && error <= allowed) }'
}

# Print one comparison, and fail when it does not hold
compare() {
    local name=$1 figure=$2 reference=$3 fraction=$4 unit=${5:-}
    echo "    $name: $(printf '%.5g' "$figure")$unit against $(printf '%.5g' "$reference")$unit" \
        "($(awk -v figure="$figure" -v reference="$reference" 'BEGIN { printf "%+.3f%%", 100 * (figure / reference - 1) }')," \
        "limit $(awk -v fraction="$fraction" 'BEGIN { print 100 * fraction }')%)"
    within "$figure" "$reference" "$fraction" || { echo "    $name is outside its limit"; return 1; }
}

# Sum the capacitors between two nets of a netlist, failing on a value that is not a plain number
coupling_of() {
    local netlist=$1 first=$2 second=$3
    [ -f "$netlist" ] || { echo "    no netlist $netlist"; return 1; }
    awk -v first="$first" -v second="$second" '
        toupper(substr($1, 1, 1)) == "C" && (($2 == first && $3 == second) || ($2 == second && $3 == first)) {
            if ($4 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { bad = $0; exit }
            total += $4
        }
        END {
            if (bad != "") { print "    capacitor value is not a number: " bad; exit 1 }
            printf "%.9g\n", total * 1e15
        }' "$netlist"
}

# Judge one bench output against the hand figures, against 16 and against the netlist's coupling
judge() {
    local log=$1 netlist=$2 name value result=0
    echo "    judging $log with $netlist"
    [ -n "$unit" ] || { echo "    no hand figure to judge against"; return 1; }
    for name in ci_p_ff cf_p_ff ci_n_ff cf_n_ff ratio_p ratio_n error_p_pct error_n_pct out_gp_ff out_gn_ff; do
        value=$(figure "$log" $name) || { echo "$value"; return 1; }
        printf -v "got_$name" '%s' "$value"
    done

    # Capacitances against the kit's unit
    compare ci_p_ff "$got_ci_p_ff" "$(awk -v u="$unit" -v n="$cip" 'BEGIN { print u * n }')" "$band" " fF" || result=1
    compare cf_p_ff "$got_cf_p_ff" "$(awk -v u="$unit" -v n="$cfp" 'BEGIN { print u * n }')" "$band" " fF" || result=1
    compare ci_n_ff "$got_ci_n_ff" "$(awk -v u="$unit" -v n="$cin" 'BEGIN { print u * n }')" "$band" " fF" || result=1
    compare cf_n_ff "$got_cf_n_ff" "$(awk -v u="$unit" -v n="$cfn" 'BEGIN { print u * n }')" "$band" " fF" || result=1

    # Ratios against 16, and the bench's own arithmetic
    local gate ratio error quotient input feedback
    for gate in p n; do
        ratio=got_ratio_$gate
        error=got_error_${gate}_pct
        compare "ratio_$gate" "${!ratio}" "$nominal" "$ratio_band" || result=1
        input=got_ci_${gate}_ff
        feedback=got_cf_${gate}_ff
        quotient=$(awk -v a="${!input}" -v b="${!feedback}" 'BEGIN { if (b != 0) printf "%.9g", a / b }')
        if [ -z "$quotient" ] || ! within "${!ratio}" "$quotient" 1e-4; then
            echo "    ratio_$gate ${!ratio} is not ci_${gate}_ff / cf_${gate}_ff = ${quotient:-undefined}"
            result=1
        elif ! awk -v error="${!error}" -v ratio="${!ratio}" -v nominal="$nominal" 'BEGIN {
                expected = 100 * (ratio / nominal - 1)
                if (expected < 0) expected = -expected
                difference = error - expected
                if (difference < 0) difference = -difference
                exit !(difference <= 1e-3) }'; then
            echo "    error_${gate}_pct ${!error} does not follow from ratio_$gate"
            result=1
        fi
    done

    # Coupling from OUT against the extracted capacitors, with its cost in gain
    local net figure_name reference
    for net in GP GN; do
        figure_name=got_out_$(echo "$net" | tr 'A-Z' 'a-z')_ff
        reference=$(coupling_of "$netlist" OUT "$net") || { echo "$reference"; return 1; }
        feedback=got_cf_$([ "$net" = GP ] && echo p || echo n)_ff
        echo "    OUT to $net: $(printf '%.4g' "${!figure_name}") fF simulated, $(printf '%.4g' "$reference") fF in the netlist" \
            "(limit $(awk -v f="$coupling_band" 'BEGIN { print 100 * f }')% or $coupling_floor fF)," \
            "$(awk -v c="${!figure_name}" -v cf="${!feedback}" 'BEGIN { printf "%.4f", 20 * log(1 + c / cf) / log(10) }') dB of gain"
        near "${!figure_name}" "$reference" "$coupling_band" "$coupling_floor" \
            || { echo "    OUT to $net is outside its limit"; result=1; }
    done
    return $result
}

# Judge a bench output and check the outcome and the line that gives the cause
expect() {
    local name=$1 want=$2 cause=$3 log=$4 netlist=$5
    local output="$work/${name// /_}.txt"
    judge "$log" "$netlist" > "$output" 2>&1
    local got=$?
    cat "$output"
    if { [ "$want" = pass ] && [ "$got" -eq 0 ]; } \
            || { [ "$want" = refuse ] && [ "$got" -ne 0 ] && grep -q -- "$cause" "$output"; }; then
        echo "PASS $name"
    else
        fail "$name" "expected the judge to $want${cause:+ on '$cause'}, exit $got"
    fi
}

# Show that a comparison refuses, or accepts, a figure scaled from its reference
scaled_case() {
    local name=$1 want=$2 figure=$3 reference=$4 fraction=$5
    if [ -z "$figure" ] || [ -z "$reference" ]; then
        fail "$name" "no figure to feed the comparison"
        return
    fi
    local got verdict
    if within "$figure" "$reference" "$fraction"; then
        got=accept
        verdict=accepted
    else
        got=refuse
        verdict=refused
    fi
    echo "    $name: $(printf '%.6g' "$figure") against $(printf '%.6g' "$reference") is $verdict"
    if [ "$got" = "$want" ]; then
        echo "PASS $name"
    else
        fail "$name" "the comparison should $want it"
    fi
}

# Scale a figure, leaving a missing one missing
scaled() {
    [ -n "$1" ] && awk -v value="$1" -v factor="$2" 'BEGIN { printf "%.9g", value * factor }'
}

# Unit counts from the size table
name="unit counts from the size table"
for key in cip cfp cin cfn; do
    value=$(sed -n "s/^set size($key,units) //p" "$sizes")
    [[ $value =~ ^[0-9]+$ ]] || value=
    printf -v "$key" '%s' "$value"
done
if [ -z "$cip" ] || [ -z "$cfp" ] || [ -z "$cin" ] || [ -z "$cfn" ]; then
    fail "$name" "no whole unit count for cip, cfp, cin and cfn in $sizes"
    nominal=
elif [ $((cip * cfn)) -ne $((cin * cfp)) ]; then
    fail "$name" "CI/CF differs between the gates ($cip/$cfp and $cin/$cfn)"
    nominal=
else
    nominal=$((cip / cfp))
    echo "    $cip and $cfp units on GP, $cin and $cfn on GN, CI/CF = $nominal"
    echo "PASS $name"
fi

# Work out the unit capacitance from the kit's area and perimeter coefficients, as tests/test_capratio.sh does
name="hand unit from camimc and cpmimc"
echo "    reading camimc and cpmimc from $coefficients"
unit=
width=$(sed -n 's/^set size(unit,w) //p' "$sizes")
length=$(sed -n 's/^set size(unit,l) //p' "$sizes")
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
if [ ! -f "$coefficients" ]; then
    fail "$name" "no model file at '$coefficients' (is PDK_ROOT set?)"
elif ! [[ $width =~ $number ]] || ! [[ $length =~ $number ]]; then
    fail "$name" "no unit side in $sizes"
else
    area=$(read_coefficient camimc)
    perimeter=$(read_coefficient cpmimc)
    if ! [[ $area =~ $number ]] || ! [[ $perimeter =~ $number ]]; then
        fail "$name" "camimc '$area' or cpmimc '$perimeter' is not a number in $coefficients"
    elif [ -z "$nominal" ]; then
        fail "$name" "no unit counts to scale the unit by"
    else
        unit=$(awk -v area="$area" -v perimeter="$perimeter" -v unit_width="$width" -v unit_length="$length" \
            'BEGIN { printf "%.9g", (area * unit_width * unit_length + perimeter * 2 * (unit_width + unit_length)) * 1e15 }')
        echo "    camimc $area F/um2, cpmimc $perimeter F/um, $width x $length um unit of $(printf '%.4g' "$unit") fF"
        echo "PASS $name"
    fi
fi

# Run the bench at tt on the extracted cell unless a log is given
if [ -z "$bench_log" ]; then
    bench_log=build/signoff/lna.sim.capacitors/spec/capacitors/tt/run.log
    echo "    running signoff sim signoff/lna.toml capacitors --corner tt"
    rm -f "$bench_log"
    if ! signoff sim signoff/lna.toml capacitors --corner tt > "$work/sim.txt" 2>&1; then
        echo "    signoff sim failed, see $work/sim.txt"
    fi
fi
[ -n "$bench_netlist" ] || bench_netlist=$(dirname "$bench_log")/cells.spice

# Judge the bench output
expect "bench output agrees with the hand figures, with 16 and with the netlist" pass "" "$bench_log" "$bench_netlist"
ratio_p=$(figure "$bench_log" ratio_p 2> /dev/null) || ratio_p=
cf_n=$(figure "$bench_log" cf_n_ff 2> /dev/null) || cf_n=

# Feed the comparisons figures just inside and just past their limits, and scaled ones
scaled_case "ratio of 16 x 1.004 is accepted" accept "$(scaled "$nominal" 1.004)" "$nominal" "$ratio_band"
scaled_case "ratio of 16 x 1.006 is refused" refuse "$(scaled "$nominal" 1.006)" "$nominal" "$ratio_band"
scaled_case "ratio of 16 x 0.994 is refused" refuse "$(scaled "$nominal" 0.994)" "$nominal" "$ratio_band"
scaled_case "bench ratio 0.6% high is refused" refuse "$(scaled "$ratio_p" 1.006)" "$nominal" "$ratio_band"
scaled_case "doubled cf_n_ff is refused" refuse "$(scaled "$cf_n" 2)" "$(scaled "$unit" "${cfn:-0}")" "$band"
scaled_case "halved cf_n_ff is refused" refuse "$(scaled "$cf_n" 0.5)" "$(scaled "$unit" "${cfn:-0}")" "$band"

# Feed the judge outputs that it must refuse, against a small netlist of known coupling
coupling=$cases/coupling.spice
expect "written output agrees" pass "" "$cases/good.txt" "$coupling"
expect "ratio 0.6% off 16 is refused" refuse "ratio_n is outside its limit" "$cases/ratio_past.txt" "$coupling"
expect "doubled cf_p_ff is refused" refuse "cf_p_ff is outside its limit" "$cases/cf_p_doubled.txt" "$coupling"
expect "ratio that does not follow is refused" refuse "ratio_p .* is not ci_p_ff / cf_p_ff" "$cases/ratio_wrong.txt" "$coupling"
expect "doubled OUT to GP coupling is refused" refuse "OUT to GP is outside its limit" "$cases/coupling_doubled.txt" "$coupling"
expect "OUT to GN coupling of 2 aF is refused" refuse "OUT to GN is outside its limit" "$cases/coupling_gn.txt" "$coupling"
expect "missing bench output is refused" refuse "no bench output" "$cases/no_such.txt" "$coupling"
expect "output without cf_n_ff is refused" refuse "no value for cf_n_ff" "$cases/no_cf_n.txt" "$coupling"
expect "garbled ci_p_ff is refused" refuse "is not a number" "$cases/garbled.txt" "$coupling"
expect "out_gp_ff printed twice is refused" refuse "printed more than once" "$cases/printed_twice.txt" "$coupling"
expect "missing netlist is refused" refuse "no netlist" "$cases/good.txt" "$cases/no_such.spice"
expect "garbled netlist capacitor is refused" refuse "capacitor value is not a number" "$cases/good.txt" "$cases/garbled.spice"
exit $status
