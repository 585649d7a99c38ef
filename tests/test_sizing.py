#!/usr/bin/env python3
# Sizing code tests

import contextlib
import io
import math
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import lna_sizing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
failures = 0


def case(name, condition, detail=""):
    global failures
    print(f"{'PASS' if condition else 'FAIL'} {name}{': ' + detail if detail else ''}")
    failures += not condition


def figures(corner="tt", **changes):
    """Figures that meet every limit, with some changed."""
    base = {"corner": corner, "gm_id_m1": 21.0, "gm_id_m4": 22.0, "supply": 50e-6, "core": 47e-6, "loop_gain": 4.0,
            "open_loop_db": 63.0, "input_impedance": 12e3, "current": 46e-6,
            "leakage": {"m1": 10e-6, "mp1": 0.5e-6, "m4": 1e-9},
            "headroom": {"m1": 0.2, "m2": 0.2, "m3": 0.2, "m4": 0.2, "mp1": 0.2}}
    headroom = changes.pop("headroom", {})
    leakage = changes.pop("leakage", {})
    base.update(changes)
    base["headroom"] = {**base["headroom"], **headroom}
    base["leakage"] = {**base["leakage"], **leakage}
    return base


def channel_figures(**changes):
    """Channel figures that meet every limit, with some changed."""
    return {"pseudo_resistance": 250e6, "short_settling": 7e-6, "amplifier_current": 0.4e-6, "tail_saturation": 0.09,
            "pair_offset": 1.6e-3, "window_threshold": 10.05e-3, "window_offset": 1.42e-3, **changes}


def said(text, found):
    return any(text in line for line in found)


def sizing_fails(tables, expected):
    """Run the sizing on a table folder and expect a failure that names the cause."""
    error = io.StringIO()
    with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stderr(error), contextlib.redirect_stdout(io.StringIO()):
        status = lna_sizing.main(["--tables", str(tables), "--output", f"{folder}/sizes.tcl"])
    text = error.getvalue()
    return status != 0 and expected in text, text.strip()


# Limits just inside and just past
print("== limits")
case("gm/ID of M1 at 20.01 passes", not lna_sizing.violations(figures(gm_id_m1=20.01)))
case("gm/ID of M1 at 19.99 fails", said("M1 gm/ID", lna_sizing.violations(figures(gm_id_m1=19.99))))
case("gm/ID of M4 at 19.99 fails", said("M4 gm/ID", lna_sizing.violations(figures(gm_id_m4=19.99))))
for device in ("m1", "m2", "m3", "m4", "mp1"):
    for corner in lna_sizing.CORNERS:
        inside = lna_sizing.violations(figures(corner, headroom={device: 0.151}))
        past = lna_sizing.violations(figures(corner, headroom={device: 0.149}))
        case(f"headroom of {device.upper()} at {corner} just inside and just past 0.15 V",
             not inside and said(device.upper(), past))
for corner in lna_sizing.CORNERS:
    case(f"core current at {corner} of 39.1 and 52.9 uA passes",
         not lna_sizing.violations(figures(corner, core=39.1e-6)) and not lna_sizing.violations(figures(corner, core=52.9e-6)))
    case(f"core current at {corner} of 38.9 and 53.1 uA fails",
         said("core current", lna_sizing.violations(figures(corner, core=38.9e-6)))
         and said("core current", lna_sizing.violations(figures(corner, core=53.1e-6))))
case("supply current of 59.9 uA passes", not lna_sizing.violations(figures(supply=59.9e-6)))
case("supply current of 60.1 uA fails", said("supply current", lna_sizing.violations(figures(supply=60.1e-6))))
case("input impedance of 10.01 kOhm at ss_hot passes", not lna_sizing.violations(figures("ss_hot", input_impedance=10.01e3)))
case("input impedance of 9.99 kOhm at ss_hot fails",
     said("input impedance", lna_sizing.violations(figures("ss_hot", input_impedance=9.99e3))))
case("loop gain of 3.31 at ss_hot passes", not lna_sizing.violations(figures("ss_hot", loop_gain=3.31)))
case("loop gain of 3.29 at ss_hot fails", said("loop gain", lna_sizing.violations(figures("ss_hot", loop_gain=3.29))))
case("open-loop gain of 60.1 dB at tt passes", not lna_sizing.violations(figures(open_loop_db=60.1)))
case("open-loop gain of 59.9 dB at tt fails", said("open-loop gain", lna_sizing.violations(figures(open_loop_db=59.9))))

