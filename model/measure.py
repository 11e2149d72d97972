"""Reading trips from ngspice sweeps and logs."""

import math
import re
from pathlib import Path


class MeasurementError(Exception):
    """A sweep or log that can't give a trustworthy figure."""


def read_sweep(path, column, points):
    """(sweep, values) from a wrdata file written with wr_singlescale and wr_vecnames."""
    sweep, (values,) = read_columns(path, [column], points)
    return sweep, values


def read_columns(path, columns, points):
    """(sweep, [values of each column]) from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no sweep was written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(columns) + 1 or [name.lower() for name in header[1:]] != [name.lower() for name in columns]:
        raise MeasurementError(f"{path}: expected the columns sweep and {' '.join(columns)}, found {' '.join(header) or 'nothing'}")
    sweep, values = [], [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable row {line.strip()!r}") from None
        if len(row) != len(columns) + 1:
            raise MeasurementError(f"{path}:{number}: unreadable row {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite row {line.strip()!r}")
        sweep.append(row[0])
        for column, value in zip(values, row[1:]):
            column.append(value)
    if len(sweep) != points:
        raise MeasurementError(f"{path}: {len(sweep)} of {points} points, so the sweep was cut short")
    return sweep, values


def falling_trip(sweep, values, level):
    """The sweep value where the output first falls through level, walking the sweep in its own order.

    The sweep must start on the healthy side (output above level) and move monotonically, so that the
    crossing found is this sweep's own and not one left over from another.
    """
    return _first_crossing(sweep, values, level, falling=True)


def rising_trip(sweep, values, level):
    """The sweep value where the output first rises through level, from a start below it."""
    return _first_crossing(sweep, values, level, falling=False)


def _first_crossing(sweep, values, level, falling):
    if len(sweep) < 2 or len(sweep) != len(values):
        raise MeasurementError("a sweep needs two or more points and one value each")
    steps = [later - earlier for earlier, later in zip(sweep, sweep[1:])]
    if not (all(step < 0 for step in steps) or all(step > 0 for step in steps)):
        raise MeasurementError("the sweep does not move in one direction")
    sign = 1 if falling else -1
    side, way = ("above", "fell") if falling else ("below", "rose")
    if sign * (values[0] - level) <= 0:
        raise MeasurementError(f"the output starts at {values[0]:.4g} V, not {side} {level:.4g} V: the sweep began past the trip")
    for index in range(1, len(values)):
        if sign * (values[index] - level) <= 0:
            before, after = values[index - 1], values[index]
            share = (before - level) / (before - after)
            return sweep[index - 1] + share * (sweep[index] - sweep[index - 1])
    raise MeasurementError(f"the output never {way} through {level:.4g} V between {sweep[0]:.4g} and {sweep[-1]:.4g} V")


_NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                            r"unable to open|could not find", re.I)


def ngspice_errors(log):
    """The lines of an ngspice log that make its sweeps worthless."""
    return [line.strip() for line in log.split("\n") if _NGSPICE_ERROR.search(line)]
