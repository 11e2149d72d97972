import math
from pathlib import Path

import pytest

from model.divider import MID_CODE, ratio
from model.measure import MeasurementError, falling_trip, ngspice_errors, read_sweep
from model.spice import LEAD_IN, RETRY, V0P6, CoarseCrossing, Window, mapped_trip_mv, sweep_trip_mv, trim_resistances
from model.trim import Die, pick_code, pick_codes, read_trips, worst_trim, write_trips
from model.trim_bench import INPUT, around

CASES = Path(__file__).parent / "cases"
OUTPUT = "v(xdut.cmp_out)"


# code pick

def test_mid_code_kept_on_target():
    assert pick_code(500.0) == 8


def test_low_trip_moves_the_tap_down():
    # a die that trips 4.1 mV low needs one code up (r falls by 1/160, the trip rises by 0.8 %)
    assert pick_code(495.9) == 9


def test_high_trip_moves_the_tap_up():
    assert pick_code(508.2) == 6


def test_predicted_trip_lands_within_half_a_step():
    for input_mv in (470.0, 484.3, 500.0, 512.7, 529.0):
        code = pick_code(input_mv)
        trimmed = input_mv * ratio(8) / ratio(code)
        assert abs(trimmed - 500.0) <= 500.0 / 160 / 2 / ratio(code) + 1e-9


def test_out_of_range_input_saturates():
    assert pick_code(400.0) == 15
    assert pick_code(600.0) == 0


def test_a_tie_goes_to_the_lower_code():
    # target half-way between the trips predicted at codes 7 and 8
    target = (500.0 * ratio(8) / ratio(7) + 500.0) / 2
    assert pick_code(500.0, target) == 7


def test_broken_input_is_refused():
    for value in (math.nan, 0.0, -500.0):
        with pytest.raises(MeasurementError):
            pick_code(value)


# crossing

def test_crossing_interpolates():
    sweep, values = read_sweep(CASES / "sweep_code8.txt", OUTPUT, 7)
    # 0.9 V at 559.25 mV and 0.3 V at 559.00 mV: 0.6 V falls half-way
    assert falling_trip(sweep, values, 0.6) == pytest.approx(0.559125, abs=1e-9)


def test_crossing_follows_the_sweep_direction():
    sweep = [0.40, 0.41, 0.42, 0.43]
    assert falling_trip(sweep, [1.2, 1.2, 0.0, 0.0], 0.6) == pytest.approx(0.415)
    assert falling_trip(sweep[::-1], [1.2, 1.2, 0.0, 0.0], 0.6) == pytest.approx(0.415)


def test_first_crossing_of_a_wiggling_output():
    sweep = [0.50, 0.49, 0.48, 0.47, 0.46]
    assert falling_trip(sweep, [1.2, 0.2, 1.2, 0.0, 0.0], 0.6) == pytest.approx(0.49 + 0.01 * 0.4)


def test_sweep_that_starts_past_the_trip_is_refused():
    with pytest.raises(MeasurementError, match="began past"):
        falling_trip([0.5, 0.49], [0.1, 0.0], 0.6)


def test_missing_crossing_is_refused():
    with pytest.raises(MeasurementError, match="never fell"):
        falling_trip([0.5, 0.49, 0.48], [1.2, 1.1, 1.0], 0.6)


def test_rising_output_is_no_falling_trip():
    with pytest.raises(MeasurementError):
        falling_trip([0.5, 0.49, 0.48], [0.0, 0.6, 1.2], 0.6)


def test_unordered_sweep_is_refused():
    with pytest.raises(MeasurementError, match="one direction"):
        falling_trip([0.5, 0.48, 0.49], [1.2, 1.2, 0.0], 0.6)


# sweep files

def test_truncated_sweep_fails():
    with pytest.raises(MeasurementError, match="3 of 7 points"):
        read_sweep(CASES / "sweep_truncated.txt", OUTPUT, 7)


def test_garbled_sweep_fails():
    with pytest.raises(MeasurementError, match="unreadable row"):
        read_sweep(CASES / "sweep_garbled.txt", OUTPUT, 7)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no sweep"):
        read_sweep(tmp_path / "absent.txt", OUTPUT, 7)


def test_wrong_column_fails():
    with pytest.raises(MeasurementError, match="expected the columns"):
        read_sweep(CASES / "sweep_code8.txt", "v(xdut.tap)", 7)


# ngspice logs

