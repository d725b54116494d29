#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_crossings.py    block and whole-circuit benches at the crossings
# ----------------------------------------------------------------------------
"""Benches at the crossings of the supply and temperature ranges.

Usage: run_crossings.py [--jobs N] [--only BENCH,...] [--corner C,...]
"""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = "bench/crossings/crossings.toml"
OUTPUT = os.path.join(ROOT, "build", "crossings")

CORNERS = ["ff_hot_low", "ss_cold_high", "ss_bcs", "ff_wcs"]

# every block bench, then the whole circuit
BENCHES = ["array_dc", "ea_dc", "ea_clamp", "ea_loop", "ea_enable", "ls_flip",
           "ls_clr", "pok_ramp", "set_codes", "mux_states", "tmc_key",
           "ss_vdd", "old_sweep", "old_delay", "lsd_flip", "vcasc_step",
           "op", "dc_led", "dc_vdd", "stb"]

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s|$)")

# ngspice carries on after these, with a figure that is not what it says
TRAPS = [
    re.compile(r"Unable to determine the value"),
    re.compile(r"Transient op started"),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"timestep too small"),
    re.compile(r"\bError\b"),
    re.compile(r"meas\w*.*\bfail", re.IGNORECASE),
]


class CrossingError(Exception):
    pass


# ============================================================================
# Log reading
# ============================================================================

def read_log(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}")


def figures(lines):
    """(name, value) of every 'name = number' line, in order.

    A value that is not a number is kept as NaN, so that it fails.
    """
    found = []
    for line in lines:
        match = ASSIGNMENT.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            found.append((match.group(1), value))
    return found


def traps(lines):
    """Lines that void a result, each once."""
    found = []
    for line in lines:
        if any(pattern.search(line) for pattern in TRAPS) and line.strip() not in found:
            found.append(line.strip())
    return found


def collect(folder):
    """Figures and traps of every run.log and post.log below folder.

    A folder without a run.log, a run that prints no figure and a figure
    that is not finite all fail.
    """
    logs = []
    for base, _, names in sorted(os.walk(folder)):
        for name in ("run.log", "post.log"):
            if name in names:
                logs.append(os.path.join(base, name))
    if not any(path.endswith("run.log") for path in logs):
        raise CrossingError(f"no run.log below {folder}")
    values, problems = [], []
    for path in logs:
        lines = read_log(path)
        values += figures(lines)
        problems += traps(lines)
    if not values:
        problems.append("no figure printed")
    problems += [f"{name} = {value}" for name, value in values if not math.isfinite(value)]
    return values, problems


# ============================================================================
# Runs
# ============================================================================

def command(bench, corner):
    out = os.path.join("build", "crossings", corner, bench)
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out], out


def run(bench, corner):
    arguments, out = command(bench, corner)
    started = datetime.datetime.now(datetime.timezone.utc)
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    try:
        values, problems = collect(os.path.join(ROOT, out))
    except CrossingError as error:
        values, problems = [], [str(error)]
    if result.returncode != 0:
        problems.insert(0, f"signoff sim exit {result.returncode}: "
                           + " ".join(result.stderr.strip().splitlines()[-1:]))
    return {"bench": bench, "corner": corner, "command": " ".join(arguments),
            "date": started.strftime("%Y-%m-%d %H:%M UTC"), "seconds": round(seconds),
            "values": values, "problems": problems}


# ============================================================================
# Reports
# ============================================================================

def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value", "status", "command", "date", "seconds"])
        for result in results:
            status = "fail: " + "; ".join(result["problems"]) if result["problems"] else "ran"
            for name, value in result["values"] or [("", "")]:
                writer.writerow([result["bench"], result["corner"], name, value, status,
                                 result["command"], result["date"], result["seconds"]])


def write_table(path, results, corners):
    """One line a figure, one column a crossing, several values joined by '/'."""
    cells = {}
    order = []
    for result in results:
        names = [name for name, _ in result["values"]]
        for name in dict.fromkeys(names):
            key = (result["bench"], name)
            if key not in order:
                order.append(key)
            shown = [f"{value:.5g}" for other, value in result["values"] if other == name]
            cells[key + (result["corner"],)] = " / ".join(shown)
        if result["problems"]:
            key = (result["bench"], "status")
            if key not in order:
                order.append(key)
            cells[key + (result["corner"],)] = "FAIL"
    header = ["Bench", "Figure"] + corners
    rows = [[bench, name] + [cells.get((bench, name, corner), "") for corner in corners]
            for bench, name in order]
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += [" ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default=",".join(BENCHES))
    parser.add_argument("--corner", default=",".join(CORNERS))
    options = parser.parse_args(argv[1:])
    benches = options.only.split(",")
    corners = options.corner.split(",")
    unknown = [name for name in benches if name not in BENCHES] + \
              [name for name in corners if name not in CORNERS]
    if unknown:
        print(f"run_crossings.py: unknown bench or corner: {', '.join(unknown)}", file=sys.stderr)
        return 2

    os.makedirs(OUTPUT, exist_ok=True)
    jobs = [(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(options.jobs, 2)) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    for result in results:
        state = "FAIL " + "; ".join(result["problems"]) if result["problems"] else "ran"
        print(f"{result['bench']:<11} {result['corner']:<13} {result['seconds']:>5} s  {state}")
    write_csv(os.path.join(OUTPUT, "results.csv"), results)
    write_table(os.path.join(OUTPUT, "table.rst"), results, corners)
    print(f"results in {os.path.relpath(OUTPUT, ROOT)}/results.csv and table.rst")
    return 1 if any(result["problems"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
