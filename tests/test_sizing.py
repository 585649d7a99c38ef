#!/usr/bin/env python3
# Sizing code tests

import contextlib
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import compare_bench  # noqa: E402
import lna_sizing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
failures = 0

# Band of the hand-against-simulation test. At tt the ac bench on the schematic with 4.7 um units and 0.7 um and
# 0.65 um resistors gives 23.82 dB, and the hand gain without the cell's wiring is 23.80 dB with the sized
# resistors, 23.62 dB with them halved and 24.21 dB with them doubled, so 0.12 dB holds the first and refuses the
# other two by 0.07 dB or more.
POLE_GAIN_TOLERANCE = 0.12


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


def pole_entry(corner="tt", quality=0.7, unity=11e6, quality_n=None):
    """Second-pole figures of one corner at a Q of each half, the GN half's that of the GP half unless given, f2
    following from f_u."""
    quality_n = quality if quality_n is None else quality_n
    return {"corner": corner, "resistance": 40e3, "pole_p": unity / quality ** 2, "pole_n": unity / quality_n ** 2,
            "unity": unity, "quality_p": quality, "quality_n": quality_n, "quality": max(quality, quality_n)}


def design_at(side, cf_p=3, cf_n=1):
    """A capacitor split and unit side, the rest of the design left out."""
    return {"unit_side": side, "cf_p": cf_p, "cf_n": cf_n}


def weak_inversion_diode(drains=(0.3, 0.6), slope=1.3, temperature=27):
    """Narrow NMOS at L = 1 um in pure weak inversion, gm/ID 1 / (n UT) at every current."""
    thermal = lna_sizing.BOLTZMANN * (temperature + 273.15) / lna_sizing.CHARGE
    rows = [[1.0, drain, step / 100, 1e-12 * math.exp(step / 100 / (slope * thermal)), 1 / (slope * thermal), 0.5, 1e-15]
            for drain in drains for step in range(101)]
    return lna_sizing.Device(lna_sizing.np.array(rows), 1.0, "synthetic nfet_narrow", temperature), thermal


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

# Second-pole limits just inside and just past, on each half
print("== second-pole limits")
for corner in lna_sizing.CORNERS:
    for half, gate in (("p", "GP"), ("n", "GN")):
        entry = lambda quality: pole_entry(corner, *((quality,) if half == "p" else (0.7, 11e6, quality)))
        inside = [lna_sizing.pole_violations({corner: entry(quality)}) for quality in (0.601, 0.799)]
        past = [lna_sizing.pole_violations({corner: entry(quality)}) for quality in (0.599, 0.801)]
        case(f"second-pole Q of the {gate} half at {corner} of 0.601 and 0.799 passes, of 0.599 and 0.801 fails",
             not any(inside) and said(f"{gate} half at {corner} is under 0.6", past[0])
             and said(f"{gate} half at {corner} is over 0.8", past[1]), "; ".join(sum(past, [])))
above = lna_sizing.pole_violations({"tt": pole_entry(quality=math.sqrt(1 / 1.001))})
below = lna_sizing.pole_violations({"tt": pole_entry(quality=math.sqrt(1 / 0.999))})
case("f2 at 1.001 f_u is above f_u and at 0.999 f_u is not", not said("not above", above) and said("not above", below),
     "; ".join(above + below))
below = lna_sizing.pole_violations({"tt": pole_entry(quality=0.7, quality_n=math.sqrt(1 / 0.999))})
case("f2 of the GN half at 0.999 f_u is not above f_u", said("GN half at tt is not above", below), "; ".join(below))
both = lna_sizing.pole_violations({"tt": pole_entry("tt", 0.55), "ff_cold": pole_entry("ff_cold", 0.85)})
case("Q missed at two corners names both", said("0.550 of the GP half at tt", both) and said("0.850 of the GP half at ff_cold", both),
     "; ".join(both))
case("a corner out of the tables is a second-pole violation",
     said("cannot place the second pole at ff_hot", lna_sizing.pole_violations({"ff_hot": {"corner": "ff_hot", "error": "outside"}})))

