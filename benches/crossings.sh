#!/usr/bin/env bash
# Bench runs at the crossings
set -euo pipefail
cd "$(dirname "$0")/.."

bench=${1:?usage: benches/crossings.sh BENCH NETLIST}
netlist=${2:?usage: benches/crossings.sh BENCH NETLIST}
[ -f "benches/$bench.sp" ] || { echo "no bench benches/$bench.sp"; exit 1; }
[ -f "$netlist" ] || { echo "no netlist $netlist"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }

# Crossings: name, process, temperature, supply
crossings=${CROSSINGS:-"ss_cold:ss:-40:1.08 ff_hot:ff:85:1.08 sf:sf:27:1.08 fs:fs:27:1.08"}
runs=${RUNS:-build/crossings}

status=0
for crossing in $crossings; do
    IFS=: read -r name process temperature supply <<< "$crossing"
    folder="$runs/$bench/$name"
    rm -rf "$folder"
    mkdir -p "$folder"

    # Write the deck with the kit's models in place of the bench's title
    {
        echo "* $bench at $name"
        echo ".lib \"\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" $process"
        echo ".temp $temperature"
        echo ".param vdd=$supply vddh=1.62"
        [ -z "${OPTIONS:-}" ] || echo "$OPTIONS"
        echo ".include \"$(realpath "$netlist")\""
        tail -n +2 "benches/$bench.sp"
    } > "$folder/deck.sp"

    # Run one thread and keep the figures
    if ! (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1); then
        echo "$name: ngspice failed, see $folder/run.log"
        status=1
        continue
    fi
    if grep -E -i -m 3 '^(error|.*simulation\(s\) aborted)' "$folder/run.log"; then
        echo "$name: errors in $folder/run.log"
        status=1
        continue
    fi
    echo "$name: $(grep -E '^[a-z_0-9]+ +=' "$folder/run.log" | awk '{printf "%s=%.4g ", $1, $3}')"
done
exit $status
