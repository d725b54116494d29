#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    production trim search and trimmed current
# ----------------------------------------------------------------------------
"""Trim as the tester does, then measure the trimmed channels.

The search runs at 27 C and VDD = 3.3 V with both LED pins forced to 1.5 V,
and picks the code whose LED1 plus LED2 current lies nearest 48 mA. The
chosen code is then measured at the temperature and VDD that signoff sets,
with the pins at 0.7 V and at 3.6 V. The controller is held in reset, so
every step is an operating point. The points of one corner share one
search, as one part is trimmed once.

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (from signoff).
"""

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET_MA = 48.0
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_PIN = 1.5
# The op bench's pin voltage, at which bench/guess_valsink.spice was taken,
# and the DC sweep step from there to another pin voltage
GUESS_PIN = 1.5
PIN_STEP = 0.3
CODES = 32
START_CODE = 16
STEP = 0.013


class TrimError(Exception):
    pass


# ============================================================================
# Search
# ============================================================================

def search(evaluate, target=TARGET_MA, codes=CODES, start=START_CODE, step=STEP):
    """Code whose current is nearest target, for a current rising with code.

    The search starts at mid code and jumps by the nominal step, then by the
    slope between the codes already read, until two adjacent codes bracket
    the target or a range end is reached. That takes two or three readings
    where a bisection takes five or six. Returns (code, {code: current}).
    """
    known = {}

    def current(code):
        if code not in known:
            known[code] = evaluate(code)
            ordered = [known[key] for key in sorted(known)]
            if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
                raise TrimError(f"current does not rise with code: {dict(sorted(known.items()))}")
        return known[code]

    current(start)
    for _ in range(codes):
        below = [code for code in known if known[code] < target]
        above = [code for code in known if known[code] >= target]
        low = max(below) if below else None
        high = min(above) if above else None

        if high == 0 or low == codes - 1:
            break
        if low is not None and high is not None and high - low == 1:
            break

        if low is not None and high is not None:
            share = (target - known[low]) / (known[high] - known[low])
            guess = min(max(round(low + share * (high - low)), low + 1), high - 1)
        elif low is not None:
            guess = low + max(1, math.ceil(_steps(known, low, target, step) - 0.5))
            guess = min(guess, codes - 1)
        else:
            guess = high - max(1, math.ceil(-_steps(known, high, target, step) - 0.5))
            guess = max(guess, 0)
        current(guess)
    else:
        raise TrimError(f"no bracket after {codes} readings: {dict(sorted(known.items()))}")

    candidates = [code for code in (low, high) if code is not None]
    best = min(candidates, key=lambda code: (abs(known[code] - target), code))
    return best, known


def _steps(known, code, target, step):
    """Codes from code to target, by the local slope or the nominal step."""
    if len(known) > 1:
        others = sorted(known, key=lambda other: abs(other - code))[1]
        slope = (known[code] - known[others]) / (code - others)
        return (target - known[code]) / slope
    return math.log(target / known[code]) / math.log(1 + step)


# ============================================================================
# Decks
# ============================================================================

