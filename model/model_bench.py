#!/usr/bin/env python3
"""Model bench: trip model from block runs at this corner, against the whole macro's trips on transistors."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import comparator_thresholds, divider_deck, read_divider  # noqa: E402
from model.divider import CODES, MID_CODE  # noqa: E402
from model.noise import trip_noise_mv  # noqa: E402
from model.spice import cpu_of_children, macro_deck, macro_trip_mv, run_command_bench, simulate  # noqa: E402
from model.trip import COLD, HOT, Comparator, TripModel, worst_error  # noqa: E402

COMPARED = (0, MID_CODE, CODES - 1)

# noise operating point, above the falling trip at mid code
NOISE_MARGIN = 0.003


def write_table(path, ratios, model_mv, transistor_mv):
    lines = ["code,ratio,model_mv,transistor_mv"]
    for code in range(CODES):
        measured = f"{transistor_mv[code]:.4f}" if code in transistor_mv else ""
        lines.append(f"{code},{ratios[code]:.6f},{model_mv[code]:.4f},{measured}")
    path.write_text("\n".join(lines) + "\n")


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # divider ratio at every code
    ratios, string_ohm = read_divider(simulate(divider_deck(header, netlist), folder, "divider"))
    source_ohm = string_ohm * ratios[MID_CODE] * (1 - ratios[MID_CODE])

    # comparator thresholds, cold and hot
    comparator = Comparator(*(comparator_thresholds(header, netlist, source_ohm, folder, vdd, each)
                              for each in (COLD, HOT)))
    model = TripModel.from_blocks(ratios, comparator, temp)
    model_mv = {code: model.trip_mv(code) for code in range(CODES)}

    # whole macro on transistors
    simulate(macro_deck(header, COMPARED, folder, "macro"), folder, "macro")
    transistor_mv = {code: macro_trip_mv(folder, "macro", code, vdd) for code in COMPARED}
    worst_code, error_mv = worst_error(model_mv, transistor_mv)

    noise_mv = trip_noise_mv(header, netlist, folder, model_mv[MID_CODE] * 1e-3 + NOISE_MARGIN, MID_CODE)
    write_table(folder / "model.csv", ratios, model_mv, transistor_mv)

    for code in COMPARED:
        print(f"model_code{code}_mv = {model_mv[code]:.4f}")
        print(f"transistor_code{code}_mv = {transistor_mv[code]:.4f}")
    print(f"error_mv = {error_mv:.4f}")
    print(f"error_code = {worst_code}")
    print(f"offset_mv = {comparator.offset(temp) * 1e3:.4f}")
    print(f"drift_uv_per_k = {comparator.drift() * 1e6:.3f}")
    print(f"input_hysteresis_mv = {comparator.hysteresis(temp) * 1e3:.4f}")
    print(f"step_mv = {(model_mv[MID_CODE + 1] - model_mv[MID_CODE]):.4f}")
    print(f"source_kohm = {source_ohm * 1e-3:.2f}")
    print(f"noise_mv = {noise_mv:.4f}")
    print(f"cpu_s = {time.process_time() - started + cpu_of_children():.2f}")


if __name__ == "__main__":
    run_command_bench(main, "model")
