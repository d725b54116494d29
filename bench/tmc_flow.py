#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tmc_flow.py    Controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import tmc_bench
import tmc_reset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "orfs", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "valsink_tmc"
VARIANT = "base"
CORES = 2


class FlowError(Exception):
    pass


# ============================================================================
# Report readers
# ============================================================================

def section(report, title):
    """Body of one titled section of an ORFS metrics report (6_finish.rpt)."""
    pattern = re.compile(
        rf"(?m)^=+\n\S+ {re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)", re.DOTALL)
    found = pattern.findall(report)
    if len(found) != 1:
        raise FlowError(f"the report holds {len(found)} sections '{title}', not one")
    return found[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: '{text}'")
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: '{text}'")
    return value


def setup_slack(report):
    """Worst setup slack in ns, from report_worst_slack."""
    body = section(report, "report_worst_slack")
    found = re.findall(r"(?m)^worst slack max (\S+)\s*$", body)
    if len(found) != 1:
        raise FlowError(f"report_worst_slack gives {len(found)} setup slacks, not one")
    return number(found[0], "setup slack")


def hold_slack(report):
    """Worst hold slack in ns: the least over the min paths of every group."""
    body = section(report, "report_checks -path_delay min")
    paths = len(re.findall(r"(?m)^Startpoint: ", body))
    found = re.findall(r"(?m)^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body)
    if paths == 0 or len(found) != paths:
        raise FlowError(f"the min paths give {len(found)} slacks for {paths} paths")
    return min(number(value, "hold slack") for value in found)


def route_violations(route_log, drc_report):
    """Violations after the last detailed routing pass.

    The count comes from the router's log and must agree with the entries
    of its DRC report, which is written empty when nothing is left.
    """
    found = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$",
                       route_log)
    if not found:
        raise FlowError("the route log gives no violation count")
    if not re.fullmatch(r"\d+", found[-1]):
        raise FlowError(f"the violation count is not a whole number: '{found[-1]}'")
    count = int(found[-1])
    entries = len(re.findall(r"(?m)^violation type:", drc_report))
    if entries != count:
        raise FlowError(f"the route log gives {count} violations, its DRC report {entries}")
    return count


# ============================================================================
# Flow
# ============================================================================

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def run_flow(work):
    """Every stage to the final report; returns (wall s, CPU s)."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)

    # The flow's tools keep settings under HOME, which CI leaves empty.
    environment = dict(os.environ)
    if not environment.get("HOME") or not os.access(environment["HOME"], os.W_OK):
        environment["HOME"] = os.path.join(work, "home")
        os.makedirs(environment["HOME"])

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={CORES}", "finish"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with code {result.returncode}, "
                        f"see {os.path.join(work, 'flow.log')}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def figures(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    finish = read(os.path.join(reports, "6_finish.rpt"))
    return {
        "setup_slack_ns": setup_slack(finish),
        "hold_slack_ns": hold_slack(finish),
        "route_violations": route_violations(read(os.path.join(logs, "5_2_route.log")),
                                             read(os.path.join(reports, "5_route_drc.rpt"))),
    }


def routed_checks(work, params):
    """Bench failures and unknown reset samples of the routed netlist.

    The flow's final Verilog runs with the kit's cell models, in the same
    bench and reset test as make tmc's netlist.
    """
    netlist = os.path.join(work, "results", PLATFORM, DESIGN, VARIANT, "6_final.v")
    folder = os.path.join(work, "sim")
    try:
        failed, messages = tmc_bench.run(netlist, params, folder, "bench_routed", gates=True)
        unknown = tmc_reset.run(netlist, folder, "reset_routed", gates=True)
    except (tmc_bench.BenchError, tmc_reset.ResetError) as error:
        raise FlowError(f"routed netlist: {error}")
    return failed, messages, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description="valsink_tmc through ORFS")
    parser.add_argument("--work", help="folder of the run (default: $SIGNOFF_DIR/orfs "
                                       "or build/tmc/orfs)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of a finished run in --work")
    parser.add_argument("--params", default=tmc_bench.PARAMS,
                        help="model parameter file for the routed bench")
    args = parser.parse_args(argv)

    work = args.work
    if not work:
        base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tmc")
        work = os.path.join(base, "orfs")
    work = os.path.abspath(work)

    try:
        if not args.reports_only:
            wall, cpu = run_flow(work)
        values = figures(work)
        failed, messages, unknown = routed_checks(work, args.params)
    except FlowError as error:
        print(f"tmc_flow.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"routed_failures = {failed}")
    print(f"routed_unknown_outputs = {len(unknown)}")
    if not args.reports_only:
        print(f"wall_s = {wall:.1f}")
        print(f"cpu_s = {cpu:.1f}")

    for message in messages:
        print(f"tmc_flow.py: routed bench: {message}", file=sys.stderr)
    if unknown:
        print(f"tmc_flow.py: routed reset test: unknown {', '.join(unknown)}", file=sys.stderr)
    if failed or unknown:
        print(f"tmc_flow.py: the routed netlist fails {failed} bench checks and leaves "
              f"{len(unknown)} outputs unknown", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
