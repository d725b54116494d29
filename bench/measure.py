#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    loop gain and settling figures from bench data
# ----------------------------------------------------------------------------
"""Post-processing of the stb, enable, enable_soft, turnoff and ramp benches.

Usage: measure.py stb DIR      prints pm_deg and ugf_mhz of each load case
       measure.py stb_open DIR prints open_pm_deg and open_ugf_mhz with LED1 open
       measure.py enable DIR   prints the power-up and EN step figures with SOFT low
       measure.py enable_soft DIR  prints the same with SOFT high
       measure.py turnoff DIR  prints the figures of EN falling from full current
       measure.py ramp DIR     prints the figures of one soft-start ramp to its end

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

def probe_gain(folder, case):
    """(frequency, loop gain) of one case's two Tian probe records."""
    frequency, voltages = complex_columns(
        os.path.join(folder, f"stb_{case}_voltage.txt"), ["v(gate)", "v(b)"])
    frequency_2, currents = complex_columns(
        os.path.join(folder, f"stb_{case}_current.txt"), ["i(vprobe)"])
    if frequency != frequency_2:
        raise MeasureError("the two probe runs have different frequencies")
    return frequency, loop_gain(voltages["v(gate)"], voltages["v(b)"], currents["i(vprobe)"])


def stb(folder):
    gains = [probe_gain(folder, case) for case in ("0.7", "3.6")]

    # Two pin voltages never give the same loop gain, so equal records mean
    # that both cases ran at one operating point.
    if gains[0][1] == gains[1][1]:
        raise MeasureError("both load cases give the same loop gain")

    for frequency, gain in gains:
        ugf, margin = phase_margin(frequency, gain)
        print(f"pm_deg = {margin:.3f}")
        print(f"ugf_mhz = {ugf / 1e6:.4f}")


def stb_open(folder):
    """The case with LED1 open, whose pin is pulled to VSS."""
    frequency, gain = probe_gain(folder, "open")
    ugf, margin = phase_margin(frequency, gain)
    print(f"open_pm_deg = {margin:.3f}")
    print(f"open_ugf_mhz = {ugf / 1e6:.4f}")


CHANNELS = ("i1", "i2")
RECORD_VECTORS = ("time", "en", "en_ok", "i1", "i2", "flag1", "flag2")


def read_record(path):
    """An enable record with every vector that the figures need."""
    _, table = read_table(path)
    for name in RECORD_VECTORS:
        if name not in table:
            raise MeasureError(f"vector {name} missing from {os.path.basename(path)}")
    return table


def window_values(table, name, start, stop):
    """Samples of one vector with start <= time < stop."""
    found = [value for moment, value in zip(table["time"], table[name]) if start <= moment < stop]
    if not found:
        raise MeasureError(f"no samples of {name} between {start} and {stop}")
    return found


def first_edge(table, name, threshold, direction, after):
    """Time of the first crossing of threshold in direction after a moment."""
    for moment, sense in edges(table["time"], table[name], threshold):
        if sense == direction and moment > after:
            return moment
    raise MeasureError(f"{name} never crosses {threshold:g} after {after * 1e6:g} us")


def first_reach(table, name, level, after):
    """First time after a moment at which a vector reaches level."""
    for moment, value in zip(table["time"], table[name]):
        if moment > after and value >= level:
            return moment
    raise MeasureError(f"{name} never reaches {level:g} after {after * 1e6:g} us")


def flag_count(tables, threshold):
    """Rising crossings of either OPEN flag over every record."""
    return sum(sense > 0
               for table in tables
               for name in ("flag1", "flag2")
               for _, sense in edges(table["time"], table[name], threshold))


def enable_step(table, record):
    """Time of the EN rise of a record that powers up with EN low. The
    internal enable must follow it within a microsecond, or the VDD
    detector still held the enable and the step is a power-up."""
    logic = 0.5 * max(table["en"])
    rising = first_edge(table, "en", logic, 1, table["time"][0])
    enabled = first_edge(table, "en_ok", 0.5 * max(table["en_ok"]), 1, table["time"][0])
    if not rising <= enabled <= rising + 1e-6:
        raise MeasureError(f"{record}: the internal enable rises at {enabled * 1e6:g} us, "
                           f"not at the EN step at {rising * 1e6:g} us")
    return rising


