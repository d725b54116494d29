# ----------------------------------------------------------------------------
# test_model.py    unit tests of the model bench and the model's reader
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROUND = os.path.join(CASES, "model_params_round.txt")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ============================================================================
# Arithmetic
# ============================================================================

class Temperature(unittest.TestCase):

    def resistances(self, r_ref, tc1, tc2):
        return {temp: r_ref * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2)
                for temp in (-20, 27, 90)}

    def test_known_quadratic(self):
        r_ref, tc1, tc2 = model.fit_temperature(self.resistances(1200.0, 1.4e-4, 3.9e-7))
        self.assertAlmostEqual(r_ref, 1200.0, places=9)
        self.assertAlmostEqual(tc1, 1.4e-4, places=12)
        self.assertAlmostEqual(tc2, 3.9e-7, places=14)

    def test_negative_coefficient_keeps_its_sign(self):
        _, tc1, tc2 = model.fit_temperature(self.resistances(1000.0, -2e-4, 0.0))
        self.assertAlmostEqual(tc1, -2e-4, places=12)
        self.assertAlmostEqual(tc2, 0.0, places=14)

    def test_reference_temperature_missing_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit_temperature({-20: 990.0, 40: 1005.0, 90: 1010.0})

    def test_every_code(self):
        resistances = {temp: [1000.0 + code for code in range(model.CODES)]
                       for temp in (-20, 27, 90)}
        parameters = model.set_parameters(resistances)
        self.assertAlmostEqual(parameters["set_ohm_31"], 1031.0)
        self.assertAlmostEqual(parameters["set_tc1_5"], 0.0)


class Amplifier(unittest.TestCase):

    def test_offset_and_gain(self):
        # 20 uV of input error for 50 mV of gate: gain 2500
        values = model.amplifier_parameters([-1.0e-4, -1.1e-4, -0.9e-4], [0.83, 0.805, 0.855])
        self.assertAlmostEqual(values["amp_offset_v"], -1.0e-4)
        self.assertAlmostEqual(values["amp_gate_v"], 0.83)
        self.assertAlmostEqual(values["amp_gain"], 2500.0, places=6)

    def test_points_in_the_wrong_order_fail(self):
        with self.assertRaises(model.ModelError):
            model.amplifier_parameters([-1.0e-4, -0.9e-4, -1.1e-4], [0.83, 0.855, 0.805])


class Gate(unittest.TestCase):

    def test_square_law(self):
        gates = [0.6 + math.sqrt(current / 0.0125) for current in model.GATE_CURVE_A]
        vt, k = model.fit_gate(gates, list(model.GATE_CURVE_A))
        self.assertAlmostEqual(vt, 0.6, places=9)
        self.assertAlmostEqual(k, 0.0125, places=9)

    def test_falling_current_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit_gate([0.9, 0.85, 0.8], [0.4e-3, 0.5e-3, 0.6e-3])

    def test_zero_current_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit_gate([0.7, 0.8], [0.0, 0.5e-3])


class Drain(unittest.TestCase):

    def curve(self, low, mid, high, knee):
        levels = [round(model.PIN_LOW + model.DRAIN_STEP * index, 3)
                  for index in range(model.DRAIN_POINTS)]
        currents = []
        for level in levels:
            if level < model.PIN_MID:
                gain = 1 + low * (level - model.PIN_MID)
            elif level < knee:
                gain = 1 + mid * (level - model.PIN_MID)
            else:
                gain = 1 + mid * (knee - model.PIN_MID) + high * (level - knee)
            currents.append(1e6 * (gain - 1))
        return levels, currents

    def test_known_knee(self):
        levels, currents = self.curve(0.003, 0.002, 5e-5, 2.2)
        low, mid, high, depth = model.drain_curve(levels, currents, 3.3)
        self.assertAlmostEqual(low, 0.003, places=9)
        self.assertAlmostEqual(mid, 0.002, places=9)
        self.assertAlmostEqual(high, 5e-5, places=9)
        self.assertAlmostEqual(depth, 1.1, places=6)

    def test_no_knee_fails(self):
        levels, currents = self.curve(0.003, 0.002, 0.002, 2.2)
        with self.assertRaises(model.ModelError):
            model.drain_curve(levels, currents, 3.3)

    def test_changes_not_from_mid_point_fail(self):
        levels, currents = self.curve(0.003, 0.002, 5e-5, 2.2)
        with self.assertRaises(model.ModelError):
            model.drain_curve(levels, [change + 100 for change in currents], 3.3)

    def test_missing_mid_point_fails(self):
        levels, currents = self.curve(0.003, 0.002, 5e-5, 2.2)
        index = levels.index(model.PIN_MID)
        with self.assertRaises(model.ModelError):
            model.drain_curve(levels[:index] + levels[index + 1:],
                              currents[:index] + currents[index + 1:], 3.3)


