"""Quiescent current against temperature: usage quiescent.py SIM_OUT... OUT.png"""

import math

from matplotlib.lines import Line2D

from runs import CORNER_COLOURS, LIMIT_COLOUR, InputError, corner_runs, deck_parameter, figure, need, row_runs, run, save

TEMPERATURES = (0.0, 27.0, 70.0)
LIMIT_UA = 0.4
PARTS = [("iq_ua", "both rails", "o", "-", 1.0), ("iq_v1p2_na", "V1P2", "s", "--", 1e-3),
         ("iq_v0p6_na", "V0P6", "v", ":", 1e-3)]


def corner_points(out):
    runs = row_runs(out, "quiescent", "quiescent")
    corners = {entry["corner"] for entry in runs}
    if len(corners) != 1:
        raise InputError(f"{out} holds runs at {', '.join(sorted(corners))}, where one corner is due")

    points = {}
    for entry in runs:
        where = f"{entry['folder']}/run.log"
        currents = need(entry["figures"], [name for name, *_ in PARTS], where)
        currents = [value * scale for value, (*_, scale) in zip(currents, PARTS)]
        if not math.isclose(currents[0], entry["value"], rel_tol=1e-4):
            raise InputError(f"{where}: iq_ua {currents[0]} differs from values.csv ({entry['value']})")
        if not math.isclose(currents[0], currents[1] + currents[2], rel_tol=1e-3):
            raise InputError(f"{where}: iq_ua is not the sum of the V1P2 and V0P6 currents")
        if entry["temp"] in points:
            raise InputError(f"{out}: two runs at {entry['temp']:g} °C")
        points[entry["temp"]] = entry, currents

    missing = [f"{temp:g} °C" for temp in TEMPERATURES if temp not in points]
    if missing:
        raise InputError(f"{out}: no quiescent run at {', '.join(missing)}")
    return corners.pop(), points, runs


def main(argv):
    png, corners, note = corner_runs(argv, "quiescent.py", corner_points)

    fig, axis = figure(5.2)
    axis.axhspan(LIMIT_UA, 1, color=LIMIT_COLOUR, alpha=0.08, linewidth=0)
    axis.axhline(LIMIT_UA, color=LIMIT_COLOUR, linewidth=1.2)
    axis.annotate(f"specification {LIMIT_UA} µA, both rails at typical", (TEMPERATURES[-1], LIMIT_UA),
                  xytext=(-4, -13), textcoords="offset points", ha="right", color=LIMIT_COLOUR, fontsize=9)

    handles = []
    for corner, points, _ in corners:
        entry = points[TEMPERATURES[0]][0]
        colour = CORNER_COLOURS.get(corner)
        for index, (_, _, marker, style, _) in enumerate(PARTS):
            axis.plot(TEMPERATURES, [points[temp][1][index] for temp in TEMPERATURES], color=colour,
                      marker=marker, linestyle=style, linewidth=1.8 if index == 0 else 1.1)
        v0p6 = deck_parameter(entry["folder"], "v0p6")
        label = f"{corner} ({entry['process']}, V1P2 {entry['vdd']:g} V, V0P6 {v0p6:g} V)"
        handles.append(Line2D([], [], color=colour, linewidth=2, label=label))
    parts = [Line2D([], [], color="#666666", marker=marker, linestyle=style, label=label)
             for _, label, marker, style, _ in PARTS]
    # legend columns fill downwards, so corners and parts are interleaved to read as two rows
    handles = [handle for pair in zip(handles, parts) for handle in pair]

    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("current at the macro pins (µA)")
    axis.set_xlim(-5, 75)
    axis.set_xticks(TEMPERATURES)
    axis.set_ylim(0, 0.5)
    axis.set_title(f"Quiescent current, reset released\n{note}")
    axis.legend(handles=handles, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.13), fontsize=8, handlelength=2.6, columnspacing=1.2)
    fig.tight_layout()
    save(fig, png)


if __name__ == "__main__":
    run(main)
