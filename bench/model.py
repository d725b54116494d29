#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------
"""Model parameters from block runs at one corner, and the model's error.

error_pct compares each channel of the model with the whole circuit at
each of POINTS (trim code, both LED pins at one voltage). The parameter file is left in
SIGNOFF_DIR as model_params.txt.

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP (from signoff).
"""

import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = [os.path.join(ROOT, "model", "valsink_model.sv"),
                 os.path.join(ROOT, "model", "valsink_model_point.sv")]

CODES = 32
SET_TEMPS = (-20, 27, 90)
TEMP_REF = 27
SENSE_A = 0.5e-3
REFERENCE_DROP = 0.6
# compared points: mid code, and a code with three bits set across the pin range
POINTS = ((16, 1.5), (21, 0.7), (21, 1.5), (21, 3.6))

# amplifier loop resistance: nominal, then about -17% and +20% of sense current
AMP_OHMS = (1200.0, 1440.0, 1000.0)

# sense currents of the gate curve and the drain voltages of the slopes
GATE_CURVE_A = (0.3e-3, 0.4e-3, 0.5e-3, 0.6e-3, 0.7e-3, 0.8e-3)
GATE_STEP_A = 0.1e-3
PIN_LOW, PIN_MID, PIN_HIGH = 0.7, 1.5, 3.6
DRAIN_STEP = 0.1
DRAIN_POINTS = round((PIN_HIGH - PIN_LOW) / DRAIN_STEP) + 1

# The relative slopes grow with the unit current, so the drain sweep runs at
# two currents and the model scales the slopes by a power of the current.
DRAIN_CURRENTS_A = (SENSE_A, 0.6e-3)

# Above the knee the protection device, its gate on VDD, holds the cascode
# drain, so the unit current barely moves. The knee lies 1.1 to 1.2 V below
# VDD over the corners; the lines are fitted well clear of it on each side.
MID_FIT = (1.5, 1.7)
HIGH_FIT_BELOW_TOP = 0.6

# test mux: forced ATEST swing around each state's level, and a drop across
# the replica switch for about the replica's 0.5 mA
MUX_SWING = 0.05
GATE_LEVEL = 0.85
REPLICA_DROP = 0.025


class ModelError(Exception):
    pass


# ============================================================================
# Simulation and parsing
# ============================================================================

# ngspice carries on after these, with figures that are not what they say
VOID_PATTERNS = [
    (r"(?mi)^\s*error", "an error"),
    (r"(?i)unable to determine the value", "a line it could not evaluate"),
    (r"(?i)transient op started", "an operating point by transient fallback"),
    (r"(?i)\bmeas\w*\b.*\bfailed\b", "a failed measure"),
    (r"(?i)no such vector", "a missing vector"),
]


def check_log(text, name):
    for pattern, what in VOID_PATTERNS:
        if re.search(pattern, text):
            raise ModelError(f"{name}: ngspice reported {what}, see {name}.log")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


CPU_SECONDS = {}


def simulate(folder, name, deck):
    """ngspice output of deck, run in folder; any failure raises."""
    start = child_cpu_seconds()
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run ngspice: {error}")
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(text)
    CPU_SECONDS[name] = child_cpu_seconds() - start
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(text, name)
    return result.stdout


def figure_value(name, text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {name} is not a number: {text}")
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} is {text}")
    return value


def check_found(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{where}: no figure for {', '.join(missing)}")
    return found


def read_figures(output, names, where):
    """{name: value} for each name, printed exactly once as 'name = number'."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*(\w+) = (\S+)\s*$", output):
        if name not in names:
            continue
        if name in found:
            raise ModelError(f"{where}: {name} printed twice")
        found[name] = figure_value(name, text, where)
    return check_found(found, names, where)


def read_block_figures(output, names, where):
    """{name: value} from a block bench, which prints a figure by echo as
    'name = number', by meas as 'name    =  number', or both; every print of
    a name must agree to the six digits that echo prints."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", output):
        if name not in names:
            continue
        value = figure_value(name, text, where)
        if name in found and abs(found[name] - value) > 1e-5 * max(abs(value), 1e-12):
            raise ModelError(f"{where}: {name} printed as {found[name]} and {value}")
        found[name] = value
    return check_found(found, names, where)