# Leakage at ff 85 C, each device just inside and just past half its bias
print("== leakage")
bias = {"m1": 46e-6, "mp1": 46e-6 / lna_sizing.MIRROR_RATIO, "m4": 46e-6}
for device in ("m1", "mp1", "m4"):
    inside = lna_sizing.violations(figures("ff_hot", leakage={device: 0.49 * bias[device]}))
    past = lna_sizing.violations(figures("ff_hot", leakage={device: 0.51 * bias[device]}))
    case(f"leakage of {device.upper()} at 0.49 and 0.51 of its bias", not inside and said(f"{device.upper()} leaks", past))
case("leakage is judged at ff_hot only", not lna_sizing.violations(figures("tt", leakage={"m1": 0.9 * bias["m1"]})))
first = lna_sizing.leakage_shares(figures("ff_hot", leakage={"m1": 0.3 * bias["m1"], "mp1": 0.4 * bias["mp1"]}))
second = lna_sizing.leakage_shares(figures("ff_hot", leakage={"m1": 0.4 * bias["m1"], "mp1": 0.3 * bias["mp1"]}))
pick = lambda value: value
case("greatest leakage share found on MP1", lna_sizing.worst(first, pick, max)[0] == "mp1")
case("greatest leakage share found on M1", lna_sizing.worst(second, pick, max)[0] == "m1")
both = lna_sizing.violations(figures("ff_hot", leakage={"m1": 0.6 * bias["m1"], "mp1": 0.7 * bias["mp1"]}))
case("the worse of two leaking devices is named", said("MP1 leaks 0.70", both))

# Worst corner in both orders
print("== worst corner")
first = {"tt": {"value": 0.2}, "ss_hot": {"value": 0.1}}
second = {"tt": {"value": 0.1}, "ss_hot": {"value": 0.2}}
pick = lambda figures: figures["value"]
case("least value found in the second corner", lna_sizing.worst(first, pick) == ("ss_hot", 0.1))
case("least value found in the first corner", lna_sizing.worst(second, pick) == ("tt", 0.1))
case("greatest value found in the first corner", lna_sizing.worst(first, pick, max) == ("tt", 0.2))
case("greatest value found in the second corner", lna_sizing.worst(second, pick, max) == ("ss_hot", 0.2))
case("a crossing out of the tables is a violation", bool(lna_sizing.violations({"corner": "ff_hot", "error": "outside"})))

# Channel limits just inside and just past
print("== channel limits")
for name, inside, past, word, label in (("pseudo_resistance", 100.1e6, 99.9e6, "pseudo-resistor", "pseudo-resistor of 100.1 and 99.9 MOhm"),
                                        ("short_settling", 9.99e-6, 10.01e-6, "GP short", "GP short settling in 9.99 and 10.01 us"),
                                        ("amplifier_current", 0.499e-6, 0.501e-6, "amplifier current", "amplifier current of 0.499 and 0.501 uA"),
                                        ("tail_saturation", 0.099, 0.101, "tail saturation", "tail saturation edge of 0.099 and 0.101 V"),
                                        ("pair_offset", 1.649e-3, 1.651e-3, "pair offset", "pair offset sigma of 1.649 and 1.651 mV"),
                                        ("window_offset", 1.499e-3, 1.501e-3, "window comparator offset", "window offset sigma of 1.499 and 1.501 mV"),
                                        ("window_threshold", 10.499e-3, 10.501e-3, "window half-width", "window half-width of 10.499 and 10.501 mV"),
                                        ("window_threshold", 9.501e-3, 9.499e-3, "window half-width", "window half-width of 9.501 and 9.499 mV")):
    case(f"{label} just inside and just past",
         not lna_sizing.channel_violations(channel_figures(**{name: inside}))
         and said(word, lna_sizing.channel_violations(channel_figures(**{name: past}))))
both = lna_sizing.channel_violations(channel_figures(pair_offset=2e-3, short_settling=11e-6))
case("two missed channel limits are both named", said("pair offset", both) and said("GP short", both))

# Window comparator rules against hand figures
threshold = lna_sizing.window_threshold(27, 21)
case("window half-width of 27 and 21 fingers against 40 mV ln(27/21)", abs(threshold - 0.040 * 0.25131) < 1e-6,
     f"{threshold * 1e3:.4f} mV")
offset = lna_sizing.window_offset(27, 21)
case("window offset of 27 and 21 fingers of 5 um2 against 10.89 mV sqrt(1/135 + 1/105)",
     abs(offset - 10.89e-3 * 0.130120) < 1e-7, f"{offset * 1e3:.4f} mV")

