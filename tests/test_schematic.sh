#!/usr/bin/env bash
# Schematic size check tests
set -u
cd "$(dirname "$0")/.."

work=build/tests/schematic
sizes=design/lna_sizes.tcl
channel=cells/lna_channel.spice
autozero=cells/lna_autozero.spice
capacitors=cells/lna_capacitors.spice
core=cells/lna_ota.spice
status=0
rm -rf "$work"
mkdir -p "$work"

# Run the check and look for the line that names the outcome
expect() {
    local name=$1 want=$2 line=$3
    shift 3
    local log="$work/${name// /_}.txt"
    python3 sizing/check_schematic.py "$@" > "$log" 2>&1
    local got=$?
    sed 's/^/    /' "$log"
    if { [ "$want" = pass ] && [ "$got" -eq 0 ]; } || { [ "$want" = fail ] && [ "$got" -ne 0 ]; } && grep -q -- "$line" "$log"; then
        echo "PASS $name"
    else
        echo "FAIL $name: expected the check to $want with '$line', exit $got"
        status=1
    fi
}

# Write a copy of a file edited by sed, so the cases follow the real files
edit() {
    local source=$1 copy=$2
    shift 2
    sed "$@" "$source" > "$work/$copy"
    if cmp -s "$source" "$work/$copy"; then
        echo "FAIL case $copy: the edit changed nothing in $source"
        status=1
    fi
}

# Read the pair's size from the table, so the cases follow it
pair=$(sed -n 's/^set size(amplifier_pair,count) //p' "$sizes")
pair_length=$(sed -n 's/^set size(amplifier_pair,l) //p' "$sizes")
if ! [[ "$pair" =~ ^[0-9]+$ && "$pair_length" =~ ^[0-9.]+$ ]]; then
    echo "FAIL pair size: no whole amplifier_pair count and length in $sizes"
    exit 1
fi
pole_length=$(sed -n 's/^set size(pole_n,l) //p' "$sizes")
if ! [[ "$pole_length" =~ ^[0-9.]+$ ]]; then
    echo "FAIL pole size: no pole_n length in $sizes"
    exit 1
fi
fine_pair=$(sed -n 's/^set size(fine_pair,count) //p' "$sizes")
store=$(sed -n 's/^set size(filter_store,units) //p' "$sizes")
if ! [[ "$fine_pair" =~ ^[0-9]+$ && "$store" =~ ^[0-9]+$ ]]; then
    echo "FAIL loop sizes: no whole fine_pair count and filter_store units in $sizes"
    exit 1
fi
side=$(sed -n 's/^set size(unit,w) //p' "$sizes")
if ! [[ "$side" =~ ^[0-9.]+$ ]]; then
    echo "FAIL unit size: no unit side in $sizes"
    exit 1
fi
wide=$(awk -v side="$side" 'BEGIN { print side + 0.05 }')

