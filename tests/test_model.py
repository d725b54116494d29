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


class BlockDeck(unittest.TestCase):

    DECK = ("ss_ramp: a block bench\n.param code=16 load=70p\n"
            ".include ../../spice/valsink_ss.spice\n.include ../../spice/valsink_ea.spice\n"
            ".include ../fixture.spice\nV1 a 0 1\n")

    def test_cells_dropped_and_includes_absolute(self):
        deck = model.block_deck(self.DECK, "/project/bench/block", "/run/header.spice",
                                "/run/netlist.spice", {"valsink_ss"}, {"code": 21})
        lines = deck.splitlines()
        self.assertEqual(lines[:3], ["ss_ramp: a block bench", ".include /run/header.spice",
                                     ".include /run/netlist.spice"])
        self.assertIn(".param code=21 load=70p", lines)
        self.assertNotIn("valsink_ss.spice", deck)
        self.assertIn(".include /project/spice/valsink_ea.spice", lines)
        self.assertIn(".include /project/bench/fixture.spice", lines)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(model.ModelError):
            model.block_deck(self.DECK, "/b", "/h", "/n", set(), {"codes": 21})

    def test_empty_deck_fails(self):
        with self.assertRaises(model.ModelError):
            model.block_deck("", "/b", "/h", "/n", set())

    def test_defined_cells(self):
        text = ".subckt valsink_ss a b\n.ends\n  .SUBCKT Valsink_Old x\n.ends\n"
        self.assertEqual(model.defined_cells(text), {"valsink_ss", "valsink_old"})


class BlockFigures(unittest.TestCase):

    OUTPUT = ("vdd_detector_v      =  2.498428e+00\n"
              "open_threshold_v    =  3.347449e-01\n"
              "open_threshold_v = 0.334745\n"
              "softstart_current_ua=  3.100426e+00 from=  2.5e-04 to=  2.55e-04\n")

    def test_echo_and_meas(self):
        figures = model.read_block_figures(
            self.OUTPUT, ["vdd_detector_v", "open_threshold_v", "softstart_current_ua"], "ss")
        self.assertAlmostEqual(figures["vdd_detector_v"], 2.498428)
        self.assertAlmostEqual(figures["open_threshold_v"], 0.334745, places=5)
        self.assertAlmostEqual(figures["softstart_current_ua"], 3.100426)

    def test_echo_rounding_agrees(self):
        # ss_cold printed 3.664634e-01 by meas and 0.366463 by echo
        figures = model.read_block_figures(
            "t    =  3.664634e-01\nt = 0.366463\n", ["t"], "old")
        self.assertAlmostEqual(figures["t"], 0.366463, places=6)

    def test_prints_apart_in_the_fifth_digit_fail(self):
        with self.assertRaises(model.ModelError):
            model.read_block_figures("t    =  3.6646e-01\nt = 0.36650\n", ["t"], "old")

    def test_disagreeing_prints_fail(self):
        with self.assertRaises(model.ModelError):
            model.read_block_figures("x = 1.0\nx    =  2.0\n", ["x"], "ss")

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_block_figures(self.OUTPUT, ["open_delay_block_us"], "old")
        with self.assertRaises(model.ModelError):
            model.read_block_figures("x = 1.0e\n", ["x"], "old")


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



# ============================================================================
# Uneven parameters: channels, codes and drain regions differ
# ============================================================================

def uneven_parameters():
    """Round parameters with 10 Ohm a code, channel 2 at 47 units, flat
    slopes that differ by drain region, no current dependence, and a clamp
    that pulls the sense drain below the pin range."""
    text = read_case("model_params_round.txt")
    for code in range(model.CODES):
        text = re.sub(rf"(?m)^set_ohm_{code} .*$", f"set_ohm_{code} {1200 - 10 * (code - 16)}",
                      text)
    for name, value in (("ratio_2", "47"), ("drain_slope_low_per_v", "0.01"),
                        ("drain_slope_mid_per_v", "0.002"),
                        ("drain_slope_high_per_v", "0.0005"),
                        ("drain_power_low", "0"), ("drain_power_mid", "0"),
                        ("clamp_gate_v", "1.0")):
        text, count = re.subn(rf"(?m)^{name} .*$", f"{name} {value}", text)
        assert count == 1, name
    return text


def drain_gain(pin, vdd=3.3):
    """Relative unit current of the uneven parameters, by hand."""
    knee = vdd - 1.1
    if pin >= knee:
        return 1 + 0.002 * (knee - 1.5) + 0.0005 * (pin - knee)
    if pin >= 1.5:
        return 1 + 0.002 * (pin - 1.5)
    if pin >= 0.7:
        return 1 + 0.01 * (pin - 1.5)
    return (1 + 0.01 * (0.7 - 1.5)) * pin / 0.7


