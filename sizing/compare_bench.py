#!/usr/bin/env python3
# Hand sizing against the ota bench

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import lna_sizing

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# Figure of the bench, figure of the sizing with its scale, and the allowed relative error
COMPARED = {
    "iota_ua": (lambda figures: figures["current"] * 1e6, 0.10),
    "gm_ms": (lambda figures: figures["gm"] * 1e3, 0.15),
    "cout_ff": (lambda figures: figures["output_parasitic"] * 1e15, 0.25),
    "vsd_m1": (lambda figures: figures["headroom"]["m1"], 0.25),
    "vds_m4": (lambda figures: figures["headroom"]["m4"], 0.25),
    "vsd_mp1": (lambda figures: figures["headroom"]["mp1"], 0.25),
    "loop_gain": (lambda figures: figures["loop_magnitude"], 0.25),
}
DECKS = ("ota", "loop_gain")


class BenchError(Exception):
    pass


def parse(text):
    """Figures printed as 'name = number'. A figure printed twice, or not as a number, is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value}") from None
        if name in found:
            raise BenchError(f"figure {name} is printed twice")
        found[name] = number
    return found


def compare(bench, sizing):
    """One line per compared figure, and whether all agree."""
    lines, agreed = [], True
    for name, (pick, tolerance) in COMPARED.items():
        if name not in bench:
            lines.append(f"FAIL {name}: the bench printed no value")
            agreed = False
            continue
        expected = pick(sizing)
        error = abs(bench[name] - expected) / abs(expected)
        passed = error <= tolerance
        agreed &= passed
        lines.append(f"{'PASS' if passed else 'FAIL'} {name}: bench {bench[name]:.4g}, sizing {expected:.4g}, "
                     f"{error * 100:.1f}% against {tolerance * 100:.0f}%")
    return lines, agreed


def run_bench(netlist, design):
    """Run the ota and loop_gain benches at tt on a netlist and return their logs, the loop with the sized
    channel capacitors."""
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    caps = lna_sizing.capacitors(design)
    values = {"vdd": 1.2, "cip": caps["input_p"], "cfp": caps["feedback_p"], "cin": caps["input_n"],
              "cfn": caps["feedback_n"], "load": lna_sizing.LOAD + lna_sizing.OUT_WIRING,
              "gate_wiring": lna_sizing.GATE_WIRING}
    parameters = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    logs = []
    for name in DECKS:
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / f"{name}.sp"
            body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
            deck.write_text(f"* {name} at tt\n"
                            ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
                            f".temp 27\n.param {parameters}\n.include \"{Path(netlist).resolve()}\"\n{body}")
            shutil.copy(ROOT / "benches" / "spiceinit", Path(folder) / ".spiceinit")
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600,
                                  env={**os.environ, "OMP_NUM_THREADS": "1"})
        if done.returncode != 0 or re.search(r"(?mi)^error", done.stdout + done.stderr):
            raise BenchError(f"ngspice failed on the {name} bench with {netlist}")
        logs.append(done.stdout)
    return "\n".join(logs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the hand sizing with the ota and loop_gain benches at tt.")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "lna_ota.spice"))
    parser.add_argument("--tables", default=str(ROOT / "sizing" / "tables"))
    parser.add_argument("--sizes", default=str(ROOT / "design" / "lna_sizes.tcl"))
    parser.add_argument("--log", help="a bench log to read in place of a new run")
    arguments = parser.parse_args(argv)
    try:
        devices = lna_sizing.load_devices(arguments.tables)
        design = lna_sizing.read_sizes(arguments.sizes)
        sizing = lna_sizing.evaluate(devices, design, "tt")
        sizing["output_parasitic"] = lna_sizing.DRAIN_PER_UM * (lna_sizing.widths(design)["m2"] + lna_sizing.widths(design)["m3"])
        if arguments.log:
            log = Path(arguments.log)
            if not log.is_file():
                raise BenchError(f"no bench log {log}")
            text = log.read_text()
        else:
            print(f"run the ota and loop_gain benches on {arguments.netlist}")
            text = run_bench(arguments.netlist, design)
        lines, agreed = compare(parse(text), sizing)
    except (BenchError, lna_sizing.TableError, lna_sizing.DesignError, subprocess.TimeoutExpired) as error:
        print(f"FAIL comparison: {error}")
        return 1
    print("\n".join(lines))
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
