"""Falling trip of birail at V0P6: (VREF + Vos - Vh / 2) / r(code)."""

from dataclasses import dataclass

from model.divider import CODES, MID_CODE, ratio
from model.measure import MeasurementError

VREF = 0.400

# the comparator's two temperature points
COLD, HOT = 0.0, 70.0


@dataclass(frozen=True)
class Thresholds:
    """Comparator input thresholds (V at INP) at one temperature, read from sweeps down and up."""
    temp: float
    fall: float
    rise: float

    def __post_init__(self):
        if not self.rise > self.fall:
            raise MeasurementError(f"at {self.temp} C the rising threshold {self.rise} V is not above the falling {self.fall} V")

    @property
    def offset(self):
        return (self.fall + self.rise) / 2 - VREF

    @property
    def hysteresis(self):
        return self.rise - self.fall


@dataclass(frozen=True)
class Comparator:
    """Offset and hysteresis with a linear drift between the cold and hot runs."""
    cold: Thresholds
    hot: Thresholds

    def _between(self, cold, hot, temp):
        share = (temp - self.cold.temp) / (self.hot.temp - self.cold.temp)
        return cold + share * (hot - cold)

    def offset(self, temp):
        return self._between(self.cold.offset, self.hot.offset, temp)

    def hysteresis(self, temp):
        return self._between(self.cold.hysteresis, self.hot.hysteresis, temp)

    def drift(self):
        """Offset drift in V/K."""
        return (self.hot.offset - self.cold.offset) / (self.hot.temp - self.cold.temp)


@dataclass(frozen=True)
class TripModel:
    """Comparator falling threshold at INP over the divider's tap ratios."""
    threshold: float
    ratios: tuple

    @classmethod
    def from_blocks(cls, ratios, comparator, temp):
        threshold = VREF + comparator.offset(temp) - comparator.hysteresis(temp) / 2
        return cls(threshold, tuple(ratios))

    @classmethod
    def from_trip(cls, trip_mv, code=MID_CODE, ratios=None):
        """A die's model from one measured trip: its threshold is the trip times that code's ratio."""
        ratios = tuple(ratios or (ratio(each) for each in range(CODES)))
        return cls(trip_mv * 1e-3 * ratios[code], ratios)

    def trip_mv(self, code):
        return self.threshold / self.ratios[code] * 1e3

    def pick(self, target_mv):
        """The code whose trip lies nearest the target; a tie goes to the lower code."""
        return min(range(len(self.ratios)), key=lambda code: (abs(self.trip_mv(code) - target_mv), code))


def worst_error(model_mv, transistor_mv):
    """(code, magnitude) of the largest model error over the codes both sides give."""
    codes = sorted(transistor_mv)
    if not codes or any(code not in model_mv for code in codes):
        raise MeasurementError("model and transistor trips do not cover the same codes")
    errors = {code: abs(model_mv[code] - transistor_mv[code]) for code in codes}
    code = max(codes, key=lambda each: (errors[each], -each))
    return code, errors[code]
