#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    generates the datasheet's PNG plots
# ----------------------------------------------------------------------------
# Needs matplotlib, which CI does not install: `make plots` runs this script
# from a virtual environment under build/. Reading and checking the data
# needs only the standard library, so the unit tests import it without
# matplotlib.
import argparse
import cmath
import math
import os
import sys
import textwrap

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import measure  # noqa: E402

WIDTH_IN  = 8.0
HEIGHT_IN = 5.0
DPI       = 100

# model curve files and their header rows
MODEL_CURVES = {
    "trim_code":   ["temp_c", "code", "i_led_ma"],
    "led_pin":     ["temp_c", "v_led", "i_led_ma"],
    "vdd":         ["temp_c", "vdd", "i_led_ma"],
    "temperature": ["temp_c", "i_led_ma"],
}
TRIM_TEMPS = (-20.0, 27.0, 90.0)
STB_CASES  = ("0.7", "3.6")

# ngspice lines that void a run although it goes on
VOIDING = ("Unable to determine the value", "Transient op started",
           "failed", "Error")


class PlotError(Exception):
    pass


# ============================================================================
# Model curves
# ============================================================================

def read_curve(path, columns):
    """Comment line and numeric columns of one model curve file."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: first line must be a # comment naming the generator")
    comment = lines[0].lstrip("#").strip()
    if not comment:
        raise PlotError(f"{path}: empty comment line")
    if len(lines) < 2:
        raise PlotError(f"{path}: no header row")
    header = [name.strip() for name in lines[1].split(",")]
    if header != columns:
        raise PlotError(f"{path}: header {','.join(header)}, expected {','.join(columns)}")

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, {len(columns)} expected")
        for name, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: {field.strip()!r} is not a number")
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {field.strip()} is not finite")
            table[name].append(value)
    if len(table[columns[0]]) < 2:
        raise PlotError(f"{path}: fewer than two data rows")
    return comment, table


def series(table, key, x, y):
    """One (x, y) series for each value of key, each sorted on x."""
    groups = {}
    for group, x_value, y_value in zip(table[key], table[x], table[y]):
        groups.setdefault(group, []).append((x_value, y_value))
    result = {}
    for group, points in sorted(groups.items()):
        points.sort()
        if len(points) < 2:
            raise PlotError(f"{y} against {x} at {key} = {group:g} has fewer than two points")
        result[group] = ([point[0] for point in points], [point[1] for point in points])
    return result


def model_curves(folder):
    """Every model curve file, checked, as {name: (comment, table)}."""
    curves = {name: read_curve(os.path.join(folder, f"{name}.csv"), columns)
              for name, columns in MODEL_CURVES.items()}
    temps = set(curves["trim_code"][1]["temp_c"])
    missing = [temp for temp in TRIM_TEMPS if temp not in temps]
    if missing:
        raise PlotError("trim_code.csv lacks the temperatures "
                        + ", ".join(f"{temp:g} C" for temp in missing))
    return curves


# ============================================================================
# Bench records
# ============================================================================

def check_log(folder):
    """A bench log that carries a voiding line, or none at all, fails."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    for phrase in VOIDING:
        if phrase in text:
            raise PlotError(f"{path}: the run says {phrase!r}")


def unwrapped_phase(gain):
    """Phase in degrees, unwrapped from the lowest frequency."""
    phases = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def loop_gain_case(folder, case):
    """Frequency, loop gain, unity-gain frequency and margin of one load case."""
    try:
        frequency, gain = measure.probe_gain(folder, case)
        ugf, margin = measure.phase_margin(frequency, gain)
    except measure.MeasureError as error:
        raise PlotError(f"stb case {case}: {error}")
    return {"frequency": frequency,
            "magnitude_db": [20 * math.log10(abs(value)) for value in gain],
            "phase_deg": unwrapped_phase(gain),
            "ugf": ugf,
            "margin": margin}


def turnoff_record(folder):
    """Time, EN, both channel currents and the gate of the turnoff bench:
    power-up with EN high, then EN falls."""
    try:
        _, currents = measure.read_table(os.path.join(folder, "turnoff.txt"))
        _, gate = measure.read_table(os.path.join(folder, "turnoff_gate.txt"))
    except measure.MeasureError as error:
        raise PlotError(str(error))
    for name in ("time", "en", "i1", "i2"):
        if name not in currents:
            raise PlotError(f"vector {name} missing from turnoff.txt")
    for name in ("time", "gate"):
        if name not in gate:
            raise PlotError(f"vector {name} missing from turnoff_gate.txt")
    if currents["time"] != gate["time"]:
        raise PlotError("turnoff.txt and turnoff_gate.txt have different time points")
    return {"time_us": [moment * 1e6 for moment in currents["time"]],
            "en": currents["en"],
            "i1_ma": [value * 1e3 for value in currents["i1"]],
            "i2_ma": [value * 1e3 for value in currents["i2"]],
            "gate": gate["gate"]}


