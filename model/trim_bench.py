#!/usr/bin/env python3
"""Trim bench: trip at mid code on the trim tester's conditions, code pick, then trimmed and untrimmed trips here."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.divider import MID_CODE  # noqa: E402
from model.trim import MeasurementError, falling_trip, ngspice_errors, pick_code, read_sweep  # noqa: E402

# trim tester's conditions
TRIM_VDD = 1.2
TRIM_TEMP = 27

# every sweep runs down from the healthy side in 0.25 mV steps
SWEEP_FROM, SWEEP_TO, SWEEP_STEP = 0.56, 0.44, 0.25e-3

# The first point of a sweep can still fail Newton and come from ngspice's transient fallback
# (design note 32), so each sweep starts 10 mV higher and is read from SWEEP_FROM on.
LEAD_IN = 0.01
POINTS = round((SWEEP_FROM + LEAD_IN - SWEEP_TO) / SWEEP_STEP) + 1
OUTPUT = "v(xdut.cmp_out)"


def header_at(text, vdd, temp):
    """The run's header with its supply and temperature replaced; models and the mismatch seed stay."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise MeasurementError("the header does not set .temp and .param vdd once each")
    return text


def deck(header, codes, folder, tag):
    sweeps = []
    for code in codes:
        name = folder / f"{tag}_code{code}.txt"
        name.unlink(missing_ok=True)
        sweeps += [f"alterparam code={code}", "reset",
                   f"dc vv0 {SWEEP_FROM + LEAD_IN:.4f} {SWEEP_TO} -{SWEEP_STEP}", f"wrdata {name} {OUTPUT}"]
    return "\n".join([
        f"* birail trim sweep {tag}",
        header,
        ".option rshunt=1e12",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/birail.spice",
        f".include {ROOT}/benches/fixture.inc",
        f".include {ROOT}/benches/healthy.inc",
        "vv1 v1p2_src 0 {vdd}",
        "vv0 v0p6_src 0 0.5",
        "xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {OUTPUT}",
        *sweeps,
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def simulate(text, folder, tag):
    path = folder / f"{tag}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(log)
    found = ngspice_errors(log) or [f"exit code {done.returncode}"] * (done.returncode != 0)
    if found:
        raise MeasurementError(f"ngspice failed in {tag}: {found[0]}")


def trip_mv(folder, tag, code, vdd):
    sweep, values = read_sweep(folder / f"{tag}_code{code}.txt", OUTPUT, POINTS)
    start = round(LEAD_IN / SWEEP_STEP)
    if abs(sweep[start] - SWEEP_FROM) > SWEEP_STEP / 2:
        raise MeasurementError(f"{tag} code {code}: the sweep reaches {sweep[start]} V where {SWEEP_FROM} V was due")
    return falling_trip(sweep[start:], values[start:], vdd / 2) * 1e3


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # trim input: mid code on the tester
    simulate(deck(header_at(header, TRIM_VDD, TRIM_TEMP), [MID_CODE], folder, "input"), folder, "input")
    input_mv = trip_mv(folder, "input", MID_CODE, TRIM_VDD)
    code = pick_code(input_mv)

    # the same sample here: the picked code, and mid code untrimmed
    # Both ngspice runs draw their mismatch from the header's seed in netlist order, so they simulate one
    # die: with this run's header set to the tester's conditions, sample 14 at tt gave 492.625 mV at
    # mid code in both runs.
    codes = [code] if code == MID_CODE else [code, MID_CODE]
    simulate(deck(header, codes, folder, "run"), folder, "run")
    trimmed = trip_mv(folder, "run", code, vdd)
    untrimmed = trip_mv(folder, "run", MID_CODE, vdd)

    print(f"input_mv = {input_mv:.4f}")
    print(f"code = {code}")
    print(f"trip_mv = {trimmed:.4f}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"cpu_s = {time.process_time() - started + cpu_of_children():.2f}")


def cpu_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
