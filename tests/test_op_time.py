# ----------------------------------------------------------------------------
# test_op_time.py    unit tests of the op time comparison
# ----------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import op_time  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

SCHEMATIC = """.subckt valsink_array gate vcasc sd rd led1 led2 vdd vss
Xsense sd gate vcasc vdd vss vss valsink_unit
.ends valsink_array
"""


def netlist():
    with open(os.path.join(CASES, "op_time_netlist.spice")) as handle:
        return handle.read()


class Netlist(unittest.TestCase):

    def test_array_swapped_others_kept(self):
        text = op_time.replace_subckt(netlist(), "valsink_array", SCHEMATIC)
        self.assertIn("Xsense sd gate", text)
        self.assertNotIn("M0 led1 gate", text)
        self.assertIn(".subckt valsink_ea", text)
        self.assertIn(".subckt valsink_array_tile a b", text)

    def test_missing_cell_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.replace_subckt(netlist(), "valsink_mux", SCHEMATIC)

    def test_two_definitions_fail(self):
        with self.assertRaises(op_time.TimeError):
            op_time.replace_subckt(netlist() + SCHEMATIC, "valsink_array", SCHEMATIC)

    def test_replacement_without_cell_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.replace_subckt(netlist(), "valsink_array", "* nothing\n")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Deck(unittest.TestCase):

    BENCH = ("op: title\n.include fixture.spice\n.include ../spice/valsink.spice\n"
             ".control\nop\necho \"iled_ma = 1\"\n.endc\n.end\n")

    def test_includes_made_absolute(self):
        deck = op_time.op_deck(self.BENCH, "/project/bench", "/run/header.spice", "/run/cells.spice")
        lines = deck.splitlines()
        self.assertEqual(lines[0], "op: title")
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertIn(".include /project/bench/fixture.spice", lines)
        self.assertIn(".include /project/spice/valsink.spice", lines)

    def test_count_printed_last_in_control(self):
        lines = op_time.op_deck(self.BENCH, "/b", "h", "n").splitlines()
        self.assertEqual(lines[lines.index(".endc") - 1], "rusage totiter")
        self.assertEqual(lines.count("rusage totiter"), 1)

    def test_empty_bench_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.op_deck("", "/project/bench", "h", "n")

    def test_bench_without_control_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.op_deck("op: title\n.end\n", "/b", "h", "n")

    def test_two_control_sections_fail(self):
        with self.assertRaises(op_time.TimeError):
            op_time.op_deck(self.BENCH.replace(".end\n", ".control\n.endc\n.end\n"), "/b", "h", "n")


class Figures(unittest.TestCase):

    def test_currents(self):
        output = "iled_ma = 23.9769\niset_ma = 0.5\niled_ma = 24.01\n"
        self.assertEqual(op_time.channel_currents(output), [23.9769, 24.01])

    def test_missing_current_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.channel_currents("iled_ma = 23.9769\n")

    def test_garbled_current_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.channel_currents("iled_ma = 23.9769\niled_ma = nan(x)\n")

    def test_nan_current_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.channel_currents("iled_ma = nan\niled_ma = 24.0\n")

    def test_iterations_from_log(self):
        self.assertEqual(op_time.iterations(case("op_time_run.log")), 3078)

    def test_iterations_last_count(self):
        # the count adds up over the analyses, so the last line holds them all
        self.assertEqual(op_time.iterations("Total iterations = 25\nTotal iterations = 60\n"), 60)

    def test_iterations_missing_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.iterations("iled_ma = 24.0\niled_ma = 24.0\n")

    def test_iterations_garbled_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.iterations(case("op_time_garbled.log"))

    def test_iterations_zero_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.iterations("Total iterations = 0\n")

    def test_ratio_order(self):
        self.assertAlmostEqual(op_time.ratio(39, 26), 1.5)
        self.assertAlmostEqual(op_time.ratio(26, 39), 2.0 / 3.0)

    def test_ratio_of_counts_from_logs(self):
        schematic = op_time.iterations(case("op_time_run.log"))
        extracted = op_time.iterations(case("op_time_run.log").replace("= 3078", "= 4617"))
        self.assertAlmostEqual(op_time.ratio(extracted, schematic), 1.5)

    def test_ratio_garbled_fails(self):
        for pair in ((float("nan"), 26.0), (39.0, float("inf")), (-39.0, 26.0), ("39", 26.0)):
            with self.assertRaises(op_time.TimeError):
                op_time.ratio(*pair)

    def test_ratio_of_nothing_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.ratio(10.0, 0.0)

    def test_main_without_environment_fails(self):
        saved = {key: os.environ.pop(key) for key in list(os.environ) if key.startswith("SIGNOFF_")}
        try:
            self.assertNotEqual(op_time.main(), 0)
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
