#!/usr/bin/env python3
# Sizing code tests

import contextlib
import io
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
design, results = lna_sizing.choose(lna_sizing.load_devices(ROOT / "sizing" / "tables"))
missed = [text for figures in results.values() for text in lna_sizing.violations(figures)]
for kind, word in (("gm/ID of M1 and M4 at tt", "gm/ID"), ("headroom at every corner and crossing", " V across it"),
                   ("core current at every corner and crossing", "core current"),
                   ("supply current at every corner", "supply current"), ("loop gain at 4 MHz at ss_hot", "loop gain"),
                   ("open-loop gain at tt", "open-loop gain"), ("input impedance at every corner", "input impedance"),
                   ("leakage of M1, MP1 and M4 at ff_hot", " leaks "),
                   ("a place in the tables at every corner and crossing", "cannot place")):
    found = [text for text in missed if word in text]
    case(f"sized design meets {kind}", not found, "; ".join(found))

# Committed table against a fresh run
print("== committed sizes")
with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
    status = lna_sizing.main(["--tables", str(ROOT / "sizing" / "tables"), "--output", f"{folder}/sizes.tcl"])
    same = status == 0 and Path(f"{folder}/sizes.tcl").read_text() == (ROOT / "design" / "lna_sizes.tcl").read_text()
case("design/lna_sizes.tcl equals a fresh sizing run", same)

sys.exit(1 if failures else 0)
