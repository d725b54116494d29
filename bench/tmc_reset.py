#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tmc_reset.py    Controller reset test in Icarus
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys

import icarus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "bench", "tmc", "reset_test.sv")
GATES = os.path.join(ROOT, "build", "tmc", "valsink_tmc.v")
RTL = os.path.join(ROOT, "rtl", "valsink_tmc.sv")
OUTPUTS = ("sel_rep", "sel_set", "sel_gate")
SOURCES = ("rst_n", "pok")
STEPS = ("reset", "edge1", "edge2", "edge3", "edge4")
SAMPLES = [(source, step, name) for source in SOURCES for step in STEPS for name in OUTPUTS]


class ResetError(Exception):
    pass


# ============================================================================
# Output reader
# ============================================================================

def unknown_outputs(output):
    """Samples that the reset test found X or Z, as 'source step output'.

    Each reset input (rst_n, pok) clears its own copy of the controller, and
    every output is printed after reset and after each of four TCK edges.
    """
    lines = [line for line in output.splitlines() if line.startswith("reset_test:")]
    values = {}
    done = None
    for line in lines:
        match = re.fullmatch(r"reset_test: output (\w+) (\w+) (\w+) ([01xXzZ])\s*", line)
        if match:
            source, step, name, value = match.groups()
            key = (source, step, name)
            if key not in SAMPLES:
                raise ResetError(f"unexpected sample: {line}")
            if key in values:
                raise ResetError(f"{source} {step} {name} is printed twice")
            values[key] = value.lower()
            continue
        match = re.fullmatch(r"reset_test: done (\d+)\s*", line)
        if match:
            if done is not None:
                raise ResetError("the test ends twice")
            done = int(match.group(1))
            continue
        if not line.startswith("reset_test: before "):
            raise ResetError(f"unexpected line: {line}")

    if done is None:
        raise ResetError("the test ended before its last line")
    missing = [" ".join(key) for key in SAMPLES if key not in values]
    if missing or done != len(SAMPLES):
        raise ResetError(f"the test printed {len(values)} samples and counted {done}, "
                         f"not {len(SAMPLES)}" + (f"; missing {missing[0]}" if missing else ""))
    return [" ".join(key) for key in SAMPLES if values[key] in ("x", "z")]


# ============================================================================
# Runs
# ============================================================================

def run(design, folder, name, gates):
    """Unknown outputs of one design file, a gate netlist or RTL."""
    if not os.path.isfile(design):
        raise ResetError(f"{design} does not exist")
    sources = (icarus.cell_models() if gates else []) + [TESTBENCH, design]
    try:
        output = icarus.simulate(sources, folder, name)
    except icarus.SimulationError as error:
        raise ResetError(str(error))
    return unknown_outputs(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="valsink_tmc reset test")
    parser.add_argument("--gates", default=GATES,
                        help="gate netlist on sg13g2_stdcell (default: make tmc's)")
    parser.add_argument("--rtl", default=RTL, help="RTL of the controller")
    parser.add_argument("--rtl-only", action="store_true",
                        help="test the RTL alone")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tmc", "reset")
    cases = [("rtl", args.rtl, False)]
    if not args.rtl_only:
        cases.insert(0, ("gates", args.gates, True))

    try:
        results = [(name, design, run(design, folder, f"reset_{name}", gates))
                   for name, design, gates in cases]
    except ResetError as error:
        print(f"tmc_reset.py: {error}", file=sys.stderr)
        return 1

    for name, design, unknown in results:
        listed = ", ".join(unknown) if unknown else "none"
        print(f"tmc_reset.py: {os.path.relpath(design, ROOT)}: unknown: {listed}",
              file=sys.stderr)
        print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
