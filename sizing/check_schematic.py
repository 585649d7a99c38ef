#!/usr/bin/env python3
# Schematic sizes against the size table

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Instance prefixes of each size-table key. An instance carries the prefix alone or followed by a number.
PREFIXES = {
    "m1": ("XM1",), "mp1": ("XMP1",), "mpd": ("XMPD",), "m2": ("XM2",), "mc1": ("XMC1",), "m3": ("XM3",),
    "m4": ("XM4",), "mb": ("XMB",), "mr": ("XMR",), "ms": ("XMS",), "mg": ("XMG",),
    "mpa": ("XMPA",), "mpb": ("XMPB",), "mna": ("XMNA",), "decap": ("XCP", "XCN"), "refcap": ("XCR",),
    "cip": ("XCIP",), "cfp": ("XCFP",), "cin": ("XCIN",), "cfn": ("XCFN",),
    "pseudo": ("XMPR",), "short": ("XMSH",), "connect": ("XMCON",), "dummy": ("XMDUM",),
    "driver": ("XMIN", "XMIP"), "sense": ("XMSEN",), "hold": ("XMHIN", "XMHFB"), "reference": ("XMRN", "XMRP"),
    "amplifier_sink": ("XMAB",), "amplifier_diode": ("XMAD",), "amplifier_tail": ("XMAT",),
    "amplifier_pair": ("XMAP", "XMAM"), "amplifier_load": ("XMAL", "XMAO"),
    "window_tail": ("XMWT",), "window_wide": ("XMHA", "XMLB"), "window_narrow": ("XMHB", "XMLA"),
    "window_load": ("XMHL", "XMHO", "XMLL", "XMLO"), "window_gain": ("XMHG", "XMLG"), "window_source": ("XMHS", "XMLS"),
    "window_logic": ("XMNP", "XMNN"), "latch": ("XMLTN", "XMLTP", "XMLIN", "XMLIP"),
    "pole_p": ("XMPOLEP",), "pole_n": ("XMPOLEN",), "pole_diode": ("XMPOLED",), "pole_sink": ("XMPOLEB",),
    "pole_mirror": ("XMPOLEM",), "pole_source": ("XMPOLES",),
    "coarse_degeneration": ("XMCD",), "coarse_switch": ("XMCS",), "coarse_dummy": ("XMCSD",),
    "coarse_driver": ("XMCBN", "XMCBP"), "coarse_rest": ("XMCR",),
    "clock_inverter": ("XMKBN", "XMKBP", "XMIA1N", "XMIA1P", "XMIA2N", "XMIA2P", "XMIB1N", "XMIB1P", "XMIB2N",
                       "XMIB2P"),
    "clock_gate": ("XMGAP", "XMGAN", "XMGBP", "XMGBN"), "filter_input": ("XMFI", "XMRI"),
    "filter_switch": ("XMFSS", "XMRSS"), "filter_dummy": ("XMFSD", "XMRSD"),
    "filter_sample": ("XCFS1", "XCRS1"), "filter_store": ("XCFS2", "XCRS2"), "filter_second": ("XCFS3", "XCRS3"),
    "filter_output": ("XCFS4", "XCRS4"), "fine_tail": ("XMFT",), "fine_switch": ("XMFTS",),
    "fine_pair": ("XMFP", "XMFM"), "fine_load": ("XMFL", "XMFO"), "fine_integrator": ("XCFI",),
    "fine_coupling": ("XCFC",), "fine_lead": ("XCFR",), "fine_zero": ("XMFZA", "XMFZB"),
    "fine_zero_dummy": ("XMFZD",), "fine_rest": ("XMFR",),
}

