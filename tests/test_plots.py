# ----------------------------------------------------------------------------
# test_plots.py    unit tests of the plot script's data handling
# ----------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402
from test_measure import write_stb_case, write_table  # noqa: E402

CASES  = os.path.join(os.path.dirname(__file__), "cases")
CURVES = os.path.join(CASES, "model_curves")


def curves_with(name, replacement):
    """A copy of the good curve folder with one file replaced."""
    folder = tempfile.mkdtemp()
    for file_name in os.listdir(CURVES):
        shutil.copy(os.path.join(CURVES, file_name), folder)
    target = os.path.join(folder, name)
    if replacement is None:
        os.remove(target)
    else:
        shutil.copy(os.path.join(CASES, replacement), target)
    return folder


# ============================================================================
# Model curves
# ============================================================================
class ModelCurves(unittest.TestCase):

    def test_good_folder(self):
        curves = plots.model_curves(CURVES)
        self.assertEqual(set(curves), set(plots.MODEL_CURVES))
        comment, table = curves["trim_code"]
        self.assertEqual(comment, "hand-written test curve, no parameter file")
        groups = plots.series(table, "temp_c", "code", "i_led_ma")
        self.assertEqual(sorted(groups), [-20.0, 27.0, 90.0])
        self.assertEqual(groups[27.0], ([0.0, 1.0, 2.0], [20.0, 20.5, 21.0]))
        self.assertEqual(groups[90.0][1], [19.8, 20.3, 20.8])

    def test_led_pin_sorted_per_temperature(self):
        _, table = plots.model_curves(CURVES)["led_pin"]
        groups = plots.series(table, "temp_c", "v_led", "i_led_ma")
        self.assertEqual(groups[27.0], ([0.7, 3.6], [23.9, 24.1]))
        self.assertEqual(groups[90.0], ([0.7, 3.6], [23.8, 24.2]))

    def test_swapped_columns_fail(self):
        folder = curves_with("trim_code.csv", "model_swapped_columns.csv")
        with self.assertRaises(plots.PlotError):
            plots.model_curves(folder)
        shutil.rmtree(folder)

    def test_missing_comment_fails(self):
        folder = curves_with("led_pin.csv", "model_no_comment.csv")
        with self.assertRaises(plots.PlotError):
            plots.model_curves(folder)
        shutil.rmtree(folder)

    def test_field_not_a_number_fails(self):
        folder = curves_with("vdd.csv", "model_not_numeric.csv")
        with self.assertRaises(plots.PlotError):
            plots.model_curves(folder)
        shutil.rmtree(folder)

    def test_missing_file_fails(self):
        folder = curves_with("temperature.csv", None)
        with self.assertRaises(plots.PlotError):
            plots.model_curves(folder)
        shutil.rmtree(folder)

    def test_missing_trim_temperature_fails(self):
        # led_pin.csv holds 27 and 90 C only, so as trim_code.csv it lacks -20 C
        folder = tempfile.mkdtemp()
        for file_name in os.listdir(CURVES):
            shutil.copy(os.path.join(CURVES, file_name), folder)
        with open(os.path.join(CURVES, "led_pin.csv")) as source:
            text = source.read().replace("temp_c,v_led,i_led_ma", "temp_c,code,i_led_ma")
        with open(os.path.join(folder, "trim_code.csv"), "w") as target:
            target.write(text)
        with self.assertRaises(plots.PlotError) as caught:
            plots.model_curves(folder)
        self.assertIn("-20 C", str(caught.exception))
        shutil.rmtree(folder)


# ============================================================================
# Bench records
# ============================================================================
class LoopGain(unittest.TestCase):

    def test_integrator_with_pole(self):
        # T = wu / (j f) / (1 + j f / wu): margin 51.83 deg at 0.786 wu
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            data = plots.loop_gain_case(folder, "0.7")
        self.assertAlmostEqual(data["margin"], 51.83, places=1)
        self.assertAlmostEqual(data["ugf"] / 1e5, 0.786, places=2)
        self.assertAlmostEqual(data["phase_deg"][0], -90.0, delta=0.1)
        self.assertAlmostEqual(data["magnitude_db"][0], 100.0, delta=0.01)

    def test_unwrapped_phase_passes_minus_180(self):
        gain = [complex(math.cos(math.radians(angle)), math.sin(math.radians(angle)))
                for angle in (-170, -180, -190, -250)]
        phases = plots.unwrapped_phase(gain)
        for phase, expected in zip(phases, (-170, -180, -190, -250)):
            self.assertAlmostEqual(phase, expected, places=6)

    def test_missing_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            with self.assertRaises(plots.PlotError):
                plots.loop_gain_case(folder, "3.6")


