# ----------------------------------------------------------------------------
# test_crossings.py    unit tests of the crossings log reader
# ----------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "crossings"))
import run_crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_lines(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read().splitlines()


def folder_with(log_name, target="run.log"):
    folder = tempfile.mkdtemp()
    run_folder = os.path.join(folder, "spec", "bench", "corner")
    os.makedirs(run_folder)
    shutil.copy(os.path.join(CASES, log_name), os.path.join(run_folder, target))
    return folder


class Figures(unittest.TestCase):

    def test_known_values_in_order(self):
        found = run_crossings.figures(case_lines("crossings_clean.log"))
        self.assertEqual([name for name, _ in found], ["pin_low_v", "ugf_hz", "iled_ma"])
        self.assertAlmostEqual(found[0][1], 0.686045)
        self.assertAlmostEqual(found[1][1], 6.7145e5)
        self.assertAlmostEqual(found[2][1], 23.9769)

    def test_negative_and_exponent(self):
        found = run_crossings.figures(["offset_pct = -2.01943E-12", "gap_ns = -1.6481"])
        self.assertEqual(found, [("offset_pct", -2.01943e-12), ("gap_ns", -1.6481)])

    def test_clean_log_has_no_trap(self):
        self.assertEqual(run_crossings.traps(case_lines("crossings_clean.log")), [])

    def test_every_trap_found_once(self):
        found = run_crossings.traps(case_lines("crossings_trapped.log"))
        self.assertEqual(len(found), 4)
        self.assertIn("Note: Transient op started", found)
        self.assertIn("Unable to determine the value", found)


class Collect(unittest.TestCase):

    def test_clean_run(self):
        folder = folder_with("crossings_clean.log")
        try:
            values, problems = run_crossings.collect(folder)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(problems, [])
        self.assertEqual(len(values), 3)

    def test_trapped_run_fails_with_nan(self):
        folder = folder_with("crossings_trapped.log")
        try:
            _, problems = run_crossings.collect(folder)
        finally:
            shutil.rmtree(folder)
        self.assertIn("pm_deg = nan", problems)
        self.assertGreaterEqual(len(problems), 5)

    def test_missing_run_log_fails(self):
        folder = folder_with("crossings_clean.log", target="post.log")
        try:
            with self.assertRaises(run_crossings.CrossingError):
                run_crossings.collect(folder)
        finally:
            shutil.rmtree(folder)

    def test_log_without_figures_fails(self):
        folder = folder_with("crossings_empty.log")
        try:
            _, problems = run_crossings.collect(folder)
        finally:
            shutil.rmtree(folder)
        self.assertIn("no figure printed", problems)

    def test_garbled_figure_fails(self):
        folder = folder_with("garbled_trim_output.txt")
        try:
            values, problems = run_crossings.collect(folder)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(values[0], ("channel1_0", 24.0))
        self.assertTrue(math.isnan(values[1][1]))
        self.assertIn("channel2_0 = nan", problems)


class Table(unittest.TestCase):

    def test_values_by_crossing(self):
        results = [
            {"bench": "stb", "corner": "ss_bcs", "values": [("pm_deg", 81.2), ("pm_deg", 90.5)],
             "problems": []},
            {"bench": "stb", "corner": "ff_wcs", "values": [("pm_deg", 70.0)],
             "problems": ["Note: Transient op started"]},
        ]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.rst")
            run_crossings.write_table(path, results, ["ss_bcs", "ff_wcs"])
            with open(path) as handle:
                text = handle.read()
        lines = text.splitlines()
        self.assertIn("81.2 / 90.5", text)
        pm_line = [line for line in lines if "pm_deg" in line][0]
        self.assertLess(pm_line.index("81.2"), pm_line.index("70"))
        status_line = [line for line in lines if "status" in line][0]
        self.assertTrue(status_line.rstrip().endswith("FAIL"))


if __name__ == "__main__":
    unittest.main()