class SlopePower(unittest.TestCase):

    def test_known_power(self):
        # slope doubles for 1.5 times the current: p = ln 2 / ln 1.5
        power = model.slope_power([0.4e-3, 0.6e-3], [1e-3, 2e-3])
        self.assertAlmostEqual(power, math.log(2) / math.log(1.5))

    def test_falling_slope_gives_negative_power(self):
        self.assertLess(model.slope_power([0.4e-3, 0.6e-3], [2e-3, 1e-3]), 0)

    def test_negative_slope_fails(self):
        with self.assertRaises(model.ModelError):
            model.slope_power([0.4e-3, 0.6e-3], [1e-3, -1e-3])


class Error(unittest.TestCase):

    def test_sign_and_scale(self):
        self.assertAlmostEqual(model.error_pct(24.24, 24.0), 1.0)
        self.assertAlmostEqual(model.error_pct(24.0, 24.24), -0.990099, places=5)

    def test_no_transistor_current_fails(self):
        with self.assertRaises(model.ModelError):
            model.error_pct(24.0, 0.0)


# ============================================================================
# Parsing
# ============================================================================

class Parsing(unittest.TestCase):

    NAMES = ["ratio_1", "ratio_2", "ratio_replica"]

    def test_figures(self):
        figures = model.read_figures(read_case("model_block_output.txt"), self.NAMES, "array")
        self.assertAlmostEqual(figures["ratio_1"], 48.00021)
        self.assertAlmostEqual(figures["ratio_replica"], 1.000002)

    def test_missing_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_figures(read_case("model_block_output.txt"),
                               self.NAMES + ["gate_v_0"], "array")

    def test_empty_output_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_figures("", self.NAMES, "array")

    def test_garbled_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_figures(read_case("model_garbled_output.txt"), self.NAMES, "array")

    def test_not_a_number_fails(self):
        text = read_case("model_garbled_output.txt").replace("4.8000q+01", "4.8e+01")
        with self.assertRaisesRegex(model.ModelError, "ratio_replica"):
            model.read_figures(text, self.NAMES, "array")

    def test_figure_printed_twice_fails(self):
        text = read_case("model_block_output.txt") + "ratio_1 = 4.8e+01\n"
        with self.assertRaises(model.ModelError):
            model.read_figures(text, self.NAMES, "array")

    def test_clean_log(self):
        model.check_log(read_case("model_circuit_clean.log"), "circuit")

    def test_transient_fallback_fails(self):
        with self.assertRaises(model.ModelError):
            model.check_log(read_case("model_circuit_fallback.log"), "circuit")

    def test_unevaluated_line_fails(self):
        with self.assertRaises(model.ModelError):
            model.check_log(read_case("model_circuit_unable.log"), "circuit")

    def test_parameter_file(self):
        names = model.PARAMETER_ORDER
        parameters = {name: 1.0 for name in names}
        text = model.format_parameters(parameters, ["heading"])
        self.assertTrue(text.startswith("# heading\n"))
        self.assertEqual(len(re.findall(r"(?m)^\w+ +1$", text)), len(names))
        del parameters["amp_gain"]
        with self.assertRaises(model.ModelError):
            model.format_parameters(parameters, [])