def test_log_errors_are_found():
    log = "Circuit: * trim\nDoing analysis at TEMP = 27\nError: no such vector v(tap)\nTimestep too small; time\n"
    assert ngspice_errors(log) == ["Error: no such vector v(tap)", "Timestep too small; time"]


def test_clean_log_has_no_errors():
    assert ngspice_errors("Circuit: * trim\nNo. of Data Rows : 481\nTotal analysis time (seconds) = 1.2\n") == []


# files of measured trips

def test_dies_get_their_known_codes():
    picks = pick_codes(CASES / "trips_known.csv")
    assert [(pick.corner, pick.die, pick.code) for pick in picks] == [
        ("tt", 1, 8), ("tt", 2, 9), ("tt", 3, 6), ("slow", 4, 15), ("fast", 5, 1)]
    # 495.9 mV at code 8 moves to 495.9 * 125 / 124 at code 9
    assert picks[1].predicted_mv == pytest.approx(499.8992, abs=1e-4)


def test_two_dies_keep_their_codes_in_either_order():
    forward = {pick.die: pick.code for pick in pick_codes(CASES / "trips_pair.csv")}
    backward = {pick.die: pick.code for pick in pick_codes(CASES / "trips_pair_reversed.csv")}
    assert forward == backward == {3: 9, 5: 5}


def test_worst_trimmed_die_in_either_order():
    rows = [{"die": 3, "verified_mv": 503.5}, {"die": 5, "verified_mv": 498.0}]
    assert worst_trim(rows)["die"] == 3
    assert worst_trim(rows[::-1])["die"] == 3
    # below the target counts by its magnitude
    rows = [{"die": 3, "verified_mv": 501.0}, {"die": 5, "verified_mv": 496.0}]
    assert worst_trim(rows)["die"] == worst_trim(rows[::-1])["die"] == 5


def test_truncated_trips_file_fails():
    with pytest.raises(MeasurementError, match="cut short"):
        read_trips(CASES / "trips_truncated.csv")


def test_garbled_trips_file_fails():
    with pytest.raises(MeasurementError, match="trips_garbled.csv:3: unreadable row"):
        read_trips(CASES / "trips_garbled.csv")


def test_miscounted_trips_file_fails():
    with pytest.raises(MeasurementError, match="2 rows where the closing line counts 3"):
        read_trips(CASES / "trips_miscounted.csv")


def test_missing_trips_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no file of measured trips"):
        read_trips(tmp_path / "absent.csv")


def test_written_trips_read_back(tmp_path):
    dies = [Die(7, "slow", 492.625), Die(2, "fast", 507.25)]
    write_trips(tmp_path / "trips.csv", dies)
    assert read_trips(tmp_path / "trips.csv") == dies


# sweep windows

def test_input_window_reaches_from_the_lead_in_past_every_mid_code_trip():
    # 5 mV steps from 561 mV, the first at or above the lead-in's 557 mV, down to 521 mV; 1 mV below
    assert INPUT.command(source="vmap") == "dc vmap 0.5290 0.4810 -0.001"
    assert INPUT.points() == 8 + 41
    levels = INPUT.levels()
    assert levels[0] == pytest.approx(0.561) and levels[0] >= INPUT.top + LEAD_IN
    assert levels[7] == pytest.approx(0.526) and levels[8] == pytest.approx(0.521)
    assert levels[-1] == pytest.approx(0.481)


def test_a_window_with_a_coarse_part_needs_the_mapped_source():
    with pytest.raises(MeasurementError):
        INPUT.command()


def test_window_around_a_prediction_starts_above_the_widest_rising_trip():
    window = around(500.6)
    # 501 mV on the 1 mV grid: read from 538 mV, started at 549 mV, 5 mV steps down to 509 mV, to 495 mV
    assert (window.top, window.bottom, window.fine) == (0.538, 0.495, 0.509)
    assert window.top - 0.5006 > 0.035
    assert window.levels()[0] >= window.top + LEAD_IN
    assert window.points() == 8 + 15


def test_window_without_a_coarse_part_keeps_one_step():
    window = Window(0.5375, 0.4945, 0.5e-3)
    assert window.points() == 107
    assert window.levels()[1] - window.levels()[0] == pytest.approx(-0.5e-3)
    assert window.command() == "dc vv0 0.5475 0.4945 -0.0005"


def test_window_follows_a_high_and_a_low_prediction():
    # 523.0 and 477.0 mV on the grid
    assert around(523.2).top - around(476.8).top == pytest.approx(0.046)
    assert around(523.2).bottom - around(476.8).bottom == pytest.approx(0.046)


