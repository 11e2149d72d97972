"""Production trim: measured trips at mid code in, one code a die out."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from model.divider import MID_CODE
from model.measure import MeasurementError
from model.trip import TripModel

TARGET_MV = 500.0
TRIPS_HEADER = "die,corner,input_mv"
TABLE_HEADER = "die,corner,input_mv,code,predicted_mv,verified_mv"
_TRAILER = re.compile(r"^# end of (\d+) dies$")


@dataclass(frozen=True)
class Die:
    die: int
    corner: str
    input_mv: float


@dataclass(frozen=True)
class Pick:
    die: int
    corner: str
    input_mv: float
    code: int
    predicted_mv: float


def pick_code(input_mv, target_mv=TARGET_MV):
    """The code whose predicted falling trip lies nearest the target.

    The comparator threshold stays put while the code moves the tap, so the model of a die is
    its trip at mid code times r(8), over r(code).
    """
    return die_model(input_mv).pick(target_mv)


def die_model(input_mv):
    """The trip model of one die, from its trip measured at mid code."""
    if not math.isfinite(input_mv) or input_mv <= 0:
        raise MeasurementError(f"trim input {input_mv} mV is not a trip")
    return TripModel.from_trip(input_mv, MID_CODE)


def pick_codes(path, target_mv=TARGET_MV):
    """One pick a die, in the order of the file of measured trips."""
    picks = []
    for die in read_trips(path):
        model = die_model(die.input_mv)
        code = model.pick(target_mv)
        picks.append(Pick(die.die, die.corner, die.input_mv, code, model.trip_mv(code)))
    return picks


def write_trips(path, dies):
    lines = [TRIPS_HEADER] + [f"{die.die},{die.corner},{die.input_mv:.4f}" for die in dies]
    lines.append(f"# end of {len(dies)} dies")
    Path(path).write_text("\n".join(lines) + "\n")


def read_trips(path):
    """Dies from a file of measured trips; a file cut short has no closing line and is refused."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no file of measured trips")
    lines = path.read_text().split("\n")
    if lines[0].strip() != TRIPS_HEADER:
        raise MeasurementError(f"{path}: expected the header {TRIPS_HEADER!r}, found {lines[0].strip()!r}")
    if lines[-1] == "":
        lines.pop()
    closing = _TRAILER.match(lines[-1].strip()) if len(lines) > 1 else None
    if not closing:
        raise MeasurementError(f"{path}: no closing '# end of N dies' line, so the file was cut short")

    dies, seen = [], set()
    for number, line in enumerate(lines[1:-1], start=2):
        words = line.strip().split(",")
        try:
            die, corner, input_mv = int(words[0]), words[1], float(words[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: unreadable row {line.strip()!r}") from None
        if len(words) != 3 or not corner or not math.isfinite(input_mv):
            raise MeasurementError(f"{path}:{number}: unreadable row {line.strip()!r}")
        if (corner, die) in seen:
            raise MeasurementError(f"{path}:{number}: die {die} at {corner} is listed twice")
        seen.add((corner, die))
        dies.append(Die(die, corner, input_mv))
    if len(dies) != int(closing.group(1)):
        raise MeasurementError(f"{path}: {len(dies)} rows where the closing line counts {closing.group(1)} dies")
    if not dies:
        raise MeasurementError(f"{path}: no dies")
    return dies


def worst_trim(rows, target_mv=TARGET_MV):
    """The row whose verified trip lies farthest from the target; the earlier row wins a tie."""
    if not rows:
        raise MeasurementError("no trimmed dies")
    return max(rows, key=lambda row: abs(row["verified_mv"] - target_mv))


def table_row(pick, verified_mv):
    """One die of the trim table, under TABLE_HEADER."""
    return f"{pick.die},{pick.corner},{pick.input_mv:.4f},{pick.code},{pick.predicted_mv:.4f},{verified_mv:.4f}"