# How the table holds each key, for every prefix on its own:
#   total     one line, W x m the table's w and m its nf (fingered devices)
#   stack     stack lines of w, m 1
#   units     m over the lines adds up to units, each line a square of the side key's w and l
#   count     count lines of w, m 1
#   single    one line of w, m 1
KINDS = {
    **dict.fromkeys(("m1", "mp1", "mpd", "m2", "mc1", "m3", "m4", "mb", "mr", "ms", "mg", "amplifier_sink",
                     "reference"), "total"),
    **dict.fromkeys(("mpa", "mpb", "mna"), "stack"),
    **dict.fromkeys(("decap", "refcap", "cip", "cfp", "cin", "cfn", "filter_sample", "filter_store", "filter_second",
                     "filter_output", "fine_integrator", "fine_coupling", "fine_lead"), "units"),
    **dict.fromkeys(("pseudo", "short", "connect", "dummy", "amplifier_diode", "amplifier_tail", "amplifier_pair",
                     "amplifier_load", "window_tail", "window_wide", "window_narrow", "window_load", "window_gain",
                     "window_logic", "latch", "pole_n", "pole_sink", "pole_source", "coarse_degeneration",
                     "coarse_switch", "clock_gate", "filter_input", "filter_switch", "filter_dummy", "fine_pair",
                     "fine_load", "fine_zero", "fine_zero_dummy", "fine_rest"), "count"),
    **dict.fromkeys(("driver", "sense", "hold", "window_source", "pole_p", "pole_diode", "pole_mirror", "coarse_dummy",
                     "coarse_driver", "coarse_rest", "clock_inverter", "fine_tail", "fine_switch"), "single"),
}
FIELDS = {"total": ("w", "l", "nf"), "stack": ("w", "l", "stack"), "units": ("units",), "count": ("w", "l", "count"),
          "single": ("w", "l")}

# The refcap units share the decap's side, which the table gives once. The auto-zero loop's units have a side of
# their own, so that a new CI/CF unit leaves them as they are.
SIDES = {"decap": "decap", "refcap": "decap", "cip": "unit", "cfp": "unit", "cin": "unit", "cfn": "unit",
         **dict.fromkeys(("filter_sample", "filter_store", "filter_second", "filter_output", "fine_integrator",
                          "fine_coupling", "fine_lead"), "loop_unit")}
CORE_KEYS = ("m1", "mp1", "mpd", "m2", "mc1", "m3", "m4", "mb", "mr", "ms", "mg", "mpa", "mpb", "mna", "decap", "refcap")
CAPACITOR_KEYS = ("cip", "cfp", "cin", "cfn", "pole_p", "pole_n", "pole_diode", "pole_sink", "pole_mirror", "pole_source")

# Dummy units of the capacitor array. Their count follows the layout's grid, so each is held only to the unit's
# side, m of 1 and both plates on one net.
DUMMY_PREFIX = "XCD"
DUMMY_SIDE = "unit"

# Kit devices and their node counts
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": 4, "sky130_fd_pr__pfet_01v8_lvt": 4, "sky130_fd_pr__cap_mim_m3_1": 2}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class CheckError(Exception):
    pass


class Instance:
    def __init__(self, name, model, width, length, multiplier, place, nodes=()):
        self.name, self.model, self.place = name, model, place
        self.width, self.length, self.multiplier = width, length, multiplier
        self.nodes = tuple(nodes)


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)


def key_of(name, keys):
    """The key whose prefix names an instance, or None."""
    found = [key for key in keys for prefix in PREFIXES[key] if re.fullmatch(re.escape(prefix) + r"\d*", name)]
    if len(found) > 1:
        raise CheckError(f"{name} matches the prefixes of {' and '.join(found)}")
    return found[0] if found else None


def read_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no size table {path}")
    sizes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"set\s+size\((\w+),(\w+)\)\s+(\S+)", line.strip())
        if not match or not NUMBER.fullmatch(match.group(3)):
            raise CheckError(f"{path}:{number}: not a size line: {line.strip()}")
        if (match.group(1), match.group(2)) in sizes:
            raise CheckError(f"{path}:{number}: size {match.group(1)},{match.group(2)} given twice")
        sizes[match.group(1), match.group(2)] = float(match.group(3))
    return sizes