# Least and greatest Q in both orders, of corners and of halves
print("== second-pole worst corner")
first = {"tt": pole_entry("tt", 0.62), "ss_hot": pole_entry("ss_hot", 0.72)}
second = {"tt": pole_entry("tt", 0.72), "ss_hot": pole_entry("ss_hot", 0.62)}
least, greatest = lna_sizing.quality_extremes(first)
case("least Q found in the first corner and greatest in the second", least == ("tt", 0.62) and greatest == ("ss_hot", 0.72))
least, greatest = lna_sizing.quality_extremes(second)
case("least Q found in the second corner and greatest in the first", least == ("ss_hot", 0.62) and greatest == ("tt", 0.72))
least, greatest = lna_sizing.quality_extremes({"tt": pole_entry("tt", 0.66, quality_n=0.61),
                                               "ss_hot": pole_entry("ss_hot", 0.70, quality_n=0.74)})
case("least Q found on the GN half of the first corner and greatest on the GN half of the second",
     least == ("tt", 0.61) and greatest == ("ss_hot", 0.74))
least, greatest = lna_sizing.quality_extremes({"tt": pole_entry("tt", 0.61, quality_n=0.66),
                                               "ss_hot": pole_entry("ss_hot", 0.74, quality_n=0.70)})
case("least Q found on the GP half of the first corner and greatest on the GP half of the second",
     least == ("tt", 0.61) and greatest == ("ss_hot", 0.74))
least, greatest = lna_sizing.quality_extremes({**first, "ff_hot": {"corner": "ff_hot", "error": "outside"}})
case("least and greatest Q leave out a corner out of the tables", least == ("tt", 0.62) and greatest == ("ss_hot", 0.72))
try:
    lna_sizing.quality_extremes({"ff_hot": {"corner": "ff_hot", "error": "outside"}})
    case("least and greatest Q with no corner placed fail", False, "picked a corner")
except lna_sizing.DesignError as error:
    case("least and greatest Q with no corner placed fail", "no corner" in str(error), str(error))

# Second-pole rules against hand figures
print("== second-pole rules")
case("pole bias of 2 sinks on the 8-finger diode and 2 sources is 0.25 uA", abs(lna_sizing.pole_current() - 0.25e-6) < 1e-15)
case("GN side of 3 and 2 GP-side devices for CF of 3 and 2 units over 1",
     lna_sizing.pole_count({"cf_p": 3, "cf_n": 1}) == 3 and lna_sizing.pole_count({"cf_p": 2, "cf_n": 1}) == 2)
try:
    lna_sizing.pole_count({"cf_p": 3, "cf_n": 2})
    case("CF of 3 units over 2 fails the series count", False, "gave a count")
except lna_sizing.DesignError as error:
    case("CF of 3 units over 2 fails the series count", "whole multiple" in str(error), str(error))
diode, thermal = weak_inversion_diode()
synthetic = {("nfet_narrow", "tt", lna_sizing.STACK_LENGTH): diode}
resistance = lna_sizing.pole_resistance(synthetic, "tt", 0.8)
case("resistor 0.42/0.8 on a weak-inversion 0.42/8 diode is UT / (10 I), 10.35 kOhm at 27 C",
     abs(resistance - thermal / (10 * 0.25e-6)) < 1e-6 and abs(resistance - 10.35e3) < 5, f"{resistance / 1e3:.4f} kOhm")
case("resistor of twice the length has twice the resistance",
     math.isclose(lna_sizing.pole_resistance(synthetic, "tt", 1.6), 2 * resistance, rel_tol=1e-12))
diode, _ = weak_inversion_diode(drains=(0.15, 0.3))
try:
    lna_sizing.pole_resistance({("nfet_narrow", "tt", lna_sizing.STACK_LENGTH): diode}, "tt", 0.8)
    case("pole diode without its VDS = 0.6 V curve fails", False, "gave a resistance")
except lna_sizing.TableError as error:
    case("pole diode without its VDS = 0.6 V curve fails", "no curve at VDS = 0.6" in str(error), str(error))

# Closed-loop gain against the two-pole formula, with no DC gain limit
loop = {"beta": 1e-3, "forward": 16e-3, "output_resistance": math.inf, "output_capacitance": 1e-3 / (2 * math.pi * 10e6)}
for frequency in (4e6, 8e6):
    s = 2j * math.pi * frequency
    unity, pole = 2 * math.pi * 10e6, 2 * math.pi * 20e6
    expected = 20 * math.log10(abs(16 * (1 + s / pole) / (1 + s / unity + s * s / (unity * pole))))
    gain = lna_sizing.closed_loop_db(loop, 20e6, frequency)
    case(f"closed-loop gain at {frequency / 1e6:g} MHz with f_u 10 MHz and f2 20 MHz is {expected:.4f} dB",
         abs(gain - expected) < 1e-9, f"{gain:.6f} dB")
