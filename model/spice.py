"""Running ngspice on the run's header and netlist, and the whole macro's trip sweeps."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from model.measure import MeasurementError, falling_trip, ngspice_errors, read_columns, read_sweep
from model.divider import MID_CODE
from model.trip import VREF

ROOT = Path(__file__).resolve().parent.parent

# The first point of a sweep can still fail Newton and come from ngspice's transient fallback
# (design note 32), so each sweep starts 10 mV above the part that is read.
LEAD_IN = 0.01
# a sweep refused for its start is run once more from this much higher
RETRY = 0.01
OUTPUT = "v(xdut.cmp_out)"


# A session's sweep may step V0P6 COARSE times its step above the part where a trip is read: V0P6
# follows the swept control MAP one to one below FINE and COARSE to one above it.
COARSE = 5
V0P6 = "v(v0p6_src)"
# FINE for a sweep at one step throughout, above any start
NO_COARSE = 1.0


@dataclass(frozen=True)
class Window:
    """A DC sweep of V0P6 down from the healthy side, read from `top` to `bottom` and started LEAD_IN above.

    With `fine` set (a session's sweep only), V0P6 steps COARSE times as far above `fine`, and the
    falling trip must lie at or below it.
    """

    top: float
    bottom: float
    step: float
    fine: float | None = None

    def start(self, start_above=0.0):
        return self.top + LEAD_IN + start_above

    def coarse_points(self, start_above=0.0):
        """Points above `fine`, each COARSE steps below the one before; the first lies at or above the start."""
        if self.fine is None:
            return 0
        return max(0, math.ceil((self.start(start_above) - self.fine) / (COARSE * self.step) - 1e-6))

    def points(self, start_above=0.0):
        if self.fine is None:
            return round((self.start(start_above) - self.bottom) / self.step) + 1
        return self.coarse_points(start_above) + round((self.fine - self.bottom) / self.step) + 1

    def levels(self, start_above=0.0):
        """V0P6 at each point of the sweep, top first."""
        if self.fine is None:
            return [self.start(start_above) - index * self.step for index in range(self.points(start_above))]
        coarse = self.coarse_points(start_above)
        return [self.fine + COARSE * (coarse - index) * self.step if index < coarse
                else self.fine - (index - coarse) * self.step for index in range(self.points(start_above))]

    def command(self, start_above=0.0, source="vv0"):
        if self.fine is None:
            return f"dc {source} {self.start(start_above):.4f} {self.bottom:.4f} -{self.step:g}"
        if source != "vmap":
            raise MeasurementError("a sweep with a coarse part needs the session's mapped V0P6")
        top = self.fine + self.coarse_points(start_above) * self.step
        return f"dc vmap {top:.4f} {self.bottom:.4f} -{self.step:g}"


# every code's trip in one sweep, 0.25 mV steps
FULL = Window(0.56, 0.44, 0.25e-3)

# brown-out path alone in its healthy state, comparator output high: initial guesses from the hysteresis benches
BROWNOUT_GUESSES = [
    ".nodeset v(vbp)=0.694 v(xref.vbn)=0.178 v(xref.vc)=0.426 v(xref.nd)=0.189",
    ".nodeset v(xref.nr)=0.0367 v(xref.nr1)=0.0184 v(xref.pd1)=0.0273 v(xref.pd2)=0.0125",
    ".nodeset v(xref.sense)={vdd} v(xref.nrdy)=0 v(ready)={vdd}",
    ".nodeset v(xcmp.tail)=0.736 v(xcmp.tailmid)={vdd - 0.02} v(xcmp.sourcemid)={vdd - 0.02}",
    ".nodeset v(xcmp.na)=0.0066 v(xcmp.nb)=0.454 v(xcmp.nc)=0.0127",
    ".nodeset v(xcmp.crossa)=0.0032 v(xcmp.crossb)=0.0021 v(xcmp.diodea)=0.0003 v(xcmp.diodeb)=0.0185",
    ".nodeset v(cmp_out)={vdd} v(bod_ok)={vdd} v(arm)={vdd}",
    ".nodeset v(xdgl.r1)={vdd} v(xdgl.r2)={vdd} v(xdgl.r3)={vdd} v(xdgl.cf)={vdd}",
    ".nodeset v(xdgl.sb)=0 v(xdgl.sn)=0 v(xdgl.sp)=0.146 v(xdgl.gp)={vdd} v(xdgl.readyb)=0",
    ".nodeset v(xdgl.lostb)=0 v(xdgl.lostm)={vdd} v(xdgl.lost)=0",
]


def trim_ties(code=8):
    """TRIM pins tied through 1 kohm to V1P2 or VSS, following .param code as in the bench fixture."""
    lines = [f".param code={code}"]
    for bit in range(4):
        lines.append(f".param bit{bit}={{floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})}}")
        lines.append(f"rtrim{bit}h v1p2 trim{bit} {{1k + 1e12*(1 - bit{bit})}}")
        lines.append(f"rtrim{bit}l trim{bit} 0 {{1k + 1e12*bit{bit}}}")
    return lines


def comparator_stage():
    """The comparator on TAP with its reference and its load, wired as at the top level, and its supplies."""
    return [
        "* supplies through the PMU's source resistance into the decoupling, VREF from the chip",
        "vv1 v1p2_src 0 {vdd}",
        "rv1 v1p2_src v1p2 10",
        "cv1 v1p2 0 2.3n",
        f"vvref vref_src 0 {VREF}",
        "rvref vref_src vref 50k",
        "",
        "* comparator biased by the reference, the deglitch input as its load with READY and V0P6 tied high",
        "xref v1p2 0 vbp ready birail_reference",
        "xcmp v1p2 0 tap vref vbp cmp_out birail_comparator",
        "xdgl v1p2 0 cmp_out v1p2 bod_ok arm v1p2 vbp birail_deglitch",
        *toplevel_loads("vbp", "tap", "cmp_out"),
    ]


def toplevel_loads(*nets):
    """The top level's wire loads of benches/toplevel.inc on the named nets, here at the deck's top."""
    loads = {}
    for line in (ROOT / "benches" / "toplevel.inc").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("cwire_"):
            loads[words[1].removeprefix("xdut.")] = words[3]
    missing = [net for net in nets if net not in loads]
    if missing:
        raise MeasurementError(f"benches/toplevel.inc has no wire load on {', '.join(missing)}")
    return [f"cwire_{net} {net} 0 {loads[net]}" for net in nets]


def header_at(text, vdd, temp):
    """The run's header with its supply and temperature replaced; models and the mismatch seed stay."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise MeasurementError("the header does not set .temp and .param vdd once each")
    return text


def simulate(text, folder, tag):
    """Write the deck, run ngspice in batch and refuse any run whose log shows an error."""
    path = folder / f"{tag}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(log)
    found = ngspice_errors(log) or [f"exit code {done.returncode}"] * (done.returncode != 0)
    if found:
        raise MeasurementError(f"ngspice failed in {tag}: {found[0]}")
    return log


def macro_netlist(header, tag, control, guesses=None, v0p6_source=("vv0 v0p6_src 0 0.5",), saved=(OUTPUT,)):
    """The whole macro in the bench fixture from its healthy state, with the given control lines.

    Initial guesses are those of benches/healthy.inc unless others are given.
    """
    return "\n".join([
        f"* birail trip sweep {tag}",
        header,
        # Newton gets 400 iterations for a sweep's first point: with the default 100 it gave up at tt
        # and gmin stepping took about 5 s of a 6 s sweep. KLU factors the extracted macro's matrix
        # about 2.7 times faster than the default sparse solver.
        ".option rshunt=1e12 itl1=400 klu",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/birail.spice",
        f".include {ROOT}/benches/fixture.inc",
        f".include {ROOT}/benches/toplevel.inc",
        *(guesses or [f".include {ROOT}/benches/healthy.inc"]),
        "vv1 v1p2_src 0 {vdd}",
        *v0p6_source,
        "xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        *control,
        ".endc",
        ".end",
        "",
    ])


def sweep_commands(path, code, window):
    return [f"alterparam code={code}", "reset", window.command(), f"wrdata {path} {OUTPUT}"]


def macro_deck(header, codes, folder, tag, window=FULL):
    """DC sweeps of V0P6 down through the falling trip at each code, whole macro in the bench fixture."""
    sweeps = []
    for code in codes:
        path = folder / f"{tag}_code{code}.txt"
        path.unlink(missing_ok=True)
        sweeps += sweep_commands(path, code, window)
    return macro_netlist(header, tag, sweeps + ["rusage time"])


def macro_trip_mv(folder, tag, code, vdd, window=FULL):
    """Falling trip at V0P6 where the comparator output crosses V1P2 / 2, read from the window's top on."""
    return sweep_trip_mv(folder / f"{tag}_code{code}.txt", vdd, window)


def sweep_trip_mv(path, vdd, window, start_above=0.0):
    sweep, values = read_sweep(path, OUTPUT, window.points(start_above))
    start = round((LEAD_IN + start_above) / window.step)
    if abs(sweep[start] - window.top) > window.step / 2:
        raise MeasurementError(f"{path.name}: the sweep reaches {sweep[start]} V where {window.top} V was due")
    return falling_trip(sweep[start:], values[start:], vdd / 2) * 1e3


class CoarseCrossing(MeasurementError):
    """A session's sweep that crossed its trip where V0P6 stepped COARSE times as far."""


def mapped_trip_mv(path, vdd, window, start_above=0.0):
    """The falling trip of a session's sweep, read on V0P6 itself from its first level at or below the
    window's top. Every point must sit at its level, and the crossing within the fine part."""
    _, (values, levels) = read_columns(path, [OUTPUT, V0P6], window.points(start_above))
    due = window.levels(start_above)
    tolerance = window.step / 100
    for level, expected in zip(levels, due):
        if abs(level - expected) > tolerance:
            raise MeasurementError(f"{path.name}: V0P6 is at {level} V where {expected:.4f} V was due")
    start = next(index for index, level in enumerate(due) if level <= window.top + tolerance)
    trip = falling_trip(levels[start:], values[start:], vdd / 2)
    if window.fine is not None and trip > window.fine + tolerance:
        raise CoarseCrossing(f"{path.name}: the trip at {trip * 1e3:.2f} mV lies above the fine part, "
                             f"which starts at {window.fine * 1e3:.1f} mV")
    return trip * 1e3


# V0P6 of a session: the sweeps step MAP, and V0P6 follows it one to one at or below FINE and
# COARSE to one above it
SESSION_V0P6 = (
    "vmap v0p6_map 0 0.5",
    f"vfine v0p6_fine 0 {NO_COARSE}",
    f"bv0 v0p6_src 0 v=v(v0p6_map) + {COARSE - 1}*max(0, v(v0p6_map) - v(v0p6_fine))",
)


def trim_resistances(code):
    """Values of the fixture's TRIM ties for a code: 1 kohm to the rail that sets each bit."""
    values = {}
    for bit in range(4):
        high = (code >> bit) & 1
        values[f"rtrim{bit}h"] = 1e3 + 1e12 * (1 - high)
        values[f"rtrim{bit}l"] = 1e3 + 1e12 * high
    return values


# Inner nodes s1 to s7 of the comparator's stacks of eight, drain side first, in the healthy state,
# rounded from the extracted macro's operating point at tt, 27 C, 1.2 V and V0P6 = 0.557 V. The
# sweeps of a trim session start Newton from these, the tap and benches/healthy.inc. With only the
# named nets of benches/healthy.inc guessed, a first point at 0 C took up to 20,000 iterations, and
# with these it took about as many as from a complete operating point (design note 48).
STACK_GUESSES = {
    "xdiodea1": (0.0089, 0.0082, 0.0075, 0.0068, 0.0062, 0.0055, 0.0049),
    "xdiodea2": (0.0037, 0.0032, 0.0026, 0.0021, 0.0015, 0.0010, 0.0005),
    "xdiodeb1": (0.106, 0.074, 0.059, 0.048, 0.040, 0.034, 0.028),
    "xdiodeb2": (0.020, 0.016, 0.013, 0.0099, 0.0071, 0.0046, 0.0022),
    "xcrossa1": (0.0090, 0.0083, 0.0077, 0.0070, 0.0064, 0.0058, 0.0051),
    "xcrossa2": (0.0039, 0.0033, 0.0028, 0.0022, 0.0016, 0.0011, 0.0005),
    "xcrossb1": (0.097, 0.068, 0.053, 0.044, 0.036, 0.031, 0.026),
    "xcrossb2": (0.018, 0.015, 0.012, 0.0089, 0.0064, 0.0041, 0.0020),
    "xgain": (0.013, 0.011, 0.0087, 0.0068, 0.0050, 0.0032, 0.0016),
}
# the tap at code 8 and V0P6 = 0.557 V
TAP_GUESS = 0.435


def session_guesses(netlist):
    """benches/healthy.inc, the tap and the comparator's stack nodes, named as the netlist names them:
    a flattened extraction joins instance and node with '_', a schematic subcircuit with '.'."""
    joint = "_" if "xdiodea1_s1" in netlist.lower() else "."
    lines = [f".include {ROOT}/benches/healthy.inc", f".nodeset v(xdut.tap)={TAP_GUESS}"]
    for stack, values in STACK_GUESSES.items():
        lines.append(".nodeset " + " ".join(f"v(xdut.xcmp.{stack}{joint}s{node})={value:g}"
                                            for node, value in enumerate(values, start=1)))
    return lines


class Session:
    """One ngspice in pipe mode on the whole macro, so that every sweep of a die shares one start.

    The code, supply and temperature change by alter and option, never by reset, so the die's mismatch
    draw and the healthy state's guesses stay. Each command's output is read up to a marker and checked
    for errors.
    """

    def __init__(self, header, folder, tag):
        self.folder, self.tag, self.count = folder, tag, 0
        guesses = session_guesses(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        path = folder / f"{tag}.sp"
        path.write_text(macro_netlist(header, tag, [], guesses=guesses, v0p6_source=SESSION_V0P6,
                                      saved=(OUTPUT, V0P6)))
        self.log = open(folder / f"{tag}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.code = MID_CODE
        self.retries = 0

    def run(self, commands):
        self.count += 1
        marker = f"@@ {self.tag} {self.count} done"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}", ""]))
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise MeasurementError(f"ngspice ended during {self.tag} command {self.count}")
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        found = ngspice_errors("".join(lines))
        if found:
            raise MeasurementError(f"ngspice failed in {self.tag}: {found[0]}")

    def conditions(self, vdd, temp):
        """Supply and temperature of the sweeps that follow; the die (the header's seed) stays."""
        self.run([f"alter vv1 dc={vdd}", f"option temp={temp}"])

    def trip_mv(self, code, window, vdd):
        """The falling trip read from the window's top down. A sweep that crosses its trip in its coarse
        part is run once more at one step throughout; a sweep that starts past the trip is run once
        more from RETRY higher, and a second miss fails the run.

        The first point can still fail Newton, gmin and source stepping, and ngspice then takes the
        end of its 10 us transient fallback, with the comparator or the filter unsettled (design note 44).
        """
        if code != self.code:
            self.run([f"alter {name}={value:.10g}" for name, value in trim_resistances(code).items()])
            self.code = code
        try:
            return self.sweep(code, window, vdd)
        except CoarseCrossing as coarse:
            self.retries += 1
            self.log.write(f"* sweep at code {code} refused ({coarse}), run again at one step throughout\n")
            return self.sweep(code, replace(window, fine=None), vdd)
        except MeasurementError as first:
            self.retries += 1
            self.log.write(f"* sweep at code {code} refused ({first}), run again from {RETRY * 1e3:g} mV higher\n")
            return self.sweep(code, window, vdd, RETRY)

    def sweep(self, code, window, vdd, start_above=0.0):
        path = self.folder / f"{self.tag}_code{code}_{self.count + 1}.txt"
        path.unlink(missing_ok=True)
        fine = NO_COARSE if window.fine is None else window.fine
        self.run([f"alter vfine dc={fine:.4f}", window.command(start_above, "vmap"), f"wrdata {path} {OUTPUT} {V0P6}"])
        return mapped_trip_mv(path, vdd, window, start_above)

    def close(self):
        self.run(["rusage time"])
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise MeasurementError(f"ngspice exit code {code} in {self.tag}")


def cpu_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


def run_command_bench(main, name):
    """Run a command bench's main; a measurement that can't be trusted ends it with exit code 1."""
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
