#!/usr/bin/env bash
# Channel figures against hand estimates
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/channel
work=build/tests/channel
crossing=tt:tt:27:1.2
core=cells/lna_ota.spice
capacitors=cells/lna_capacitors.spice
channel=cells/lna_channel.spice
autozero=cells/lna_autozero.spice
models=${PDK_ROOT:-}/sky130A/libs.tech/combined/continuous/models_fet.spice
export OMP_NUM_THREADS=1
status=0
rm -rf "$work"
mkdir -p "$work"

fail() {
    echo "FAIL $1: $2"
    status=1
}

# Run a bench at tt through the crossings script, its log left in $work/NAME/BENCH/tt/run.log
simulate() {
    local name=$1 bench=$2
    shift 2
    echo "    $name: $bench on $*"
    CROSSINGS=$crossing RUNS="$work/$name" timeout "${limit:-300}" benches/crossings.sh "$bench" "$@" > "$work/$name.txt" 2>&1
    local got=$?
    sed 's/^/    /' "$work/$name.txt"
    [ "$got" -eq 0 ]
}

# Apply a deliberate-test-bug patch to a copy of the auto-zero cell in $work/NAME/cells
patched() {
    local name=$1 patch=$2
    mkdir -p "$work/$name/cells"
    cp "$autozero" "$work/$name/cells/lna_autozero.spice"
    if ! patch -s -p1 -d "$work/$name" < "$cases/$patch" > "$work/$name/patch.txt" 2>&1; then
        sed 's/^/    /' "$work/$name/patch.txt"
        return 1
    fi
    ! cmp -s "$autozero" "$work/$name/cells/lna_autozero.spice"
}

# Print the last value a log gives a name, failing on a missing or garbled number
figure() {
    local log=$1 name=$2 value
    [ -f "$log" ] || { echo "    no log $log" >&2; return 1; }
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$log")
    if [ -z "$value" ]; then
        echo "    no value for $name in $log" >&2
        return 1
    fi
    if ! [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
        echo "    $name in $log is not a number: '$value'" >&2
        return 1
    fi
    echo "$value"
}

# Accept a figure of its reference's sign that lies within a fraction of it
within() {
    awk -v figure="$1" -v reference="$2" -v fraction="$3" 'BEGIN {
        error = figure - reference
        if (error < 0) error = -error
        size = reference < 0 ? -reference : reference
        exit !(figure * reference > 0 && error <= fraction * size) }'
}

# Judge one comparison and print both figures
compare() {
    local name=$1 figure=$2 reference=$3 fraction=$4 unit=$5
    local off
    off=$(awk -v figure="$figure" -v reference="$reference" 'BEGIN {
        if (reference == 0) print "undefined"; else printf "%+.1f%%", 100 * (figure - reference) / (reference < 0 ? -reference : reference) }')
    echo "    $name: $(printf '%.4g' "$figure") $unit against $(printf '%.4g' "$reference") $unit ($off, limit $(awk -v fraction="$fraction" 'BEGIN { print 100 * fraction }')% and the same sign)"
    if within "$figure" "$reference" "$fraction"; then
        echo "PASS $name"
    else
        fail "$name" "$(printf '%.4g' "$figure") $unit is not within $(awk -v fraction="$fraction" 'BEGIN { print 100 * fraction }')% of $(printf '%.4g' "$reference") $unit with its sign"
    fi
}

# Show that a comparison rejects a value that is doubled, halved or of the other sign
rejects() {
    local name=$1 figure=$2 reference=$3 fraction=$4
    if [ -z "$figure" ] || [ -z "$reference" ]; then
        fail "$name" "no figure to feed the comparison"
    elif within "$figure" "$reference" "$fraction"; then
        fail "$name" "the comparison accepts $(printf '%.4g' "$figure") against $(printf '%.4g' "$reference")"
    else
        echo "    $name: $(printf '%.4g' "$figure") against $(printf '%.4g' "$reference") is refused"
        echo "PASS $name"
    fi
}

# Scale a figure, leaving a missing one missing
scaled() {
    [ -n "$1" ] && awk -v value="$1" -v factor="$2" 'BEGIN { printf "%.9g", value * factor }'
}