class UnevenModel(unittest.TestCase):

    def point(self, code, pin):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            with open(path, "w") as handle:
                handle.write(uneven_parameters())
            return model.run_model(folder, path, 3.3, 27.0, code, pin)

    def test_channels_codes_and_regions(self):
        # code 21: 1150 Ohm to the tap, 1360 Ohm of string above the sense drain
        sense = 0.6 / 1150
        unit = sense / drain_gain(3.3 - sense * 1360)
        for pin in (0.7, 1.5, 3.6):
            figures = self.point(21, pin)
            self.assertAlmostEqual(figures["model_led1_ma"], 48e3 * unit * drain_gain(pin),
                                   places=4)
            self.assertAlmostEqual(figures["model_led2_ma"], 47e3 * unit * drain_gain(pin),
                                   places=4)
        self.assertAlmostEqual(self.point(21, 1.5)["model_tap_v"], 2.7, places=5)

    def test_code_order(self):
        # a higher code has less resistance to the tap, so more current
        self.assertGreater(self.point(22, 1.5)["model_led1_ma"],
                           self.point(21, 1.5)["model_led1_ma"] * 1.008)

    def test_clamp_below_the_pin_range(self):
        # The clamp unit carries 12.5 mA/V2 x 0.4^2 = 2 mA, and the drain
        # settles below 0.7 V, where a pass of I = I_unit g(VDD - I R) swings
        # by 3.9 times its error. The channel carries 48 x 2 mA at 1.5 V.
        sources = model.MODEL_SOURCES
        bench = os.path.join(CASES, "model_states.sv")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            with open(path, "w") as handle:
                handle.write(uneven_parameters())
            image = os.path.join(folder, "states.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", image] + sources[:1] + [bench],
                           check=True, capture_output=True)
            result = subprocess.run(["vvp", "-n", image, f"+params={path}"],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
        self.assertAlmostEqual(float(figures["clamp_ma"]), 96.0, places=3)


# ============================================================================
# VDD detector, ramp and open flags
# ============================================================================

class Modes(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        bench = os.path.join(CASES, "model_modes.sv")
        with tempfile.TemporaryDirectory() as folder:
            image = os.path.join(folder, "modes.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", image, model.MODEL_SOURCES[0], bench],
                           check=True, capture_output=True)
            result = subprocess.run(["vvp", "-n", image, f"+params={ROUND}"],
                                    capture_output=True, text=True)
        cls.output = result.stdout + result.stderr
        cls.returncode = result.returncode
        cls.figures = {name: float(value)
                       for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}

    def test_runs(self):
        self.assertEqual(self.returncode, 0, self.output)

    def test_vdd_detector_delay(self):
        # 20 us after VDD rises at 10 us
        self.assertEqual(self.figures["before_delay_ma"], 0.0)
        self.assertAlmostEqual(self.figures["after_delay_ma"], 24.0, places=3)

    def test_ramp_points(self):
        # 10% at 25 us, 90% 100 us later, on one line
        self.assertAlmostEqual(self.figures["ramp_10_ma"], 2.4, delta=0.03)
        self.assertAlmostEqual(self.figures["ramp_50_ma"], 12.0, delta=0.03)
        self.assertAlmostEqual(self.figures["ramp_90_ma"], 21.6, delta=0.03)
        self.assertAlmostEqual(self.figures["ramp_end_ma"], 24.0, places=3)

    def test_open_flag_timing(self):
        # OPEN1 is the flags' high bit: 15 us to raise, 10 us to release
        self.assertEqual(self.figures["glitch_flags"], 0)
        self.assertEqual(self.figures["early_flags"], 0)
        self.assertEqual(self.figures["open_flags"], 2)
        self.assertEqual(self.figures["inside_band_flags"], 2)
        self.assertEqual(self.figures["early_release_flags"], 2)
        self.assertEqual(self.figures["released_flags"], 0)
        self.assertEqual(self.figures["open_again_flags"], 2)
        self.assertEqual(self.figures["disabled_flags"], 0)

    def test_brownout(self):
        self.assertAlmostEqual(self.figures["restarted_ma"], 24.0, places=3)
        self.assertEqual(self.figures["brownout_ma"], 0.0)

class CircuitDeck(unittest.TestCase):

    def test_one_solve_for_each_code(self):
        deck = model.circuit_deck("h.spice", "n.spice", ((16, 1.5), (21, 0.7), (21, 1.5), (21, 3.6)))
        self.assertEqual(deck.count("\nop\n"), 1)
        self.assertEqual(deck.count("\ndc vled 0.7 3.6 0.1\n"), 1)
        self.assertLess(deck.index("alterparam code = 21"), deck.index("dc vled"))

    def test_indices_follow_the_points(self):
        deck = model.circuit_deck("h.spice", "n.spice", ((21, 3.6), (16, 1.5), (21, 0.7)))
        lines = deck.splitlines()
        first = lines.index('echo "circuit_led1_ma_0 = $&level"')
        self.assertEqual(lines[first - 2], "meas dc level find i(vmeter1) at = 3.6")
        third = lines.index('echo "circuit_led1_ma_2 = $&level"')
        self.assertEqual(lines[third - 2], "meas dc level find i(vmeter1) at = 0.7")
        second = lines.index('echo "circuit_led1_ma_1 = $&level"')
        self.assertGreater(second, lines.index("alterparam code = 16"))

    def test_equal_pins_of_one_code_fail(self):
        with self.assertRaises(model.ModelError):
            model.circuit_deck("h.spice", "n.spice", ((21, 1.5), (21, 1.5)))


if __name__ == "__main__":
    unittest.main()