def logical_lines(path):
    """SPICE lines with comments removed and continuations joined, each with its first line number."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic {path}")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + text[1:]
            continue
        lines.append([number, text])
    return [(f"{path}:{number}", " ".join(text.split())) for number, text in lines]


def read_schematic(path, keys, known, calls=None):
    """Kit device instances of one schematic, and its subcircuits with their port counts.

    known holds the subcircuits that an instance may call besides the kit's devices. A calls dictionary, when
    given, counts the calls of each subcircuit."""
    instances, circuits, current, seen = [], {}, None, set()
    for place, text in logical_lines(path):
        text = re.sub(r"\s*=\s*", "=", text)
        tokens = text.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current or len(tokens) < 2:
                raise CheckError(f"{place}: misplaced or unnamed .subckt")
            current = tokens[1].lower()
            circuits[current] = len([token for token in tokens[2:] if "=" not in token])
            continue
        if word == ".ends":
            if not current:
                raise CheckError(f"{place}: .ends without .subckt")
            current = None
            continue
        if word == ".end":
            continue
        name = tokens[0].upper()
        try:
            key = key_of(name, keys)
        except CheckError as error:
            raise CheckError(f"{place}: {error}") from None
        label = f"{name} ({key})" if key else name
        if word.startswith("."):
            raise CheckError(f"{place}: unexpected control line {tokens[0]}")
        if not current:
            raise CheckError(f"{place}: {label} lies outside a subcircuit")
        if not name.startswith("X"):
            raise CheckError(f"{place}: {label} is not a kit device or subcircuit call")
        if (current, name) in seen:
            raise CheckError(f"{place}: {label} is named twice in {current}")
        seen.add((current, name))
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = [token for token in tokens[1:] if "=" in token]
        if not positional or tokens[1:len(positional) + 1] != positional:
            raise CheckError(f"{place}: {label} has parameters before its nodes")
        model = positional[-1].lower()
        nodes = len(positional) - 1
        if model in known or model in circuits:
            ports = known.get(model, circuits.get(model))
            if nodes != ports:
                raise CheckError(f"{place}: {label} gives {nodes} nodes to {model}, which has {ports}")
            if parameters:
                raise CheckError(f"{place}: {label} passes parameters to {model}")
            if calls is not None:
                calls[model] = calls.get(model, 0) + 1
            continue
        if model not in MODELS:
            raise CheckError(f"{place}: {label} calls {positional[-1]}, neither a kit device nor a known subcircuit")
        if nodes != MODELS[model]:
            raise CheckError(f"{place}: {label} has {nodes} nodes, {model} takes {MODELS[model]}")
        values = {}
        for parameter in parameters:
            field, _, value = parameter.partition("=")
            field = field.lower()
            if field not in ("w", "l", "m"):
                raise CheckError(f"{place}: {label} has a parameter {field} that the check does not hold")
            if field in values:
                raise CheckError(f"{place}: {label} gives {field} twice")
            if not NUMBER.fullmatch(value):
                raise CheckError(f"{place}: {label} {field} is not a number: {value or 'empty'}")
            values[field] = float(value)
        missing = [field.upper() for field in ("w", "l") if field not in values]
        if missing:
            raise CheckError(f"{place}: {label} has no {' or '.join(missing)}")
        multiplier = values.get("m", 1.0)
        if multiplier != int(multiplier) or multiplier < 1:
            raise CheckError(f"{place}: {label} m is not a whole number of one or more")
        instances.append(Instance(name, model, values["w"], values["l"], int(multiplier), place, positional[:-1]))
    if current:
        raise CheckError(f"{path}: .subckt {current} has no .ends")
    return instances, circuits


def table_fields(key, sizes, table):
    """The table's values that a key needs, or the sizes it lacks."""
    needed = [(key, field) for field in FIELDS[KINDS[key]]]
    if key in SIDES:
        needed += [(SIDES[key], "w"), (SIDES[key], "l")]
    missing = [f"{name},{field}" for name, field in needed if (name, field) not in sizes]
    if missing:
        return None, f"no size {' or '.join(missing)} in {table}"
    values = {field: sizes[key, field] for field in FIELDS[KINDS[key]]}
    if key in SIDES:
        values["side_w"], values["side_l"] = sizes[SIDES[key], "w"], sizes[SIDES[key], "l"]
    return values, None


