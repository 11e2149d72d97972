"""Comparator noise at the falling trip, an estimate from ngspice .noise referred to V0P6."""

import math
import re
from pathlib import Path

from model.divider import CODES, ratio
from model.spice import BROWNOUT_GUESSES, comparator_stage, simulate, trim_ties
from model.measure import MeasurementError, falling_trip

BOLTZMANN = 1.380649e-23

# Below 1 Hz the flicker noise is slow enough to read as drift, which the trim measurement takes
# in with the offset, so the band starts there. Ten megahertz is 600 times the deglitch corner,
# where less than 0.1 % of a white spectrum is left out.
BAND_HZ = (1.0, 1e7)
POINTS_PER_DECADE = 20

# The caller should pass the predicted falling trip plus about 3 mV. A run refuses an operating
# point less than 0.5 mV or more than 10 mV above the trip that it finds, because closer in the
# latch's gain runs away at the fold of its hysteresis, and further out the estimate drifts up
# (at tt, 0.057 mV rms at 0.9 mV above the trip and 0.074 mV at 9.6 mV).
MARGIN_V = (0.5e-3, 10e-3)
SWEEP_STEP = 0.25e-3

# above the rising trip for any hysteresis within the specification (35 mV)
ABOVE_V = 50e-3

# The first stage's differential output is the state of its latch, the mode that runs away at the
# trip, so every noise source that moves the trip shows there. Single-ended na or nb is mostly
# common mode from the tail and VBP, which moves both alike and not the trip, and the comparator
# output sits on the rail with no usable gain.
OUTPUT = "v(xcmp.nb,xcmp.na)"

# tap noise against 4kT times the divider's source resistance
TAP_FLOOR_RATIO = (0.9, 1.25)
TAP_BAND_HZ = (1e3, 1e4)

SPECTRUM = ("frequency", "onoise_spectrum", "inoise_spectrum")
TAP = ("frequency", "onoise_spectrum")
FILTER = ("frequency", "filter_gain")
SWEEP = "cmp_out"



