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


class Deck(unittest.TestCase):

    def test_includes_made_absolute(self):
        bench = "op: title\n.include fixture.spice\n.include ../spice/valsink.spice\n.end\n"
        deck = op_time.op_deck(bench, "/project/bench", "/run/header.spice", "/run/cells.spice")
        lines = deck.splitlines()
        self.assertEqual(lines[0], "op: title")
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertIn(".include /project/bench/fixture.spice", lines)
        self.assertIn(".include /project/spice/valsink.spice", lines)

    def test_empty_bench_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.op_deck("", "/project/bench", "h", "n")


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

    def test_ratio_order(self):
        self.assertAlmostEqual(op_time.ratio(39.0, 26.0), 1.5)
        self.assertAlmostEqual(op_time.ratio(26.0, 39.0), 2.0 / 3.0)

    def test_least_times_both_orders(self):
        first = op_time.least_times([("schematic", 30.0), ("extracted", 50.0),
                                     ("extracted", 40.0), ("schematic", 35.0)])
        second = op_time.least_times([("schematic", 35.0), ("extracted", 40.0),
                                      ("extracted", 50.0), ("schematic", 30.0)])
        self.assertEqual(first, {"schematic": 30.0, "extracted": 40.0})
        self.assertEqual(second, first)

    def test_least_times_one_run_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.least_times([("schematic", 30.0), ("extracted", 40.0), ("schematic", 31.0)])

    def test_least_times_garbled_fails(self):
        with self.assertRaises(op_time.TimeError):
            op_time.least_times([("schematic", 30.0), ("extracted", float("nan")),
                                 ("extracted", 40.0), ("schematic", 31.0)])
        with self.assertRaises(op_time.TimeError):
            op_time.least_times([("schematic", 30.0), ("extracted", 0.0),
                                 ("extracted", 40.0), ("schematic", 31.0)])

    def test_order_is_balanced(self):
        # each netlist runs four times, and as often in each half
        order = op_time.ORDER
        self.assertEqual(order.count("schematic"), 4)
        self.assertEqual(order.count("extracted"), 4)
        self.assertEqual(order[:4].count("schematic"), 2)
        positions = [index for index, name in enumerate(order) if name == "schematic"]
        self.assertEqual(sum(positions), sum(range(len(order))) / 2)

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