def compare(key, values, found):
    """Mismatches of one key between its table values and its instances by prefix."""
    kind = KINDS[key]
    wrong = []
    for prefix in PREFIXES[key]:
        group = found[prefix]
        if not group:
            wrong.append(f"no {prefix} instance in the schematic")
            continue
        count = {"stack": values.get("stack"), "count": values.get("count")}.get(kind, 1)
        if kind == "units":
            total = sum(instance.multiplier for instance in group)
            if not same(total, values["units"]):
                wrong.append(f"{prefix} holds {total} units against {values['units']:g}")
        elif not same(len(group), count):
            wrong.append(f"{prefix} has {len(group)} instances against {count:g}")
        width, length = (values["side_w"], values["side_l"]) if kind == "units" else (values["w"], values["l"])
        for instance in group:
            drawn = instance.width * instance.multiplier if kind == "total" else instance.width
            if not same(drawn, width):
                label = "W x m" if kind == "total" else "W"
                wrong.append(f"{instance.name} {label} {drawn:g} against {width:g}")
            if not same(instance.length, length):
                wrong.append(f"{instance.name} L {instance.length:g} against {length:g}")
            multiplier = values["nf"] if kind == "total" else 1
            if kind != "units" and not same(instance.multiplier, multiplier):
                wrong.append(f"{instance.name} m {instance.multiplier} against {multiplier:g}")
    return wrong


def describe(key, values, found):
    """Both sides of a key in a few words."""
    drawn = []
    for prefix in PREFIXES[key]:
        group = found[prefix]
        widths = "/".join(sorted({f"{instance.width:g}" for instance in group})) or "-"
        lengths = "/".join(sorted({f"{instance.length:g}" for instance in group})) or "-"
        multipliers = "/".join(sorted({f"{instance.multiplier}" for instance in group})) or "-"
        drawn.append(f"{prefix} {len(group)} x W {widths} L {lengths} m {multipliers}")
    table = " ".join(f"{field} {value:g}" for field, value in values.items())
    return f"schematic {', '.join(drawn)}; table {table}"


def is_dummy(name):
    return re.fullmatch(re.escape(DUMMY_PREFIX) + r"\d+", name) is not None