def read_table(path, columns=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    With columns given, the file must hold exactly those, in that order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no data was written")
    lines = [(number, line) for number, line in enumerate(path.read_text().split("\n"), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: the file is empty")
    header = lines[0][1].split()
    if columns is not None and [name.lower() for name in header] != [name.lower() for name in columns]:
        raise MeasurementError(f"{path}: expected the columns {' '.join(columns)}, found {' '.join(header)}")
    if len(header) < 2:
        raise MeasurementError(f"{path}: one column or none, {' '.join(header)!r}")
    table = [[] for _ in header]
    for number, line in lines[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable row {line.strip()[:80]!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: {len(values)} values where {len(header)} finite ones were due")
        for column, value in zip(table, values):
            column.append(value)
    if len(table[0]) < 2:
        raise MeasurementError(f"{path}: {len(table[0])} rows, too few to use")
    return dict(zip(header if columns is None else columns, table))


def band_rms(frequencies, density, weight):
    """rms of a density (per root hertz) through a filter of gain weight, trapezoids on a log scale."""
    if not (len(frequencies) == len(density) == len(weight)) or len(frequencies) < 2:
        raise MeasurementError("a spectrum needs two or more points, each with a density and a weight")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasurementError("the frequencies must be positive and rising")

    # S(f) df = S(f) f d(ln f), which is smooth on a log grid
    power = [f * (d * w) ** 2 for f, d, w in zip(frequencies, density, weight)]
    total = sum((math.log(f2) - math.log(f1)) * (p1 + p2) / 2
                for f1, f2, p1, p2 in zip(frequencies, frequencies[1:], power, power[1:]))
    if not math.isfinite(total) or total <= 0:
        raise MeasurementError(f"the integrated noise power {total} is not a positive number")
    return math.sqrt(total)


def only_number(found, what):
    if len(found) != 1:
        raise MeasurementError(f"{what} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{what} as {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} as {value}")
    return value


def header_value(header, pattern, name):
    return only_number(re.findall(pattern, header, re.M), f"the header sets {name}")


def printed(log, name):
    """A value printed by ngspice as 'name = number'."""
    return only_number(re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I), f"the log prints {name}")


def divider_floor(kelvin, v0p6, current, code):
    """Thermal noise density at the tap, from 4kT times the string's resistance seen from there."""
    if not current > 0:
        raise MeasurementError(f"the divider draws {current} A from V0P6")
    share = ratio(code)
    return math.sqrt(4 * BOLTZMANN * kelvin * share * (1 - share) * v0p6 / current)


def circuit(header, netlist, v0p6, code):
    """The brown-out path at code, shared by both decks so that a mismatch seed draws the same die."""
    return [
        header,
        f".include {netlist}",
        "",
        "* V0P6 through the PMU's source resistance into the decoupling",
        f"vv0 v0p6_src 0 dc {v0p6:.6f} ac 1",
        "rv0 v0p6_src v0p6 10",
        "cv0 v0p6 0 2n",
        "",
        *comparator_stage(),
        "",
        "* divider at code, TRIM tied as in the fixture",
        *trim_ties(code),
        "xdiv v1p2 v0p6 0 trim0 trim1 trim2 trim3 tap birail_divider",
        "",
        "* 1 Tohm on every node, as in the hysteresis benches, so that Newton finds the far side of the flip",
        "* ngspice has no noise analysis with KLU, which the macro's configuration selects",
        ".option rshunt=1e12 sparse",
    ]


def sweep_deck(header, netlist, folder, v0p6, code):
    top = v0p6 + ABOVE_V
    return "\n".join([
        f"* birail comparator state for the noise run at code {code}, V0P6 = {v0p6:.4f} V",
        *circuit(header, netlist, v0p6, code),
        "",
        "* initial guesses from the healthy state, comparator output high",
        *BROWNOUT_GUESSES,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save allv",
        f"dc vv0 {top:.6f} {v0p6 - MARGIN_V[1]:.6f} -{SWEEP_STEP:g}",
        f"wrdata {folder}/noise_state.txt allv",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(header, netlist, folder, v0p6, code, state):
    grid = f"dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}"
    guesses = [f"v({name})={value:.9g}" for name, value in sorted(state.items())]
    return "\n".join([
        f"* birail comparator noise at code {code}, V0P6 = {v0p6:.4f} V",
        *circuit(header, netlist, v0p6, code),
        "",
        "* every node as found on the way down from the healthy side",
        *[".nodeset " + " ".join(guesses[index:index + 6]) for index in range(0, len(guesses), 6)],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(v0p6) i(vv0) v(cmp_out) v(xcmp.na) v(xcmp.nb)",
        "",
        f"noise {OUTPUT} vv0 {grid}",
        "setplot noise1",
        f"wrdata {folder}/noise_spectrum.txt onoise_spectrum inoise_spectrum",
        "",
        f"noise v(tap) vv0 dec 10 {TAP_BAND_HZ[0]:g} {TAP_BAND_HZ[1]:g}",
        "setplot noise3",
        f"wrdata {folder}/noise_tap.txt onoise_spectrum",
        "",
        f"ac {grid}",
        "let filter_gain = mag(v(xdgl.cf) / v(cmp_out))",
        f"wrdata {folder}/noise_filter.txt filter_gain",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def healthy_state(folder, v0p6, vdd):
    """Node voltages at v0p6 on the healthy branch, and how far v0p6 lies above the falling trip."""
    table = read_table(folder / "noise_state.txt")
    sweep, output = table.get("v-sweep"), table.get(SWEEP)
    if sweep is None or output is None:
        raise MeasurementError(f"the state sweep holds no v-sweep or {SWEEP} column")
    start = round(ABOVE_V / SWEEP_STEP)
    points = start + round(MARGIN_V[1] / SWEEP_STEP) + 1
    if len(sweep) != points or abs(sweep[start] - v0p6) > SWEEP_STEP / 10:
        raise MeasurementError(f"the state sweep has {len(sweep)} of {points} points, or misses V0P6 = {v0p6:.4f} V")
    if output[start] <= vdd / 2:
        raise MeasurementError(f"the comparator output is {output[start]:.3f} V at V0P6 = {v0p6:.4f} V, "
                               "so the operating point is past the falling trip")
    try:
        trip = falling_trip(sweep[start:], output[start:], vdd / 2)
    except MeasurementError:
        raise MeasurementError(f"no falling trip within {MARGIN_V[1] * 1e3:g} mV below V0P6 = {v0p6:.4f} V") from None
    margin = v0p6 - trip
    if margin < MARGIN_V[0]:
        raise MeasurementError(f"V0P6 = {v0p6:.4f} V is only {margin * 1e3:.2f} mV above the falling trip")

    # device-internal nodes (name#...) take no nodeset
    state = {name: values[start] for name, values in table.items() if name != "v-sweep" and "#" not in name}
    return state, margin


def trip_noise_mv(header, netlist, folder, v0p6, code=8):
    """rms spread of the falling trip at V0P6 from the brown-out path's noise, in mV (an estimate)."""
    folder = Path(folder)
    if code not in range(CODES):
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    vdd = header_value(header, r"^\.param vdd\s*=\s*(\S+)", ".param vdd")
    kelvin = header_value(header, r"^\.temp\s+(\S+)", ".temp") + 273.15
    for name in ("noise_state", "noise_spectrum", "noise_tap", "noise_filter"):
        (folder / f"{name}.txt").unlink(missing_ok=True)

    # healthy branch, found on the way down
    # Between its two trips the comparator has two states, and at slow an operating point from the
    # plain guesses lands on the tripped one. A DC sweep therefore comes down from above the rising
    # trip, and its node voltages at v0p6 start the noise run's operating point.
    simulate(sweep_deck(header, netlist, folder, v0p6, code), folder, f"noise_state_code{code}")
    state, margin = healthy_state(folder, v0p6, vdd)

    # The state file holds every node at every point (about 8 MB), so it is dropped once read.
    # The noise deck keeps the values used.
    (folder / "noise_state.txt").unlink()
    log = simulate(noise_deck(header, netlist, folder, v0p6, code, state), folder, f"noise_code{code}")

    # A failed operating point falls back to a transient one, which can leave the latch anywhere.
    if re.search(r"transient op", log, re.I):
        raise MeasurementError("the noise run's operating point came from ngspice's transient fallback")
    for node in ("xcmp.na", "xcmp.nb"):
        found = printed(log, f"v({node})")
        if abs(found - state[node]) > 1e-3:
            raise MeasurementError(f"{node} is {found:.4f} V in the noise run against {state[node]:.4f} V in the sweep")

    # rhigh noise at the tap
    # The kit's rhigh (r3_cmc through OSDI) makes its own thermal and flicker noise, so none is
    # added here. A resistor gone silent would only make the estimate low, so it is checked.
    floor = divider_floor(kelvin, printed(log, "v(v0p6)"), -printed(log, "i(vv0)"), code)
    tap = read_table(folder / "noise_tap.txt", TAP)["onoise_spectrum"]
    found = sorted(tap)[len(tap) // 2] / floor
    if not TAP_FLOOR_RATIO[0] <= found <= TAP_FLOOR_RATIO[1]:
        raise MeasurementError(f"the tap's noise is {found:.2f} times 4kT R of the divider, so rhigh noise is not modelled")

    # refer to V0P6 with the DC gain
    # ngspice's inoise divides by the gain at each frequency, so past the comparator's own poles it
    # rises faster than the deglitch falls, and its integral grows with the top of the band. The trip
    # is a DC decision, so the output noise is divided by the gain at the bottom of the band instead.
    spectrum = read_table(folder / "noise_spectrum.txt", SPECTRUM)
    frequencies, onoise = spectrum["frequency"], spectrum["onoise_spectrum"]
    gain = onoise[0] / spectrum["inoise_spectrum"][0]
    if not (math.isfinite(gain) and gain > 0):
        raise MeasurementError(f"the gain from V0P6 to {OUTPUT} is {gain}")
    density = [value / gain for value in onoise]

    # weight by the deglitch filter
    response = read_table(folder / "noise_filter.txt", FILTER)
    if len(response["frequency"]) != len(frequencies) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(response["frequency"], frequencies)):
        raise MeasurementError("the noise and the deglitch runs have different frequency grids")
    rms = band_rms(frequencies, density, response["filter_gain"])

    with open(folder / f"trip_noise_code{code}.txt", "w") as output:
        output.write(f"# V0P6 = {v0p6:.4f} V, {margin * 1e3:.2f} mV above the falling trip, {rms * 1e3:.4f} mV rms\n")
        output.write("frequency_hz density_v_rthz deglitch_gain\n")
        for row in zip(frequencies, density, response["filter_gain"]):
            output.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return rms * 1e3
