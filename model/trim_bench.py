#!/usr/bin/env python3
"""Trim bench: trip at mid code on the trim tester's conditions, code pick, then trimmed and untrimmed trips here."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.divider import MID_CODE  # noqa: E402
from model.spice import Session, Window, cpu_of_children, header_at, run_command_bench  # noqa: E402
from model.trim import TABLE_HEADER, Die, pick_codes, table_row, write_trips  # noqa: E402

# trim tester's conditions
TRIM_VDD = 1.2
TRIM_TEMP = 27

# Sweep windows, 1 mV steps: a trip is read to within half a step, and the trimmed and untrimmed
# trips lie more than 8 mV inside their 24 and 50 mV wide rows (design note 48). A sweep must start
# above the die's rising trip, since a start inside the hysteresis window is bistable. Mid code on
# the tester lies within 481 to 547 mV at every corner; a sweep around a predicted trip starts the
# widest hysteresis (35 mV) and 2 mV of drift above it and ends 6 mV below it, past the drift over
# supply and temperature.
#
# Above the part where a trip is expected, a sweep steps 5 mV at a time (design note 52): down to 521 mV
# for mid code on the tester, whose trips lay within 492.5 to 506.5 mV in the CI run of 6f2de1c, and
# down to 8 mV above a predicted trip, 6 mV past the drift. A trip above that part is swept again at
# 1 mV throughout.
STEP = 1e-3
INPUT = Window(0.547, 0.481, STEP, fine=0.521)
ABOVE, BELOW, FINE = 0.037, 0.006, 0.008


def around(predicted_mv):
    """The window of a sweep through a predicted falling trip, on the sweep's 1 mV grid."""
    centre = round(predicted_mv * 1e-3 / STEP) * STEP
    return Window(round(centre + ABOVE, 4), round(centre - BELOW, 4), STEP, fine=round(centre + FINE, 4))


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # trim input: mid code on the tester
    # One ngspice runs every sweep of the die, so the trimmed and untrimmed sweeps simulate the die
    # that was trimmed. Each sweep starts Newton from the guesses of the healthy state.
    session = Session(header_at(header, TRIM_VDD, TRIM_TEMP), folder, "trim")
    input_mv = session.trip_mv(MID_CODE, INPUT, TRIM_VDD)
    die = int(os.environ["SIGNOFF_SEED"])
    corner = os.environ["SIGNOFF_CORNER"]
    write_trips(folder / "trips.csv", [Die(die, corner, input_mv)])
    pick, = pick_codes(folder / "trips.csv")
    code = pick.code

    # the same die here: the picked code, and mid code untrimmed
    predicted = {code: pick.predicted_mv, MID_CODE: input_mv}
    on_tester = (vdd, temp) == (TRIM_VDD, TRIM_TEMP)
    trips = {MID_CODE: input_mv} if on_tester else {}
    codes = sorted(set(predicted) - set(trips))
    if codes:
        session.conditions(vdd, temp)
        trips.update({each: session.trip_mv(each, around(predicted[each]), vdd) for each in codes})
    session.close()
    trimmed, untrimmed = trips[code], trips[MID_CODE]

    (folder / "trim.csv").write_text(f"{TABLE_HEADER}\n{table_row(pick, trimmed)}\n")
    print(f"input_mv = {input_mv:.4f}")
    print(f"code = {code}")
    print(f"predicted_mv = {pick.predicted_mv:.4f}")
    print(f"trip_mv = {trimmed:.4f}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"retried_sweeps = {session.retries}")
    print(f"cpu_s = {time.process_time() - started + cpu_of_children():.2f}")


if __name__ == "__main__":
    run_command_bench(main, "trim")
