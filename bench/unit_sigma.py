#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unit_sigma.py    unit current sigma of the mirror array alone
# ----------------------------------------------------------------------------
# Runs the array with the gate and the cascode bias forced, every drain at
# 1.5 V, over fixed seeds 1..N of the kit's mismatch models at tt, 27 C, and
# prints the sigma of the channel mismatch and of the replica and sense
# errors with the unit sigma that each implies. It is a reference for the
# whole-circuit mismatch run, whose 30 samples carry a sampling error of
# about 13% on a sigma; it is not part of CI.
#
#   python3 bench/unit_sigma.py --netlist spice/valsink_array.spice
#   python3 bench/unit_sigma.py --netlist build/extracted/valsink_array.spice
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

UNITS = 48              # units in each channel
GATE_V = 0.85           # about 0.5 mA a unit at tt, 27 C
VCASC_V = 1.6
DRAIN_V = 1.5
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SigmaError(Exception):
    pass


# ============================================================================
# Statistics
# ============================================================================

def channel_unit_sigma(mismatch_sigma_pct, units=UNITS):
    """Unit sigma from the sigma of (I1 - I2) / mean: each channel averages
    its units, and the difference of two such means has sigma_u * sqrt(2/n)."""
    return mismatch_sigma_pct / math.sqrt(2.0 / units)


def replica_unit_sigma(replica_sigma_pct, units=UNITS):
    """Unit sigma from the sigma of 48 I_rep / mean channel - 1: one unit
    against the mean of 2n units, sigma_u * sqrt(1 + 1/(2n))."""
    return replica_sigma_pct / math.sqrt(1.0 + 1.0 / (2 * units))


def sigma_error(samples):
    """Relative standard error of a sample sigma from this many samples."""
    if samples < 2:
        raise SigmaError(f"{samples} samples give no sigma")
    return 1.0 / math.sqrt(2.0 * (samples - 1))


def figures(currents):
    """Per-sample errors in % from (I1, I2, I_rep, I_sense) tuples."""
    mismatch, replica, sense = [], [], []
    for i1, i2, rep, sen in currents:
        mean = (i1 + i2) / 2.0
        if not all(math.isfinite(v) and v > 0 for v in (i1, i2, rep, sen)):
            raise SigmaError(f"currents out of any sense: {(i1, i2, rep, sen)}")
        mismatch.append((i1 - i2) / mean * 100.0)
        replica.append((UNITS * rep / mean - 1.0) * 100.0)
        sense.append((UNITS * sen / mean - 1.0) * 100.0)
    return mismatch, replica, sense


# ============================================================================
# Runs
# ============================================================================

def deck(netlist, seed):
    return f"""unit_sigma: mirror array alone, seed {seed}
.lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.option seed={seed}
.temp 27
.include {netlist}
Vg    gate  0 {GATE_V}
Vc    vcasc 0 {VCASC_V}
Vdd   vdd   0 3.3
Vsd   sd    0 {DRAIN_V}
Vrd   rd    0 {DRAIN_V}
Vled1 led1  0 {DRAIN_V}
Vled2 led2  0 {DRAIN_V}
Xarray gate vcasc sd rd led1 led2 vdd 0 valsink_array
.control
op
let i_led1 = i(vled1)
let i_led2 = i(vled2)
let i_rd = i(vrd)
let i_sd = i(vsd)
echo "i_led1 = $&i_led1"
echo "i_led2 = $&i_led2"
echo "i_rd = $&i_rd"
echo "i_sd = $&i_sd"
.endc
.end
"""


def parse(output):
    """(I1, I2, I_rep, I_sense) in A, from one run's output."""
    values = []
    for name in ("i_led1", "i_led2", "i_rd", "i_sd"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        if len(found) != 1:
            raise SigmaError(f"the run printed {name} {len(found)} times, not once")
        try:
            values.append(-float(found[0]))
        except ValueError:
            raise SigmaError(f"{name} is not a number: {found[0]}")
    return tuple(values)


def run_seed(folder, netlist, seed):
    path = os.path.join(folder, f"seed_{seed}.sp")
    with open(path, "w") as handle:
        handle.write(deck(netlist, seed))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?mi)^\s*error|Transient op started", log):
        raise SigmaError(f"ngspice failed on seed {seed}:\n{log[-2000:]}")
    return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        print("unit_sigma.py: PDK_ROOT is not set", file=sys.stderr)
        return 2
    netlist = os.path.abspath(args.netlist)
    try:
        if not os.path.isfile(netlist):
            raise SigmaError(f"no netlist {netlist}")
        with tempfile.TemporaryDirectory() as folder:
            osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write("set num_threads=1\nset ng_nomodcheck\n")
                handle.writelines(f"osdi {osdi}/{name}\n" for name in OSDI)
            with ThreadPoolExecutor(args.jobs) as pool:
                currents = list(pool.map(lambda seed: run_seed(folder, netlist, seed),
                                         range(1, args.samples + 1)))
        mismatch, replica, sense = figures(currents)
    except (OSError, SigmaError) as error:
        print(f"unit_sigma.py: {error}", file=sys.stderr)
        return 1

    unit_ma = statistics.mean((i1 + i2) / 2.0 for i1, i2, _, _ in currents) / UNITS * 1e3
    s_mm, s_rep, s_sen = (statistics.stdev(values) for values in (mismatch, replica, sense))
    print(f"netlist = {args.netlist}")
    print(f"samples = {args.samples}")
    print(f"unit_ma = {unit_ma:.4f}")
    print(f"sigma_error_pct = {100 * sigma_error(args.samples):.1f}")
    print(f"mismatch_sigma_pct = {s_mm:.4f}")
    print(f"replica_sigma_pct = {s_rep:.4f}")
    print(f"sense_sigma_pct = {s_sen:.4f}")
    print(f"unit_sigma_from_channels_pct = {channel_unit_sigma(s_mm):.4f}")
    print(f"unit_sigma_from_replica_pct = {replica_unit_sigma(s_rep):.4f}")
    print(f"unit_sigma_from_sense_pct = {replica_unit_sigma(s_sen):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
