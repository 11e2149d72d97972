"""Block runs that give the trip model its parameters: the divider alone and the comparator alone."""

import math
import re

from model.divider import CODES
from model.measure import MeasurementError, falling_trip, read_sweep, rising_trip
from model.spice import BROWNOUT_GUESSES, comparator_stage, header_at, simulate, trim_ties
from model.trip import Thresholds

# divider operating point, near the trip
DIVIDER_V0P6 = 0.50

# comparator input sweeps, 0.1 mV steps, each with a 10 mV lead-in that is not read
INPUT_HIGH, INPUT_LOW, INPUT_STEP, INPUT_LEAD_IN = 0.46, 0.34, 0.1e-3, 0.01
INPUT_POINTS = round((INPUT_HIGH - INPUT_LOW + INPUT_LEAD_IN) / INPUT_STEP) + 1
COMPARATOR_OUTPUT = "v(cmp_out)"


# divider alone

def divider_deck(header, netlist):
    runs = []
    for code in range(CODES):
        runs += [f"alterparam code={code}", "reset", "op",
                 "let ratio = v(tap) / v(v0p6)", "let current = -i(vv0)",
                 f'echo "divider code {code} ratio $&ratio current $&current"']
    return "\n".join([
        "* birail model: divider alone",
        header,
        f".include {netlist}",
        "vv1 v1p2 0 {vdd}",
        f"vv0 v0p6 0 {DIVIDER_V0P6}",
        *trim_ties(),
        "xdiv v1p2 v0p6 0 trim0 trim1 trim2 trim3 tap birail_divider",
        "* comparator input and wiring at the tap",
        "ctap tap 0 10f",
        ".control",
        "set num_threads=1",
        *runs,
        ".endc",
        ".end",
        "",
    ])


_DIVIDER_LINE = re.compile(r"^divider code (\d+) ratio (\S+) current (\S+)$", re.M)


def read_divider(log):
    """(ratios by code, string resistance in ohm) from the divider run's log."""
    found = {}
    for code, ratio, current in _DIVIDER_LINE.findall(log):
        try:
            found[int(code)] = (float(ratio), float(current))
        except ValueError:
            raise MeasurementError(f"divider code {code}: unreadable ratio {ratio!r} or current {current!r}") from None
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise MeasurementError(f"the divider run gave no ratio at codes {missing}")
    ratios = [found[code][0] for code in range(CODES)]
    if not all(math.isfinite(value) and 0 < value < 1 for value in ratios):
        raise MeasurementError(f"divider ratios out of range: {ratios}")
    if not all(later < earlier for earlier, later in zip(ratios, ratios[1:])):
        raise MeasurementError("the divider ratio does not fall code by code")
    current = found[CODES // 2][1]
    if not (math.isfinite(current) and current > 0):
        raise MeasurementError(f"the divider draws {current} A from V0P6")
    return ratios, DIVIDER_V0P6 / current


# comparator alone

def comparator_deck(header, netlist, source_ohm, folder, tag):
    falling, rising = folder / f"{tag}_fall.txt", folder / f"{tag}_rise.txt"
    falling.unlink(missing_ok=True)
    rising.unlink(missing_ok=True)
    return "\n".join([
        f"* birail model: comparator alone, {tag}",
        header,
        ".option rshunt=1e12",
        f".include {netlist}",
        *comparator_stage(),
        "* tap through the divider's source resistance",
        f"vin in_src 0 {INPUT_HIGH}",
        f"rin in_src tap {source_ohm:.6g}",
        "* initial guesses from the healthy state, comparator output high",
        *BROWNOUT_GUESSES,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {COMPARATOR_OUTPUT}",
        f"dc vin {INPUT_HIGH + INPUT_LEAD_IN:.4f} {INPUT_LOW} -{INPUT_STEP}",
        f"wrdata {falling} {COMPARATOR_OUTPUT}",
        f"dc vin {INPUT_LOW - INPUT_LEAD_IN:.4f} {INPUT_HIGH} {INPUT_STEP}",
        f"wrdata {rising} {COMPARATOR_OUTPUT}",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def read_thresholds(folder, tag, vdd, temp):
    start = round(INPUT_LEAD_IN / INPUT_STEP)
    sweep, values = read_sweep(folder / f"{tag}_fall.txt", COMPARATOR_OUTPUT, INPUT_POINTS)
    if abs(sweep[start] - INPUT_HIGH) > INPUT_STEP / 2:
        raise MeasurementError(f"{tag}: the falling sweep reaches {sweep[start]} V where {INPUT_HIGH} V was due")
    fall = falling_trip(sweep[start:], values[start:], vdd / 2)
    sweep, values = read_sweep(folder / f"{tag}_rise.txt", COMPARATOR_OUTPUT, INPUT_POINTS)
    if abs(sweep[start] - INPUT_LOW) > INPUT_STEP / 2:
        raise MeasurementError(f"{tag}: the rising sweep reaches {sweep[start]} V where {INPUT_LOW} V was due")
    rise = rising_trip(sweep[start:], values[start:], vdd / 2)
    return Thresholds(temp, fall, rise)


def comparator_thresholds(header, netlist, source_ohm, folder, vdd, temp):
    tag = f"comparator_{temp:g}c"
    simulate(comparator_deck(header_at(header, vdd, temp), netlist, source_ohm, folder, tag), folder, tag)
    return read_thresholds(folder, tag, vdd, temp)
