import math
from pathlib import Path

import pytest

from model.noise import (ABOVE_V, BOLTZMANN, MARGIN_V, SPECTRUM, SWEEP_STEP, band_rms, divider_floor,
                         healthy_state, printed, read_table)
from model.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def log_grid(start, stop, per_decade):
    decades = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(decades + 1)]


# integration

def test_white_noise_through_first_order_low_pass():
    # 100 nV/rtHz through the deglitch corner: S pi/2 fc in power, less the little left above 10 MHz
    density, corner = 100e-9, 15.9e3
    frequencies = log_grid(1.0, 1e7, 20)
    weight = [1 / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]
    exact = density * math.sqrt(corner * (math.atan(1e7 / corner) - math.atan(1 / corner)))
    assert exact == pytest.approx(density * math.sqrt(math.pi / 2 * corner), rel=1e-3)
    assert band_rms(frequencies, [density] * len(frequencies), weight) == pytest.approx(exact, rel=1e-4)


def test_flicker_noise_gives_its_log_ratio():
    # S = K / f over four decades holds K ln(1e4)
    constant = 1e-10
    frequencies = log_grid(1.0, 1e4, 10)
    density = [math.sqrt(constant / f) for f in frequencies]
    rms = band_rms(frequencies, density, [1.0] * len(frequencies))
    assert rms == pytest.approx(math.sqrt(constant * math.log(1e4)), rel=1e-9)


def test_the_filter_weights_power_not_amplitude():
    frequencies = log_grid(10.0, 1e3, 50)
    flat = band_rms(frequencies, [1e-6] * len(frequencies), [1.0] * len(frequencies))
    halved = band_rms(frequencies, [1e-6] * len(frequencies), [0.5] * len(frequencies))
    assert halved == pytest.approx(flat / 2, rel=1e-12)
    assert flat == pytest.approx(1e-6 * math.sqrt(990), rel=1e-3)


def test_a_broken_spectrum_is_refused():
    with pytest.raises(MeasurementError):
        band_rms([1.0, 10.0, 100.0], [1e-6, 1e-6], [1.0, 1.0, 1.0])
    with pytest.raises(MeasurementError):
        band_rms([1.0, 100.0, 10.0], [1e-6] * 3, [1.0] * 3)
    with pytest.raises(MeasurementError):
        band_rms([1.0, 10.0], [0.0, 0.0], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        band_rms([1.0, 10.0], [1e-6, math.inf], [1.0, 1.0])


# file reading

def test_spectrum_is_read_by_column():
    table = read_table(CASES / "noise_spectrum_tt.txt", SPECTRUM)
    assert table["frequency"] == [1.0, 10.0, 100.0, 1e3, 1e4]
    assert table["onoise_spectrum"][0] == pytest.approx(6.7846687908e-05)
    assert table["inoise_spectrum"][-1] == pytest.approx(4.2939447244e-07)


def test_missing_spectrum_fails():
    with pytest.raises(MeasurementError, match="no data"):
        read_table(CASES / "noise_spectrum_absent.txt", SPECTRUM)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasurementError, match=":4: unreadable"):
        read_table(CASES / "noise_spectrum_garbled.txt", SPECTRUM)


def test_cut_row_fails():
    with pytest.raises(MeasurementError, match=":5:"):
        read_table(CASES / "noise_spectrum_cut.txt", SPECTRUM)


def test_non_finite_value_fails():
    with pytest.raises(MeasurementError, match=":5:"):
        read_table(CASES / "noise_spectrum_nan.txt", SPECTRUM)


def test_wrong_columns_fail():
    with pytest.raises(MeasurementError, match="expected the columns"):
        read_table(CASES / "noise_spectrum_tt.txt", ("frequency", "inoise_spectrum", "onoise_spectrum"))


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_table(tmp_path / "empty.txt", SPECTRUM)


# divider thermal floor

def test_floor_is_4kt_of_the_tap_source_resistance():
    # 0.5 V at 62.5 nA is an 8 Mohm string; code 8 taps 125 of 160 units, 1.367 Mohm from the tap
    source = 8e6 * (125 / 160) * (35 / 160)
    expected = math.sqrt(4 * BOLTZMANN * 300.0 * source)
    assert expected == pytest.approx(150.5e-9, rel=1e-3)
    assert divider_floor(300.0, 0.5, 62.5e-9, 8) == pytest.approx(expected, rel=1e-12)


def test_floor_needs_a_current():
    with pytest.raises(MeasurementError):
        divider_floor(300.0, 0.5, -62.5e-9, 8)


# healthy state

def write_state(folder, v0p6, trip, vdd=1.2):
    """A state sweep as the noise run writes it, with the output stepping low below trip."""
    points = round(ABOVE_V / SWEEP_STEP) + round(MARGIN_V[1] / SWEEP_STEP) + 1
    lines = [" v-sweep  cmp_out  xcmp.na  n.xcmp.x0.nsg13_lv_pmos#GP"]
    for index in range(points):
        sweep = v0p6 + ABOVE_V - index * SWEEP_STEP
        output = vdd if sweep > trip else 0.0
        lines.append(f" {sweep:.10e}  {output:.6e}  {0.1 + sweep / 10:.6e}  0.5")
    (folder / "noise_state.txt").write_text("\n".join(lines) + "\n")


def test_state_at_v0p6_and_its_margin(tmp_path):
    write_state(tmp_path, 0.505, 0.5021)
    state, margin = healthy_state(tmp_path, 0.505, 1.2)
    assert abs(margin - 2.9e-3) <= SWEEP_STEP
    assert state == {"cmp_out": 1.2, "xcmp.na": pytest.approx(0.1505)}


def test_state_past_the_trip_fails(tmp_path):
    write_state(tmp_path, 0.495, 0.5)
    with pytest.raises(MeasurementError, match="past the falling trip"):
        healthy_state(tmp_path, 0.495, 1.2)


def test_state_too_close_to_the_trip_fails(tmp_path):
    write_state(tmp_path, 0.505, 0.5049)
    with pytest.raises(MeasurementError, match="only"):
        healthy_state(tmp_path, 0.505, 1.2)


def test_state_too_far_above_the_trip_fails(tmp_path):
    write_state(tmp_path, 0.52, 0.5)
    with pytest.raises(MeasurementError, match="no falling trip"):
        healthy_state(tmp_path, 0.52, 1.2)


def test_state_sweep_that_misses_v0p6_fails(tmp_path):
    write_state(tmp_path, 0.505, 0.502)
    with pytest.raises(MeasurementError, match="misses"):
        healthy_state(tmp_path, 0.5051, 1.2)


# printed values

def test_printed_value_is_read_once():
    log = "v(v0p6) = 5.0499936206e-01\ni(vv0) = -6.379447866e-08\n"
    assert printed(log, "i(vv0)") == pytest.approx(-6.379447866e-08)


def test_missing_or_garbled_printed_value_fails():
    with pytest.raises(MeasurementError, match="0 times"):
        printed("v(v0p6) = 5.05e-01\n", "i(vv0)")
    with pytest.raises(MeasurementError, match="as"):
        printed("i(vv0) = -6.3O7e-08\n", "i(vv0)")
    with pytest.raises(MeasurementError, match="2 times"):
        printed("i(vv0) = 1e-8\ni(vv0) = 2e-8\n", "i(vv0)")