def read_records(folder, names):
    """{name: record} of the named enable records in a run folder."""
    return {name: read_record(os.path.join(folder, f"{name}.txt")) for name in names}


def check_solved(folder):
    """Refuse a run whose operating point ngspice found only by its transient
    fallback: that point need not be the settled one that the figures assume."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            log = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if "transient op started" in log.lower():
        raise MeasureError("run.log: an operating point was found by the transient fallback")


def powerup_enabled(table, record):
    """Rise of the internal enable in a record that powers up with EN high,
    with EN high to its end."""
    if min(window_values(table, "en", 11e-6, table["time"][-1] + 1)) < 0.5 * max(table["en"]):
        raise MeasureError(f"{record}: EN falls during the power-up")
    return first_edge(table, "en_ok", 0.5 * max(table["en_ok"]), 1, table["time"][0])


def enable(folder):
    """Power-up with EN high and an EN step, SOFT low.

    enable.txt       power-up with EN high, EN high to the record's end
    enable_step.txt  power-up with EN low, then EN rises
    Every figure is the worst of both channels.

    peak_ma     largest current of enable.txt
    start_us    from the start of enable.txt until within 5% of its last value
    settle_us   from the EN rise until within 2% of the last value of
                enable_step.txt (last exit from the band)
    powerup_settle_us  from the internal enable of enable.txt until within 2%
                of its last value
    peak_pct    largest current over the record's last value, either record,
                in percent
    false_flags rising edges of either OPEN flag in either record
    """
    runs = read_records(folder, ("enable", "enable_step"))
    run, step = runs.values()
    logic = 0.5 * max(max(table["en"]) for table in runs.values())
    time = run["time"]
    enabled = powerup_enabled(run, "enable.txt")
    rising = enable_step(step, "enable_step.txt")

    print(f"peak_ma = {worst([max(run[channel]) for channel in CHANNELS]) * 1e3:.4f}")

    end = time[-1] + 1
    windows = {"start_us": (run, time[0], end, 0.05),
               "settle_us": (step, rising, step["time"][-1] + 1, 0.02),
               "powerup_settle_us": (run, enabled, end, 0.02)}
    for figure, (table, start, stop, band) in windows.items():
        values = [settle_time(table["time"], table[channel], start, stop, band) * 1e6
                  for channel in CHANNELS]
        print(f"{figure} = {worst(values):.4f}")

    finals = {name: {channel: table[channel][-1] for channel in CHANNELS}
              for name, table in runs.items()}
    if min(min(values.values()) for values in finals.values()) <= 0:
        raise MeasureError("a channel carries no current at the end of a record")
    over = worst([(max(table[channel]) / finals[name][channel] - 1) * 100
                  for name, table in runs.items() for channel in CHANNELS])
    print(f"peak_pct = {over:.4f}")
    print(f"false_flags = {flag_count(runs.values(), logic)}")


def enable_soft(folder):
    """Power-up with EN high and an EN step, SOFT high.

    soft_final.txt        both final currents, from the operating point of the
                          powered, enabled part with SOFT high
    enable_soft.txt       power-up with EN high, to past 10% of final
    enable_soft_step.txt  power-up with EN low, then EN rises, to past 10% of
                          final
    Every figure is the worst of both channels.

    peak_ma     largest current of enable_soft.txt
    peak_pct    largest current over final, either record, in percent
    delay_us    from the EN rise, or the internal enable at power-up, until
                10% of final
    false_flags rising edges of either OPEN flag in either record
    """
    check_solved(folder)
    finals = read_finals(os.path.join(folder, "soft_final.txt"))
    runs = read_records(folder, ("enable_soft", "enable_soft_step"))
    soft, soft_step = runs.values()
    logic = 0.5 * max(max(table["en"]) for table in runs.values())
    soft_enabled = powerup_enabled(soft, "enable_soft.txt")
    soft_rising = enable_step(soft_step, "enable_soft_step.txt")

    print(f"peak_ma = {worst([max(soft[channel]) for channel in CHANNELS]) * 1e3:.4f}")
    over = worst([(max(table[channel]) / finals[channel] - 1) * 100
                  for table in runs.values() for channel in CHANNELS])
    print(f"peak_pct = {over:.4f}")
    delays = [first_reach(table, channel, 0.1 * finals[channel], start) - start
              for table, start in ((soft, soft_enabled), (soft_step, soft_rising))
              for channel in CHANNELS]
    print(f"delay_us = {worst(delays) * 1e6:.4f}")
    print(f"false_flags = {flag_count(runs.values(), logic)}")


def turnoff(folder):
    """EN falls from full current after a power-up with EN high, SOFT low.

    turnoff.txt  power-up with EN high, then EN falls
    Every figure is the worst of both channels.

    turnoff_pct largest current from the last sample before EN falls, over
                that sample, in percent
    false_flags rising edges of either OPEN flag
    """
    run = read_record(os.path.join(folder, "turnoff.txt"))
    time = run["time"]
    falling = first_edge(run, "en", 0.5 * max(run["en"]), -1, time[0])
    enabled = first_edge(run, "en_ok", 0.5 * max(run["en_ok"]), 1, time[0])
    if enabled > falling:
        raise MeasureError("turnoff.txt: the internal enable rises only after EN falls")
    # from the last sample before EN falls, so that no rise reads 0, not less
    before = max(moment for moment in time if moment < falling)
    full = {channel: window_values(run, channel, before, falling)[0] for channel in CHANNELS}
    if min(full.values()) <= 0:
        raise MeasureError("turnoff.txt: a channel carries no current before EN falls")
    turnoff = worst([(max(window_values(run, channel, before, time[-1] + 1))
                      / full[channel] - 1) * 100 for channel in CHANNELS])
    print(f"turnoff_pct = {turnoff:.4f}")
    print(f"false_flags = {flag_count([run], 0.5 * max(run['en']))}")


def read_finals(path):
    """The two final channel currents that a ramp bench wrote on one line."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(fields) != 2:
        raise MeasureError(f"{path}: two final currents expected, found {len(fields)} fields")
    try:
        finals = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: final currents are not numbers")
    if not all(math.isfinite(value) and value > 0 for value in finals):
        raise MeasureError(f"{path}: final currents must be positive")
    return dict(zip(CHANNELS, finals))


