# ----------------------------------------------------------------------------
# test_unit_sigma.py    unit sigma arithmetic and output parsing
# ----------------------------------------------------------------------------
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import unit_sigma  # noqa: E402


class Arithmetic(unittest.TestCase):
    def test_channel_unit_sigma(self):
        # 48 units a channel: sqrt(2/48) = 0.2041
        self.assertAlmostEqual(unit_sigma.channel_unit_sigma(0.2041241), 1.0, places=5)
        self.assertAlmostEqual(unit_sigma.channel_unit_sigma(0.1, units=2), 0.1, places=9)

    def test_replica_unit_sigma(self):
        self.assertAlmostEqual(unit_sigma.replica_unit_sigma(math.sqrt(1 + 1 / 96)), 1.0, places=9)

    def test_sigma_error(self):
        self.assertAlmostEqual(unit_sigma.sigma_error(30), 0.1313, places=4)
        with self.assertRaises(unit_sigma.SigmaError):
            unit_sigma.sigma_error(1)

    def test_figures_signs(self):
        # channel 1 higher: positive mismatch; replica low: negative error
        mismatch, replica, sense = unit_sigma.figures([(0.0242, 0.0238, 0.49e-3, 0.51e-3)])
        self.assertAlmostEqual(mismatch[0], 400 / 240, places=9)
        self.assertAlmostEqual(replica[0], (48 * 0.49e-3 / 0.024 - 1) * 100, places=9)
        self.assertLess(replica[0], 0)
        self.assertGreater(sense[0], 0)
        mismatch, _, _ = unit_sigma.figures([(0.0238, 0.0242, 0.5e-3, 0.5e-3)])
        self.assertAlmostEqual(mismatch[0], -400 / 240, places=9)

    def test_figures_nonsense_fails(self):
        with self.assertRaises(unit_sigma.SigmaError):
            unit_sigma.figures([(0.024, float("nan"), 0.5e-3, 0.5e-3)])
        with self.assertRaises(unit_sigma.SigmaError):
            unit_sigma.figures([(0.024, 0.024, -0.5e-3, 0.5e-3)])


class Parsing(unittest.TestCase):
    GOOD = "i_led1 = -2.4e-02\ni_led2 = -2.41e-02\ni_rd = -5e-04\ni_sd = -5.1e-04\n"

    def test_parse(self):
        self.assertEqual(unit_sigma.parse(self.GOOD), (2.4e-02, 2.41e-02, 5e-04, 5.1e-04))

    def test_missing_current_fails(self):
        with self.assertRaises(unit_sigma.SigmaError):
            unit_sigma.parse(self.GOOD.replace("i_rd = -5e-04\n", ""))

    def test_garbled_current_fails(self):
        with self.assertRaises(unit_sigma.SigmaError):
            unit_sigma.parse(self.GOOD.replace("-5e-04", "-5e-0x4"))

    def test_repeated_current_fails(self):
        with self.assertRaises(unit_sigma.SigmaError):
            unit_sigma.parse(self.GOOD + "i_sd = -5.1e-04\n")


if __name__ == "__main__":
    unittest.main()
