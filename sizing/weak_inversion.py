#!/usr/bin/env python3
# Weak-inversion check of M1 and M4

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import compare_bench

ROOT = Path(__file__).resolve().parent.parent
GM_ID_MIN = 20.0
DEVICES = ("gm_id_m1", "gm_id_m4")


class CheckError(Exception):
    pass


def parse(text):
    """gm/ID of M1 and M4 from the log; each must be printed once, as a number."""
    try:
        found = compare_bench.parse(text)
    except compare_bench.BenchError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise CheckError(f"the log holds no value for {', '.join(missing)}")
    return {name: found[name] for name in DEVICES}


def judge(values):
    """One line per device, and the device with the least gm/ID."""
    lines = []
    for name in DEVICES:
        passed = values[name] >= GM_ID_MIN
        lines.append(f"{'PASS' if passed else 'FAIL'} {name} = {values[name]:.3f} against {GM_ID_MIN:g}")
    least = min(DEVICES, key=lambda name: values[name])
    return lines, least, all(values[name] >= GM_ID_MIN for name in DEVICES)


def simulate(schematics):
    for schematic in schematics:
        if not Path(schematic).is_file():
            raise CheckError(f"no schematic {schematic}")
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    body = (ROOT / "sizing" / "weak_inversion.sp").read_text().split("\n", 1)[1]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text("* weak inversion at tt\n"
                        ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
                        ".temp 27\n"
                        + "".join(f".include \"{Path(schematic).resolve()}\"\n" for schematic in schematics)
                        + body)
        shutil.copy(ROOT / "benches" / "spiceinit", Path(folder) / ".spiceinit")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0 or re.search(r"(?mi)^error", done.stdout + done.stderr):
        raise CheckError(f"ngspice failed on {' '.join(schematics)}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold gm/ID of M1 and M4 at tt to 20 or more.")
    parser.add_argument("--schematic", nargs="+",
                        default=[str(ROOT / "cells" / "lna_ota.spice"), str(ROOT / "cells" / "lna_capacitors.spice"),
                                 str(ROOT / "cells" / "lna_autozero.spice"), str(ROOT / "cells" / "lna_channel.spice")])
    parser.add_argument("--log", help="a simulation log to read in place of a new run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.log:
            if not Path(arguments.log).is_file():
                raise CheckError(f"no log {arguments.log}")
            text = Path(arguments.log).read_text()
        else:
            print(f"run the operating point of {' '.join(arguments.schematic)} at tt")
            text = simulate(arguments.schematic)
        lines, least, passed = judge(parse(text))
    except (CheckError, subprocess.TimeoutExpired) as error:
        print(f"FAIL weak inversion: {error}")
        return 1
    print("\n".join(lines))
    print(f"least gm/ID on {least}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
