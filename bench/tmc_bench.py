#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tmc_bench.py    Controller bench around the model in Icarus
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys

import icarus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "bench", "tmc", "tmc_bench.sv")
MODEL = os.path.join(ROOT, "model", "valsink_model.sv")
PARAMS = os.path.join(ROOT, "model", "params", "tt.txt")
RTL = os.path.join(ROOT, "rtl", "valsink_tmc.sv")
GATES = os.path.join(ROOT, "build", "tmc", "valsink_tmc.v")
CHECKS = 74


class BenchError(Exception):
    pass


# ============================================================================
# Output reader
# ============================================================================

def failures(output, expected=CHECKS):
    """(failure count, [failure messages]) from the bench's printed lines."""
    passed = 0
    failed = []
    done = None
    for line in output.splitlines():
        if not line.startswith("tmc_bench: "):
            continue
        text = line[len("tmc_bench: "):].rstrip()
        if done is not None:
            raise BenchError(f"a line follows the end of the bench: {line}")
        if re.fullmatch(r"pass \S.*", text):
            passed += 1
        elif re.fullmatch(r"FAIL \S.*", text):
            failed.append(text[len("FAIL "):])
        elif text.startswith("done"):
            match = re.fullmatch(r"done checks (\d+) failures (\d+)", text)
            if not match:
                raise BenchError(f"garbled last line: {line}")
            done = (int(match.group(1)), int(match.group(2)))

    if done is None:
        raise BenchError(f"the bench ended after {passed + len(failed)} checks, "
                         f"before its last line")
    if done != (passed + len(failed), len(failed)):
        raise BenchError(f"the bench counts {done[0]} checks and {done[1]} failures, "
                         f"its lines {passed + len(failed)} and {len(failed)}")
    if done[0] != expected:
        raise BenchError(f"the bench ran {done[0]} checks, not {expected}")
    return len(failed), failed


# ============================================================================
# Runs
# ============================================================================

def run(design, params, folder, name, gates):
    if not os.path.isfile(params):
        raise BenchError(f"the model's parameter file {params} does not exist")
    if not os.path.isfile(design):
        raise BenchError(f"{design} does not exist")
    try:
        sources = (icarus.cell_models() if gates else []) + [TESTBENCH, design, MODEL]
        output = icarus.simulate(sources, folder, name, [f"+params={params}"])
    except icarus.SimulationError as error:
        raise BenchError(str(error))
    return failures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="valsink_tmc bench around the model")
    parser.add_argument("--rtl", default=RTL, help="RTL of the controller")
    parser.add_argument("--gates", default=GATES,
                        help="gate netlist on sg13g2_stdcell (default: make tmc's)")
    parser.add_argument("--rtl-only", action="store_true", help="run the RTL alone")
    parser.add_argument("--params", default=PARAMS, help="model parameter file")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tmc", "bench")
    cases = [("rtl", args.rtl, False)]
    if not args.rtl_only:
        cases.append(("gates", args.gates, True))

    try:
        results = [(design, run(design, args.params, folder, f"bench_{name}", gates))
                   for name, design, gates in cases]
    except BenchError as error:
        print(f"tmc_bench.py: {error}", file=sys.stderr)
        return 1

    for design, (count, messages) in results:
        label = os.path.relpath(os.path.abspath(design), ROOT)
        for message in messages:
            print(f"tmc_bench.py: {label}: {message}", file=sys.stderr)
        print(f"tmc_bench.py: {label}: {count} of {CHECKS} checks failed", file=sys.stderr)
        print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
