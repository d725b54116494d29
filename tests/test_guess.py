# ----------------------------------------------------------------------------
# test_guess.py    unit tests of the operating-point guess files
# ----------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import guess  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def dump():
    with open(os.path.join(CASES, "op_nodes.txt")) as handle:
        return handle.read()


class Reading(unittest.TestCase):

    def test_values(self):
        nodes = guess.read_nodes(dump())
        self.assertAlmostEqual(nodes["xdut.gate"], 0.8546, places=4)
        self.assertAlmostEqual(nodes["xdut.xcore.en_ok_b"], 7.48e-10, places=12)

    def test_branches_and_device_nodes_left_out(self):
        nodes = guess.read_nodes(dump())
        self.assertFalse(any("#" in name for name in nodes))

    def test_garbled_line_fails(self):
        with self.assertRaises(guess.GuessError):
            guess.read_nodes(dump() + "xdut.xcore.tap 2.7\n")

    def test_nan_fails(self):
        with self.assertRaises(guess.GuessError):
            guess.read_nodes(dump().replace("xdut.xcore.tap = 2.70082", "xdut.xcore.tap = nan"))

    def test_missing_node_fails(self):
        text = "\n".join(line for line in dump().splitlines()
                         if not line.startswith("xdut.xcore.vcasc "))
        with self.assertRaises(guess.GuessError):
            guess.read_nodes(text)


class Choice(unittest.TestCase):

    def test_array_kept_and_bench_nodes_left_out(self):
        names = [name for name, _ in guess.chosen(guess.read_nodes(dump()), "xdut.")]
        self.assertIn("xdut.xcore.xss.det", names)
        self.assertIn("xdut.xcore.xarray.net_1", names)
        self.assertNotIn("led1", names)

    def test_three_files_named(self):
        outputs = guess.files(guess.read_nodes(dump()))
        core = dict(outputs["guess_core.spice"][1])
        parts = dict(outputs["guess_parts.spice"][1])
        whole = dict(outputs["guess_valsink.spice"][1])
        self.assertAlmostEqual(whole["xdut.gate"], 0.8546, places=4)
        self.assertAlmostEqual(parts["gate"], 0.8546, places=4)
        self.assertAlmostEqual(parts["xcore.tap"], 2.70082, places=5)
        self.assertAlmostEqual(core["xcore.tap"], 2.70082, places=5)
        self.assertNotIn("gate", core)
        self.assertNotIn("xdut.gate", parts)

    def test_schematic_array_added(self):
        extracted = {"xdut.gate": 0.85, "xdut.xcore.xarray.net_1": 1.2}
        schematic = {"xdut.gate": 0.80, "xdut.xcore.xarray.xa1_nc": 0.3, "xdut.xcore.tap": 2.7}
        nodes = guess.merged(extracted, schematic)
        self.assertEqual(nodes, {"xdut.gate": 0.85, "xdut.xcore.xarray.net_1": 1.2,
                                 "xdut.xcore.xarray.xa1_nc": 0.3})

    def test_array_node_in_both_dumps_fails(self):
        with self.assertRaises(guess.GuessError):
            guess.merged({"xdut.xcore.xarray.net_1": 1.2}, {"xdut.xcore.xarray.net_1": 1.1})

    def test_core_file_renamed(self):
        text = guess.guess_file("t", "abc1234", [("xcore.vcasc", 1.18314)])
        self.assertIn(".nodeset v(xcore.vcasc)=1.183\n", text)
        self.assertIn(".option noopiter=0\n", text)
        self.assertIn("abc1234", text)


if __name__ == "__main__":
    unittest.main()