class TurnoffRecord(unittest.TestCase):

    def write(self, folder, gate_times):
        write_table(os.path.join(folder, "turnoff.txt"), ["time", "en", "i1", "i2"],
                    [[0.0, 0.0, 0.0, 0.0], [1e-6, 1.2, 0.024, 0.012], [3e-6, 1.2, 0.024, 0.024]])
        write_table(os.path.join(folder, "turnoff_gate.txt"), ["time", "gate"],
                    [[moment, 0.86] for moment in gate_times])

    def test_units(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [0.0, 1e-6, 3e-6])
            record = plots.turnoff_record(folder)
        self.assertAlmostEqual(record["time_us"][1], 1.0)
        self.assertAlmostEqual(record["i1_ma"][1], 24.0)
        self.assertAlmostEqual(record["i2_ma"][1], 12.0)
        self.assertEqual(record["gate"][2], 0.86)

    def test_time_points_differ_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [0.0, 1e-6, 3e-6])
            shutil.copy(os.path.join(CASES, "turnoff_gate_offset.txt"),
                        os.path.join(folder, "turnoff_gate.txt"))
            with self.assertRaises(plots.PlotError):
                plots.turnoff_record(folder)

    def test_missing_gate_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [0.0, 1e-6, 3e-6])
            os.remove(os.path.join(folder, "turnoff_gate.txt"))
            with self.assertRaises(plots.PlotError):
                plots.turnoff_record(folder)


class SoftStartAndOpen(unittest.TestCase):

    def write(self, folder):
        # enable_step: EN rises at 20 us; ramp: EN rises at 5 us
        enable = [[step * 1e-6, 1.2 if step >= 20 else 0.0, 0.024 if step >= 22 else 0.0]
                  for step in range(0, 40)]
        ramp = [[step * 1e-6, 1.2 if step >= 5 else 0.0, 0.0002 * max(0, step - 5)]
                for step in range(0, 130)]
        write_table(os.path.join(folder, "enable_step.txt"), ["time", "en", "i1"], enable)
        write_table(os.path.join(folder, "ramp.txt"), ["time", "en", "i1"], ramp)

    def test_times_from_each_edge(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            record = plots.softstart_record(folder, folder)
        low, high = record["low"], record["high"]

        def at(series, moment):
            index = min(range(len(series["time_us"])),
                        key=lambda k: abs(series["time_us"][k] - moment))
            return series["i1_ma"][index]

        # EN rises halfway between the samples at 19 and 20 us, and at 4.5 us
        self.assertAlmostEqual(low["time_us"][0], -1.5, places=6)
        self.assertAlmostEqual(at(low, 2.5), 24.0, places=6)
        self.assertAlmostEqual(at(low, 1.5), 0.0, places=6)
        self.assertAlmostEqual(high["time_us"][0], -1.5, places=6)
        self.assertAlmostEqual(at(high, 99.5), 19.8, places=6)

    def test_missing_ramp_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            write_table(os.path.join(folder, "ramp.txt"), ["time", "i1"], [[0, 0], [1e-6, 0]])
            with self.assertRaises(plots.PlotError):
                plots.softstart_record(folder, folder)

    def test_open_units(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "open_waves.txt"), ["time", "i1", "i2", "flag1"],
                        [[0, 0.024, 0.024, 0], [1e-6, 0, 0.024, 1.2]])
            record = plots.open_record(folder)
        self.assertEqual(record["time_us"], [0, 1.0])
        self.assertEqual(record["i1_ma"], [24.0, 0.0])
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.open_record(folder)


class BenchLog(unittest.TestCase):

    def test_voiding_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "stb_void.log"), os.path.join(folder, "run.log"))
            with self.assertRaises(plots.PlotError):
                plots.check_log(folder)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.check_log(folder)

    def test_missing_input_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(plots.main(["--curves", folder, "--run", "test",
                                         "--out", folder]), 1)


if __name__ == "__main__":
    unittest.main()