# Channel rules against hand figures
print("== channel rules")
resistance = lna_sizing.pseudo_resistance(1e-9, 0.03, 8.0)
case("pseudo-resistor of 1 nA/um at L = 2, UT 30 mV, drawn 0.42/8 is 285.7 MOhm", abs(resistance - 285.714e6) < 0.01e6,
     f"{resistance / 1e6:.3f} MOhm")
time_constant, settling = lna_sizing.short_settling(1e-6, 1e-12, 0.55, 0.15)
case("short of 1 uA on 1 pF from 0.55 V has 0.15 us and settles in 1.152 us",
     abs(time_constant - 0.15e-6) < 1e-12 and abs(settling - (0.4e-6 + 0.15e-6 * math.log(150))) < 1e-12,
     f"{time_constant * 1e6:.4f} us, {settling * 1e6:.4f} us")
time_constant, settling = lna_sizing.short_settling(1e-6, 1e-12, 0.1, 0.15)
case("short from a step under the lowest drain bias settles with no slew",
     abs(settling - 0.15e-6 * math.log(100)) < 1e-12, f"{settling * 1e6:.4f} us")

# Fewest short fingers either side of the slot, one finger then two
per_finger = lna_sizing.short_settling(lna_sizing.SHORT_FINGER * 1e-7, 1e-12, 0.55, 0.15)[1]
edge = lna_sizing.SLOT / per_finger * 1e-12
case("one short finger when it settles just inside the slot", lna_sizing.short_count(1e-7, 0.999 * edge, 0.55, 0.15) == 1)
case("two short fingers when one settles just past the slot", lna_sizing.short_count(1e-7, 1.001 * edge, 0.55, 0.15) == 2)

# Fewest 5 um2 pair instances either side of the offset limit
least = lna_sizing.pair_offset(18)
case("pair offset of 18 instances is 1.6234 mV and of 17 is 1.6704 mV",
     abs(least - 1.6234e-3) < 1e-7 and abs(lna_sizing.pair_offset(17) - 1.6704e-3) < 1e-7,
     f"{least * 1e3:.4f} and {lna_sizing.pair_offset(17) * 1e3:.4f} mV")
case("pair count at 1.65 mV is 18", lna_sizing.pair_count() == 18)
case("pair count is 18 with the limit at 18 instances' offset", lna_sizing.pair_count(least) == 18)
case("pair count is 19 with the limit just under 18 instances' offset", lna_sizing.pair_count(least * 0.999) == 19)
case("pair count is 17 with the limit at 17 instances' offset", lna_sizing.pair_count(lna_sizing.pair_offset(17)) == 17)
case("amplifier sink of 3 fingers for a 0.1875 uA tail",
     lna_sizing.sink_fingers() == 3 and abs(lna_sizing.IBIAS * 3 / lna_sizing.SINK_DIODE_FINGERS - 0.1875e-6) < 1e-15)

# Missing and garbled tables
print("== tables")
with tempfile.TemporaryDirectory() as folder:
    for name in ("garbled", "no_generator", "bad_header", "short_row"):
        source = CASES / f"{name}.csv"
        copy = Path(folder) / name
        shutil.copytree(ROOT / "sizing" / "tables", copy)
        shutil.copy(source, copy / "pfet_tt_27.csv")
        expected = {"garbled": "not a number", "no_generator": "generator", "bad_header": "header", "short_row": "fields"}[name]
        ok, text = sizing_fails(copy, expected)
        case(f"{name} table fails with a clear message", ok, text)
    missing = Path(folder) / "missing"
    shutil.copytree(ROOT / "sizing" / "tables", missing)
    (missing / "nfet_ss_85.csv").unlink()
    ok, text = sizing_fails(missing, "table missing")
    case("missing table fails with a clear message", ok, text)

    # Leakage point of the input length missing, then garbled
    leaky = Path(folder) / "leakage"
    shutil.copytree(ROOT / "sizing" / "tables", leaky)
    table = leaky / "pfet_ff_85.csv"
    lines = table.read_text().splitlines()
    point = [index for index, line in enumerate(lines) if line.split(",")[:3] == ["0.5", "0.3", "0"]]
    case("the tables hold one leakage point of M1 at ff_hot", len(point) == 1)
    table.write_text("\n".join(lines[:point[0]] + lines[point[0] + 1:]) + "\n")
    ok, text = sizing_fails(leaky, "no leakage point")
    case("missing leakage point fails with a clear message", ok, text)
    fields = lines[point[0]].split(",")
    fields[3] = "leak"
    table.write_text("\n".join(lines[:point[0]] + [",".join(fields)] + lines[point[0] + 1:]) + "\n")
    ok, text = sizing_fails(leaky, "not a number")
    case("garbled leakage point fails with a clear message", ok, text)
