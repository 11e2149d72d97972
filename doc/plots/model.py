"""Model and transistor trips against code: usage model.py CORNER/model.csv... OUT.png"""

from pathlib import Path

from matplotlib.lines import Line2D

from runs import CORNER_COLOURS, LIMIT_COLOUR, InputError, figure, netlist_note, number, read_csv, run, save

HEADER = ["code", "ratio", "model_mv", "transistor_mv"]
CODES = range(16)
CHECKED_CODES = (0, 8, 15)
AGREEMENT_MV = 3


def read_table(path):
    rows = read_csv(path, HEADER)
    if len(rows) != len(CODES):
        raise InputError(f"{path}: {len(rows)} rows, where {len(CODES)} are due")

    table = {}
    for index, row in enumerate(rows, start=2):
        where = f"{path} line {index}"
        code = number(row["code"], where)
        if code != int(code) or int(code) not in CODES or int(code) in table:
            raise InputError(f"{where}: code {row['code']} is not a new code from 0 to 15")
        ratio = number(row["ratio"], where)
        if not 0 < ratio < 1:
            raise InputError(f"{where}: divider ratio {ratio} is not between 0 and 1")
        transistor = number(row["transistor_mv"], where) if row["transistor_mv"].strip() else None
        table[int(code)] = number(row["model_mv"], where), transistor

    missing = [str(code) for code in CHECKED_CODES if table[code][1] is None]
    if missing:
        raise InputError(f"{path}: no transistor trip at code {', '.join(missing)}")
    return table


def main(argv):
    if len(argv) < 2:
        raise InputError("usage: model.py CORNER/model.csv... OUT.png")
    paths, png = [Path(path) for path in argv[:-1]], argv[-1]

    # the run folder names the corner, and signoff leaves its netlist beside the table
    tables = [(path.parent.name, read_table(path)) for path in paths]
    notes = {netlist_note(path.parent / "cells.spice") for path in paths}
    if len(notes) != 1:
        raise InputError(f"the runs simulated different netlists: {'; '.join(sorted(notes))}")

    fig, (trips, errors) = figure(6.4, rows=2, sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    handles = []
    for corner, table in tables:
        colour = CORNER_COLOURS.get(corner)
        simulated = [code for code in CODES if table[code][1] is not None]
        trips.plot(CODES, [table[code][0] for code in CODES], color=colour, linewidth=1.3)
        trips.plot(simulated, [table[code][1] for code in simulated], color=colour, marker="o", linestyle="none")
        errors.plot(simulated, [table[code][1] - table[code][0] for code in simulated], color=colour,
                    marker="o", linewidth=1.0)
        handles.append(Line2D([], [], color=colour, linewidth=2, label=corner))
    handles += [Line2D([], [], color="#666666", linewidth=1.3, label="model"),
                Line2D([], [], color="#666666", marker="o", linestyle="none", label="transistors")]

    trips.set_ylabel("falling trip at V0P6 (mV)")
    trips.set_title(f"Trip model against the macro on transistors\n{notes.pop()}")
    trips.legend(handles=handles, loc="upper left", ncol=len(handles))

    errors.axhspan(-AGREEMENT_MV, AGREEMENT_MV, color="#2ca02c", alpha=0.1, linewidth=0)
    for limit in (-AGREEMENT_MV, AGREEMENT_MV):
        errors.axhline(limit, color=LIMIT_COLOUR, linewidth=1.2)
    errors.annotate(f"specification ±{AGREEMENT_MV} mV", (CODES[-1], AGREEMENT_MV), xytext=(-4, -13),
                    textcoords="offset points", ha="right", color=LIMIT_COLOUR, fontsize=9)
    largest = max(abs(table[code][1] - table[code][0]) for _, table in tables for code in CODES
                  if table[code][1] is not None)
    errors.set_ylim(-max(2 * AGREEMENT_MV, 1.2 * largest), max(2 * AGREEMENT_MV, 1.2 * largest))
    errors.set_ylabel("transistors − model (mV)")
    errors.set_xlabel("trim code")
    errors.set_xticks(list(CODES))
    fig.tight_layout()
    save(fig, png)


if __name__ == "__main__":
    run(main)
