#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the corners and writes doc/crossings.md."""

import argparse
import concurrent.futures
import datetime
import hashlib
import json
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = pathlib.Path("build/crossings")
# configuration, its limits and the scratch configuration of the passive crossings
SOURCES = {
    "birail": ("signoff/birail.toml", "signoff/birail.limits.toml", OUT / "passives.toml"),
    "deglitch": ("signoff/deglitch.toml", "signoff/deglitch.limits.toml", OUT / "passives-deglitch.toml"),
}
DOC = pathlib.Path("doc/crossings.md")
JOBS = 3

BEGIN = "<!-- crossings results begin -->"
END = "<!-- crossings results end -->"

# bench, blocks it stands for, figures for the table, configuration
BENCHES = [
    ("chain", "deglitch and output (whole sequence)",
     ["errors", "det_release_v", "bod_assert_us"], "birail"),
    ("hysteresis", "divider and comparator",
     ["hyst0_mv", "hyst8_mv", "hyst15_mv", "fall_mv", "rise_mv", "sweep_error_mv", "hyst_mv"], "birail"),
    ("startup", "reference",
     ["iref_na", "iref_slow_na", "settle_1us_pct", "settle_100ms_pct", "supply_na", "overhead_na", "settle_error_pct"],
     "birail"),
    ("release", "detector, and the deglitch's presence clamp on V0P6 collapses",
     ["det_early_ratio", "det_delay_us", "delay_us", "collapse_assert_100ns_us", "collapse_assert_1us_us",
      "collapse_assert_4us_us", "collapse_hold_us"], "birail"),
    ("held_1ms", "detector (two mismatch samples)",
     ["resetn_max_ratio", "det_max_ratio", "nx_min_v", "v0p6_hold_na"], "birail"),
    ("rejection", "deglitch filter and comparator pre-filter against V0P6 ripple",
     ["trip_mv", "ripple_mv", "dip_mv", "width_ns", "resetn_min_ratio", "assert_us"], "birail"),
    ("presence", "deglitch presence clamp (20 mismatch samples), reference as a schematic",
     ["presence_v"], "deglitch"),
]
SOURCE = {bench: source for bench, _, _, source in BENCHES}

# name, configuration, corner, vdd, temp, v0p6, MOS, passives
CASES = [
    ("ss_70c_1v32", "birail", "slow", 1.32, 70, 0.60, "ss", "wcs"),
    ("ss_70c_1v08", "birail", "slow", 1.08, 70, 0.60, "ss", "wcs"),
    ("ff_0c_1v08", "birail", "fast", 1.08, 0, 0.66, "ff", "bcs"),
    ("ff_70c_1v08", "birail", "fast", 1.08, 70, 0.66, "ff", "bcs"),
    ("ss_bcs_0c_1v08", "passives", "ss_bcs", 1.08, 0, 0.60, "ss", "bcs"),
    ("ss_bcs_70c_1v08", "passives", "ss_bcs", 1.08, 70, 0.60, "ss", "bcs"),
    ("ff_wcs_0c_1v32", "passives", "ff_wcs", 1.32, 0, 0.66, "ff", "wcs"),
    ("ff_wcs_70c_1v32", "passives", "ff_wcs", 1.32, 70, 0.66, "ff", "wcs"),
]

# MOS corner against the opposite passives, each at the MOS corner's own supplies
PASSIVE_CORNERS = [
    {"name": "ss_bcs", "process": "ss", "vdd": 1.08, "temp": 0, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"v0p6": 0.60}},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.32, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"v0p6": 0.66}},
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
LOG_TROUBLE = re.compile(r"void:|check failed:|^error|^warning|timestep too small|aborted|singular|fallback|"
                         r"no convergence", re.IGNORECASE)


# TOML out

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


# rows

UNPINNED = ("corners", "reason", "at")


def all_rows(config, limits):
    """Every [[spec]] row, the limits' first and then the configuration's."""
    return limits.get("spec", []) + config.get("spec", [])


def scratch_rows(config, limits):
    return [{key: value for key, value in row.items() if key not in UNPINNED} for row in all_rows(config, limits)]


def write_passives_config(source, config, limits):
    path, limits_path, passives = SOURCES[source]
    parts = [f"kind = {toml_value(limits['kind'])}\nkit = {toml_value(limits['kit'])}\n"]
    if "models" in limits:
        parts.append(toml_table("[models]", limits["models"]))
    corners = list(PASSIVE_CORNERS)
    # a configuration of kind analog must name a typical corner too; no case runs it
    if limits["kind"] == "analog":
        corners += [corner for corner in limits["corner"] if corner["process"] == "tt"]
    parts += [toml_table("[[corner]]", corner) for corner in corners]
    parts.append(toml_table("[library]", config["library"]))
    parts.append(toml_table("[spice]", config["spice"]))
    parts += [toml_table("[[bench]]", bench) for bench in config["bench"]]
    parts += [toml_table("[[spec]]", row) for row in scratch_rows(config, limits)]
    passives.write_text("# MOS corners against the opposite passives, with the benches and rows of "
                        + path + " and " + limits_path + "\n\n" + "\n".join(parts))
    check = subprocess.run(["signoff", "validate", str(passives)], capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"{passives} is not valid:\n{check.stdout}{check.stderr}")
    return check.stdout.strip()


