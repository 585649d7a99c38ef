#!/usr/bin/env bash
# Monte Carlo yield check tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/yield
work=build/tests/yield
status=0

# Lay out the sample folders of a case file, whose "== path" lines start each file
expand() {
    local from=$1 into=$2
    mkdir -p "$into"
    awk -v into="$into" '
        /^== / { if (file) close(file); file = into "/" substr($0, 4); folder = file; sub(/\/[^\/]*$/, "", folder)
                 system("mkdir -p \"" folder "\""); next }
        { print > file }' "$from"
}

# Write total samples, the last failing ones below the gain row
generate() {
    local into=$1 total=$2 failing=$3
    awk -v into="$into" -v total="$total" -v failing="$failing" 'BEGIN {
        for (n = 1; n <= total; n++) {
            folder = into "/sample_" n
            system("mkdir -p \"" folder "\"")
            file = folder "/run.log"
            passed = n <= total - failing
            offset = (n % 7 - 3) * 0.4
            print "Note: Simulation executed from .control section" > file
            printf "gain_db = %.6e\n", passed ? 23.4 : 22.8 > file
            printf "error_mv = %.6e\n", offset < 0 ? -offset : offset > file
            printf "offset_mv = %.6e\n", offset > file
            printf "pass = %.6e\n", passed > file
            close(file)
        }
    }'
}

# Run the check and look for the line that names the outcome
expect() {
    local name=$1 want=$2 line=$3
    shift 3
    local log="$work/${name// /_}.txt"
    python3 checks/yield.py "$@" > "$log" 2>&1
    local got=$?
    sed 's/^/    /' "$log"
    if { { [ "$want" = pass ] && [ "$got" -eq 0 ]; } || { [ "$want" = fail ] && [ "$got" -ne 0 ]; }; } \
        && grep -qE -- "$line" "$log"; then
        echo "PASS $name"
    else
        echo "FAIL $name: expected the check to $want with '$line', exit $got"
        status=1
    fi
}

# Build every case folder
rm -rf "$work"
mkdir -p "$work/cases/empty"
for file in "$cases"/*.txt; do
    expand "$file" "$work/cases/$(basename "$file" .txt)"
done
generate "$work/cases/yield_19_of_20" 20 1
generate "$work/cases/yield_18_of_19" 19 1
generate "$work/cases/wilson_480_of_500" 500 20
folders=$work/cases
echo "built $(ls "$folders" | wc -l) case folders in $folders"

# Yield and sigma limits
expect "yield 19 of 20 meets 0.95" pass "^PASS yield 0\.9500 against at least 0\.95$" "$folders/yield_19_of_20" --min-yield 0.95
expect "yield 18 of 19 misses 0.95" fail "^FAIL yield 0\.9474 against at least 0\.95$" "$folders/yield_18_of_19" --min-yield 0.95
expect "yield 19 of 20 misses 0.99" fail "^FAIL yield 0\.9500 against at least 0\.99$" "$folders/yield_19_of_20" --min-yield 0.99
expect "sigma just under 3.5" pass "^PASS offset sigma 3\.4900 mV against at most 3\.5 mV$" "$folders/sigma_under"
expect "sigma at 3.5" pass "^PASS offset sigma 3\.5000 mV against at most 3\.5 mV$" "$folders/sigma_at_limit"
expect "sigma just over 3.5" fail "^FAIL offset sigma 3\.5100 mV against at most 3\.5 mV$" "$folders/sigma_over"
expect "sigma limit from the option" pass "^PASS offset sigma 3\.5100 mV against at most 3\.6 mV$" "$folders/sigma_over" --max-sigma 3.6

# Worst offset and least gain
expect "worst offset first" pass "^worst offset +4\.2000 +mV +sample 1$" "$folders/worst_first_least_last"
expect "least gain last" pass "^least gain +23\.1000 +dB +sample 3$" "$folders/worst_first_least_last"
expect "worst offset last" pass "^worst offset +4\.2000 +mV +sample 3$" "$folders/worst_last_least_first"
expect "least gain first" pass "^least gain +23\.1000 +dB +sample 1$" "$folders/worst_last_least_first"
expect "negative worst offset" pass "^worst offset +-3\.6000 +mV +sample 2$" "$folders/worst_negative"
expect "offset mean" pass "^offset mean +0\.1333 +mV$" "$folders/worst_negative"

# Wilson bounds of 480 of 500 at z = 1.959964, from p = 0.96, z^2 = 3.841459 and 1 + z^2/500 = 1.007683
low=$(awk 'BEGIN { printf "%.4f", (0.96 + 3.841459 / 1000) / 1.007683 - 1.959964 * sqrt(0.96 * 0.04 / 500 + 3.841459 / 1000000) / 1.007683 }')
high=$(awk 'BEGIN { printf "%.4f", (0.96 + 3.841459 / 1000) / 1.007683 + 1.959964 * sqrt(0.96 * 0.04 / 500 + 3.841459 / 1000000) / 1.007683 }')
echo "hand Wilson bounds of 480 of 500: $low to $high"
expect "wilson low of 480 of 500" pass "^wilson 95% low +${low//./\\.}$" "$folders/wilson_480_of_500" --min-yield 0.95
expect "wilson high of 480 of 500" pass "^wilson 95% high +${high//./\\.}$" "$folders/wilson_480_of_500" --min-yield 0.95
expect "progress of 500 samples" pass "^read 300 of 500 samples$" "$folders/wilson_480_of_500"
expect "wilson of 480 of 500 misses 0.99" fail "^FAIL yield 0\.9600 against at least 0\.99$" "$folders/wilson_480_of_500" --min-yield 0.99

# Sample order by number
expect "sample 10 after sample 9" pass "^failing samples: 9 10$" "$folders/ordering" --min-yield 0.8
expect "samples 1 to 10" pass "^reading samples 1 to 10 in " "$folders/ordering" --min-yield 0.8
expect "tie goes to the lower sample" pass "^worst offset +4\.0000 +mV +sample 9$" "$folders/ordering" --min-yield 0.8
expect "least gain on sample 10" pass "^least gain +22\.8000 +dB +sample 10$" "$folders/ordering" --min-yield 0.8
expect "extra lines ignored" pass "^PASS yield 1\.0000" "$folders/extra_lines"

# Missing and garbled inputs
expect "missing folder" fail "no_such: no such folder" "$folders/no_such"
expect "empty folder" fail "empty: no sample folders" "$folders/empty"
expect "sample without run.log" fail "sample_2/run.log: no run.log for sample 2" "$folders/no_run_log"
expect "log without pass" fail "sample_2/run.log: no line gives pass$" "$folders/missing_pass"
expect "garbled number" fail "sample_2/run.log:5: offset_mv is not a number: '2\.1x0000e\+00'" "$folders/garbled"
expect "pass of 0.5" fail "sample_2/run.log:6: pass is 0\.5, not 0 or 1" "$folders/half_pass"
expect "name printed twice" fail "sample_2/run.log:5: gain_db is printed again as 22\.9, line 2 gave 23\.5" "$folders/printed_twice"
expect "single sample" fail "only 1 sample, and the offset sigma needs two or more" "$folders/single"
expect "error unlike offset" fail "sample_2/run.log:4: error_mv 2\.1 is not the magnitude of offset_mv 1\.2" "$folders/error_mismatch"
expect "gap in the samples" fail "sample 2 is missing" "$folders/gap"
expect "sample number repeated" fail "sample 2 is also in" "$folders/repeated_sample"
expect "stray folder" fail "notes: not a sample folder" "$folders/stray_folder"
exit $status
