#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# op_time.py    op bench cost, extracted array against schematic
# ----------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "valsink_array"
AGREE_PCT = 0.1


class TimeError(Exception):
    pass


# ============================================================================
# Netlists and decks
# ============================================================================

def replace_subckt(netlist, cell, replacement):
    """The netlist with the one definition of cell swapped for replacement."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?")
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise TimeError(f"the netlist holds {len(found)} definitions of {cell}, not one")
    ours = pattern.findall(replacement)
    if len(ours) != 1:
        raise TimeError(f"the replacement holds {len(ours)} definitions of {cell}, not one")
    return pattern.sub(lambda _: replacement, netlist, count=1)


def op_deck(bench_text, bench_folder, header_path, netlist_path):
    """The op bench on the given netlists, with its includes made absolute and
    the iteration count printed at the end of its control section."""
    lines = bench_text.splitlines()
    if not lines:
        raise TimeError("the op bench is empty")
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)^\s*\.endc\b", line)]
    if len(ends) != 1:
        raise TimeError(f"the op bench holds {len(ends)} control sections, not one")
    deck = [lines[0], f".include {header_path}", f".include {netlist_path}"]
    for index, line in enumerate(lines[1:], start=1):
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.normpath(os.path.join(bench_folder, match.group(1)))}"
        if index == ends[0]:
            deck.append("rusage totiter")
        deck.append(line)
    return "\n".join(deck) + "\n"


def channel_currents(output):
    """Both iled_ma figures an op run printed."""
    values = re.findall(r"(?m)^iled_ma = (\S+)\s*$", output)
    if len(values) != 2:
        raise TimeError(f"the op run printed {len(values)} channel currents, not 2")
    try:
        currents = [float(value) for value in values]
    except ValueError:
        raise TimeError(f"channel currents are not numbers: {values}")
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise TimeError(f"channel currents out of any sense: {values}")
    return currents


def iterations(output):
    """Newton iterations of every analysis in the run, from ngspice's last
    'Total iterations' line (the count adds up over the analyses)."""
    values = re.findall(r"(?m)^Total iterations = (.*)$", output)
    if not values:
        raise TimeError("the op run printed no iteration count")
    if not re.fullmatch(r"\s*\d+\s*", values[-1]):
        raise TimeError(f"the iteration count is not a whole number: {values[-1]!r}")
    count = int(values[-1])
    if count <= 0:
        raise TimeError(f"the iteration count is not positive: {count}")
    return count


def ratio(extracted, schematic):
    """extracted over schematic, for two positive finite figures."""
    for value in (extracted, schematic):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value <= 0:
            raise TimeError(f"figures must be positive numbers: {extracted}, {schematic}")
    return extracted / schematic


# ============================================================================
# Runs
# ============================================================================

def timed_run(folder, name, deck):
    """ngspice on the deck; returns (stdout, CPU seconds of that run)."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error|Transient op started", log):
        raise TimeError(f"ngspice failed on {name}.sp, see {name}.log")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.stdout, seconds


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"op_time.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        with open(netlist_path) as handle:
            netlist = handle.read()
        with open(os.path.join(ROOT, "spice", f"{CELL}.spice")) as handle:
            schematic_cell = handle.read()
        with open(os.path.join(ROOT, "bench", "op.sp")) as handle:
            bench_text = handle.read()

        schematic_path = os.path.join(folder, "cells_schematic_array.spice")
        with open(schematic_path, "w") as handle:
            handle.write(replace_subckt(netlist, CELL, schematic_cell))

        bench_folder = os.path.join(ROOT, "bench")
        paths = {"schematic": schematic_path, "extracted": netlist_path}
        currents = {}
        counts = {}
        seconds = {}
        for name in ("schematic", "extracted"):
            output, seconds[name] = timed_run(folder, f"op_{name}",
                                              op_deck(bench_text, bench_folder, header_path, paths[name]))
            currents[name] = channel_currents(output)
            counts[name] = iterations(output)
            print(f"op_time.py: the {name} array took {counts[name]} iterations "
                  f"and {seconds[name]:.2f} s of CPU", file=sys.stderr)

        for first, second in zip(currents["schematic"], currents["extracted"]):
            if abs(first - second) > AGREE_PCT / 100 * abs(first):
                raise TimeError(f"the two netlists disagree on channel current: {first} and {second} mA")
        value = ratio(counts["extracted"], counts["schematic"])
        cpu_value = ratio(seconds["extracted"], seconds["schematic"])
    except (OSError, TimeError) as error:
        print(f"op_time.py: {error}", file=sys.stderr)
        return 1

    print(f"schematic_iterations = {counts['schematic']}")
    print(f"extracted_iterations = {counts['extracted']}")
    print(f"ratio = {value:.3f}")
    print(f"schematic_s = {seconds['schematic']:.2f}")
    print(f"extracted_s = {seconds['extracted']:.2f}")
    print(f"cpu_ratio = {cpu_value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