def largest_fall(values):
    """Largest drop of a record below its running maximum."""
    highest, fall = values[0], 0.0
    for value in values:
        highest = max(highest, value)
        fall = max(fall, highest - value)
    return fall


def ramp(folder):
    """EN step into a soft-start ramp, against the final currents.

    rise_us   10 to 90% of final, first crossings
    delay_us  EN rising edge to 10% of final
    dip_pct   largest fall below the running maximum, in percent of final,
              from the ramp's start until the current first reaches 99% of
              final; the start is the last sample below 1% of final ahead of
              the first 10%, which leaves out the cascodes' displacement
              current at the EN edge
    peak_pct  largest current over final, in percent
    Every figure is the worst of both channels.
    """
    finals = read_finals(os.path.join(folder, "ramp_final.txt"))
    _, table = read_table(os.path.join(folder, "ramp.txt"))
    for name in ("time", "en") + CHANNELS:
        if name not in table:
            raise MeasureError(f"vector {name} missing from ramp.txt")
    enabled = first_edge(table, "en", 0.5 * max(table["en"]), 1, table["time"][0])
    rises, delays, dips, peaks = [], [], [], []
    for channel in CHANNELS:
        final = finals[channel]
        ten = first_reach(table, channel, 0.1 * final, enabled)
        ninety = first_reach(table, channel, 0.9 * final, ten)
        done = first_reach(table, channel, 0.99 * final, ninety)
        start = max([moment for moment, value in zip(table["time"], table[channel])
                     if enabled <= moment < ten and value < 0.01 * final], default=enabled)
        delays.append(ten - enabled)
        rises.append(ninety - ten)
        dips.append(largest_fall(window_values(table, channel, start, done)) / final * 100)
        peaks.append((max(table[channel]) / final - 1) * 100)
    print(f"rise_us = {worst(rises) * 1e6:.4f}")
    print(f"delay_us = {worst(delays) * 1e6:.4f}")
    print(f"dip_pct = {worst(dips):.5f}")
    print(f"peak_pct = {worst(peaks):.5f}")


def main(argv):
    entries = {"stb": stb, "stb_open": stb_open, "enable": enable,
               "enable_soft": enable_soft, "turnoff": turnoff, "ramp": ramp}
    if len(argv) != 3 or argv[1] not in entries:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        entries[argv[1]](argv[2])
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