def case_rows(case, config, limits):
    if case[1] == "birail":
        return all_rows(config, limits)
    return scratch_rows(config, limits)


def bench_rows(bench, config, limits):
    """Row names whose figure comes from the bench, in the order of the limits and the configuration."""
    return [row["name"] for row in all_rows(config, limits) if row["figure"].startswith(bench + ".")]


def signoff_line(result, name):
    for line in result["signoff_rows"]:
        if line.startswith(f"row {name}, "):
            return line
    return None


def signoff_verdict(line):
    return re.match(r"row [^,]+, (.+?)(?: on the \w+)?:", line).group(1)


def silence_reason(row, result):
    """Why signoff may have printed nothing for a row, from the row's own keys and the run."""
    if result["returncode"] != 0:
        return f"the run ended with exit {result['returncode']}"
    bound = [f"{key} = {toml_value(row[key])}" for key in ("at", "corners") if key in row]
    if bound:
        return "the row carries " + " and ".join(bound)
    return "signoff printed no line for the row"


def limit_text(row):
    unit = row.get("unit", "")
    unit = {"us": "µs"}.get(unit, unit)
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "max" in row:
        text = f"≤ {row['max']:g}"
    else:
        text = f"≥ {row['min']:g}"
    return f"{text} {unit}".strip()


# runs

def command_for(case, bench):
    name, config, corner, vdd, temp = case[:5]
    path, _, passives = SOURCES[SOURCE[bench]]
    path = path if config == "birail" else str(passives)
    command = ["signoff", "sim", path, bench, "--corner", corner, "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}",
               "--schematic", "-j", "1", "--out", str(OUT / name / bench)]
    # two mismatch samples, the fewest that signoff takes: with --samples 0 it judges no sampled row
    if bench == "held_1ms":
        command[-2:-2] = ["--samples", "2"]
    return command


def parse_run(case, bench, stdout, returncode, seconds):
    result = {"case": case[0], "bench": bench, "returncode": returncode, "wall_s": round(seconds, 1),
              "figures": {}, "signoff_rows": [], "trouble": [], "notes": [], "log": None, "cpu_s": None,
              "ranges": {}}
    for line in stdout.splitlines():
        if line.startswith(f"{bench} ") and ":" in line:
            # a measure repeated in one run, or over the samples, shows as a range; keep its greatest
            summary = line.split(":", 1)[1]
            for key, low, high in re.findall(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?"
                                             rf"(?:\(sigma {NUMBER}\))?(?=,|\s|$)", summary):
                result["figures"][key] = float(high or low)
                if high and float(high) != float(low):
                    result["ranges"][key] = (float(low), float(high))
        elif line.startswith("row "):
            result["signoff_rows"].append(line.strip())
        elif line.lower().startswith("note") or "fail" in line.lower() or "error" in line.lower():
            result["notes"].append(line.strip())

    logs = sorted((OUT / case[0] / bench / "spec" / bench).glob("*/run.log"))
    if logs:
        log = logs[0]
        result["log"] = str(log)
        cpu = 0.0
        for path in logs:
            for line in path.read_text(errors="replace").splitlines():
                match = LOG_FIGURE.match(line.strip())
                if match and match.group(1) not in result["figures"]:
                    result["figures"][match.group(1)] = float(match.group(2))
                if not match and LOG_TROUBLE.search(line.strip()) and line.strip() not in result["trouble"]:
                    result["trouble"].append(line.strip())
                if line.startswith("Total analysis time"):
                    cpu += float(line.split("=")[1])
        result["cpu_s"] = cpu
    else:
        result["trouble"].append("no run.log was written")
    result["failed"] = (returncode != 0 or not result["signoff_rows"] and not result["figures"]
                        or any(signoff_verdict(line) not in ("met", "missed") for line in result["signoff_rows"]))
    return result


def run_case(case, bench):
    command = command_for(case, bench)
    folder = OUT / case[0]
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    process = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / f"{bench}.out").write_text(shlex.join(command) + "\n\n" + process.stdout + process.stderr)
    result = parse_run(case, bench, process.stdout + process.stderr, process.returncode, seconds)
    result["command"] = shlex.join(command)
    print(f"{case[0]} {bench}: exit {process.returncode}, {seconds:.0f} s", flush=True)
    return result