def check_dummies(dummies, sizes, table):
    """Mismatches of the dummy units against the unit's side."""
    if (DUMMY_SIDE, "w") not in sizes or (DUMMY_SIDE, "l") not in sizes:
        return [f"no size {DUMMY_SIDE},w or {DUMMY_SIDE},l in {table}"]
    width, length = sizes[DUMMY_SIDE, "w"], sizes[DUMMY_SIDE, "l"]
    wrong = []
    for instance in dummies:
        if instance.model != "sky130_fd_pr__cap_mim_m3_1":
            wrong.append(f"{instance.name} is a {instance.model}, not a MIM unit")
            continue
        if not same(instance.width, width) or not same(instance.length, length):
            wrong.append(f"{instance.name} W {instance.width:g} L {instance.length:g} against {width:g} x {length:g}")
        if instance.multiplier != 1:
            wrong.append(f"{instance.name} m {instance.multiplier} against 1")
        if len(set(instance.nodes)) != 1:
            wrong.append(f"{instance.name} has its plates on {' and '.join(instance.nodes)}, not on one net")
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Hold the channel, auto-zero, capacitor and core schematics to the size table.")
    parser.add_argument("--sizes", default=str(ROOT / "design" / "lna_sizes.tcl"))
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "lna_channel.spice"))
    parser.add_argument("--autozero", default=str(ROOT / "cells" / "lna_autozero.spice"))
    parser.add_argument("--capacitors", default=str(ROOT / "cells" / "lna_capacitors.spice"))
    parser.add_argument("--core", default=str(ROOT / "cells" / "lna_ota.spice"))
    arguments = parser.parse_args(argv)
    print(f"check {arguments.schematic}, {arguments.autozero}, {arguments.capacitors} and {arguments.core} "
          f"against {arguments.sizes}")

    # Read the table and the four schematics. The channel holds only the calls of the three cells.
    autozero_keys = [key for key in PREFIXES if key not in CORE_KEYS and key not in CAPACITOR_KEYS]
    calls = {}
    try:
        sizes = read_sizes(arguments.sizes)
        core, circuits = read_schematic(arguments.core, CORE_KEYS, {})
        if "lna_ota" not in circuits:
            raise CheckError(f"{arguments.core} holds no lna_ota subcircuit")
        capacitors, capacitor_circuits = read_schematic(arguments.capacitors, CAPACITOR_KEYS, {})
        if "lna_capacitors" not in capacitor_circuits:
            raise CheckError(f"{arguments.capacitors} holds no lna_capacitors subcircuit")
        autozero, autozero_circuits = read_schematic(arguments.autozero, autozero_keys, {})
        if "lna_autozero" not in autozero_circuits:
            raise CheckError(f"{arguments.autozero} holds no lna_autozero subcircuit")
        channel, defined = read_schematic(arguments.schematic, (),
                                          {**circuits, **capacitor_circuits, **autozero_circuits}, calls)
        if "lna_channel" not in defined:
            raise CheckError(f"{arguments.schematic} holds no lna_channel subcircuit")
    except CheckError as error:
        print(f"FAIL schematic check: {error}")
        return 1

    # The sizes of each cell count only where the channel uses it once
    failed = False
    for cell in ("lna_capacitors", "lna_autozero"):
        if calls.get(cell, 0) != 1:
            print(f"FAIL {cell}: {arguments.schematic} calls it {calls.get(cell, 0)} times, not once")
            failed = True

    # Flag table devices that no prefix covers
    for name in sorted({name for name, _ in sizes} - set(PREFIXES) - set(SIDES.values())):
        print(f"FAIL {name}: the table sizes it, but no schematic prefix is mapped to it")
        failed = True

    # Sort instances by key, holding back those of no key
    found = {prefix: [] for prefixes in PREFIXES.values() for prefix in prefixes}
    dummies = []
    for instances, keys, path in ((core, CORE_KEYS, arguments.core), (capacitors, CAPACITOR_KEYS, arguments.capacitors),
                                  (autozero, autozero_keys, arguments.autozero), (channel, (), arguments.schematic)):
        for instance in instances:
            if path == arguments.capacitors and is_dummy(instance.name):
                dummies.append(instance)
                continue
            key = key_of(instance.name, keys)
            if key is None:
                print(f"FAIL unlisted: {instance.name} at {instance.place} matches no size-table key of {Path(path).name}")
                failed = True
                continue
            prefix = next(prefix for prefix in PREFIXES[key] if re.fullmatch(re.escape(prefix) + r"\d*", instance.name))
            found[prefix].append(instance)

    # Compare each key
    for key in PREFIXES:
        values, missing = table_fields(key, sizes, arguments.sizes)
        if missing:
            print(f"FAIL {key}: {missing}")
            failed = True
            continue
        wrong = compare(key, values, found)
        if wrong:
            print(f"FAIL {key}: {', '.join(wrong)}; {describe(key, values, found)}")
            failed = True
        else:
            print(f"PASS {key}: {describe(key, values, found)}")

    # Hold the dummy units to the unit
    wrong = check_dummies(dummies, sizes, arguments.sizes)
    if wrong:
        print(f"FAIL dummy units: {', '.join(wrong)}")
        failed = True
    else:
        nets = "/".join(sorted({instance.nodes[0] for instance in dummies})) or "-"
        print(f"PASS dummy units: {len(dummies)} units of the unit's side, both plates on {nets}")
    print("schematic check failed" if failed else "schematic holds every size of the table")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
