"""Hysteresis at codes 0, 8 and 15 against temperature: usage hysteresis.py SIM_OUT... OUT.png"""

import math

from matplotlib.lines import Line2D

from runs import CORNER_COLOURS, LIMIT_COLOUR, InputError, corner_runs, figure, need, row_runs, run, save

TEMPERATURES = (0.0, 27.0, 70.0)
CODES = {0: ("s", "--"), 8: ("o", "-"), 15: ("^", ":")}
LIMITS_MV = (15, 35)


def corner_points(out):
    runs = row_runs(out, "hysteresis", "hysteresis")
    corners = {entry["corner"] for entry in runs}
    if len(corners) != 1:
        raise InputError(f"{out} holds runs at {', '.join(sorted(corners))}, where one corner is due")

    points = {}
    for entry in runs:
        where = f"{entry['folder']}/run.log"
        if "hyst_mv" not in entry["figures"]:
            raise InputError(f"{where}: no hyst_mv, so the bench voided this run")
        hysteresis = need(entry["figures"], [f"hyst{code}_mv" for code in CODES] + ["hyst_mv"], where)
        if not math.isclose(hysteresis[-1], entry["value"], abs_tol=1e-3):
            raise InputError(f"{where}: hyst_mv {hysteresis[-1]} differs from values.csv ({entry['value']})")
        if entry["temp"] in points:
            raise InputError(f"{out}: two runs at {entry['temp']:g} °C (pass the corner's supply with --at vdd)")
        points[entry["temp"]] = entry, dict(zip(CODES, hysteresis))

    missing = [f"{temp:g} °C" for temp in TEMPERATURES if temp not in points]
    if missing:
        raise InputError(f"{out}: no hysteresis run at {', '.join(missing)}")
    return corners.pop(), points, runs


def main(argv):
    png, corners, note = corner_runs(argv, "hysteresis.py", corner_points)

    fig, axis = figure(4.8)
    axis.axhspan(0, LIMITS_MV[0], color=LIMIT_COLOUR, alpha=0.08, linewidth=0)
    axis.axhspan(LIMITS_MV[1], 50, color=LIMIT_COLOUR, alpha=0.08, linewidth=0)
    for limit in LIMITS_MV:
        axis.axhline(limit, color=LIMIT_COLOUR, linewidth=1.2)
        axis.annotate(f"specification {limit} mV", (TEMPERATURES[-1], limit), xytext=(-4, -13 if limit > 20 else 4),
                      textcoords="offset points", ha="right", color=LIMIT_COLOUR, fontsize=9)

    handles = []
    for corner, points, _ in corners:
        entry = points[TEMPERATURES[0]][0]
        colour = CORNER_COLOURS.get(corner)
        for code, (marker, style) in CODES.items():
            axis.plot(TEMPERATURES, [points[temp][1][code] for temp in TEMPERATURES], color=colour,
                      marker=marker, linestyle=style, linewidth=1.3)
        handles.append(Line2D([], [], color=colour, linewidth=2, label=f"{corner} ({entry['process']}, {entry['vdd']:g} V)"))
    handles += [Line2D([], [], color="#666666", marker=marker, linestyle=style, label=f"code {code}")
                for code, (marker, style) in CODES.items()]

    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("hysteresis at V0P6 (mV)")
    axis.set_xlim(-5, 75)
    axis.set_xticks(TEMPERATURES)
    axis.set_ylim(10, 42)
    axis.set_title(f"Rising minus falling trip, DC sweeps of V0P6\n{note}")
    axis.legend(handles=handles, ncol=6, loc="upper center", fontsize=8, handlelength=2.6, columnspacing=1.2)
    fig.tight_layout()
    save(fig, png)


if __name__ == "__main__":
    run(main)