# git state of the cells

def cells_state():
    status = subprocess.run(["git", "status", "--short", "cells/"], capture_output=True, text=True).stdout
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    digests, netlists = {}, {}
    for path in sorted(pathlib.Path("cells").glob("*.spice")):
        text = path.read_text()
        digests[path.name] = hashlib.sha256(text.encode()).hexdigest()[:12]
        netlists[path.name] = hashlib.sha256(netlist_only(text).encode()).hexdigest()[:12]
    stat = subprocess.run(["git", "diff", "--stat", "cells/"], capture_output=True, text=True).stdout
    return {"status": status.rstrip(), "stat": stat.rstrip(), "head": head, "digests": digests,
            "netlists": netlists}


def netlist_only(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return "\n".join(lines)


# document

def number(value):
    if value is None:
        return "none"
    if value == 0:
        return "0"
    if abs(value) < 1e-3 or abs(value) >= 1e5:
        return f"{value:.3g}"
    return f"{value:.4g}"


def shown(result, key):
    if key not in result["figures"]:
        return "none"
    if key in result["ranges"]:
        low, high = result["ranges"][key]
        return f"{number(low)} to {number(high)}"
    return number(result["figures"][key])


def case_label(case):
    name, config, corner, vdd, temp, v0p6, mos, passives = case
    return f"{mos} MOS, {passives} passives, {temp:g} °C, {vdd:g} V"


def results_block(started, finished, results, sources, state_before, state_after, again=False):
    lines = [BEGIN, "", "## Run", ""]
    lines.append(f"The run started {started} and ended {finished} (UTC), with `make crossings` "
                 f"(`python3 benches/crossings.py`). Each case below is one `signoff sim` call for one bench, "
                 f"at most {JOBS} at a time with `-j 1`, and every figure is schematic.")
    lines += ["", f"The tree was at commit {state_before['head']}. `git status --short cells/` printed:", ""]
    lines += ["```", state_before["status"] or "(nothing)", "```", "", "and `git diff --stat cells/`:", ""]
    lines += ["```", state_before["stat"] or "(nothing)", "```", ""]
    changed = [name for name in state_before["digests"]
               if state_before["digests"][name] != state_after["digests"].get(name)]
    changed += [name for name in state_after["digests"] if name not in state_before["digests"]]
    netlists_before = state_before.get("netlists", {})
    netlists_after = state_after.get("netlists", {})
    in_comments = [name for name in changed
                   if name in netlists_before and netlists_before[name] == netlists_after.get(name)]
    in_netlist = [name for name in changed if name not in in_comments]
    if in_netlist:
        lines.append("These cells changed while the cases ran, so the runs did not all see the same netlist: "
                     + ", ".join(in_netlist) + ".")
    if in_comments:
        lines.append("These cells changed in their comments alone while the cases ran, so every run saw the "
                     "same netlist: " + ", ".join(in_comments) + ".")
    if not changed:
        lines.append("No file under cells/ changed between the first and the last case.")
    if again:
        lines.append("")
        lines.append("The tables were written again from the run's logs with `python3 benches/crossings.py --report`, "
                     "so the verdicts are the lines signoff printed in that run.")
    lines += ["", "The presence bench runs on " + SOURCES["deglitch"][0] + " at the four crossings on a sign-off corner, "
              "and on " + str(SOURCES["deglitch"][2]) + ", written the same way, at the four passive crossings.",
              "", "| case | corner | V1P2 | temperature | V0P6 | MOS | res, cap | configuration |",
              "|---|---|---|---|---|---|---|---|"]
    for case in CASES:
        name, configuration, corner, vdd, temp, v0p6, mos, passives = case
        path = SOURCES["birail"][0] if configuration == "birail" else str(SOURCES["birail"][2])
        lines.append(f"| {name} | {corner} | {vdd:.2f} V | {temp:g} °C | {v0p6:.2f} V | {mos} | {passives} | {path} |")
    lines += ["", "The commands of the first case on each configuration, of held_1ms, and of presence at the first passive crossing:", "", "```"]
    for key in [(CASES[0][0], "chain"), (CASES[4][0], "chain"), (CASES[0][0], "held_1ms"), (CASES[4][0], "presence")]:
        lines.append(results[key]["command"])
    lines += ["```", ""]

    silent = []
    for bench, blocks, columns, source in BENCHES:
        config, limits = sources[source]
        by_name = {row["name"]: row for row in all_rows(config, limits)}
        names = bench_rows(bench, config, limits)
        lines += [f"## {bench}", "", f"Stands for: {blocks}.", ""]
        header = ["case"] + columns + [f"{name} ({limit_text(by_name[name])})" for name in names] + ["ngspice s"]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for case in CASES:
            result = results[(case[0], bench)]
            cells = [case[0]] + [shown(result, column) for column in columns]
            rows = {row["name"]: row for row in case_rows(case, config, limits)}
            for name in names:
                line = signoff_line(result, name)
                if line is None:
                    cells.append("no verdict from signoff")
                    silent.append((case, bench, name, silence_reason(rows[name], result), result))
                    continue
                stretch = " (stretch)" if by_name[name].get("stretch") else ""
                cells.append(signoff_verdict(line) + stretch)
            cells.append(number(result["cpu_s"]))
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Misses and failed runs", "",
              "Each line below is quoted from what `signoff sim` printed for the case.", ""]
    troubled = 0
    for bench, _, _, _ in BENCHES:
        for case in CASES:
            result = results[(case[0], bench)]
            said = [line for line in result["signoff_rows"] if signoff_verdict(line) != "met"]
            if not said and not result["failed"]:
                continue
            troubled += 1
            state = f"signoff exit {result['returncode']}" + (", failed run" if result["failed"] else "")
            lines.append(f"- {case[0]} ({case_label(case)}), {bench} ({state}):")
            for line in said:
                lines.append(f"  `{line}`")
            if result["failed"]:
                for text in (result["notes"] + result["trouble"])[:8]:
                    lines.append(f"  Log: `{text}`")
    if not troubled:
        lines.append("Signoff printed no miss, and every run finished.")
    lines.append("")

    if silent:
        lines += ["## Rows with no verdict", "",
                  "Signoff printed no line for these rows at these cases, so their figures stand here unjudged.", ""]
        for case, bench, name, reason, result in silent:
            by_name = {row["name"]: row for row in all_rows(*sources[SOURCE[bench]])}
            figure = by_name[name]["figure"].split(".", 1)[1]
            value = shown(result, figure) if figure in result["figures"] else "not printed"
            lines.append(f"- {case[0]}, {name}: {figure} = {value}, no verdict from signoff ({reason}).")
        lines.append("")

    lines += ["## Every printed value", "",
              "Each run's measures as ngspice printed them (crossing times in seconds), beside the figures above.", ""]
    for bench, blocks, columns, _ in BENCHES:
        lines += [f"{bench}:", ""]
        for case in CASES:
            result = results[(case[0], bench)]
            extra = ", ".join(f"{key} = {shown(result, key)}" for key in result["figures"] if key not in columns)
            lines.append(f"- {case[0]}: {extra or 'nothing else'}")
        lines.append("")
    lines.append(END)
    return "\n".join(lines) + "\n"


