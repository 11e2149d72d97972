"""Chain bench waveforms at one corner: usage chain.py RUN_FOLDER OUT.png"""

import math
import re
from pathlib import Path

from runs import InputError, figure, netlist_note, need, number, printed_figures, run, run_conditions, save, spice_number

SIGNALS = [("v(v1p2)", "V1P2"), ("v(v0p6)", "V0P6"), ("v(xdut.det_ok)", "DET_OK"),
           ("v(xdut.bod_ok)", "BOD_OK"), ("v(resetn)", "RESETN")]
COLOURS = ["#1f77b4", "#2ca02c", "#9467bd", "#ff7f0e", "#d62728"]


def stop_time(deck):
    for line in deck.read_text(errors="replace").splitlines():
        match = re.match(r"\s*tran\s+(\S+)\s+(\S+)", line, re.IGNORECASE)
        if match:
            return spice_number(match.group(2), f"{deck} tran")
    raise InputError(f"{deck} has no tran line")


def read_waves(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise InputError(f"{path} ends inside a line, so it was cut short")
    lines = text.splitlines()
    names = ["time"] + [vector for vector, _ in SIGNALS]
    if not lines or lines[0].split() != names:
        raise InputError(f"{path}: the first line must name {' '.join(names)}")

    columns = [[] for _ in names]
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path} line {index}: {len(fields)} columns, where {len(names)} are due")
        for column, field in zip(columns, fields):
            column.append(number(field, f"{path} line {index}"))

    time = columns[0]
    if len(time) < 100:
        raise InputError(f"{path} holds only {len(time)} points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise InputError(f"{path}: time does not increase on every line")
    return time, columns[1:]


def main(argv):
    if len(argv) != 2:
        raise InputError("usage: chain.py RUN_FOLDER OUT.png")
    folder, out = Path(argv[0]), argv[1]

    # one finished run of the chain bench
    process, vdd, temp = run_conditions(folder)
    errors, = need(printed_figures(folder / "run.log"), ["errors"], f"{folder}/run.log")
    time, waves = read_waves(folder / "chain.txt")
    end = stop_time(folder / "run.sp")
    if not math.isclose(time[-1], end, rel_tol=1e-6):
        raise InputError(f"{folder}/chain.txt ends at {time[-1] * 1e3:.4g} ms, where the run went to {end * 1e3:.4g} ms")
    note = netlist_note(folder / "cells.spice")

    # one panel a signal
    fig, axes = figure(7.2, rows=len(SIGNALS), sharex=True)
    milliseconds = [t * 1e3 for t in time]
    for axis, (_, label), wave, colour in zip(axes, SIGNALS, waves, COLOURS):
        top = round(max(wave), 1) if label == "V0P6" else vdd
        axis.plot(milliseconds, wave, color=colour, linewidth=1.0)
        axis.set_ylabel(f"{label} (V)")
        axis.set_ylim(-0.1 * top, 1.15 * top)
        axis.set_yticks([0, top / 2, top])
    axes[-1].set_xlabel("time (ms)")
    axes[-1].set_xlim(0, end * 1e3)

    axes[0].set_title(f"Chain bench, corner {folder.name} ({process} MOS, {vdd:g} V, {temp:g} °C), "
                      f"{errors:g} failed checks\n{note}")
    fig.tight_layout(h_pad=0.4)
    save(fig, out)


if __name__ == "__main__":
    run(main)