ok, text = sizing_fails(ROOT / "tests" / "cases" / "sizing" / "no_such_folder", "table missing")
case("missing table folder fails", ok, text)

# Sized design against every enforced limit
print("== sized design")
devices = lna_sizing.load_devices(ROOT / "sizing" / "tables")
design, results = lna_sizing.choose(devices)
missed = [text for figures in results.values() for text in lna_sizing.violations(figures)]
for kind, word in (("gm/ID of M1 and M4 at tt", "gm/ID"), ("headroom at every corner and crossing", " V across it"),
                   ("core current at every corner and crossing", "core current"),
                   ("supply current at every corner", "supply current"), ("loop gain at 4 MHz at ss_hot", "loop gain"),
                   ("open-loop gain at tt", "open-loop gain"), ("input impedance at every corner", "input impedance"),
                   ("leakage of M1, MP1 and M4 at ff_hot", " leaks "),
                   ("a place in the tables at every corner and crossing", "cannot place")):
    found = [text for text in missed if word in text]
    case(f"sized design meets {kind}", not found, "; ".join(found))

# Sized channel against its limits
print("== sized channel")
channel, channel_found = lna_sizing.size_channel(devices, design, results)
missed = lna_sizing.channel_violations(channel_found)
case("sized channel meets every channel limit", not missed, "; ".join(missed))
case("pseudo-resistor length is at least the least the rule allows",
     channel["pseudo"]["l"] >= channel_found["pseudo_least_length"], f"{channel_found['pseudo_least_length']:.2f} um")

# Pseudo-resistor leakage point missing
with tempfile.TemporaryDirectory() as folder:
    leaky = Path(folder) / "narrow"
    shutil.copytree(ROOT / "sizing" / "tables", leaky)
    table = leaky / "pfet_narrow_ff_85.csv"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(line for line in lines if line.split(",")[:3] != ["2", "0.3", "0"]) + "\n")
    try:
        lna_sizing.size_channel(lna_sizing.load_devices(leaky), design, results)
        case("missing pseudo-resistor leakage point fails", False, "sized with no leakage point")
    except lna_sizing.TableError as error:
        case("missing pseudo-resistor leakage point fails", "no leakage point" in str(error), str(error))

# Channel sizes read back, and the core read from a table without them
print("== size table")
committed = ROOT / "design" / "lna_sizes.tcl"
case("channel sizes read back from design/lna_sizes.tcl", lna_sizing.read_channel(committed) == channel)
core_keys = ("l1", "m1_nf", "m2_l", "m2_nf", "m3_l", "m3_nf", "l4", "m4_nf", "mr_nf", "mpa_stack", "mna_stack",
             "cf_p", "cf_n", "unit_side")
case("core design read back from design/lna_sizes.tcl",
     lna_sizing.read_sizes(committed) == {key: design[key] for key in core_keys})
with tempfile.TemporaryDirectory() as folder:
    lines = committed.read_text().splitlines()
    core_only = Path(folder) / "core.tcl"
    core_only.write_text("\n".join(line for line in lines if not any(f"size({name}," in line for name in lna_sizing.CHANNEL_FIELDS)) + "\n")
    case("core design read from a table without channel sizes", lna_sizing.read_sizes(core_only) == lna_sizing.read_sizes(committed))
    for name, edit, expected in (("missing pair count", lambda line: None if "amplifier_pair,count" in line else line,
                                  "no size amplifier_pair,count"),
                                 ("fractional pair count", lambda line: line.replace("amplifier_pair,count) 18", "amplifier_pair,count) 17.5"),
                                  "amplifier_pair,count is not a whole number"),
                                 ("garbled short width", lambda line: line.replace("short,w) 5", "short,w) 5x"), "not a number")):
        broken = Path(folder) / "broken.tcl"
        broken.write_text("\n".join(line for line in map(edit, lines) if line is not None) + "\n")
        try:
            lna_sizing.read_channel(broken)
            case(f"{name} fails", False, "read without error")
        except lna_sizing.TableError as error:
            case(f"{name} fails", expected in str(error), str(error))

# Committed table against a fresh run
print("== committed sizes")
with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
    status = lna_sizing.main(["--tables", str(ROOT / "sizing" / "tables"), "--output", f"{folder}/sizes.tcl"])
    same = status == 0 and Path(f"{folder}/sizes.tcl").read_text() == (ROOT / "design" / "lna_sizes.tcl").read_text()
case("design/lna_sizes.tcl equals a fresh sizing run", same)

sys.exit(1 if failures else 0)