edit "$autozero" extra_pair.spice -e "s/^XMAP$pair \\(.*\\)\$/XMAP$pair \\1\\nXMAP$((pair + 1)) \\1/"
edit "$autozero" pair_missing.spice -e '/^XMAP5 /d'
edit "$autozero" width_off.spice -e 's/^\(XMAM3 .*\) W=5 /\1 W=5.01 /'
edit "$capacitors" unit_short.spice -e 's/^\(XCIP .*\) m=48$/\1 m=47/'
edit "$autozero" garbled.spice -e "s/^\\(XMAP3 .*\\) L=$pair_length\$/\\1 L=${pair_length}x/"
edit "$autozero" continued.spice -e "s/^\\(XMAP1 .*_lvt\\) \\(W=5 L=$pair_length\\)\$/\\1\\n* pair device split over two lines\\n+ \\2 \$ width and length/"
edit "$autozero" named_twice.spice -e '/^XMAP5 /d' -e 's/^\(XMAP3 .*\)$/\1\n\1/'
edit "$autozero" stray_device.spice -e 's/^\(XMAL2 \(.*\)\)$/\1\nXMX1 \2/'
edit "$capacitors" pole_long.spice -e "s/^\\(XMPOLEN2 .*\\) L=$pole_length\$/\\1 L=1.5/"
edit "$capacitors" dummy_wide.spice -e "s/^\\(XCD7 .*\\) W=$side /\\1 W=$wide /"
edit "$capacitors" dummy_split.spice -e 's/^XCD7 VSS VSS /XCD7 VSS IN /'
edit "$capacitors" dummy_stray.spice -e "s/^\\(XCD7 .*\\)\$/\\1\\nXCX1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=$side L=$side/"
edit "$channel" no_capacitors.spice -e '/^XCAPACITORS /d'
edit "$channel" capacitors_twice.spice -e 's/^\(XCAPACITORS\) \(.*\)$/\1 \2\nXCAPACITORS2 \2/'
edit "$channel" no_autozero.spice -e '/^XAUTOZERO /d'
edit "$channel" autozero_twice.spice -e 's/^\(XAUTOZERO\) \(.*\)$/\1 \2\nXAUTOZERO2 \2/'
edit "$channel" channel_device.spice -e 's/^\(XAUTOZERO .*\)$/\1\nXMPR3 GP PSEUDO PSEUDO PSEUDO sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8/'
edit "$core" input_off.spice -e 's/^\(XM1 .*\) m=600$/\1 m=599/'
edit "$core" stack_short.spice -e '/^XMNA11 /d' -e 's/^XMNA10 NA9 VCASN NA10 /XMNA10 NA9 VCASN VSS /'
edit "$core" decap_missing.spice -e '/^XCP4 /d'
edit "$autozero" degeneration_long.spice -e 's/^\(XMCD2 .*\) L=15$/\1 L=15.5/'
edit "$autozero" fine_tail_narrow.spice -e 's/^\(XMFT1 .*\) W=7.5 /\1 W=7.4 /'
edit "$autozero" reference_finger_short.spice -e 's/^\(XMRP .*\) m=8$/\1 m=7/'
edit "$autozero" short_guard_missing.spice -e '/^XMSH2 /d'
edit "$autozero" store_short.spice -e "s/^\\(XCFS2 .*\\) m=$store\$/\\1 m=$((store - 1))/"
edit "$autozero" store_over.spice -e "s/^\\(XCRS2 .*\\) m=$store\$/\\1 m=$((store + 1))/"
edit "$autozero" sample_wide.spice -e 's/^\(XCFS1 .*\) W=4.9 /\1 W=4.95 /'
edit "$autozero" fine_pair_missing.spice -e '/^XMFM7 /d'
edit "$autozero" clock_gate_extra.spice -e 's/^\(XMGBN3 \(.*\)\)$/\1\nXMGBN4 \2/'
edit "$sizes" unit_moved.tcl -e "s/^set size(unit,\\([wl]\\)) $side\$/set size(unit,\\1) 5.2/"
edit "$sizes" no_loop_unit.tcl -e '/^set size(loop_unit,w) /d'
edit "$sizes" no_pair_count.tcl -e '/^set size(amplifier_pair,count) /d'
edit "$sizes" garbled.tcl -e 's/^set size(amplifier_pair,w) 5$/set size(amplifier_pair,w) 5x/'
edit "$sizes" unmapped.tcl -e '$ a set size(comparator,w) 1'

