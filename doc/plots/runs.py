"""Reading signoff runs and bench tables for the datasheet plots, and their common figure style."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER_COLOURS = {"tt": "#222222", "slow": "#1f77b4", "fast": "#d62728"}
LIMIT_COLOUR = "#b03030"
WIDTH_IN, DPI = 8.0, 100

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class InputError(Exception):
    pass


def run(main):
    """Call main(argv); a missing or bad input ends the script with its reason and exit code 1."""
    try:
        main(sys.argv[1:])
    except (InputError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise InputError(f"{where}: '{text}' is not a SPICE number")
    return number(match.group(1), where) * SI.get(match.group(2), 1.0)


def read_csv(path, header):
    """Rows of a CSV file as dicts, after checking its header line exactly."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise InputError(f"{path} ends inside a line, so it was cut short")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != header:
        found = ",".join(lines[0]) if lines else "nothing"
        raise InputError(f"{path}: header is {found}, where {','.join(header)} is due")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise InputError(f"{path} line {index}: {len(line)} fields, where {len(header)} are due")
        rows.append(dict(zip(header, line)))
    if not rows:
        raise InputError(f"{path} has no rows")
    return rows


def printed_figures(log):
    """Every 'name = number' line that a bench printed, refusing a name printed twice."""
    log = Path(log)
    if not log.is_file():
        raise InputError(f"{log} is missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line.strip())
        if match:
            name = match.group(1)
            if name in figures:
                raise InputError(f"{log}: {name} is printed twice")
            figures[name] = number(match.group(2), f"{log}: {name}")
    return figures


def run_conditions(folder):
    """Process, supply and temperature from the header signoff writes at the top of a run's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise InputError(f"{deck} is missing")
    first = deck.read_text(errors="replace").splitlines()[:1]
    match = re.match(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C", first[0] if first else "")
    if not match:
        raise InputError(f"{deck}: the first line does not give process, supply and temperature")
    return match.group(1), float(match.group(2)), float(match.group(3))


def deck_parameter(folder, name):
    """A .param that signoff set in the header of a run's deck."""
    deck = Path(folder) / "run.sp"
    match = re.search(rf"(?m)^\.param {name}=(\S+)$", deck.read_text(errors="replace")) if deck.is_file() else None
    if not match:
        raise InputError(f"{deck} does not set .param {name}")
    return number(match.group(1), f"{deck} {name}")


def netlist_note(cells):
    """Which blocks the run simulated extracted and which as schematics, from signoff's cells.spice."""
    cells = Path(cells)
    if not cells.is_file():
        raise InputError(f"{cells} is missing, so the plot cannot say which blocks were extracted")
    extracted, schematic = [], []
    for line in cells.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\* birail_(\w+)(, extracted by Magic)?", line.strip())
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise InputError(f"{cells} names no birail block")
    if not extracted:
        return "all blocks schematic"
    if not schematic:
        return "all blocks extracted"
    return f"{' and '.join(extracted)} extracted, {', '.join(schematic)} schematic"


def row_runs(out, bench, row):
    """Every run of one row under a signoff sim output folder, with its printed figures.

    values.csv holds the row's own figure only, so each value is matched with its run folder and the
    run's log supplies the bench's other printed figures.
    """
    out = Path(out)
    values = [entry for entry in read_csv(out / "spec" / "values.csv", VALUES_HEADER) if entry["row"] == row]
    if not values:
        raise InputError(f"{out}/spec/values.csv has no value for row {row}")
    runs = []
    for entry in values:
        folder = out / "spec" / bench / entry["where"].replace(" ", "_").replace("=", "_")
        figures = printed_figures(folder / "run.log")
        process, vdd, temp = run_conditions(folder)
        runs.append({
            "corner": entry["where"].split()[0], "process": process, "vdd": vdd, "temp": temp,
            "value": number(entry["value"], f"{out}/spec/values.csv {row} {entry['where']}"),
            "figures": figures, "netlist": netlist_note(folder / "cells.spice"), "folder": folder,
        })
    return runs


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{where}: no printed value for {', '.join(missing)}")
    return [figures[name] for name in names]


def one_note(runs):
    notes = {run["netlist"] for run in runs}
    if len(notes) != 1:
        raise InputError(f"the runs simulated different netlists: {'; '.join(sorted(notes))}")
    return notes.pop()


def corner_runs(argv, script, corner_points):
    """(output PNG, [(corner, points, runs)], netlist note) for scripts that take one sim folder a corner."""
    if len(argv) < 2:
        raise InputError(f"usage: {script} SIM_OUT... OUT.png")
    outs, png = argv[:-1], argv[-1]
    corners = [corner_points(out) for out in outs]
    names = [corner for corner, _, _ in corners]
    if len(set(names)) != len(names):
        raise InputError(f"a corner is given twice: {' '.join(names)}")
    return png, corners, one_note([entry for _, _, entries in corners for entry in entries])


def figure(height_in, rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 10, "axes.titlesize": 11, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 9, "legend.framealpha": 0.9})
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, height_in), dpi=DPI, **options)


def save(fig, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")
