#!/usr/bin/env python3
"""Production trim over the mismatch dies of each corner: table in build/trim/trim.csv and a summary."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasurementError  # noqa: E402
from model.trim import TABLE_HEADER, TARGET_MV, Pick, table_row, worst_trim  # noqa: E402
from model.trim_bench import TRIM_TEMP, TRIM_VDD  # noqa: E402

CORNERS = ("tt", "slow", "fast")
DIES = 40
TOLERANCE_MV = 12.0


def read_die(path):
    """One row of a trim run's trim.csv."""
    lines = path.read_text().split("\n")
    if lines[0] != TABLE_HEADER or len(lines) != 3 or lines[2] != "":
        raise MeasurementError(f"{path}: not one row under {TABLE_HEADER!r}")
    words = lines[1].split(",")
    try:
        die, corner, input_mv, code, predicted_mv, verified_mv = words
        return {"die": int(die), "corner": corner, "input_mv": float(input_mv), "code": int(code),
                "predicted_mv": float(predicted_mv), "verified_mv": float(verified_mv)}
    except ValueError:
        raise MeasurementError(f"{path}: unreadable row {lines[1]!r}") from None


def collect(runs, dies):
    """Rows from every run folder, and a failure for each die that left none or a broken one."""
    found, failures = {}, []
    for table in sorted(runs.glob("*/trim.csv")):
        try:
            row = read_die(table)
        except MeasurementError as error:
            failures.append(str(error))
            continue
        found[(row["corner"], row["die"])] = row
    rows = []
    for corner in CORNERS:
        for die in range(1, dies + 1):
            if (corner, die) in found:
                rows.append(found[(corner, die)])
            else:
                failures.append(f"{corner} die {die}: no result in {runs}")
    return rows, failures


def summary(rows, failures, dies):
    lines = [f"make trim: {len(rows)} of {dies * len(CORNERS)} dies, code 8 measured and the picked code verified at "
             f"{TRIM_VDD} V and {TRIM_TEMP} C, target {TARGET_MV:g} mV +-{TOLERANCE_MV:g} mV"]
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        if not mine:
            lines.append(f"  {corner}: no dies")
            continue
        worst = worst_trim(mine)
        outside = [row for row in mine if abs(row["verified_mv"] - TARGET_MV) > TOLERANCE_MV]
        model_error = max(abs(row["verified_mv"] - row["predicted_mv"]) for row in mine)
        lines.append(
            f"  {corner}: {len(mine)} dies, input {min(r['input_mv'] for r in mine):.2f} to {max(r['input_mv'] for r in mine):.2f} mV, "
            f"codes {min(r['code'] for r in mine)} to {max(r['code'] for r in mine)}, "
            f"trimmed {min(r['verified_mv'] for r in mine):.2f} to {max(r['verified_mv'] for r in mine):.2f} mV, "
            f"worst die {worst['die']} at {worst['verified_mv']:.2f} mV, {len(outside)} outside, "
            f"predicted against verified within {model_error:.2f} mV")
    lines += [f"  failed: {failure}" for failure in failures] or ["  failed runs: none"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--reuse", action="store_true", help="tabulate the runs already in OUT/runs")
    options = parser.parse_args()
    runs = options.out / "runs"

    if not options.reuse:
        command = ["signoff", "sim", "signoff/birail.toml", "trim", "--corner", ",".join(CORNERS),
                   "--samples", str(options.dies), "--at", f"vdd={TRIM_VDD}", "--at", f"temp={TRIM_TEMP}", "--out", str(runs)]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT)

    rows, failures = collect(runs / "spec" / "trim", options.dies)
    options.out.mkdir(parents=True, exist_ok=True)
    picks = [(Pick(row["die"], row["corner"], row["input_mv"], row["code"], row["predicted_mv"]), row["verified_mv"])
             for row in rows]
    table = [TABLE_HEADER] + [table_row(pick, verified_mv) for pick, verified_mv in picks]
    (options.out / "trim.csv").write_text("\n".join(table) + "\n")
    text = summary(rows, failures, options.dies)
    (options.out / "summary.txt").write_text(text + "\n")
    print(text)
    outside = any(abs(row["verified_mv"] - TARGET_MV) > TOLERANCE_MV for row in rows)
    sys.exit(1 if failures or outside else 0)


if __name__ == "__main__":
    main()
