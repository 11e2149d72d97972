"""Running ngspice on the run's header and netlist, and the whole macro's trip sweeps."""

import os
import re
import subprocess
import sys
from pathlib import Path

from model.measure import MeasurementError, falling_trip, ngspice_errors, read_sweep
from model.trip import VREF

ROOT = Path(__file__).resolve().parent.parent

# every macro sweep runs down from the healthy side in 0.25 mV steps
SWEEP_FROM, SWEEP_TO, SWEEP_STEP = 0.56, 0.44, 0.25e-3

# The first point of a sweep can still fail Newton and come from ngspice's transient fallback
# (design note 32), so each sweep starts 10 mV higher and is read from SWEEP_FROM on.
LEAD_IN = 0.01
POINTS = round((SWEEP_FROM + LEAD_IN - SWEEP_TO) / SWEEP_STEP) + 1
OUTPUT = "v(xdut.cmp_out)"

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
        "* comparator biased by the reference, the deglitch input as its load with READY tied high",
        "xref v1p2 0 vbp ready birail_reference",
        "xcmp v1p2 0 tap vref vbp cmp_out birail_comparator",
        "xdgl v1p2 0 cmp_out v1p2 bod_ok arm birail_deglitch",
        "cwire_vbp vbp 0 10f",
        "cwire_tap tap 0 10f",
        "cwire_cmp_out cmp_out 0 5f",
    ]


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


def macro_deck(header, codes, folder, tag):
    """DC sweeps of V0P6 down through the falling trip at each code, whole macro in the bench fixture."""
    sweeps = []
    for code in codes:
        name = folder / f"{tag}_code{code}.txt"
        name.unlink(missing_ok=True)
        sweeps += [f"alterparam code={code}", "reset",
                   f"dc vv0 {SWEEP_FROM + LEAD_IN:.4f} {SWEEP_TO} -{SWEEP_STEP}", f"wrdata {name} {OUTPUT}"]
    return "\n".join([
        f"* birail trip sweep {tag}",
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
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {OUTPUT}",
        *sweeps,
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def macro_trip_mv(folder, tag, code, vdd):
    """Falling trip at V0P6 where the comparator output crosses V1P2 / 2, read from SWEEP_FROM on."""
    sweep, values = read_sweep(folder / f"{tag}_code{code}.txt", OUTPUT, POINTS)
    start = round(LEAD_IN / SWEEP_STEP)
    if abs(sweep[start] - SWEEP_FROM) > SWEEP_STEP / 2:
        raise MeasurementError(f"{tag} code {code}: the sweep reaches {sweep[start]} V where {SWEEP_FROM} V was due")
    return falling_trip(sweep[start:], values[start:], vdd / 2) * 1e3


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
