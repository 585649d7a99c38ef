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
    base = {"corner": corner, "gm_id_m1": 21.0, "gm_id_m4": 22.0, "supply": 50e-6, "loop_gain": 4.0,
            "headroom": {"m1": 0.2, "m2": 0.2, "m3": 0.2, "m4": 0.2, "mp1": 0.2}}
    headroom = changes.pop("headroom", {})
    base.update(changes)
    base["headroom"] = {**base["headroom"], **headroom}
    return base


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
case("gm/ID of M1 at 19.99 fails", any("M1 gm/ID" in text for text in lna_sizing.violations(figures(gm_id_m1=19.99))))
case("gm/ID of M4 at 19.99 fails", any("M4 gm/ID" in text for text in lna_sizing.violations(figures(gm_id_m4=19.99))))
for device in ("m1", "m2", "m3", "m4", "mp1"):
    for corner in lna_sizing.CORNERS:
        inside = lna_sizing.violations(figures(corner, headroom={device: 0.151}))
        past = lna_sizing.violations(figures(corner, headroom={device: 0.149}))
        if device == "mp1" and corner not in lna_sizing.SIGNOFF_CORNERS:
            case(f"headroom of MP1 at the crossing {corner} is reported, not enforced", not inside and not past)
            continue
        case(f"headroom of {device.upper()} at {corner} just inside and just past 0.15 V",
             not inside and any(device.upper() in text for text in past))
case("supply current of 59.9 uA passes", not lna_sizing.violations(figures(supply=59.9e-6)))
case("supply current of 60.1 uA fails", any("supply current" in text for text in lna_sizing.violations(figures(supply=60.1e-6))))
case("loop gain of 3.31 at ss_hot passes", not lna_sizing.violations(figures("ss_hot", loop_gain=3.31)))
case("loop gain of 3.29 at ss_hot fails", any("loop gain" in text for text in lna_sizing.violations(figures("ss_hot", loop_gain=3.29))))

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
ok, text = sizing_fails(ROOT / "tests" / "cases" / "sizing" / "no_such_folder", "table missing")
case("missing table folder fails", ok, text)

# Sized design against every enforced limit
print("== sized design")
design, results = lna_sizing.choose(lna_sizing.load_devices(ROOT / "sizing" / "tables"))
missed = [text for figures in results.values() for text in lna_sizing.violations(figures)]
for kind, word in (("gm/ID of M1 and M4 at tt", "gm/ID"), ("headroom at every corner and crossing", " V across it"),
                   ("supply current at every corner", "supply current"), ("loop gain at 4 MHz at ss_hot", "loop gain"),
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