def columns(path, names):
    """Named columns of a wrdata file, each of which must be there."""
    try:
        _, table = measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error))
    for name in names:
        if name not in table:
            raise PlotError(f"vector {name} missing from {os.path.basename(path)}")
    return table


def softstart_record(enable_folder, ramp_folder):
    """SOFT low: the EN step of the enable bench from 2 us ahead of its rising
    edge. SOFT high: the ramp bench's EN step. Times from each EN edge."""
    enable = columns(os.path.join(enable_folder, "enable_step.txt"), ("time", "en", "i1"))
    ramp = columns(os.path.join(ramp_folder, "ramp.txt"), ("time", "en", "i1"))
    result = {}
    for name, table, record in (("low", enable, "enable_step.txt"), ("high", ramp, "ramp.txt")):
        steps = measure.edges(table["time"], table["en"], 0.5 * max(table["en"]))
        rising = [moment for moment, sense in steps if sense > 0]
        if not rising:
            raise PlotError(f"{record} has no EN step")
        edge = rising[0]
        stop = edge + 15e-6 if name == "low" else table["time"][-1]
        points = [(moment, value) for moment, value in zip(table["time"], table["i1"])
                  if edge - 2e-6 <= moment <= stop]
        result[name] = {"time_us": [(moment - edge) * 1e6 for moment, _ in points],
                        "i1_ma": [value * 1e3 for _, value in points]}
    return result


def open_record(folder):
    """LED1 opens at 1 us and is reconnected at 53 us."""
    table = columns(os.path.join(folder, "open_waves.txt"), ("time", "i1", "i2", "flag1"))
    return {"time_us": [moment * 1e6 for moment in table["time"]],
            "i1_ma": [value * 1e3 for value in table["i1"]],
            "i2_ma": [value * 1e3 for value in table["i2"]],
            "flag1": table["flag1"]}


# ============================================================================
# Figures
# ============================================================================

def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                   sharex=True, squeeze=False)
    return pyplot, figure, [row[0] for row in axes]


