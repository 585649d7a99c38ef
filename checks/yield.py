#!/usr/bin/env python3
# Monte Carlo yield of the channel

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

NAMES = ("pass", "offset_mv", "error_mv", "gain_db")
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
SAMPLE = re.compile(r"(?:^|_)sample_(\d+)$")
Z = 1.959964
PROGRESS_STEP = 100
FAILING_SHOWN = 20


class YieldError(Exception):
    pass


def read_log(path):
    """The four figures of one sample, each given as a number on a 'name = value' line."""
    values, first_line = {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, text = match.groups()
        if not NUMBER.match(text):
            raise YieldError(f"{path}:{number}: {name} is not a number: {text!r}")
        value = float(text)
        if name in values and value != values[name]:
            raise YieldError(f"{path}:{number}: {name} is printed again as {value:g}, "
                             f"line {first_line[name]} gave {values[name]:g}")
        values.setdefault(name, value)
        first_line.setdefault(name, number)

    # Check what was found
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise YieldError(f"{path}: no line gives {', '.join(missing)}")
    if values["pass"] not in (0.0, 1.0):
        raise YieldError(f"{path}:{first_line['pass']}: pass is {values['pass']:g}, not 0 or 1")

    # The bench prints the error as the magnitude of the offset, so a disagreement means a garbled log.
    if not math.isclose(values["error_mv"], abs(values["offset_mv"]), rel_tol=1e-6, abs_tol=1e-9):
        raise YieldError(f"{path}:{first_line['error_mv']}: error_mv {values['error_mv']:g} is not "
                         f"the magnitude of offset_mv {values['offset_mv']:g}")
    return values


def find_samples(folder):
    """Sample folders by number, which must run on without a gap or a repeat."""
    if not folder.is_dir():
        raise YieldError(f"{folder}: no such folder")
    samples = {}
    for entry in folder.iterdir():
        match = SAMPLE.search(entry.name)
        if not entry.is_dir() or not match:
            raise YieldError(f"{entry}: not a sample folder")
        number = int(match.group(1))
        if number in samples:
            raise YieldError(f"{entry}: sample {number} is also in {samples[number]}")
        samples[number] = entry
    if not samples:
        raise YieldError(f"{folder}: no sample folders")
    numbers = sorted(samples)
    for before, after in zip(numbers, numbers[1:]):
        if after == before + 2:
            raise YieldError(f"{folder}: sample {before + 1} is missing")
        if after > before + 2:
            raise YieldError(f"{folder}: samples {before + 1} to {after - 1} are missing")
    return [(number, samples[number]) for number in numbers]


def read_samples(folder):
    samples = find_samples(folder)
    print(f"reading samples {samples[0][0]} to {samples[-1][0]} in {folder}", flush=True)
    results = []
    for count, (number, path) in enumerate(samples, 1):
        log = path / "run.log"
        if not log.is_file():
            raise YieldError(f"{log}: no run.log for sample {number}")
        results.append((number, read_log(log)))
        if count % PROGRESS_STEP == 0 or count == len(samples):
            print(f"read {count} of {len(samples)} samples", flush=True)
    if len(results) < 2:
        raise YieldError(f"{folder}: only {len(results)} sample, and the offset sigma needs two or more")
    return results


def wilson(passing, total, z=Z):
    """Wilson score interval of a pass fraction."""
    fraction = passing / total
    scale = 1 + z * z / total
    centre = (fraction + z * z / (2 * total)) / scale
    half = z * math.sqrt(fraction * (1 - fraction) / total + z * z / (4 * total * total)) / scale
    return max(0.0, centre - half), min(1.0, centre + half)


def summarize(results):
    total = len(results)
    passing = sum(1 for _, values in results if values["pass"] == 1.0)
    offsets = [values["offset_mv"] for _, values in results]
    low, high = wilson(passing, total)

    # Take the first sample on a tie, so the pick does not depend on the folder listing.
    worst = max(results, key=lambda item: (abs(item[1]["offset_mv"]), -item[0]))
    least = min(results, key=lambda item: (item[1]["gain_db"], item[0]))
    return {
        "samples": total,
        "passing": passing,
        "yield": passing / total,
        "low": low,
        "high": high,
        "mean": statistics.mean(offsets),
        "sigma": statistics.stdev(offsets),
        "worst": (worst[0], worst[1]["offset_mv"]),
        "least": (least[0], least[1]["gain_db"]),
        "failing": [number for number, values in results if values["pass"] == 0.0],
    }


def table(summary):
    rows = [
        ("samples", f"{summary['samples']}", "", ""),
        ("passing samples", f"{summary['passing']}", "", ""),
        ("yield", f"{summary['yield']:.4f}", "", ""),
        ("wilson 95% low", f"{summary['low']:.4f}", "", ""),
        ("wilson 95% high", f"{summary['high']:.4f}", "", ""),
        ("offset mean", f"{summary['mean']:.4f}", "mV", ""),
        ("offset sigma", f"{summary['sigma']:.4f}", "mV", ""),
        ("worst offset", f"{summary['worst'][1]:.4f}", "mV", f"sample {summary['worst'][0]}"),
        ("least gain", f"{summary['least'][1]:.4f}", "dB", f"sample {summary['least'][0]}"),
    ]
    lines = [f"{'figure':<16} {'value':>10}  {'unit':<4}  sample"]
    lines += [f"{name:<16} {value:>10}  {unit:<4}  {where}".rstrip() for name, value, unit, where in rows]
    failing = summary["failing"]
    if failing:
        shown = " ".join(str(number) for number in failing[:FAILING_SHOWN])
        more = f" and {len(failing) - FAILING_SHOWN} more" if len(failing) > FAILING_SHOWN else ""
        lines.append(f"failing samples: {shown}{more}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yield and offset spread of the channel's mismatch samples.")
    parser.add_argument("folder", help="folder of sample folders, each with the run.log of the mc bench")
    parser.add_argument("--min-yield", type=float, default=0.95, help="least share of passing samples")
    parser.add_argument("--max-sigma", type=float, default=3.5, help="greatest sigma of offset_mv, in mV")
    arguments = parser.parse_args(argv)
    if not 0.0 <= arguments.min_yield <= 1.0:
        parser.error(f"--min-yield {arguments.min_yield:g} is not between 0 and 1")
    if not arguments.max_sigma > 0.0:
        parser.error(f"--max-sigma {arguments.max_sigma:g} is not above 0")

    try:
        summary = summarize(read_samples(Path(arguments.folder)))
    except (YieldError, OSError) as error:
        print(f"FAIL yield: {error}")
        return 1
    print("\n".join(table(summary)))

    # Judge both limits
    yield_met = summary["yield"] >= arguments.min_yield
    sigma_met = summary["sigma"] <= arguments.max_sigma
    print(f"{'PASS' if yield_met else 'FAIL'} yield {summary['yield']:.4f} against at least {arguments.min_yield:g}")
    print(f"{'PASS' if sigma_met else 'FAIL'} offset sigma {summary['sigma']:.4f} mV against at most "
          f"{arguments.max_sigma:g} mV")
    return 0 if yield_met and sigma_met else 1


if __name__ == "__main__":
    sys.exit(main())