def test_sweep_read_from_the_window_top(tmp_path):
    window = Window(0.5375, 0.4945, 0.5e-3)
    rows = [window.top + LEAD_IN - index * window.step for index in range(window.points())]
    # healthy down to 500.25 mV, tripped below: the crossing lies between 500.5 and 500.0 mV
    lines = [f" v-sweep v({OUTPUT[2:-1]})"] + [f" {v:.10e} {1.2 if v > 0.50025 else 0.0:.10e}" for v in rows]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    assert sweep_trip_mv(path, 1.2, window) == pytest.approx(500.25, abs=0.01)
    with pytest.raises(MeasurementError, match="of 108 points"):
        sweep_trip_mv(path, 1.2, Window(0.5380, 0.4945, 0.5e-3))


def test_a_sweep_run_again_from_higher_is_read_from_the_same_top(tmp_path):
    window = Window(0.5375, 0.4945, 0.5e-3)
    rows = [window.top + LEAD_IN + RETRY - index * window.step for index in range(window.points(RETRY))]
    lines = [f" v-sweep v({OUTPUT[2:-1]})"] + [f" {v:.10e} {1.2 if v > 0.50025 else 0.0:.10e}" for v in rows]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    assert window.points(RETRY) == window.points() + round(RETRY / window.step)
    assert sweep_trip_mv(path, 1.2, window, RETRY) == pytest.approx(500.25, abs=0.01)
    with pytest.raises(MeasurementError):
        sweep_trip_mv(path, 1.2, window)


def write_mapped(path, window, trip, start_above=0.0):
    lines = [f" v-sweep {OUTPUT} {V0P6}"] + [f" {index:.10e} {1.2 if v > trip else 0.0:.10e} {v:.10e}"
                                            for index, v in enumerate(window.levels(start_above))]
    path.write_text("\n".join(lines) + "\n")


def test_mapped_sweep_read_on_v0p6_in_its_fine_part(tmp_path):
    window = around(500.6)
    write_mapped(tmp_path / "sweep.txt", window, 0.50025)
    # crossing between 501 and 500 mV
    assert mapped_trip_mv(tmp_path / "sweep.txt", 1.2, window) == pytest.approx(500.5, abs=0.01)


def test_mapped_sweep_crossing_in_its_coarse_part_is_refused(tmp_path):
    window = around(500.6)
    write_mapped(tmp_path / "sweep.txt", window, 0.5115)
    with pytest.raises(CoarseCrossing):
        mapped_trip_mv(tmp_path / "sweep.txt", 1.2, window)


def test_mapped_sweep_off_its_levels_is_refused(tmp_path):
    window = around(500.6)
    write_mapped(tmp_path / "sweep.txt", window, 0.50025)
    text = (tmp_path / "sweep.txt").read_text().replace(f"{window.levels()[3]:.10e}", f"{window.levels()[3] + 1e-3:.10e}")
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(MeasurementError, match="was due"):
        mapped_trip_mv(tmp_path / "sweep.txt", 1.2, window)


def test_mapped_sweep_run_again_from_higher_is_read_from_the_same_top(tmp_path):
    window = around(500.6)
    write_mapped(tmp_path / "sweep.txt", window, 0.50025, RETRY)
    assert window.points(RETRY) == window.points() + 2
    assert mapped_trip_mv(tmp_path / "sweep.txt", 1.2, window, RETRY) == pytest.approx(500.5, abs=0.01)
    with pytest.raises(MeasurementError):
        mapped_trip_mv(tmp_path / "sweep.txt", 1.2, window)


def test_trim_ties_follow_the_code_bit_by_bit():
    ties = trim_resistances(9)
    assert ties["rtrim0h"] == ties["rtrim3h"] == 1e3
    assert ties["rtrim1l"] == ties["rtrim2l"] == 1e3
    assert ties["rtrim0l"] == ties["rtrim1h"] == ties["rtrim2h"] == ties["rtrim3l"] == 1e3 + 1e12
    assert len(ties) == 8


def test_trim_ties_of_mid_code_match_the_fixture():
    fixture = (Path(__file__).resolve().parent.parent / "benches" / "fixture.inc").read_text()
    assert ".param r1src=10 r0src=10 code=8" in fixture
    assert trim_resistances(MID_CODE)["rtrim3h"] == 1e3