gain = lna_sizing.closed_loop_db(loop, math.inf, 4e6)
case("closed-loop gain with no resistor is the single pole's", abs(gain - 20 * math.log10(16 / abs(1 + 0.4j))) < 1e-9,
     f"{gain:.6f} dB")

# Closed-loop gain with a pole on each half, against the two halves' feedback summed by hand
halves = {**loop, "forward_p": 12e-3, "forward_n": 4e-3}
case("closed-loop gain with both halves' poles at 20 MHz is the single pole's",
     abs(lna_sizing.closed_loop_db(halves, 20e6, 4e6, 20e6) - lna_sizing.closed_loop_db(loop, 20e6, 4e6)) < 1e-9)
s = 2j * math.pi * 4e6
feedback = (12e-3 / (1 + s / (2 * math.pi * 20e6)) + 4e-3 / (1 + s / (2 * math.pi * 15e6))) / 16
expected = 20 * math.log10(abs(16e-3 / (feedback + s * loop["output_capacitance"])))
for first_pole, second_pole in ((20e6, 15e6), (15e6, 20e6)):
    gain = lna_sizing.closed_loop_db({**halves, "forward_p": 12e-3 if first_pole == 20e6 else 4e-3,
                                      "forward_n": 4e-3 if first_pole == 20e6 else 12e-3}, first_pole, 4e6, second_pole)
    case(f"closed-loop gain at 4 MHz with poles of {first_pole / 1e6:g} and {second_pole / 1e6:g} MHz on the halves is "
         f"{expected:.4f} dB", abs(gain - expected) < 1e-9, f"{gain:.6f} dB")

# Wiring of the drawn capacitor cell against hand figures
print("== capacitor cell wiring")
area, growth = lna_sizing.MIM["high"]
unit = area * (4.9 + growth) ** 2 + 0.105e-15 * 4.9 ** 2 + 0.0875e-15 * 4 * 4.9
capacitance = lna_sizing.input_capacitance(64, 4.9, "high")
case("IN of 64 units of 4.9 um at the high corner carries 64 x 63.27 fF", abs(capacitance - 64 * unit) < 1e-18
     and abs(capacitance - 4049.05e-15) < 0.05e-15, f"{capacitance * 1e15:.2f} fF")
impedance = lna_sizing.input_impedance({"unit_side": 4.9, "cf_p": 3, "cf_n": 1}, "ss_hot")
case("input impedance of the 4.9 um cell at ss_hot is 9.83 kOhm, under the 9.90 kOhm of its extracted ac run",
     abs(impedance - 9.826e3) < 5, f"{impedance / 1e3:.3f} kOhm")
bound = lna_sizing.input_capacitance(64, 4.7, "high")
case("largest side is 4.7 um with the bound at its own capacitance", lna_sizing.largest_side(64, bound) == 4.7)
case("largest side is 4.65 um with the bound just under the capacitance of 4.7 um",
     lna_sizing.largest_side(64, 0.9999 * bound) == 4.65)
case("largest side is 4.7 um with the bound just under the capacitance of 4.75 um",
     lna_sizing.largest_side(64, 0.9999 * lna_sizing.input_capacitance(64, 4.75, "high")) == 4.7)
for side in (0.0, -4.7, float("nan")):
    try:
        lna_sizing.input_capacitance(64, side, "high")
        case(f"input capacitance of units of {side} um fails", False, "gave a capacitance")
    except lna_sizing.DesignError as error:
        case(f"input capacitance of units of {side} um fails", "no input capacitance" in str(error), str(error))

# Feedback wiring within the split and the sides measured
for side in (4.5, 5.1):
    found = lna_sizing.feedback_capacitance(design_at(side), "tt", wiring=True)
    bare = lna_sizing.feedback_capacitance(design_at(side), "tt", wiring=False)
    offset_p, slope_p = lna_sizing.FEEDBACK_WIRING["p"]
    offset_n, slope_n = lna_sizing.FEEDBACK_WIRING["n"]
    added_p = found["p"] - bare["p"] - 3 * 0.105e-15 * side ** 2
    added_n = found["n"] - bare["n"] - 0.105e-15 * side ** 2
    case(f"feedback wiring at {side:g} um is the fit plus the units' own wiring",
         abs(added_p - (offset_p + slope_p * side)) < 1e-20 and abs(added_n - (offset_n + slope_n * side)) < 1e-20,
         f"{added_p * 1e15:.3f} and {added_n * 1e15:.3f} fF")