def write_doc(block):
    if DOC.exists():
        text = DOC.read_text()
        if BEGIN in text and END in text:
            head, rest = text.split(BEGIN, 1)
            tail = rest.split(END, 1)[1]
            DOC.write_text(head + block.rstrip("\n") + tail)
            return
    DOC.write_text("# Crossing runs\n\n" + block)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--one", nargs=2, metavar=("CASE", "BENCH"), help="run one case and print what was read")
    parser.add_argument("--report", action="store_true", help="read the last run again and rewrite the document")
    arguments = parser.parse_args()

    os.chdir(ROOT)
    OUT.mkdir(parents=True, exist_ok=True)
    sources = {key: (tomllib.loads(pathlib.Path(path).read_text()), tomllib.loads(pathlib.Path(limits).read_text()))
               for key, (path, limits, _) in SOURCES.items()}

    if arguments.report:
        record = json.loads((OUT / "results.json").read_text())
        results = {}
        for run in record["runs"]:
            case = next(case for case in CASES if case[0] == run["case"])
            text = (OUT / case[0] / f"{run['bench']}.out").read_text()
            command, output = text.split("\n\n", 1)
            result = parse_run(case, run["bench"], output, run["returncode"], run["wall_s"])
            result["command"] = command
            results[(case[0], run["bench"])] = result
        write_doc(results_block(record["started"], record["finished"], results, sources,
                                record["cells_before"], record["cells_after"], again=True))
        return

    for source, (config, limits) in sources.items():
        write_passives_config(source, config, limits)
    if arguments.one:
        case = next(case for case in CASES if case[0] == arguments.one[0])
        print(json.dumps(run_case(case, arguments.one[1]), indent=1))
        return

    state_before = cells_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    jobs = [(case, bench) for bench, _, _, _ in BENCHES for case in CASES]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run_case, case, bench): (case[0], bench) for case, bench in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    state_after = cells_state()

    (OUT / "results.json").write_text(json.dumps(
        {"started": started, "finished": finished, "cells_before": state_before, "cells_after": state_after,
         "runs": [results[key] for key in sorted(results)]}, indent=1))
    write_doc(results_block(started, finished, results, sources, state_before, state_after))
    failed = sum(result["failed"] for result in results.values())
    print(f"{len(results)} runs, {failed} failed; {DOC} written")


if __name__ == "__main__":
    main()
