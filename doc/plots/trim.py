"""Untrimmed and trimmed trips of the mismatch samples: usage trim.py trim.csv OUT.png [--cells cells.spice]"""

from matplotlib.patches import Patch

from runs import CORNER_COLOURS, LIMIT_COLOUR, InputError, figure, netlist_note, number, read_csv, run, save

HEADER = ["die", "corner", "input_mv", "code", "predicted_mv", "verified_mv"]
CORNERS = ("tt", "slow", "fast")
DIES = 40
TARGET_MV, TRIMMED_MV, UNTRIMMED_MV = 500, 12, 25
PLAUSIBLE_MV = (300, 700)


def read_table(path):
    rows = read_csv(path, HEADER)
    dies = {corner: {} for corner in CORNERS}
    for index, row in enumerate(rows, start=2):
        where = f"{path} line {index}"
        if row["corner"] not in dies:
            raise InputError(f"{where}: corner '{row['corner']}' is not one of {', '.join(CORNERS)}")
        if row["die"] in dies[row["corner"]]:
            raise InputError(f"{where}: die {row['die']} at {row['corner']} appears twice")
        code = number(row["code"], where)
        if code != int(code) or not 0 <= code <= 15:
            raise InputError(f"{where}: code {row['code']} is not a code from 0 to 15")
        trips = [number(row[name], where) for name in ("input_mv", "predicted_mv", "verified_mv")]
        if not all(PLAUSIBLE_MV[0] < trip < PLAUSIBLE_MV[1] for trip in trips):
            raise InputError(f"{where}: a trip outside {PLAUSIBLE_MV[0]} to {PLAUSIBLE_MV[1]} mV is no trip in mV")
        dies[row["corner"]][row["die"]] = trips[0], trips[2]

    short = [f"{corner} has {len(dies[corner])}" for corner in CORNERS if len(dies[corner]) != DIES]
    if short:
        raise InputError(f"{path}: {DIES} dies a corner are due, but {', '.join(short)}")
    return dies


def spread(count, width):
    """Fixed horizontal offsets for a strip chart, so every render of a table is the same picture."""
    return [((index * 0.618034) % 1 - 0.5) * width for index in range(count)]


def main(argv):
    cells = None
    if "--cells" in argv:
        at = argv.index("--cells")
        if at + 1 >= len(argv):
            raise InputError("--cells needs a path")
        cells = argv[at + 1]
        argv = argv[:at] + argv[at + 2:]
    if len(argv) != 2:
        raise InputError("usage: trim.py trim.csv OUT.png [--cells cells.spice]")
    dies = read_table(argv[0])

    fig, axis = figure(5.0)
    axis.axhspan(TARGET_MV - TRIMMED_MV, TARGET_MV + TRIMMED_MV, color="#2ca02c", alpha=0.12, linewidth=0)
    for limit in (TARGET_MV - TRIMMED_MV, TARGET_MV + TRIMMED_MV):
        axis.axhline(limit, color=LIMIT_COLOUR, linewidth=1.2)
    for limit in (TARGET_MV - UNTRIMMED_MV, TARGET_MV + UNTRIMMED_MV):
        axis.axhline(limit, color=LIMIT_COLOUR, linewidth=1.0, linestyle="--")
    axis.axhline(TARGET_MV, color="#666666", linewidth=0.8)

    ticks, labels = [], []
    for place, corner in enumerate(CORNERS):
        colour = CORNER_COLOURS[corner]
        values = dies[corner].values()
        for column, (name, filled) in enumerate((("untrimmed", False), ("trimmed", True))):
            x = place * 3 + column
            trips = sorted(value[column] for value in values)
            axis.scatter([x + offset for offset in spread(len(trips), 0.5)], trips, s=16, linewidths=1.0,
                         facecolors=colour if filled else "none", edgecolors=colour)
            axis.annotate(f"{min(trips):.1f} to\n{max(trips):.1f}", (x, max(trips)), xytext=(0, 6),
                          textcoords="offset points", ha="center", fontsize=8)
            ticks.append(x)
            labels.append(f"{corner}\n{name}")

    top = max(max(max(value) for value in corner.values()) for corner in dies.values())
    bottom = min(min(min(value) for value in corner.values()) for corner in dies.values())
    axis.set_ylim(min(bottom, TARGET_MV - UNTRIMMED_MV) - 6, max(top, TARGET_MV + UNTRIMMED_MV) + 12)
    axis.set_xticks(ticks, labels)
    axis.set_xlim(-0.7, ticks[-1] + 0.7)
    axis.grid(axis="x", visible=False)
    axis.set_ylabel("falling trip at V0P6 (mV)")
    title = f"Falling trip of {DIES} mismatch samples at each process corner, 1.2 V and 27 °C"
    axis.set_title(title + (f"\n{netlist_note(cells)}" if cells else ""))
    axis.legend(handles=[Patch(color="#2ca02c", alpha=0.3, label=f"specification {TARGET_MV} ±{TRIMMED_MV} mV trimmed"),
                         Patch(facecolor="none", edgecolor=LIMIT_COLOUR, linestyle="--",
                               label=f"stretch ±{UNTRIMMED_MV} mV untrimmed (code 8)")],
                loc="lower right", fontsize=8)
    fig.tight_layout()
    save(fig, argv[1])


if __name__ == "__main__":
    run(main)