def retarget(header, temp, vdd):
    """The signoff header with its temperature and VDD replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", header)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or vdds != 1:
        raise TrimError("header needs exactly one .temp and one .param vdd line")
    return text


def pin_path(pins, start=GUESS_PIN, step=PIN_STEP):
    """(path, indices): the LED pin voltage at each whole step of one DC sweep,
    and the step at which each of pins is reached.

    Plain Newton from the guess converges at the guessed pin voltage, but
    from there it failed at 0.7 V, and gmin stepping then took minutes
    (design note 39). Each DC sweep solves its first point from the guess
    again, so one sweep carries the whole path: from the guessed voltage
    down through the lower pins, then up through the higher ones, in steps
    of at most step, each point solved from the last.
    """
    if step <= 0:
        raise TrimError(f"the sweep step must be positive: {step}")
    if len(set(pins)) != len(pins):
        raise TrimError(f"pin voltages must differ: {pins}")
    path = [start]
    reached = {}
    order = (sorted((pin for pin in pins if pin < start), reverse=True)
             + sorted(pin for pin in pins if pin > start))
    for pin in pins:
        if abs(pin - start) < 1e-9:
            reached[pin] = 0
    for pin in order:
        if pin in reached:
            continue
        here = path[-1]
        count = math.ceil(abs(pin - here) / step - 1e-9)
        path += [here + (pin - here) * number / count for number in range(1, count + 1)]
        path[-1] = pin
        reached[pin] = len(path) - 1
    return path, [reached[pin] for pin in pins]


def path_source(path):
    """Netlist lines of the LED pin source that follows path as the source
    vpath steps through 0, 1, 2 and so on; a path of one point is a plain
    source, as ngspice takes no piecewise-linear function of one point."""
    if len(path) == 1:
        return [f"Vled    led 0 {path[0]:.10g}"]
    pairs = ", ".join(f"{index}, {value:.10g}" for index, value in enumerate(path))
    return ["Vpath   path 0 0", f"Bled    led 0 V = pwl(v(path), {pairs})"]


def path_reading(path, indices):
    """(control lines that solve the path, index that picks each pin's point)."""
    if len(path) == 1:
        return ["op"], ["" for _ in indices]
    return [f"dc vpath 0 {len(path) - 0.5} 1"], [f"[{index}]" for index in indices]


def channel_deck(header_path, netlist_path, code, pins):
    """Deck that prints both channel currents (mA) at each LED pin voltage,
    all read from one sweep from the guessed pin voltage (pin_path)."""
    path, indices = pin_path(pins)
    lines = [
        "trim step: both channels with the LED pins forced",
        f".include {header_path}",
        f".include {netlist_path}",
        f".param code={code} enable=1",
        f".include {ROOT}/bench/fixture.spice",
        f".include {ROOT}/bench/idle_controller.spice",
        f".include {ROOT}/spice/valsink.spice",
        f".include {ROOT}/bench/guess_valsink.spice",
        "Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3",
        "+    trim4 tck tdi rst_n open1 open2 valsink",
        *path_source(path),
        "Vmeter1 led led1 0",
        "Vmeter2 led led2 0",
        "Ratest  atest 0 100meg",
        ".control",
    ]
    solve, picks = path_reading(path, indices)
    lines += solve
    for index, at in enumerate(picks):
        lines += [
            f"let current1 = i(vmeter1){at} * 1000",
            f"let current2 = i(vmeter2){at} * 1000",
            f'echo "channel1_{index} = $&current1"',
            f'echo "channel2_{index} = $&current2"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_currents(output, count):
    """[(channel 1, channel 2)] for each pin voltage, from the deck's echo lines."""
    values = {}
    for name, number in re.findall(r"(?m)^(channel[12]_\d+) = (\S+)\s*$", output):
        try:
            values[name] = float(number)
        except ValueError:
            raise TrimError(f"{name} is not a number: {number}")
    pairs = []
    for index in range(count):
        try:
            pairs.append((values[f"channel1_{index}"], values[f"channel2_{index}"]))
        except KeyError:
            raise TrimError(f"the deck printed no currents for pin case {index}")
    for pair in pairs:
        if not all(0 < value < 1000 for value in pair):
            raise TrimError(f"channel currents out of any sense: {pair}")
    return pairs


def simulate(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", result.stdout + result.stderr):
        raise TrimError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


# ============================================================================
# One trim for each part
# ============================================================================

def search_key(header_path, netlist_path):
    """Digest of the trim header and the netlist: equal for one corner.

    The header's comment lines are left out, because signoff names the
    point's own temperature and VDD in its title line.
    """
    digest = hashlib.sha256()
    with open(header_path) as handle:
        lines = [line for line in handle.read().splitlines()
                 if not line.lstrip().startswith("*")]
    digest.update("\n".join(lines).encode())
    digest.update(b"\0")
    with open(netlist_path, "rb") as handle:
        digest.update(handle.read())
    return digest.hexdigest()[:16]


def read_search(path):
    """(code, {code: current}) from a stored search, or None if there is none."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        return None
    try:
        record = json.loads(text)
        known = {int(code): float(value) for code, value in record["known"].items()}
        code = int(record["code"])
    except (ValueError, KeyError, TypeError, AttributeError):
        raise TrimError(f"{path}: stored search is garbled")
    if code not in known:
        raise TrimError(f"{path}: stored code {code} was never read")
    return code, known


def shared_search(folder, header_path, netlist_path, evaluate):
    """The search, run once for all the points of one corner.

    The tester trims a part once, at 27 C, and every temperature and VDD
    point of that corner then reads the same part. Points of one corner
    share the search through a record beside their folders; the first to
    take the lock runs it, the others wait and read it.
    """
    key = search_key(header_path, netlist_path)
    record = os.path.join(os.path.dirname(os.path.abspath(folder)), f".trim_search_{key}.json")
    with open(record + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = read_search(record)
        if stored is not None:
            return stored
        code, known = search(evaluate)
        with open(record + ".part", "w") as handle:
            json.dump({"code": code, "known": known}, handle)
        os.replace(record + ".part", record)
    return code, known


# ============================================================================
# Bench
# ============================================================================

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"trim.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        with open(header_path) as handle:
            header = handle.read()
        trim_header = os.path.join(folder, "header_trim.spice")
        with open(trim_header, "w") as handle:
            handle.write(retarget(header, TRIM_TEMP, TRIM_VDD))

        def evaluate(code):
            output = simulate(folder, f"trim_code{code}",
                              channel_deck(trim_header, netlist_path, code, [TRIM_PIN]))
            return sum(parse_currents(output, 1)[0])

        code, known = shared_search(folder, trim_header, netlist_path, evaluate)
        pins = [0.7, 3.6]
        output = simulate(folder, "trimmed",
                          channel_deck(header_path, netlist_path, code, pins))
        currents = parse_currents(output, len(pins))
    except (OSError, TrimError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"trim_total_ma = {known[code]:.5f}")
    print(f"op_points = {len(known) + len(pins)}")
    for channel_1, channel_2 in currents:
        print(f"iled_ma = {channel_1:.5f}")
        print(f"iled_ma = {channel_2:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