found = lna_sizing.feedback_capacitance(design_at(4.7), "tt")
case("feedback wiring at 4.7 um is 21.78 and 11.77 fF, against 21.76 and 11.66 fF extracted on the redrawn cell",
     abs(found["p"] - lna_sizing.capacitors(design_at(4.7))["feedback_p"] - 21.78e-15) < 0.01e-15
     and abs(found["n"] - lna_sizing.capacitors(design_at(4.7))["feedback_n"] - 11.77e-15) < 0.01e-15)
for label, trial, expected in (("side of 4.49 um", design_at(4.49), "not 4.49 um"), ("side of 5.11 um", design_at(5.11), "not 5.11 um"),
                               ("split of 2 and 1 units", design_at(4.7, 2, 1), "not 2 and 1"),
                               ("side that is not a number", design_at(float("nan")), "not nan um")):
    try:
        lna_sizing.feedback_capacitance(trial, "tt")
        case(f"feedback wiring of a {label} fails", False, "gave a capacitance")
    except lna_sizing.DesignError as error:
        case(f"feedback wiring of a {label} fails", expected in str(error), str(error))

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

    # Narrow NMOS table of the pole diode without its L = 1 um rows, then with one of them garbled
    narrow = Path(folder) / "narrow_nmos"
    shutil.copytree(ROOT / "sizing" / "tables", narrow)
    table = narrow / "nfet_narrow_ss_85.csv"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(line for line in lines if line.split(",")[0] != "1") + "\n")
    ok, text = sizing_fails(narrow, "no rows at L = 1.0 um")
    case("narrow NMOS table without its L = 1 um rows fails with a clear message", ok, text)
    rows = [index for index, line in enumerate(lines) if line.split(",")[:2] == ["1", "0.6"]]
    fields = lines[rows[len(rows) // 2]].split(",")
    fields[4] = "9.1.2"
    lines[rows[len(rows) // 2]] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")
    ok, text = sizing_fails(narrow, "not a number")
    case("garbled row of the pole diode's narrow NMOS table fails with a clear message", ok, text)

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
kinds = (("the pseudo-resistor minimum at ff_hot", "pseudo-resistor"), ("GP short settling at ss_cold", "GP short"),
         ("the auto-zero amplifier current budget", "amplifier current"),
         ("the amplifier tail saturation limit", "saturation edge"), ("the window half-width", "window half-width"),
         ("the window comparator offset limit", "window comparator offset"),
         ("the amplifier pair offset limit", "pair offset"))
for kind, word in kinds:
    found = [text for text in missed if word in text]
    case(f"sized channel meets {kind}", not found, "; ".join(found))
unnamed = [text for text in missed if not any(word in text for _, word in kinds)]
case("sized channel misses no channel limit outside these", not unnamed, "; ".join(unnamed))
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

# Sized second pole against its limits
print("== sized second pole")
pole = channel_found["pole"]
missed = lna_sizing.pole_violations(pole)
found = [text for text in missed if "Q" in text]
case("sized design keeps Q between 0.6 and 0.8 at every corner", not found, "; ".join(found))
found = [text for text in missed if "not above" in text]
case("sized design keeps f2 above f_u at every corner", not found, "; ".join(found))
case("GN-side resistor is three devices in series, as wide as the GP-side device",
     channel["pole_n"]["count"] == 3 and channel["pole_n"]["w"] == channel["pole_p"]["w"])
for corner in lna_sizing.SIGNOFF_CORNERS:
    ratio = pole[corner]["pole_n"] / pole[corner]["pole_p"]
    case(f"both halves have the same f2 with the cell's wiring at {corner} within 2%", abs(ratio - 1) <= 0.02,
         f"GN over GP {ratio:.4f}")
case("GN-side length of 0.65 um for a GP side of 0.7 um, 0.7 x 192.3 fF / (3 x 68.6 fF) = 0.654 um at ss_hot",
     lna_sizing.pole_match_length(design, 0.7) == 0.65)
case("GN-side length of 0.75 um for a GP side of 0.8 um", lna_sizing.pole_match_length(design, 0.8) == 0.75)
case("closed-loop gain with no resistor at tt is the single-pole estimate",
     abs(lna_sizing.closed_loop_db(results["tt"], math.inf, 4e6) - results["tt"]["gain_db"]) < 1e-9)

# Longest resistor either side of the Q limit at ss_hot
quality = lambda length: lna_sizing.second_pole(
    design, results["ss_hot"], lna_sizing.pole_resistance(devices, "ss_hot", length),
    3 * lna_sizing.pole_resistance(devices, "ss_hot", lna_sizing.pole_match_length(design, length)))["quality"]
case("resistor of 0.8 um with the limit at its own Q", lna_sizing.pole_length(devices, design, results, quality(0.8)) == 0.8)
case("resistor of 0.75 um with the limit just under the Q of 0.8 um",
     lna_sizing.pole_length(devices, design, results, 0.999 * quality(0.8)) == 0.75)
case("resistor of 0.85 um with the limit at its own Q", lna_sizing.pole_length(devices, design, results, quality(0.85)) == 0.85)
try:
    lna_sizing.pole_length(devices, design, results, 0.999 * quality(0.35))
    case("no resistor when even 0.35 um is over the limit", False, "picked a length")
except lna_sizing.DesignError as error:
    case("no resistor when even 0.35 um is over the limit", "no resistor" in str(error), str(error))

# Hand gain against the ac bench on the schematic at tt, with the sized, doubled and halved resistor
print("== hand against simulation")
runs = ROOT / "build" / "tests" / "pole"
print("run the ac bench at tt on the channel schematic")
bench = subprocess.run(["benches/crossings.sh", "ac", "cells/lna_ota.spice", "cells/lna_capacitors.spice",
                        "cells/lna_autozero.spice", "cells/lna_channel.spice"], cwd=ROOT,
                       env={**os.environ, "CROSSINGS": "tt:tt:27:1.2", "RUNS": str(runs), "OMP_NUM_THREADS": "1"},
                       capture_output=True, text=True)
print("\n".join(f"    {line}" for line in (bench.stdout + bench.stderr).splitlines()))
simulated, problem = None, None
try:
    if bench.returncode != 0:
        raise compare_bench.BenchError(f"benches/crossings.sh exited with status {bench.returncode}")
    log = runs / "ac" / "tt" / "run.log"
    if not log.is_file():
        raise compare_bench.BenchError(f"no run log {log}")
    simulated = compare_bench.parse(log.read_text()).get("gain_db")
    if simulated is None:
        raise compare_bench.BenchError(f"{log} holds no gain_db")
except compare_bench.BenchError as error:
    problem = str(error)
case("ac bench at tt gives the gain at 4 MHz", problem is None, problem or f"{simulated:.3f} dB")
sized, sized_n = pole["tt"]["resistance"], pole["tt"]["resistance_n"]
for label, scale, agrees in (("the sized resistor", 1.0, True), ("the resistor doubled", 2.0, False),
                             ("the resistor halved", 0.5, False)):
    hand = lna_sizing.second_pole(design, results["tt"], scale * sized, scale * sized_n, wiring=False)["gain_4"]
    verdict = "within" if agrees else "outside"
    if simulated is None:
        case(f"hand gain at 4 MHz with {label} {verdict} {POLE_GAIN_TOLERANCE:g} dB of the ac bench at tt", False,
             f"hand {hand:.3f} dB, no bench figure")
        continue
    case(f"hand gain at 4 MHz with {label} {verdict} {POLE_GAIN_TOLERANCE:g} dB of the ac bench at tt",
         (abs(hand - simulated) <= POLE_GAIN_TOLERANCE) == agrees, f"hand {hand:.3f} dB, bench {simulated:.3f} dB")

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

    # Unit side of the capacitor cell missing, then garbled
    for name, edit, expected in (("missing unit side", lambda line: None if line.startswith("set size(unit,w)") else line,
                                  "no size unit,w"),
                                 ("garbled unit side", lambda line: line.replace("unit,w) 4.7", "unit,w) 4.7x"), "not a number")):
        broken = Path(folder) / "broken.tcl"
        broken.write_text("\n".join(line for line in map(edit, lines) if line is not None) + "\n")
        try:
            lna_sizing.read_sizes(broken)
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
