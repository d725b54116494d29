# ----------------------------------------------------------------------------
# test_measure.py    unit tests of the bench post-processing
# ----------------------------------------------------------------------------
import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def enable_record(tau_1, tau_2, bumps=(0.0, 0.0), late_spike=0.0):
    """Power-up from 0, EN low at 50 us, EN high at 60 us, exponential currents.

    Each channel may carry a 1 us Gaussian bump at 10 us, and both a spike at
    70 us after EN has risen again.
    """
    rows = []
    for step in range(0, 100001, 10):
        time = step * 1e-9
        if time < 50e-6:
            since, on = time, True
        elif time < 60e-6:
            since, on = 0.0, False
        else:
            since, on = time - 60e-6, True
        en = 1.2 if on else 0.0
        current = [0.024 * (1 - math.exp(-since / tau)) if on else 0.0 for tau in (tau_1, tau_2)]
        for channel, bump in enumerate(bumps):
            current[channel] += bump * math.exp(-((time - 10e-6) / 1e-6) ** 2)
            current[channel] += late_spike * math.exp(-((time - 70e-6) / 0.1e-6) ** 2)
        rows.append([time, en] + current)
    return rows


class LoopGain(unittest.TestCase):

    def test_known_loop(self):
        # transconductor 10 mS, 10 kOhm output, 1 kOhm load: T = 10 mS x 909.1 Ohm
        gain = measure.loop_gain([-110.0], [1.0], [0.9099099099])
        self.assertAlmostEqual(gain[0].real, 9.0909, places=3)

    def test_swapped_return_sign_changes_answer(self):
        gain = measure.loop_gain([110.0], [1.0], [0.9099099099])
        self.assertGreater(abs(gain[0].real - 9.0909), 1)

    def test_phase_margin_integrator_with_pole(self):
        # T = wu / (j w) / (1 + j w / wu): |T| = 1 at 0.786 wu, margin 51.83 deg
        unity = 1e6
        frequency = [10 ** (exponent / 200) for exponent in range(0, 1601)]
        gain = [unity / (1j * f) / (1 + 1j * f / unity) for f in frequency]
        ugf, margin = measure.phase_margin(frequency, gain)
        self.assertAlmostEqual(ugf / unity, math.sqrt((math.sqrt(5) - 1) / 2), places=3)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(0.78615)), places=1)

    def test_phase_margin_lagging_past_180(self):
        # three poles at 100 kHz with a gain of 20: margin is negative
        frequency = [10 ** (exponent / 100) for exponent in range(0, 801)]
        gain = [20 / (1 + 1j * f / 1e5) ** 3 for f in frequency]
        _, margin = measure.phase_margin(frequency, gain)
        self.assertLess(margin, 0)

    def test_gain_below_one_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([1.0, 10.0], [0.5 + 0j, 0.1 + 0j])


def write_stb_case(folder, case, unity):
    """Tian probe records of T = unity / (j f) / (1 + j f / unity).

    Equal voltage and current return ratios Tv = Ti = 2 T + 1 combine to T.
    """
    voltage_rows, current_rows = [], []
    for exponent in range(0, 801):
        frequency = 10 ** (exponent / 100)
        gain = unity / (1j * frequency) / (1 + 1j * frequency / unity)
        ratio = 2 * gain + 1
        v_a, v_b = -ratio, 1 + 0j
        current = ratio / (1 + ratio)
        voltage_rows.append([frequency, v_a.real, v_a.imag, v_b.real, v_b.imag])
        current_rows.append([frequency, current.real, current.imag])
    write_table(os.path.join(folder, f"stb_{case}_voltage.txt"),
                ["frequency", "v(a)", "v(a)", "v(b)", "v(b)"], voltage_rows)
    write_table(os.path.join(folder, f"stb_{case}_current.txt"),
                ["frequency", "i(vprobe)", "i(vprobe)"], current_rows)


class StabilityBench(unittest.TestCase):

    def test_two_cases_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            write_stb_case(folder, "3.6", 2e5)
            output = _capture(measure.stb, folder)
        ugf = [float(line.split(" = ")[1]) for line in output.splitlines()
               if line.startswith("ugf_mhz")]
        margins = [float(line.split(" = ")[1]) for line in output.splitlines()
                   if line.startswith("pm_deg")]
        self.assertEqual(len(margins), 2)
        self.assertAlmostEqual(ugf[0], 0.0786, places=3)
        self.assertAlmostEqual(ugf[1], 0.1572, places=3)
        for margin in margins:
            self.assertAlmostEqual(margin, 51.83, places=1)

    def test_equal_cases_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            write_stb_case(folder, "3.6", 1e5)
            self.assertEqual(measure.main(["measure.py", "stb", folder]), 1)


class Settling(unittest.TestCase):

    def test_exponential_two_percent(self):
        time = [step * 1e-9 for step in range(20001)]
        value = [1 - math.exp(-moment / 1e-6) for moment in time]
        settle = measure.settle_time(time, value, 0.0, 1.0, 0.02)
        self.assertAlmostEqual(settle * 1e6, math.log(50), places=2)

    def test_never_settles_fails(self):
        time = [step * 1e-9 for step in range(1000)]
        value = [math.sin(moment * 1e7) for moment in time]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 0.0, 1.0, 0.02)

    def test_edges(self):
        steps = measure.edges([0, 1, 2, 3], [0, 1, 1, 0], 0.5)
        self.assertEqual(steps, [(0.5, 1), (2.5, -1)])

    def test_enable_worst_channel_both_orders(self):
        for taus in ((1e-6, 2e-6), (2e-6, 1e-6)):
            with tempfile.TemporaryDirectory() as folder:
                write_table(os.path.join(folder, "enable.txt"), ["time", "en", "i1", "i2"],
                            enable_record(*taus))
                output = _capture(measure.enable, folder)
            figures = dict(line.split(" = ") for line in output.splitlines())
            self.assertAlmostEqual(float(figures["start_us"]), 2 * math.log(20), places=1)
            self.assertAlmostEqual(float(figures["settle_us"]), 2 * math.log(50), places=1)

    def test_enable_peak_both_orders(self):
        for bumps in ((0.015, 0.005), (0.005, 0.015)):
            with tempfile.TemporaryDirectory() as folder:
                write_table(os.path.join(folder, "enable.txt"), ["time", "en", "i1", "i2"],
                            enable_record(1e-6, 1e-6, bumps))
                output = _capture(measure.enable, folder)
            figures = dict(line.split(" = ") for line in output.splitlines())
            self.assertAlmostEqual(float(figures["peak_ma"]), 39.0, places=1)

    def test_enable_peak_ignores_enable_step(self):
        # a spike after EN rises again is not part of power-up
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "enable.txt"), ["time", "en", "i1", "i2"],
                        enable_record(1e-6, 1e-6, late_spike=0.05))
            output = _capture(measure.enable, folder)
        figures = dict(line.split(" = ") for line in output.splitlines())
        self.assertAlmostEqual(float(figures["peak_ma"]), 24.0, places=1)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(CASES, "garbled_enable.txt")) as source, \
                    open(os.path.join(folder, "enable.txt"), "w") as target:
                target.write(source.read())
            self.assertEqual(measure.main(["measure.py", "enable", folder]), 1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["measure.py", "enable", folder]), 1)
            self.assertEqual(measure.main(["measure.py", "stb", folder]), 1)


def _capture(function, *arguments):
    import contextlib
    import io
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        function(*arguments)
    return buffer.getvalue()


if __name__ == "__main__":
    unittest.main()
