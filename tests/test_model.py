import pytest

from model.blocks import (COMPARATOR_OUTPUT, INPUT_HIGH, INPUT_LEAD_IN, INPUT_LOW, INPUT_POINTS, INPUT_STEP,
                          read_divider, read_thresholds)
from model.divider import ratio
from model.measure import MeasurementError, rising_trip
from model.trip import Comparator, Thresholds, TripModel, worst_error

VDD = 1.2


def write_sweep(path, start, step, threshold, falling):
    """A comparator output that switches rail to rail at threshold, as ngspice's wrdata writes it."""
    lines = [f" v-sweep          {COMPARATOR_OUTPUT}"]
    for index in range(INPUT_POINTS):
        value = start + index * step
        high = value > threshold if falling else value >= threshold
        lines.append(f" {value:.6e}  {VDD if high else 0.0:.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_comparator(folder, tag, fall, rise):
    write_sweep(folder / f"{tag}_fall.txt", INPUT_HIGH + INPUT_LEAD_IN, -INPUT_STEP, fall, True)
    write_sweep(folder / f"{tag}_rise.txt", INPUT_LOW - INPUT_LEAD_IN, INPUT_STEP, rise, False)


# comparator sweeps

def test_thresholds_of_a_known_comparator(tmp_path):
    write_comparator(tmp_path, "cold", 0.39205, 0.41205)
    found = read_thresholds(tmp_path, "cold", VDD, 0)
    # rail-to-rail switch between two 0.1 mV points reads half-way
    assert found.fall == pytest.approx(0.39205, abs=1e-6)
    assert found.rise == pytest.approx(0.41205, abs=1e-6)
    assert found.offset == pytest.approx(0.00205, abs=1e-6)
    assert found.hysteresis == pytest.approx(0.020, abs=1e-6)


def test_model_from_known_blocks():
    # offset 2 mV cold and 5 mV hot, input hysteresis 20 and 18 mV
    comparator = Comparator(Thresholds(0, 0.392, 0.412), Thresholds(70, 0.396, 0.414))
    assert comparator.offset(35) == pytest.approx(0.0035)
    assert comparator.hysteresis(35) == pytest.approx(0.019)
    assert comparator.drift() == pytest.approx(0.003 / 70)
    model = TripModel.from_blocks([ratio(code) for code in range(16)], comparator, 35)
    # (0.400 + 0.0035 - 0.0095) / (125 / 160)
    assert model.threshold == pytest.approx(0.394)
    assert model.trip_mv(8) == pytest.approx(504.32)
    assert model.trip_mv(0) == pytest.approx(394 / (133 / 160))


def test_model_of_a_die_from_its_trip():
    model = TripModel.from_trip(495.9)
    assert model.threshold == pytest.approx(0.4959 * 125 / 160)
    assert model.trip_mv(9) == pytest.approx(495.9 * 125 / 124)
    assert model.pick(500.0) == 9


def test_rising_threshold_not_above_falling_is_refused():
    with pytest.raises(MeasurementError, match="not above"):
        Thresholds(27, 0.401, 0.399)


def test_missing_comparator_sweep_fails(tmp_path):
    write_comparator(tmp_path, "cold", 0.392, 0.412)
    (tmp_path / "cold_rise.txt").unlink()
    with pytest.raises(MeasurementError, match="no sweep"):
        read_thresholds(tmp_path, "cold", VDD, 0)


def test_garbled_comparator_sweep_fails(tmp_path):
    write_comparator(tmp_path, "cold", 0.392, 0.412)
    path = tmp_path / "cold_fall.txt"
    path.write_text(path.read_text().replace("1.200000e+00", "1.2OOOOOe+00", 1))
    with pytest.raises(MeasurementError, match="unreadable row"):
        read_thresholds(tmp_path, "cold", VDD, 0)


def test_cut_comparator_sweep_fails(tmp_path):
    write_comparator(tmp_path, "cold", 0.392, 0.412)
    path = tmp_path / "cold_fall.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:900]) + "\n")
    with pytest.raises(MeasurementError, match="cut short"):
        read_thresholds(tmp_path, "cold", VDD, 0)


def test_rising_trip_finds_the_rising_edge():
    sweep = [0.38, 0.39, 0.40, 0.41]
    assert rising_trip(sweep, [0.0, 0.3, 0.9, 1.2], 0.6) == pytest.approx(0.395)
    with pytest.raises(MeasurementError, match="began past"):
        rising_trip(sweep, [1.2, 0.9, 0.3, 0.0], 0.6)


# worst error

def test_worst_error_in_either_order():
    model = {0: 470.0, 8: 500.0, 15: 530.0}
    assert worst_error(model, {0: 471.0, 8: 500.5, 15: 527.5}) == (15, pytest.approx(2.5))
    assert worst_error(model, {15: 531.0, 8: 500.5, 0: 467.5}) == (0, pytest.approx(2.5))


def test_worst_error_needs_the_same_codes():
    with pytest.raises(MeasurementError):
        worst_error({0: 470.0}, {0: 470.0, 8: 500.0})
    with pytest.raises(MeasurementError):
        worst_error({0: 470.0}, {})


# divider log

def divider_log(ratios, current=6.3e-8):
    return "\n".join(f"divider code {code} ratio {value:.6f} current {current:.5E}" for code, value in enumerate(ratios))


def test_divider_ratios_read():
    ratios, string_ohm = read_divider("Circuit: divider\n" + divider_log([ratio(code) for code in range(16)]))
    assert ratios[8] == pytest.approx(0.78125)
    assert string_ohm == pytest.approx(0.5 / 6.3e-8)


def test_divider_with_a_code_missing_fails():
    log = divider_log([ratio(code) for code in range(16)]).replace("divider code 15", "divider cde 15")
    with pytest.raises(MeasurementError, match=r"codes \[15\]"):
        read_divider(log)


def test_divider_with_a_garbled_ratio_fails():
    log = divider_log([ratio(code) for code in range(16)]).replace("ratio 0.781250", "ratio 0.78I250")
    with pytest.raises(MeasurementError, match="unreadable ratio"):
        read_divider(log)


def test_divider_ratios_out_of_order_fail():
    ratios = [ratio(code) for code in range(16)]
    ratios[3], ratios[4] = ratios[4], ratios[3]
    with pytest.raises(MeasurementError, match="fall code by code"):
        read_divider(divider_log(ratios))