def _save(pyplot, figure, path, source, run):
    note = f"doc/plots.py, {source}, {run}"
    figure.text(0.01, 0.01, textwrap.shorten(note, 160), fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Description": note})
    pyplot.close(figure)
    print(f"plots.py: wrote {path}")


def draw_model(curves, folder, run):
    labels = {
        "led_pin":     ("v_led", "LED pin voltage (V)"),
        "vdd":         ("vdd", "VDD (V)"),
        "trim_code":   ("code", "Trim code"),
    }
    for name, (x, x_label) in labels.items():
        comment, table = curves[name]
        pyplot, figure, (axis,) = _figure()
        groups = series(table, "temp_c", x, "i_led_ma")
        if name == "trim_code":
            groups = {temp: groups[temp] for temp in TRIM_TEMPS}
        for temp, (xs, ys) in groups.items():
            axis.plot(xs, ys, marker="." if name == "trim_code" else None,
                      label=f"{temp:g} C")
        if name == "trim_code":
            from matplotlib.ticker import MaxNLocator
            axis.xaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_xlabel(x_label)
        axis.set_ylabel("Channel current (mA)")
        axis.set_title(textwrap.fill(comment, 110), fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.legend()
        _save(pyplot, figure, os.path.join(folder, f"model_{name}.png"), "model", run)

    comment, table = curves["temperature"]
    points = sorted(zip(table["temp_c"], table["i_led_ma"]))
    pyplot, figure, (axis,) = _figure()
    axis.plot([point[0] for point in points], [point[1] for point in points], marker=".")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Channel current after trim (mA)")
    axis.set_title(textwrap.fill(comment, 110), fontsize=8)
    axis.grid(True, alpha=0.3)
    _save(pyplot, figure, os.path.join(folder, "model_temperature.png"), "model", run)


def draw_loop_gain(cases, folder, run):
    pyplot, figure, (magnitude, phase) = _figure(rows=2)
    margins = []
    for case, data in cases.items():
        line, = magnitude.semilogx(data["frequency"], data["magnitude_db"],
                                   label=f"LED pin near {case} V")
        colour = line.get_color()
        phase.semilogx(data["frequency"], data["phase_deg"], color=colour)
        phase.plot([data["ugf"]], [data["margin"] - 180], "o", color=colour)
        magnitude.plot([data["ugf"]], [0], "o", color=colour)
        margins.append(f"near {case} V: phase margin {data['margin']:.1f} deg "
                       f"at {data['ugf'] / 1e6:.3f} MHz")
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.text(0.02, 0.05, "\n".join(margins), transform=phase.transAxes, fontsize=8,
               bbox={"facecolor": "white", "edgecolor": "0.7"})
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    _save(pyplot, figure, os.path.join(folder, "loop_gain.png"),
          "stb bench at tt, extracted array", run)


def draw_enable(record, folder, run):
    pyplot, figure, (current, voltage) = _figure(rows=2)
    current.plot(record["time_us"], record["i1_ma"], label="LED1")
    current.plot(record["time_us"], record["i2_ma"], label="LED2", linestyle="--")
    voltage.plot(record["time_us"], record["gate"], label="gate")
    voltage.plot(record["time_us"], record["en"], label="EN")
    current.set_ylabel("Channel current (mA)")
    voltage.set_ylabel("Voltage (V)")
    voltage.set_xlabel("Time (us)")
    for axis in (current, voltage):
        axis.grid(True, alpha=0.3)
        axis.legend(loc="center right")
    _save(pyplot, figure, os.path.join(folder, "enable.png"),
          "turnoff bench at tt, extracted array", run)


def draw_softstart(record, folder, run, netlist):
    pyplot, figure, (axis,) = _figure()
    axis.plot(record["low"]["time_us"], record["low"]["i1_ma"], label="SOFT low")
    axis.plot(record["high"]["time_us"], record["high"]["i1_ma"], label="SOFT high")
    axis.set_xlabel("Time from the EN edge (us)")
    axis.set_ylabel("LED1 current (mA)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    _save(pyplot, figure, os.path.join(folder, "softstart.png"),
          f"enable bench (SOFT low) and ramp bench (SOFT high) at tt, {netlist}", run)


def draw_open(record, folder, run, netlist):
    pyplot, figure, (current, flag) = _figure(rows=2)
    current.plot(record["time_us"], record["i1_ma"], label="LED1, opened and reconnected")
    current.plot(record["time_us"], record["i2_ma"], label="LED2", linestyle="--")
    flag.plot(record["time_us"], record["flag1"], label="OPEN1")
    current.set_ylabel("Channel current (mA)")
    flag.set_ylabel("Voltage (V)")
    flag.set_xlabel("Time (us)")
    for axis in (current, flag):
        axis.grid(True, alpha=0.3)
        axis.legend(loc="center right")
    _save(pyplot, figure, os.path.join(folder, "open.png"),
          f"open bench at tt, {netlist}", run)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots")
    parser.add_argument("--curves", help="folder of the model's curve files")
    parser.add_argument("--stb", help="run folder of the stb bench")
    parser.add_argument("--turnoff", help="run folder of the turnoff bench")
    parser.add_argument("--enable", help="run folder of the enable bench, with --ramp")
    parser.add_argument("--ramp", help="run folder of the ramp bench, with --enable")
    parser.add_argument("--open", help="run folder of the open bench")
    parser.add_argument("--netlist", default="extracted array",
                        help="netlist the soft-start and open runs simulated")
    parser.add_argument("--run", required=True, help="commit and date of the runs")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args(argv)
    if not (options.curves or options.stb or options.turnoff or options.ramp or options.open):
        parser.error("name at least one of --curves, --stb, --turnoff, --ramp, --open")
    if bool(options.ramp) != bool(options.enable):
        parser.error("--ramp and --enable go together: the enable bench's EN step gives "
                     "the SOFT low curve")

    try:
        curves = model_curves(options.curves) if options.curves else None
        cases = None
        if options.stb:
            check_log(options.stb)
            cases = {case: loop_gain_case(options.stb, case) for case in STB_CASES}
            for case, data in cases.items():
                print(f"plots.py: stb case {case}: pm_deg = {data['margin']:.3f}, "
                      f"ugf_mhz = {data['ugf'] / 1e6:.4f}")
        record = None
        if options.turnoff:
            check_log(options.turnoff)
            record = turnoff_record(options.turnoff)
        soft = None
        if options.ramp:
            check_log(options.enable)
            check_log(options.ramp)
            soft = softstart_record(options.enable, options.ramp)
        opening = None
        if options.open:
            check_log(options.open)
            opening = open_record(options.open)
    except PlotError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1

    os.makedirs(options.out, exist_ok=True)
    if curves:
        draw_model(curves, options.out, options.run)
    if cases:
        draw_loop_gain(cases, options.out, options.run)
    if record:
        draw_enable(record, options.out, options.run)
    if soft:
        draw_softstart(soft, options.out, options.run, options.netlist)
    if opening:
        draw_open(opening, options.out, options.run, options.netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