# ============================================================================
# Decks
# ============================================================================

def deck_start(title, header_path, netlist_path):
    return [title, f".include {header_path}", f".include {netlist_path}"]


def defined_cells(netlist_text):
    """Names of the subcircuits a netlist defines, lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


def block_deck(deck_text, deck_folder, header_path, netlist_path, cells, parameters=None):
    """A block bench's deck on the sign-off header and netlist.

    Includes of the project's own block files are dropped where the netlist
    already defines their cells, so that the netlist (schematic or extracted)
    is simulated; other includes are made absolute. Each of parameters
    replaces the value of a .param of the deck, which must exist.
    """
    lines = deck_text.splitlines()
    if not lines:
        raise ModelError("the block deck is empty")
    deck = deck_start(lines[0], header_path, netlist_path)
    pending = dict(parameters or {})
    for line in lines[1:]:
        include = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if include:
            path = include.group(1)
            if not os.path.isabs(path):
                path = os.path.normpath(os.path.join(deck_folder, path))
            cell = os.path.splitext(os.path.basename(path))[0].lower()
            if cell in cells:
                continue
            line = f".include {path}"
        elif re.match(r"(?i)^\s*\.param\b", line):
            for name in list(pending):
                pattern = rf"(?i)(\b{re.escape(name)}\s*=\s*)(\S+)"
                if re.search(pattern, line):
                    line = re.sub(pattern, lambda match: f"{match.group(1)}{pending[name]}", line)
                    del pending[name]
        deck.append(line)
    if pending:
        raise ModelError(f"the block deck has no .param {', '.join(sorted(pending))}")
    return "\n".join(deck) + "\n"


def pair_levels(pairs):
    """Lines altering each (true source, complement source, high) pair."""
    lines = []
    for true, complement, high in pairs:
        lines.append(f"alter {true} dc = {'$supply' if high else '0'}")
        lines.append(f"alter {complement} dc = {'0' if high else '$supply'}")
    return lines


def trim_levels(code):
    """Lines altering the five trim bits and their complements to code."""
    return pair_levels((f"Vt{bit}", f"Vt{bit}b", (code >> bit) & 1) for bit in range(5))


def set_deck(header_path, netlist_path):
    """Set network alone: VDD to tap resistance at every code."""
    lines = deck_start("model set network: VDD to tap at every code",
                       header_path, netlist_path)
    lines += [
        "Vdd  vdd  0 {vdd}",
        f"Isd  sd   0 dc {SENSE_A}",
    ]
    for bit in range(5):
        lines.append(f"Vt{bit}  t{bit}   0 0")
        lines.append(f"Vt{bit}b t{bit}_b 0 {{vdd}}")
    lines += [
        "Xset vdd sd tap t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b 0 valsink_set",
        ".control",
        "set num_threads = 1",
        "op",
        'set supply = "$&v(vdd)"',
    ]
    for code in range(CODES):
        lines += trim_levels(code)
        lines += [
            "op",
            f"let resistance = (v(vdd) - v(tap)) / {SENSE_A}",
            f'echo "set_ohm_{code} = $&resistance"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def amplifier_deck(header_path, netlist_path):
    """Amplifier and bias around one main device and a set resistance."""
    lines = deck_start("model amplifier: offset, gain and clamp in a fixed loop",
                       header_path, netlist_path)
    lines += [
        "Vdd    vdd    0     {vdd}",
        f"Vref   vref   0     {{vdd - {REFERENCE_DROP}}}",
        "Ibias  vdd    ibias 10u",
        "Ven    en     0     {vdd}",
        "Ven_b  en_b   0     0",
        "Xbias  ibias vcasc nbias en en_b vdd 0 valsink_bias",
        "Xea    vref tap gate nbias en en_b vdd 0 valsink_ea",
        # the loop device is a main device of the array, drawn alone
        f"Rset   vdd    tap   {AMP_OHMS[0]}",
        "XMloop tap    gate  0     0 sg13_hv_nmos w=200u l=1u ng=2",
        ".control",
        "set num_threads = 1",
    ]
    for index, ohms in enumerate(AMP_OHMS):
        lines += [
            f"alter Rset resistance = {ohms}",
            "op",
            "let error = v(tap) - v(vref)",
            "let gate_level = v(gate)",
            f'echo "amp_error_v_{index} = $&error"',
            f'echo "amp_gate_v_{index} = $&gate_level"',
        ]
    lines += [
        "let cascode = v(vcasc)",
        'echo "vcasc_v = $&cascode"',
        # VREF at 0 V asks for far more current than the clamp allows
        "alter Vref dc = 0",
        "op",
        "let gate_level = v(gate)",
        'echo "clamp_gate_v = $&gate_level"',
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def array_deck(header_path, netlist_path):
    """Array alone, vcasc from the bias block, sense current forced by a servo."""
    lines = deck_start("model array: ratios, gate curve and drain slopes",
                       header_path, netlist_path)
    lines += [
        "Vdd    vdd   0     {vdd}",
        "Ibias  vdd   ibias 10u",
        "Ven    en    0     {vdd}",
        "Ven_b  en_b  0     0",
        "Xbias  ibias vcasc nbias en en_b vdd 0 valsink_bias",
        "Xarray gate vcasc sd rd led1 led2 vdd 0 valsink_array",
        f"Vdrain drain 0     {PIN_MID}",
        f"Vled1  led1  0     {PIN_MID}",
        "Vled2  drain led2  0",
        "Vrep   drain rd    0",
        # The bench amplifier moves the gate until the sense drain sits at
        # the drain level. Its output is bounded, because an unbounded servo
        # lets the operating point settle with the gate at kilovolts.
        f"Isense vdd   sd    {SENSE_A}",
        "Bservo servo 0     V = 1.5 + 1.5 * tanh(200 * (v(sd) - v(drain)))",
        "Rservo servo gate  1k",
        ".control",
        "set num_threads = 1",
        # Sweeps, because each op starts again with gmin stepping on 700
        # devices. The middle point of each is the nominal one.
        f"dc Isense {GATE_CURVE_A[0]} {GATE_CURVE_A[-1]} {GATE_STEP_A}",
        f"let middle = {GATE_CURVE_A.index(SENSE_A)}",
        f"let ratio = -i(vled1)[middle] / {SENSE_A}",
        'echo "ratio_1 = $&ratio"',
        f"let ratio = i(vled2)[middle] / {SENSE_A}",
        'echo "ratio_2 = $&ratio"',
        f"let ratio = i(vrep)[middle] / {SENSE_A}",
        'echo "ratio_replica = $&ratio"',
        "let cascode = v(vcasc)[middle]",
        'echo "array_vcasc_v = $&cascode"',
    ]
    for index in range(len(GATE_CURVE_A)):
        lines += [
            f"let gate_level = v(gate)[{index}]",
            f'echo "gate_v_{index} = $&gate_level"',
        ]
    # echo prints six digits, so each point is printed as its change from
    # the PIN_MID point, in ppm
    middle = round((PIN_MID - PIN_LOW) / DRAIN_STEP)
    for sweep, current in enumerate(DRAIN_CURRENTS_A):
        lines += [
            f"alter Isense dc = {current}",
            f"dc Vled1 {PIN_LOW} {PIN_HIGH} {DRAIN_STEP}",
        ]
        for index in range(DRAIN_POINTS):
            lines += [
                f"let level = v(led1)[{index}]",
                f'echo "drain_v_{sweep}_{index} = $&level"',
                f"let change = 1e6 * (i(vled1)[{index}] / i(vled1)[{middle}] - 1)",
                f'echo "drain_ppm_{sweep}_{index} = $&change"',
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SELECTS = ("rep", "set", "gate")


def select_levels(state):
    return pair_levels((f"Vsel_{name}", f"Vsel_{name}_b", name == state) for name in SELECTS)


def mux_deck(header_path, netlist_path):
    """Test mux alone: replica switch and the two isolation paths."""
    lines = deck_start("model test mux: path resistances to ATEST",
                       header_path, netlist_path)
    lines += [
        "Vdd    vdd   0 {vdd}",
        f"Vtap   tap   0 {{vdd - {REFERENCE_DROP}}}",
        f"Vgate  gate  0 {GATE_LEVEL}",
        f"Vrd    rd    0 {PIN_MID}",
        f"Vatest atest 0 {PIN_MID}",
    ]
    for name in SELECTS:
        lines.append(f"Vsel_{name}   sel_{name}   0 0")
        lines.append(f"Vsel_{name}_b sel_{name}_b 0 {{vdd}}")
    lines += [
        "Xmux rd tap gate atest sel_rep sel_rep_b sel_set sel_set_b sel_gate sel_gate_b"
        " vdd 0 valsink_mux",
        ".control",
        "set num_threads = 1",
        "op",
        'set supply = "$&v(vdd)"',
        'set tap = "$&v(tap)"',
    ]
    lines += select_levels("rep")
    lines += [
        f"alter Vatest dc = {PIN_MID + REPLICA_DROP}",
        "op",
        f"let resistance = {REPLICA_DROP} / -i(vatest)",
        'echo "mux_replica_ohm = $&resistance"',
    ]
    for state, level in (("set", "$tap"), ("gate", f"{GATE_LEVEL}")):
        lines += select_levels(state)
        lines += [
            f"let level = {level} - {MUX_SWING}",
            "alter Vatest dc = $&level",
            "op",
            "let current = i(vatest)",
            'set current_low = "$&current"',
            f"let level = {level} + {MUX_SWING}",
            "alter Vatest dc = $&level",
            "op",
            f"let resistance = {2 * MUX_SWING} / ($current_low - i(vatest))",
            f'echo "mux_{state}_ohm = $&resistance"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def circuit_deck(header_path, netlist_path, points):
    """Whole circuit, controller in reset, both LED pins forced, at each
    (code, pin) of points; figures carry the point's index.

    The pins of one code are read from one DC sweep in 0.1 V steps, so that
    each code solves only its first point from scratch.
    """
    lines = deck_start("model point: whole circuit with the LED pins forced",
                       header_path, netlist_path)
    lines += [
        f".param code={points[0][0]} enable=1",
        f".include {ROOT}/bench/fixture.spice",
        f".include {ROOT}/bench/idle_controller.spice",
        f".include {ROOT}/spice/valsink.spice",
        f".include {ROOT}/bench/guess_valsink.spice",
        "Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3",
        "+    trim4 tck tdi rst_n open1 open2 valsink",
        f"Vled    led 0 {points[0][1]}",
        "Vmeter1 led led1 0",
        "Vmeter2 led led2 0",
        "Ratest  atest 0 100meg",
        ".control",
        "set num_threads = 1",
    ]
    vectors = (("led1_ma", "i(vmeter1)", 1000), ("led2_ma", "i(vmeter2)", 1000),
               ("vref_v", "v(vref)", 1), ("tap_v", "v(xdut.xcore.tap)", 1),
               ("gate_v", "v(xdut.gate)", 1), ("sd_v", "v(xdut.xcore.sd)", 1),
               ("vcasc_v", "v(xdut.xcore.vcasc)", 1))
    codes = []
    for point_code, _ in points:
        if point_code not in codes:
            codes.append(point_code)
    for position, code in enumerate(codes):
        if position:
            lines += [f"alterparam code = {code}", "reset"]
        indexed = [(index, pin) for index, (point_code, pin) in enumerate(points)
                   if point_code == code]
        pins = [pin for _, pin in indexed]
        if len(pins) == 1:
            lines += [f"alter vled dc = {pins[0]}", "op"]
            for index, _ in indexed:
                for name, vector, scale in vectors:
                    lines += [f"let level = {vector} * {scale}",
                              f'echo "circuit_{name}_{index} = $&level"']
        else:
            low, high = min(pins), max(pins)
            if high <= low:
                raise ModelError(f"code {code}: pin voltages must differ")
            lines.append(f"dc vled {low} {high} 0.1")
            for index, pin in indexed:
                for name, vector, scale in vectors:
                    lines += [f"meas dc level find {vector} at = {pin}",
                              f"let level = level * {scale}",
                              f'echo "circuit_{name}_{index} = $&level"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Parameters
# ============================================================================

def fit_temperature(resistance_by_temp, temp_ref=TEMP_REF):
    """(r_ref, tc1, tc2) of R(T) = r_ref (1 + tc1 dT + tc2 dT^2), through three temperatures."""
    temps = sorted(resistance_by_temp)
    if len(temps) != 3 or temp_ref not in temps:
        raise ModelError(f"temperature fit needs three temperatures with {temp_ref} C among them")
    r_ref = resistance_by_temp[temp_ref]
    if r_ref <= 0:
        raise ModelError(f"resistance at {temp_ref} C is not positive: {r_ref}")
    (t_a, t_b) = [temp - temp_ref for temp in temps if temp != temp_ref]
    (y_a, y_b) = [resistance_by_temp[temp] / r_ref - 1 for temp in temps if temp != temp_ref]
    determinant = t_a * t_b * t_b - t_b * t_a * t_a
    tc1 = (y_a * t_b * t_b - y_b * t_a * t_a) / determinant
    tc2 = (t_a * y_b - t_b * y_a) / determinant
    return r_ref, tc1, tc2


def amplifier_parameters(errors, gates):
    """Offset at the first point, and the gain from the spread of the others."""
    spread_gate = gates[2] - gates[1]
    spread_error = errors[2] - errors[1]
    if spread_gate <= 0:
        raise ModelError(f"gate does not rise with sense current: {gates}")
    if spread_error <= 0:
        raise ModelError(f"input error does not rise with gate voltage: {errors}")
    return {"amp_offset_v": errors[0], "amp_gate_v": gates[0],
            "amp_gain": spread_gate / spread_error}


def fit_gate(gates, currents):
    """(vt, k) of I = k (Vg - vt)^2, least squares on sqrt(I) against Vg."""
    if len(gates) != len(currents) or len(gates) < 2:
        raise ModelError("gate fit needs two or more points")
    if any(current <= 0 for current in currents):
        raise ModelError(f"gate fit needs positive currents: {currents}")
    roots = [math.sqrt(current) for current in currents]
    count = len(gates)
    mean_gate = sum(gates) / count
    mean_root = sum(roots) / count
    spread = sum((gate - mean_gate) ** 2 for gate in gates)
    if spread <= 0:
        raise ModelError(f"gate voltages do not spread: {gates}")
    slope = sum((gate - mean_gate) * (root - mean_root)
                for gate, root in zip(gates, roots)) / spread
    if slope <= 0:
        raise ModelError(f"current does not rise with gate voltage: {list(zip(gates, currents))}")
    vt = mean_gate - mean_root / slope
    return vt, slope * slope


def line_fit(points):
    """(slope, intercept) by least squares through [(x, y), ...]."""
    if len(points) < 2:
        raise ModelError("a line fit needs two or more points")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise ModelError("a line fit needs points at two or more abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def drain_curve(levels, changes_ppm, vdd):
    """Relative slopes per volt (low, mid, high) and the knee's depth below VDD.

    changes_ppm are the unit current's changes from its value at PIN_MID. low
    runs from PIN_LOW to PIN_MID, mid from PIN_MID up to the knee and high
    above it; the knee is where the mid and high lines cross.
    """
    if len(levels) != len(changes_ppm) or not levels:
        raise ModelError("drain curve needs one current at each level")
    if min(changes_ppm) <= -1e6:
        raise ModelError(f"drain currents must be positive: {changes_ppm}")

    def at(level):
        for value, change in zip(levels, changes_ppm):
            if abs(value - level) < 1e-6:
                return change * 1e-6
        raise ModelError(f"drain curve has no point at {level} V")

    if abs(at(PIN_MID)) > 1e-9:
        raise ModelError(f"drain curve is not taken from its {PIN_MID} V point")
    relative = [(level, change * 1e-6) for level, change in zip(levels, changes_ppm)]
    low = -at(PIN_LOW) / (PIN_MID - PIN_LOW)
    mid, mid_offset = line_fit([(x, y) for x, y in relative
                                if MID_FIT[0] - 1e-6 <= x <= MID_FIT[1] + 1e-6])
    high, high_offset = line_fit([(x, y) for x, y in relative
                                  if x >= PIN_HIGH - HIGH_FIT_BELOW_TOP - 1e-6])
    if mid <= high:
        raise ModelError(f"drain curve shows no knee: mid slope {mid}, high slope {high}")
    knee = (high_offset - mid_offset) / (mid - high)
    if not MID_FIT[1] < knee < PIN_HIGH - HIGH_FIT_BELOW_TOP:
        raise ModelError(f"drain knee at {knee:.3f} V lies inside a fitted range")
    return low, mid, high, vdd - knee


def slope_power(currents, slopes):
    """Exponent p of slope = slope_0 (I / I_0)^p, from two currents."""
    if min(currents) <= 0 or min(slopes) <= 0 or currents[0] == currents[1]:
        raise ModelError(f"slope power needs positive slopes at two currents: {currents}, {slopes}")
    return math.log(slopes[1] / slopes[0]) / math.log(currents[1] / currents[0])


def set_parameters(resistances):
    """Per-code model parameters from {temp: [ohm by code]}."""
    parameters = {}
    for code in range(CODES):
        r_ref, tc1, tc2 = fit_temperature(
            {temp: values[code] for temp, values in resistances.items()})
        parameters[f"set_ohm_{code}"] = r_ref
        parameters[f"set_tc1_{code}"] = tc1
        parameters[f"set_tc2_{code}"] = tc2
    return parameters


PARAMETER_ORDER = (
    ["set_ohm_%d" % code for code in range(CODES)]
    + ["set_tc1_%d" % code for code in range(CODES)]
    + ["set_tc2_%d" % code for code in range(CODES)]
    + ["amp_offset_v", "amp_gate_v", "amp_gain", "clamp_gate_v",
       "gate_vt_v", "gate_k_a_per_v2", "ratio_1", "ratio_2", "ratio_replica",
       "drain_slope_low_per_v", "drain_slope_mid_per_v", "drain_slope_high_per_v",
       "drain_knee_below_vdd_v", "drain_ref_a", "drain_power_low", "drain_power_mid",
       "mux_replica_ohm", "mux_set_ohm", "mux_gate_ohm",
       "vdd_on_v", "vdd_off_v", "vdd_delay_us", "ramp_delay_us", "ramp_rise_us",
       "open_threshold_v", "open_hysteresis_v", "open_delay_us", "open_release_us"])

# Block benches that give the timed parameters: (deck, .param changes,
# {model parameter: (figure, scale)}).
MODE_BLOCKS = (
    ("ss_vdd", {}, {"vdd_on_v": ("vdd_detector_v", 1.0),
                    "vdd_off_v": ("vdd_detector_low_v", 1.0),
                    "vdd_delay_us": ("vdd_detector_delay_us", 1.0)}),
    ("ss_ramp", {"code": POINTS[0][0]}, {"ramp_delay_us": ("softstart_delay_us", 1.0),
                                         "ramp_rise_us": ("softstart_rise_us", 1.0)}),
    ("old_sweep", {}, {"open_threshold_v": ("open_threshold_v", 1.0),
                       "open_hysteresis_v": ("open_hysteresis_mv", 1e-3)}),
    ("old_delay", {}, {"open_delay_us": ("open_delay_block_us", 1.0),
                       "open_release_us": ("open_release_block_us", 1.0)}),
)


def format_parameters(parameters, comments):
    """Text of a parameter file: comment lines, then one 'name value' line each."""
    extra = sorted(set(parameters) - set(PARAMETER_ORDER))
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if extra or missing:
        raise ModelError(f"parameters unknown {extra} or missing {missing}")
    lines = [f"# {comment}" if comment else "#" for comment in comments]
    for name in PARAMETER_ORDER:
        lines.append(f"{name:<24s}{parameters[name]:.9g}")
    return "\n".join(lines) + "\n"


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"transistor current is not positive: {transistors}")
    return (model - transistors) / transistors * 100


# ============================================================================
# Model in Icarus
# ============================================================================

MODEL_FIGURES = ["model_led1_ma", "model_led2_ma", "model_sense_ma",
                 "model_tap_v", "model_gate_v", "model_sd_v"]


def run_model(folder, parameter_path, vdd, temp, code, pin):
    image = os.path.join(folder, "model_point.vvp")
    commands = [
        ["iverilog", "-g2012", "-o", image] + MODEL_SOURCES,
        ["vvp", "-n", image, f"+params={parameter_path}", f"+vdd={vdd}",
         f"+vref={vdd - REFERENCE_DROP}", f"+temp={temp}", f"+led1={pin}",
         f"+led2={pin}", f"+code={code}"],
    ]
    # iverilog keeps its temporary files in the run folder
    environment = dict(os.environ, TMPDIR=folder, TMP=folder, TEMP=folder)
    output = ""
    for command in commands:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    env=environment)
        except OSError as error:
            raise ModelError(f"cannot run {command[0]}: {error}")
        output += result.stdout + result.stderr
        with open(os.path.join(folder, "model_point.log"), "w") as handle:
            handle.write(output)
        if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", result.stdout):
            raise ModelError(f"{command[0]} failed, see model_point.log")
    return read_figures(output, MODEL_FIGURES, "model")


# ============================================================================
# Bench
# ============================================================================

def write_header(folder, header, name, temp, vdd):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(trim.retarget(header, temp, vdd))
    return path


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"model.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"model.py: corner supply or temperature is not a number: {error}", file=sys.stderr)
        return 2

    try:
        with open(header_path) as handle:
            header = handle.read()

        # set network at three temperatures
        resistances = {}
        for set_temp in SET_TEMPS:
            name = f"set_{set_temp}C".replace("-", "m")
            path = write_header(folder, header, f"header_{name}.spice", set_temp, vdd)
            output = simulate(folder, name, set_deck(path, netlist_path))
            figures = read_figures(output, [f"set_ohm_{code}" for code in range(CODES)], name)
            resistances[set_temp] = [figures[f"set_ohm_{code}"] for code in range(CODES)]
        parameters = set_parameters(resistances)

        # amplifier and bias
        names = ([f"amp_error_v_{index}" for index in range(len(AMP_OHMS))]
                 + [f"amp_gate_v_{index}" for index in range(len(AMP_OHMS))]
                 + ["vcasc_v", "clamp_gate_v"])
        amplifier = read_figures(simulate(folder, "amplifier",
                                          amplifier_deck(header_path, netlist_path)),
                                 names, "amplifier")
        parameters.update(amplifier_parameters(
            [amplifier[f"amp_error_v_{index}"] for index in range(len(AMP_OHMS))],
            [amplifier[f"amp_gate_v_{index}"] for index in range(len(AMP_OHMS))]))
        parameters["clamp_gate_v"] = amplifier["clamp_gate_v"]

        # extracted array
        names = (["ratio_1", "ratio_2", "ratio_replica", "array_vcasc_v"]
                 + [f"gate_v_{index}" for index in range(len(GATE_CURVE_A))]
                 + [f"drain_{kind}_{sweep}_{index}" for kind in ("v", "ppm")
                    for sweep in range(len(DRAIN_CURRENTS_A)) for index in range(DRAIN_POINTS)])
        array = read_figures(simulate(folder, "array", array_deck(header_path, netlist_path)),
                             names, "array")
        for name in ("ratio_1", "ratio_2", "ratio_replica"):
            parameters[name] = array[name]
        vt, k = fit_gate([array[f"gate_v_{index}"] for index in range(len(GATE_CURVE_A))],
                         list(GATE_CURVE_A))
        parameters["gate_vt_v"] = vt
        parameters["gate_k_a_per_v2"] = k
        curves = [drain_curve([array[f"drain_v_{sweep}_{index}"] for index in range(DRAIN_POINTS)],
                              [array[f"drain_ppm_{sweep}_{index}"] for index in range(DRAIN_POINTS)],
                              vdd)
                  for sweep in range(len(DRAIN_CURRENTS_A))]
        low, mid, high, knee = curves[0]
        parameters["drain_slope_low_per_v"] = low
        parameters["drain_slope_mid_per_v"] = mid
        parameters["drain_slope_high_per_v"] = high
        parameters["drain_ref_a"] = DRAIN_CURRENTS_A[0]
        parameters["drain_power_low"] = slope_power(DRAIN_CURRENTS_A, [curves[0][0], curves[1][0]])
        parameters["drain_power_mid"] = slope_power(DRAIN_CURRENTS_A, [curves[0][1], curves[1][1]])
        parameters["drain_knee_below_vdd_v"] = knee

        # test mux
        names = ["mux_replica_ohm", "mux_set_ohm", "mux_gate_ohm"]
        parameters.update(read_figures(simulate(folder, "mux",
                                                mux_deck(header_path, netlist_path)),
                                       names, "mux"))

        # VDD detector, soft start and open-LED detectors, from their own
        # block benches on this netlist
        with open(netlist_path) as handle:
            cells = defined_cells(handle.read())
        for name, changes, wanted in MODE_BLOCKS:
            deck_path = os.path.join(ROOT, "bench", "block", f"{name}.sp")
            with open(deck_path) as handle:
                text = handle.read()
            deck = block_deck(text, os.path.dirname(deck_path), header_path, netlist_path,
                              cells, changes)
            figures = read_block_figures(simulate(folder, name, deck),
                                         [figure for figure, _ in wanted.values()], name)
            for parameter, (figure, scale) in wanted.items():
                parameters[parameter] = figures[figure] * scale

        parameter_path = os.path.join(folder, "model_params.txt")
        with open(parameter_path, "w") as handle:
            handle.write(format_parameters(parameters, [
                f"valsink model parameters at corner {corner} "
                f"({process} devices, {vdd:g} V, {temp:g} C)",
                "from the block runs of bench/model.py (set network at -20, 27 and 90 C,",
                "amplifier, array and the timed parts' block benches at the corner temperature)",
                f"array run with vcasc = {array['array_vcasc_v']:.4f} V from the bias block",
                "",
            ]))

        # model and transistors at each point
        models = [run_model(folder, parameter_path, vdd, temp, code, pin)
                  for code, pin in POINTS]
        names = [f"circuit_{name}_{index}" for index in range(len(POINTS))
                 for name in ("led1_ma", "led2_ma", "vref_v", "tap_v", "gate_v", "sd_v",
                              "vcasc_v")]
        circuit = read_figures(simulate(folder, "circuit",
                                        circuit_deck(header_path, netlist_path, POINTS)),
                               names, "circuit")
        errors = [error_pct(models[index][f"model_led{channel}_ma"],
                            circuit[f"circuit_led{channel}_ma_{index}"])
                  for index in range(len(POINTS)) for channel in (1, 2)]
    except (OSError, ModelError, trim.TrimError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    for name in ("set_ohm_0", "set_ohm_16", "set_ohm_31", "set_tc1_16", "set_tc2_16",
                 "amp_offset_v", "amp_gate_v", "amp_gain", "clamp_gate_v",
                 "gate_vt_v", "gate_k_a_per_v2", "ratio_1", "ratio_2", "ratio_replica",
                 "drain_slope_low_per_v", "drain_slope_mid_per_v", "drain_slope_high_per_v",
                 "drain_knee_below_vdd_v", "drain_power_low", "drain_power_mid",
                 "mux_replica_ohm", "mux_set_ohm", "mux_gate_ohm",
                 "vdd_on_v", "vdd_off_v", "vdd_delay_us", "ramp_delay_us", "ramp_rise_us",
                 "open_threshold_v", "open_hysteresis_v", "open_delay_us", "open_release_us"):
        print(f"{name} = {parameters[name]:.6g}")
    print(f"vcasc_v = {amplifier['vcasc_v']:.5f}")
    print(f"array_vcasc_v = {array['array_vcasc_v']:.5f}")
    for index, (code, pin) in enumerate(POINTS):
        print(f"point_{index}_code = {code}")
        print(f"point_{index}_pin_v = {pin}")
        for name in MODEL_FIGURES:
            print(f"{name}_{index} = {models[index][name]:.6f}")
        for name in names:
            if name.endswith(f"_{index}"):
                print(f"{name} = {circuit[name]:.6f}")
    for error in errors:
        print(f"error_pct = {error:.4f}")
    blocks = sum(seconds for name, seconds in CPU_SECONDS.items() if name != "circuit")
    print(f"block_cpu_s = {blocks:.1f}")
    print(f"circuit_cpu_s = {CPU_SECONDS['circuit']:.1f}")
    print(f"bench_cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
