#!/usr/bin/env bash
# Bench runs at the crossings
set -euo pipefail
cd "$(dirname "$0")/.."

usage="usage: benches/crossings.sh BENCH NETLIST [NETLIST ...]"
bench=${1:?$usage}
shift
[ $# -gt 0 ] || { echo "$usage"; exit 1; }
[ -f "benches/$bench.sp" ] || { echo "no bench benches/$bench.sp"; exit 1; }
for netlist in "$@"; do
    [ -f "$netlist" ] || { echo "no netlist $netlist"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
models="$PDK_ROOT/sky130A/libs.tech/combined"
[ -d "$models/continuous" ] || { echo "no kit models under $models"; exit 1; }

# Crossings: name, process, temperature, supply and an optional resistor and capacitor corner
crossings=${CROSSINGS:-"ss_cold:ss:-40:1.08 ff_hot:ff:85:1.08 sf:sf:27:1.08 fs:fs:27:1.08"}
runs=${RUNS:-build/crossings}

status=0
for crossing in $crossings; do
    IFS=: read -r name process temperature supply passives <<< "$crossing"
    passives=${passives:-typical}
    case $passives in
        typical) parameters=nom ;;
        high|low) parameters=$passives ;;
        *) echo "$name: unknown capacitor corner $passives"; status=1; continue ;;
    esac
    high_side=1.62
    awk "BEGIN { exit !($supply >= 1.2) }" && high_side=1.8
    folder="$runs/$bench/$name"
    rm -rf "$folder"
    mkdir -p "$folder"

    # Write the deck with the kit's models in place of the bench's title
    {
        echo "* $bench at $name"
        echo ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
        echo ".include \"$models/continuous/parameters_fet_$process.spice\""
        echo ".include \"$models/continuous/parameters_res_$parameters.spice\""
        echo ".include \"$models/continuous/parameters_cap_$parameters.spice\""
        for part in global fet bjt diodes resistors capacitors; do
            echo ".include \"$models/continuous/models_$part.spice\""
        done
        echo ".include \"$models/corners/$process.spice\""
        echo ".include \"$models/corners/$process/specialized_cells.spice\""
        echo ".include \"$models/rescap/res_${passives}__cap_${passives}.spice\""
        echo ".include \"$models/rescap/res_${passives}__cap_${passives}__lin.spice\""
        echo ".temp $temperature"
        echo ".param vdd=$supply vddh=$high_side"
        [ -z "${OPTIONS:-}" ] || echo "$OPTIONS"
        for netlist in "$@"; do
            echo ".include \"$(realpath "$netlist")\""
        done
        tail -n +2 "benches/$bench.sp"
    } > "$folder/deck.sp"

    # Run one thread and keep the figures
    cp benches/spiceinit "$folder/.spiceinit"
    if ! (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1); then
        echo "$name: ngspice failed, see $folder/run.log"
        status=1
        continue
    fi
    if grep -E -i -m 3 '^(error[^_]|.*simulation\(s\) aborted)' "$folder/run.log"; then
        echo "$name: errors in $folder/run.log"
        status=1
        continue
    fi
    echo "$name: $(grep -E '^[a-z_0-9]+ +=' "$folder/run.log" | awk '{printf "%s=%.4g ", $1, $3}')"
done
exit $status
