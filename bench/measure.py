#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    loop gain and settling figures from bench data
# ----------------------------------------------------------------------------
"""Post-processing of the stb and enable benches.

Usage: measure.py stb DIR      prints pm_deg and ugf_mhz of each load case
       measure.py enable DIR   prints peak_ma, start_us and settle_us, worst channel

The benches write their vectors with wrdata (wr_singlescale, wr_vecnames).
Any file that is missing, empty or not numeric stops the script with a
non-zero exit, so signoff voids the run.
"""

import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# ============================================================================
# wrdata files
# ============================================================================

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: header and at least two rows expected")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return names, columns


def complex_columns(path, wanted):
    """Complex vectors of an AC wrdata file, as {name: [complex]} plus the frequency.

    wrdata writes the real part under the vector's name and the imaginary part
    in the next column, which carries the same name.
    """
    names, _ = read_table(path)
    with open(path) as handle:
        rows = [list(map(float, line.split())) for line in list(handle)[1:] if line.strip()]
    frequency = [row[0] for row in rows]
    result = {}
    for name in wanted:
        indices = [index for index, field in enumerate(names) if field == name]
        if len(indices) != 2:
            raise MeasureError(f"{path}: vector {name} needs a real and an imaginary column")
        real, imaginary = indices
        result[name] = [complex(row[real], row[imaginary]) for row in rows]
    return frequency, result


# ============================================================================
# Loop gain
# ============================================================================

def loop_gain(voltage_return, voltage_forward, probe_current):
    """Loop gain from the two single-injection runs of a Tian probe.

    Run 1 (voltage injection) gives the node voltages on both sides of the
    series source, run 2 (unit current into the forward node) the current
    through that source. The two return ratios combine as Middlebrook's
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    gains = []
    for v_return, v_forward, current in zip(voltage_return, voltage_forward, probe_current):
        if v_forward == 0 or current == 1:
            raise MeasureError("probe data give a zero division")
        tv = -v_return / v_forward
        ti = current / (1 - current)
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return gains


def phase_margin(frequency, gain):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop has a gain near the positive real axis.
    """
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("frequency and gain differ in length or are too short")
    if abs(gain[0]) <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phases = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    for index in range(1, len(gain)):
        low, high = abs(gain[index - 1]), abs(gain[index])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            log_f = math.log(frequency[index - 1]) + share * (
                math.log(frequency[index]) - math.log(frequency[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return math.exp(log_f), 180 + phase
    raise MeasureError("loop gain never falls through one")


# ============================================================================
# Settling
# ============================================================================

def settle_time(time, value, start, stop, band):
    """Time from start until value stays within band (a fraction) of the last
    value before stop."""
    if len(time) != len(value) or not time:
        raise MeasureError("time and value differ in length or are empty")
    window = [(moment, sample) for moment, sample in zip(time, value) if start <= moment < stop]
    if len(window) < 2:
        raise MeasureError("fewer than two samples between start and stop")
    final = window[-1][1]
    if final == 0:
        raise MeasureError("final value is zero")
    last_outside = None
    for moment, sample in window:
        if abs(sample - final) > band * abs(final):
            last_outside = moment
    if last_outside is None:
        return 0.0
    # a record that leaves the band in its last tenth has not settled
    if last_outside > start + 0.9 * (window[-1][0] - start):
        raise MeasureError("value does not settle inside the band before the record ends")
    return last_outside - start


def edges(time, signal, threshold):
    """Crossings of a threshold as (time, +1 rising or -1 falling), interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - threshold, signal[index] - threshold
        if (before < 0) != (after < 0):
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((moment, 1 if after >= 0 else -1))
    return found


def worst(values):
    """The largest of the figures, which must all exist."""
    if not values:
        raise MeasureError("no figures to choose from")
    return max(values)


# ============================================================================
# Bench entries
# ============================================================================

def stb(folder):
    gains = []
    for case in ("0.7", "3.6"):
        frequency, voltages = complex_columns(
            os.path.join(folder, f"stb_{case}_voltage.txt"), ["v(a)", "v(b)"])
        frequency_2, currents = complex_columns(
            os.path.join(folder, f"stb_{case}_current.txt"), ["i(vprobe)"])
        if frequency != frequency_2:
            raise MeasureError("the two probe runs have different frequencies")
        gain = loop_gain(voltages["v(a)"], voltages["v(b)"], currents["i(vprobe)"])
        gains.append((frequency, gain))

    # Two pin voltages never give the same loop gain, so equal records mean
    # that both cases ran at one operating point.
    if gains[0][1] == gains[1][1]:
        raise MeasureError("both load cases give the same loop gain")

    for frequency, gain in gains:
        ugf, margin = phase_margin(frequency, gain)
        print(f"pm_deg = {margin:.3f}")
        print(f"ugf_mhz = {ugf / 1e6:.4f}")


def enable(folder):
    """Power-up with EN high, then EN low and high again.

    peak_ma is the largest channel current from the beginning of the record
    (the supply ramp) until EN falls. start_us runs over the same window
    until both channels stay within 5% of their value just before EN falls,
    and settle_us from the EN rising edge until they stay within 2% of their
    value at the end of the record.
    """
    _, table = read_table(os.path.join(folder, "enable.txt"))
    for name in ("time", "en", "i1", "i2"):
        if name not in table:
            raise MeasureError(f"vector {name} missing from enable.txt")
    time = table["time"]
    steps = edges(time, table["en"], 0.5 * max(table["en"]))
    falling = [moment for moment, direction in steps if direction < 0]
    if not falling:
        raise MeasureError("EN never falls")
    rising = [moment for moment, direction in steps if direction > 0 and moment > falling[0]]
    if not rising:
        raise MeasureError("EN never rises again after falling")
    peak = worst([max(current for moment, current in zip(time, table[channel])
                      if moment < falling[0])
                  for channel in ("i1", "i2")])
    print(f"peak_ma = {peak * 1e3:.4f}")

    windows = {"start_us": (time[0], falling[0], 0.05),
               "settle_us": (rising[0], time[-1] + 1, 0.02)}
    for figure, (start, stop, band) in windows.items():
        values = [settle_time(time, table[channel], start, stop, band) * 1e6
                  for channel in ("i1", "i2")]
        print(f"{figure} = {worst(values):.4f}")


def main(argv):
    if len(argv) != 3 or argv[1] not in ("stb", "enable"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        {"stb": stb, "enable": enable}[argv[1]](argv[2])
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
