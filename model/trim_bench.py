#!/usr/bin/env python3
"""Trim bench: trip at mid code on the trim tester's conditions, code pick, then trimmed and untrimmed trips here."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.divider import MID_CODE  # noqa: E402
from model.spice import cpu_of_children, header_at, macro_deck, macro_trip_mv, simulate  # noqa: E402
from model.trim import MeasurementError, pick_code  # noqa: E402

# trim tester's conditions
TRIM_VDD = 1.2
TRIM_TEMP = 27


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # trim input: mid code on the tester
    simulate(macro_deck(header_at(header, TRIM_VDD, TRIM_TEMP), [MID_CODE], folder, "input"), folder, "input")
    input_mv = macro_trip_mv(folder, "input", MID_CODE, TRIM_VDD)
    code = pick_code(input_mv)

    # the same sample here: the picked code, and mid code untrimmed
    # Both ngspice runs draw their mismatch from the header's seed in netlist order, so they simulate one
    # die: with this run's header set to the tester's conditions, sample 14 at tt gave 492.625 mV at
    # mid code in both runs.
    codes = [code] if code == MID_CODE else [code, MID_CODE]
    simulate(macro_deck(header, codes, folder, "run"), folder, "run")
    trimmed = macro_trip_mv(folder, "run", code, vdd)
    untrimmed = macro_trip_mv(folder, "run", MID_CODE, vdd)

    print(f"input_mv = {input_mv:.4f}")
    print(f"code = {code}")
    print(f"trip_mv = {trimmed:.4f}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"cpu_s = {time.process_time() - started + cpu_of_children():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