expect "real files" pass "schematic holds every size of the table"
expect "real pair sizes" pass "PASS amplifier_pair: schematic XMAP $pair x W 5 L $pair_length"
expect "pair instance missing" fail "FAIL amplifier_pair: XMAP has $((pair - 1)) instances against $pair" --autozero "$work/pair_missing.spice"
expect "pair width 5.01" fail "FAIL amplifier_pair: XMAM3 W 5.01 against 5" --autozero "$work/width_off.spice"
expect "extra pair instance" fail "FAIL amplifier_pair: XMAP has $((pair + 1)) instances against $pair" --autozero "$work/extra_pair.spice"
expect "pair instance named twice" fail "XMAP3 (amplifier_pair) is named twice" --autozero "$work/named_twice.spice"
expect "device of no key" fail "FAIL unlisted: XMX1" --autozero "$work/stray_device.spice"
expect "input capacitor one unit short" fail "FAIL cip: XCIP holds 47 units against 48" --capacitors "$work/unit_short.spice"
expect "real dummy units" pass "PASS dummy units: 49 units of the unit's side, both plates on VSS"
expect "dummy unit 0.05 um wider than the unit" fail "FAIL dummy units: XCD7 W $wide L $side against $side x $side" --capacitors "$work/dummy_wide.spice"
expect "dummy unit across two nets" fail "FAIL dummy units: XCD7 has its plates on VSS and IN" --capacitors "$work/dummy_split.spice"
expect "unit of no key in the capacitors" fail "FAIL unlisted: XCX1" --capacitors "$work/dummy_stray.spice"
expect "channel without the capacitors" fail "FAIL lna_capacitors: .* calls it 0 times, not once" --schematic "$work/no_capacitors.spice"
expect "channel with the capacitors twice" fail "FAIL lna_capacitors: .* calls it 2 times, not once" --schematic "$work/capacitors_twice.spice"
expect "channel without the auto-zero cell" fail "FAIL lna_autozero: .* calls it 0 times, not once" --schematic "$work/no_autozero.spice"
expect "channel with the auto-zero cell twice" fail "FAIL lna_autozero: .* calls it 2 times, not once" --schematic "$work/autozero_twice.spice"
expect "device written in the channel" fail "FAIL unlisted: XMPR3 at .*channel_device.spice:" --schematic "$work/channel_device.spice"
expect "garbled schematic line" fail "XMAP3 (amplifier_pair) l is not a number" --autozero "$work/garbled.spice"
expect "continuation and comments" pass "PASS amplifier_pair: schematic XMAP $pair x W 5 L $pair_length" --autozero "$work/continued.spice"
expect "second GN-side pole resistor longer than the table" fail "FAIL pole_n: XMPOLEN2 L 1.5 against $pole_length" --capacitors "$work/pole_long.spice"
expect "M1 one finger short" fail "FAIL m1: XM1 W x m 2995 against 3000" --core "$work/input_off.spice"
expect "VCASN stack one short" fail "FAIL mna: XMNA has 10 instances against 11" --core "$work/stack_short.spice"
expect "VCASP decap one unit short" fail "FAIL decap: XCP holds 3 units against 4" --core "$work/decap_missing.spice"
expect "coarse degeneration 15.5 um long" fail "FAIL coarse_degeneration: XMCD2 L 15.5 against 15" --autozero "$work/degeneration_long.spice"
expect "fine tail 7.4 um wide" fail "FAIL fine_tail: XMFT1 W 7.4 against 7.5" --autozero "$work/fine_tail_narrow.spice"
expect "reference inverter one finger short" fail "FAIL reference: XMRP W x m 7 against 8" --autozero "$work/reference_finger_short.spice"
expect "GP short without its series guard" fail "FAIL short: XMSH has 1 instances against 2" --autozero "$work/short_guard_missing.spice"
expect "filter store one unit short" fail "FAIL filter_store: XCFS2 holds $((store - 1)) units against $store" --autozero "$work/store_short.spice"
expect "reference filter store one unit over" fail "FAIL filter_store: XCRS2 holds $((store + 1)) units against $store" --autozero "$work/store_over.spice"
expect "filter sample unit 4.95 um wide" fail "FAIL filter_sample: XCFS1 W 4.95 against 4.9" --autozero "$work/sample_wide.spice"
expect "fine pair instance missing" fail "FAIL fine_pair: XMFM has $((fine_pair - 1)) instances against $fine_pair" --autozero "$work/fine_pair_missing.spice"
expect "extra clock gate device" fail "FAIL clock_gate: XMGBN has 4 instances against 3" --autozero "$work/clock_gate_extra.spice"
expect "loop units keep their side when the unit moves" fail "PASS fine_integrator: schematic XCFI 1 x W 4.9 L 4.9 m 8" --sizes "$work/unit_moved.tcl"
expect "channel units follow the unit when it moves" fail "FAIL cip: XCIP W $side against 5.2" --sizes "$work/unit_moved.tcl"
expect "missing loop unit side" fail "FAIL filter_sample: no size loop_unit,w" --sizes "$work/no_loop_unit.tcl"
expect "missing table" fail "no size table" --sizes "$work/no_such.tcl"
expect "missing pair count" fail "FAIL amplifier_pair: no size amplifier_pair,count" --sizes "$work/no_pair_count.tcl"
expect "garbled table line" fail "not a size line: set size(amplifier_pair,w) 5x" --sizes "$work/garbled.tcl"
expect "table key of no prefix" fail "FAIL comparator: the table sizes it" --sizes "$work/unmapped.tcl"
expect "missing schematic" fail "no schematic" --schematic "$work/no_such.spice"
expect "missing core" fail "no schematic" --core "$work/no_such.spice"
expect "missing capacitors" fail "no schematic" --capacitors "$work/no_such.spice"
expect "missing auto-zero cell" fail "no schematic" --autozero "$work/no_such.spice"
exit $status