# Check the tools, whose absence fails every case below through its runs
command -v ngspice > /dev/null || echo "    ngspice is not on the PATH"
[ -f "$models" ] || echo "    no kit models at '$models' (is PDK_ROOT set?)"

# Auto-zero error against a planted amplifier offset
echo "    auto-zero error with a planted offset"
original_log=$work/original/az/tt/run.log
simulate original az "$core" "$capacitors" "$autozero" "$channel" || true
original_offset=$(figure "$original_log" offset_mv) || original_offset=
# The fine loop drives its SENSE filter's output, on the XMFP gates, to the XMFM gates, so OUT settles at VREF
# plus the planted source, less the share that the fine loop's DC gain of about 20 leaves.
plus_move=
for pair in plus:+5 minus:-5; do
    sign=${pair%%:*}
    planted=${pair#*:}
    name="auto-zero error follows a $planted mV offset"
    move=
    if ! patched "offset_$sign" "offset_${sign}_5mv.patch"; then
        fail "$name" "offset_${sign}_5mv.patch did not apply to a copy of $autozero"
    elif ! simulate "offset_$sign" az "$core" "$capacitors" "$work/offset_$sign/cells/lna_autozero.spice" "$channel"; then
        fail "$name" "the az run failed, see $work/offset_$sign/az/tt/run.log"
    elif [ -z "$original_offset" ]; then
        fail "$name" "the az run on $channel gave no offset_mv"
    elif offset=$(figure "$work/offset_$sign/az/tt/run.log" offset_mv); then
        move=$(awk -v patched="$offset" -v original="$original_offset" 'BEGIN { printf "%.9g", patched - original }')
        echo "    offset_mv $original_offset without and $offset with the planted $planted mV"
        compare "$name" "$move" "$planted" 0.10 mV
    else
        fail "$name" "the az run on the patched copy gave no offset_mv"
    fi
    [ $sign = plus ] && plus_move=$move
done
rejects "offset comparison refuses a doubled move" "$(scaled "$plus_move" 2)" 5 0.10
rejects "offset comparison refuses a move of the other sign" "$(scaled "$plus_move" -1)" 5 0.10

# Charge-injection step against the connect switch's charge
echo "    charge-injection step when AZH falls"

# Copy an az deck with the step, the op's gm and Cgg, and the capacitors measured, and run it
step_deck() {
    local name=$1 from=$2
    local folder=$work/$name
    mkdir -p "$folder"
    [ -f "$from" ] || { echo "    no deck $from"; return 1; }
    sed -e '/^tran /i\
save all @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xautozero.xmcon1.msky130_fd_pr__nfet_01v8_lvt[vth]' \
        -e '/^\.endc/i\
meas tran out_before find v(out) at=10.499u\
meas tran out_after find v(out) at=11.5u\
meas tran gn_before find v(xdut.gn) at=10.499u\
meas tran vddh_level find v(vddh) at=10.499u\
meas tran vth_connect find @m.xdut.xautozero.xmcon1.msky130_fd_pr__nfet_01v8_lvt[vth] at=10.4u\
meas tran gm_m1 find @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] at=11.5u\
meas tran gm_m4 find @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] at=11.5u\
meas tran cgg_m1 find @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[cgg] at=11.5u\
meas tran cgg_m4 find @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[cgg] at=11.5u\
let cap_cip = @c.xdut.xcapacitors.xcip.c1[capacitance]\
let cap_cfp = @c.xdut.xcapacitors.xcfp.c1[capacitance]\
let cap_cin = @c.xdut.xcapacitors.xcin.c1[capacitance]\
let cap_cfn = @c.xdut.xcapacitors.xcfn.c1[capacitance]\
let cap_coupling = @c.xdut.xautozero.xcfc.c1[capacitance]\
let step_mv = (out_after - out_before)*1e3\
print cap_cip cap_cfp cap_cin cap_cfn cap_coupling step_mv' "$from" > "$folder/deck.sp"
    echo "    $name: step deck from $from"
    cp benches/spiceinit "$folder/.spiceinit"
    (cd "$folder" && timeout 300 ngspice -b deck.sp > run.log 2>&1) || { echo "    ngspice failed, see $folder/run.log"; return 1; }
    if grep -E -i -q '^(error[^_]|.*simulation\(s\) aborted)' "$folder/run.log"; then
        grep -E -i -m 3 '^(error[^_]|.*simulation\(s\) aborted)' "$folder/run.log" | sed 's/^/    /'
        echo "    errors in $folder/run.log"
        return 1
    fi
}
name="charge step without the dummy against the hand estimate"
hand_step=
undummied_step=
dummy_step=
if ! patched no_dummy no_dummy.patch; then
    fail "$name" "no_dummy.patch did not apply to a copy of $autozero"
elif ! simulate no_dummy az "$core" "$capacitors" "$work/no_dummy/cells/lna_autozero.spice" "$channel" \
        || ! step_deck no_dummy_step "$work/no_dummy/az/tt/deck.sp"; then
    fail "$name" "the step run without the dummy failed"
else
    log=$work/no_dummy_step/run.log
    missing=0
    for key in step_mv gn_before vddh_level vth_connect gm_m1 gm_m4 cgg_m1 cgg_m4 cap_cip cap_cfp cap_cin cap_cfn cap_coupling; do
        value=$(figure "$log" $key) || { missing=1; continue; }
        printf -v "$key" '%s' "$value"
    done
    if [ "$missing" -ne 0 ]; then
        fail "$name" "the step run left figures out of $log"
    else
        undummied_step=$step_mv

        # Hand figure from the kit's gate oxide and overlap, and the op's gate capacitance and gm
        python3 - "$models" "$gn_before" "$vddh_level" "$vth_connect" "$gm_m1" "$gm_m4" "$cgg_m1" "$cgg_m4" \
            "$cap_cip" "$cap_cfp" "$cap_cin" "$cap_cfn" "$cap_coupling" > "$work/hand_step.txt" 2>&1 <<'EOF'
import re
import sys
from pathlib import Path

models = Path(sys.argv[1])
gn, vddh, vth, gm1, gm4, cgg1, cgg4, cip, cfp, cin, cfn, coupling = map(float, sys.argv[2:])
width, length, count = 0.42e-6, 0.35e-6, 2

# Find the nfet_01v8_lvt bin of a 0.42 x 0.35 um switch in the kit's continuous/models_fet.spice
found = None
for block in re.split(r"(?m)^\.model\s+", models.read_text())[1:]:
    name = block.split()[0]
    if not name.startswith("nlowvt_model."):
        continue
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", block))
    bounds = [float(fields[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
    if bounds[0] <= length * 1.0001 and length < bounds[1] and bounds[2] <= width * 1.0001 and width < bounds[3]:
        found = name, fields
        break
if found is None:
    sys.exit(f"no nlowvt_model bin for W = 0.42 um, L = 0.35 um in {models}")
name, fields = found

# Read toxe and cgso, whose divisor sw_func_tox_lv_ratio is 1 at tt where the oxide is nominal
tox = float(fields["toxe"])
overlap = float(re.search(r"[-+0-9.Ee]+", fields["cgso"]).group())
cox = 3.9 * 8.854e-12 / tox
print(f"{name} in {models}: toxe {tox * 1e9:.3f} nm, Cox {cox * 1e3:.3f} fF/um2, cgso {overlap * 1e9:.4f} fF/um")

# The gate falls in 2 ns, slowly against the switch's own time constant, so the channel charge of both connect
# switches divides as the capacitance on their two sides: GN, and FEEDBACK with the fine path's coupling unit.
# Their GN-side overlap reaches GN whole.
total_n = cin + cfn + cgg4
share = total_n / (total_n + coupling)
channel = count * width * length * cox * (vddh - gn - vth)
edge = count * overlap * width * vddh
charge = -(channel * share + edge)
print(f"VGS {vddh - gn:.3f} V, VT {vth:.3f} V from the op, channel {channel * 1e15:.3f} fC, {share:.3f} of it "
      f"to GN against {coupling * 1e15:.1f} fF on FEEDBACK, overlap {edge * 1e15:.3f} fC, {charge * 1e15:.3f} fC onto GN")

# CF_eff weighs the GP half by its share of the OTA's input, gm1 CFP/CtotP against gm4 CFN/CtotN
total_p = cip + cfp + cgg1
feedback = cfn + cfp * (gm1 / gm4) * (total_n / total_p)
print(f"CF_eff {feedback * 1e15:.1f} fF from the op (CF_n x 1.5 is {cfn * 1.5e15:.1f} fF)")
print(f"hand_step_mv = {-charge / feedback * 1e3:.6g}")
EOF
        got=$?
        sed 's/^/    /' "$work/hand_step.txt"
        if [ "$got" -ne 0 ] || ! hand_step=$(figure "$work/hand_step.txt" hand_step_mv); then
            hand_step=
            fail "$name" "the hand figure could not be worked out"
        else
            # Electrons on GN turn M4 down, so OUT rises until CFN brings GN back, and the hand step is positive.
            compare "$name" "$undummied_step" "$hand_step" 0.40 mV
        fi
    fi
fi

name="dummy shrinks the charge step"
if ! step_deck dummy_step "$work/original/az/tt/deck.sp"; then
    fail "$name" "the step run with the dummy failed"
elif ! dummy_step=$(figure "$work/dummy_step/run.log" step_mv); then
    dummy_step=
    fail "$name" "no step_mv in $work/dummy_step/run.log"
elif [ -z "$undummied_step" ]; then
    fail "$name" "no step without the dummy to hold it against"
else
    echo "    step $(printf '%.4g' "$dummy_step") mV with the dummy, $(printf '%.4g' "$undummied_step") mV without"
    if awk -v with="$dummy_step" -v without="$undummied_step" 'BEGIN { exit !(with * with < without * without) }'; then
        echo "PASS $name"
    else
        fail "$name" "$(printf '%.4g' "$dummy_step") mV with the dummy is not smaller than $(printf '%.4g' "$undummied_step") mV without"
    fi
fi
rejects "charge step comparison refuses a doubled step" "$(scaled "$undummied_step" 2)" "$hand_step" 0.40
rejects "charge step comparison refuses a halved step" "$(scaled "$undummied_step" 0.5)" "$hand_step" 0.40
rejects "charge step comparison refuses a step of the other sign" "$(scaled "$undummied_step" -1)" "$hand_step" 0.40

# Supply current against the sum of its branches
echo "    supply current and its branches"
branches_log=$work/branches/branches/tt/run.log
simulate branches branches "$core" "$capacitors" "$autozero" "$channel" || echo "    the branches run failed, see $branches_log"
branch_sum=
for phase in slot receive; do
    name="supply current equals its branches in the $phase"
    if idd=$(figure "$branches_log" "idd_${phase}_ua") && sum=$(figure "$branches_log" "branches_${phase}_ua"); then
        compare "$name" "$sum" "$idd" 0.01 uA
        [ $phase = slot ] && branch_sum=$sum && slot_idd=$idd
    else
        fail "$name" "no idd_${phase}_ua or branches_${phase}_ua in $branches_log"
    fi
done
# The az bench's slot current carries the filter clock's switching, which the static branches bench has not,
# so the two benches are compared in the receive, where the clock is stopped.
name="branches bench supply current agrees with the az bench"
if idd=$(figure "$branches_log" idd_receive_ua) && az_idd=$(figure "$original_log" idd_receive_ua); then
    compare "$name" "$idd" "$az_idd" 0.01 uA
else
    fail "$name" "no idd_receive_ua in $branches_log or $original_log"
fi
rejects "branch comparison refuses a doubled sum" "$(scaled "$branch_sum" 2)" "${slot_idd:-}" 0.01
rejects "branch comparison refuses a sum of the other sign" "$(scaled "$branch_sum" -1)" "${slot_idd:-}" 0.01

# Noise against the sizing estimate
echo "    input-referred noise"
name="noise against the sizing estimate"
noise_log=$work/noise/noise/tt/run.log
estimate=
simulated=
simulate noise noise "$core" "$capacitors" "$autozero" "$channel" || echo "    the noise run failed, see $noise_log"
python3 - > "$work/noise_estimate.txt" 2>&1 <<'EOF'
import sys
sys.path.insert(0, "sizing")
import lna_sizing as sizing

design = sizing.read_sizes("design/lna_sizes.tcl")
devices = sizing.load_devices("sizing/tables")
print(f"vn_estimate_nv = {sizing.evaluate(devices, design, 'tt')['noise'] * 1e9:.6g}")
EOF
got=$?
sed 's/^/    /' "$work/noise_estimate.txt"
if [ "$got" -ne 0 ] || ! estimate=$(figure "$work/noise_estimate.txt" vn_estimate_nv); then
    estimate=
    fail "$name" "the sizing gave no estimate at tt"
elif ! simulated=$(figure "$noise_log" vn_nv); then
    simulated=
    fail "$name" "no vn_nv in $noise_log"
else
    compare "$name" "$simulated" "$estimate" 0.30 nV/rtHz
fi
rejects "noise comparison refuses a doubled figure" "$(scaled "$simulated" 2)" "$estimate" 0.30
rejects "noise comparison refuses a figure of the other sign" "$(scaled "$simulated" -1)" "$estimate" 0.30

# Ring error against the coarse path's held ringing over the fine loop's DC gain. The coarse loop, a single
# pole at f_c, holds 16 x 10 mV x f_c / sqrt(f_c^2 + (4 MHz)^2) of the ringing on GN when it opens, and the
# fine loop leaves that over 1 + its DC gain at the end of the slot.
echo "    ring error against the hand-over error and the fine loop's DC gain"
name="ring error against the hand figure"
ring_log=$work/ring/ring/tt/run.log
loop_log=$work/loop/az_loop/tt/run.log
fine_log=$work/fine/fine_loop/tt/run.log
hand=
ring=
mkdir -p "$work/loop" "$work/fine"
sed -e 's/^\(\.subckt lna_channel .*\)$/\1 SENSE/' "$channel" > "$work/loop/lna_channel_open_loop.spice"
sed -e 's/^\(XMSEN OUT AZH\) SENSE /\1 SENSE_OPEN /' -e 's/^\(XMHIN\) SENSE /\1 SENSE_OPEN /' \
    "$autozero" > "$work/loop/lna_autozero_open_loop.spice"
sed -e 's/^\(\.subckt lna_channel .*\)$/\1 INJECTED/' -e 's/^\(XAUTOZERO .*\) lna_autozero$/\1 INJECTED lna_autozero/' \
    "$channel" > "$work/fine/lna_channel_injected.spice"
sed -e 's/^\(\.subckt lna_autozero .*\)$/\1 INJECTED/' -e 's/^\(XMFI2\) SENSE /\1 INJECTED /' \
    "$autozero" > "$work/fine/lna_autozero_injected.spice"
limit=1200 simulate ring ring "$core" "$capacitors" "$autozero" "$channel" || echo "    the ring run failed, see $ring_log"
simulate loop az_loop "$core" "$capacitors" "$work/loop/lna_autozero_open_loop.spice" \
    "$work/loop/lna_channel_open_loop.spice" || echo "    the loop run failed, see $loop_log"
limit=1200 simulate fine fine_loop "$core" "$capacitors" "$work/fine/lna_autozero_injected.spice" \
    "$work/fine/lna_channel_injected.spice" \
    || echo "    the fine loop run failed, see $fine_log"
if ! coarse=$(figure "$loop_log" unity_mhz); then
    fail "$name" "no unity_mhz in $loop_log"
elif ! gain=$(figure "$fine_log" dc_gain); then
    fail "$name" "no dc_gain in $fine_log"
elif ! ring=$(figure "$ring_log" error_mv); then
    ring=
    fail "$name" "no error_mv in $ring_log"
else
    held=$(awk -v coarse="$coarse" 'BEGIN { printf "%.9g", 16 * 10 * coarse / sqrt(coarse ^ 2 + 16) }')
    hand=$(awk -v held="$held" -v gain="$gain" 'BEGIN { printf "%.9g", held / (1 + gain) }')
    echo "    coarse loop at $coarse MHz holds $held mV, fine loop DC gain $gain leaves $hand mV"
    compare "$name" "$ring" "$hand" 0.40 mV
fi
rejects "ring comparison refuses a doubled figure" "$(scaled "$ring" 2)" "$hand" 0.40
rejects "ring comparison refuses a halved figure" "$(scaled "$ring" 0.5)" "$hand" 0.40
exit $status