class Simulation(unittest.TestCase):

    def test_deck_that_stops_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = "broken\nV1 a 0 1\nR1 a 0 nomodel_here\n.control\nop\n.endc\n.end\n"
            with self.assertRaises(model.ModelError):
                model.simulate(folder, "broken", deck)


# ============================================================================
# Model in Icarus
# ============================================================================

class Model(unittest.TestCase):

    def run_point(self, parameters, temp=27.0, code=16):
        with tempfile.TemporaryDirectory() as folder:
            return model.run_model(folder, parameters, 3.3, temp, code, 1.5)

    def test_known_point(self):
        # 48 x 0.6 V / 1200 Ohm
        figures = self.run_point(ROUND)
        self.assertAlmostEqual(figures["model_led1_ma"], 24.0, places=3)
        self.assertAlmostEqual(figures["model_led2_ma"], 24.0, places=3)
        self.assertAlmostEqual(figures["model_tap_v"], 2.7, places=5)
        # 0.6 V + sqrt(0.5 mA / 12.5 mA/V2)
        self.assertAlmostEqual(figures["model_gate_v"], 0.8, places=4)

    def test_offset_and_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            text = read_case("model_params_round.txt")
            text = re.sub(r"(?m)^amp_offset_v .*$", "amp_offset_v 0.006", text)
            text = re.sub(r"(?m)^set_tc1_16 .*$", "set_tc1_16 1e-3", text)
            with open(path, "w") as handle:
                handle.write(text)
            # 48 x 0.594 V / 1200 Ohm at 27 C, and / 1212 Ohm at 37 C
            self.assertAlmostEqual(self.run_point(path)["model_led1_ma"], 23.76, places=3)
            self.assertAlmostEqual(self.run_point(path, temp=37.0)["model_led1_ma"],
                                   23.76 / 1.01, places=3)

    def broken(self, change):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            with open(path, "w") as handle:
                handle.write(change(read_case("model_params_round.txt")))
            with self.assertRaises(model.ModelError):
                model.run_model(folder, path, 3.3, 27.0, 16, 1.5)
            with open(os.path.join(folder, "model_point.log")) as handle:
                return handle.read()

    def test_missing_name_fails(self):
        log = self.broken(lambda text: re.sub(r"(?m)^mux_gate_ohm .*\n", "", text))
        self.assertIn("mux_gate_ohm is missing", log)

    def test_missing_code_fails(self):
        log = self.broken(lambda text: re.sub(r"(?m)^set_tc2_7 .*\n", "", text))
        self.assertIn("code 7", log)

    def test_unknown_name_fails(self):
        log = self.broken(lambda text: text + "amp_bandwidth_hz 1e6\n")
        self.assertIn("unknown parameter amp_bandwidth_hz", log)

    def test_garbled_value_fails(self):
        log = self.broken(lambda text: re.sub(r"(?m)^amp_gain .*$", "amp_gain 1e9x", text))
        self.assertIn("not a number", log)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.ModelError):
                model.run_model(folder, os.path.join(folder, "none.txt"), 3.3, 27.0, 16, 1.5)

    def test_enable_low_and_clamp(self):
        sources = model.MODEL_SOURCES
        bench = os.path.join(CASES, "model_states.sv")
        with tempfile.TemporaryDirectory() as folder:
            image = os.path.join(folder, "states.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", image] + sources[:1] + [bench],
                           check=True, capture_output=True)
            result = subprocess.run(["vvp", "-n", image, f"+params={ROUND}"],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
        self.assertEqual(float(figures["off_ma"]), 0.0)
        # clamp: 12.5 mA/V2 x (0.9 - 0.6)^2 x 48
        self.assertAlmostEqual(float(figures["clamp_ma"]), 54.0, places=3)
        self.assertAlmostEqual(float(figures["replica_ma"]), 0.5, places=4)
        self.assertAlmostEqual(float(figures["set_v"]), 2.7, places=5)
        self.assertAlmostEqual(float(figures["set_ohm"]), 60000.0)
        self.assertAlmostEqual(float(figures["gate_v"]), 0.8, places=4)
        self.assertEqual(float(figures["two_selects_v"]), 0.0)


if __name__ == "__main__":
    unittest.main()
