# ----------------------------------------------------------------------------
# test_layout_figures.py    unit tests of the drawn array's figures
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import unittest

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")
sys.path.insert(0, BENCH)
import layout_figures  # noqa: E402
from layout_figures import LayoutError  # noqa: E402

CASES  = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(BENCH, "layout_figures.py")

CENTROID_LIMIT_UM = 0.1


def case(name):
    return os.path.join(CASES, name)


def case_text(name):
    with open(case(name)) as handle:
        return handle.read()


def run_script(*arguments, netlist=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist:
        environment["SIGNOFF_NETLIST"] = netlist
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, env=environment)


# ============================================================================
# Source network
# ============================================================================

class TapStrap(unittest.TestCase):
    # Channel 2 sits 2 squares of Metal1 above grid and carries 1 mA there, so
    # the channel mean is 0.5 mA x R(Metal1) above grid. The sense tap adds
    # 60 squares of Metal2 and two Via1 cuts for its own 0.5 mA.

    def setUp(self):
        self.geometry = layout_figures.read_geometry(case("tap_strap.geom"))

    def test_typical_cold(self):
        row = layout_figures.case_figures(self.geometry, "typical", 27)
        # 0.5 mA x (60 x 0.088 + 9 / 2 - 2 x 0.110) Ohm
        self.assertAlmostEqual(row["sense_offset_mv"], 4.78, places=6)
        self.assertAlmostEqual(row["rep_offset_mv"], -0.11, places=6)
        self.assertAlmostEqual(row["channel_offset_mv"], -0.22, places=6)

    def test_worst_is_high_hot(self):
        figures, _ = layout_figures.layout_figures(self.geometry)
        # 0.5 mA x 1.22 x (60 x 0.103 + 20 / 2 - 2 x 0.135) Ohm
        self.assertAlmostEqual(figures["sense_offset_mv"], 9.70510, places=4)
        self.assertAlmostEqual(figures["rep_offset_mv"], -0.16470, places=4)
        self.assertAlmostEqual(figures["channel_offset_mv"], -0.32940, places=4)

    def test_return(self):
        figures, _ = layout_figures.layout_figures(self.geometry)
        # 0.5 squares of TopMetal2 at 15 mOhm, plus 0.1647 mV over 3 mA, at 90 C
        self.assertAlmostEqual(figures["return_mohm"], 9.15 + 54.9, places=2)

    def test_low_corner(self):
        row = layout_figures.case_figures(self.geometry, "low", 27)
        # 0.5 mA x (60 x 0.073 + 5 / 2 - 2 x 0.085) Ohm
        self.assertAlmostEqual(row["sense_offset_mv"], 3.355, places=6)

    def test_hot_metal_rises_22_percent(self):
        cold = layout_figures.case_figures(self.geometry, "typical", 27)
        hot = layout_figures.case_figures(self.geometry, "typical", 90)
        self.assertAlmostEqual(hot["sense_offset_mv"] / cold["sense_offset_mv"], 1.22, places=6)

    def test_six_cases(self):
        _, table = layout_figures.layout_figures(self.geometry)
        self.assertEqual([(corner, temp) for corner, temp, _ in table],
                         [(corner, temp) for corner in ("low", "typical", "high")
                          for temp in (27, 90)])

    def test_dummy_carries_no_current(self):
        text = case_text("tap_strap.geom") + "source dummy d1 stap 1\n"
        geometry = layout_figures.parse_geometry(text)
        row = layout_figures.case_figures(geometry, "typical", 27)
        self.assertAlmostEqual(row["sense_offset_mv"], 4.78, places=6)


# ============================================================================
# Centroids
# ============================================================================

class Centroids(unittest.TestCase):

    def test_symmetric_array(self):
        geometry = layout_figures.read_geometry(case("array_symmetric.geom"))
        self.assertLess(layout_figures.centroid_figure(geometry), 1e-9)

    def test_swapped_tiles_fail(self):
        geometry = layout_figures.read_geometry(case("array_swapped.geom"))
        offsets = layout_figures.centroid_offsets(geometry)
        self.assertAlmostEqual(offsets["a"][0], 2.5)
        self.assertAlmostEqual(offsets["b"][0], -2.5)
        self.assertGreater(layout_figures.centroid_figure(geometry), CENTROID_LIMIT_UM)

    def test_dummies_not_counted(self):
        text = case_text("array_symmetric.geom").replace(
            "finger  dummy  d1       -36   10", "finger  dummy  d1       -136   10")
        geometry = layout_figures.parse_geometry(text)
        self.assertLess(layout_figures.centroid_figure(geometry), 1e-9)

    def moved(self, rep_shift, a_shift):
        # one of two rep fingers and one of eight a fingers, moved in y
        text = case_text("array_symmetric.geom")
        text = text.replace("finger  rep    rep        5   10",
                            f"finger  rep    rep        5   {10 + rep_shift}")
        text = text.replace("finger  a      a1       -26   10",
                            f"finger  a      a1       -26   {10 + a_shift}")
        return layout_figures.parse_geometry(text)

    def test_worst_group_either_order(self):
        # rep 0.4 / 2 = 0.2 um, a 0.8 / 8 = 0.1 um, then the other way round
        self.assertAlmostEqual(layout_figures.centroid_figure(self.moved(0.4, 0.8)), 0.2)
        self.assertAlmostEqual(layout_figures.centroid_figure(self.moved(0.2, 1.6)), 0.2)

    def test_sign_ignored(self):
        self.assertAlmostEqual(layout_figures.centroid_figure(self.moved(-0.4, 0.8)), 0.2)


# ============================================================================
# Worst case
# ============================================================================

class WorstSigned(unittest.TestCase):

    def test_negative_largest(self):
        self.assertEqual(layout_figures.worst_signed([0.2, -0.3]), -0.3)
        self.assertEqual(layout_figures.worst_signed([-0.3, 0.2]), -0.3)

    def test_positive_largest(self):
        self.assertEqual(layout_figures.worst_signed([-0.2, 0.3]), 0.3)
        self.assertEqual(layout_figures.worst_signed([0.3, -0.2]), 0.3)

    def test_empty(self):
        with self.assertRaises(LayoutError):
            layout_figures.worst_signed([])


# ============================================================================
# Bad records
# ============================================================================

class BadRecords(unittest.TestCase):

    def assertRefused(self, text, words):
        with self.assertRaises(LayoutError) as caught:
            layout_figures.parse_geometry(text)
        self.assertIn(words, str(caught.exception))

    def test_missing_file(self):
        with self.assertRaises(LayoutError):
            layout_figures.read_geometry(case("no_such.geom"))

    def test_garbled_number(self):
        with self.assertRaises(LayoutError) as caught:
            layout_figures.read_geometry(case("garbled.geom"))
        self.assertIn("not a number", str(caught.exception))

    def test_unknown_layer(self):
        with self.assertRaises(LayoutError) as caught:
            layout_figures.read_geometry(case("unknown_layer.geom"))
        self.assertIn("Metal9", str(caught.exception))

    def test_unreachable_node(self):
        with self.assertRaises(LayoutError) as caught:
            layout_figures.read_geometry(case("unreachable.geom"))
        self.assertIn("stap", str(caught.exception))

    def test_empty(self):
        self.assertRefused("# nothing\n", "no exit")

    def test_no_exit(self):
        self.assertRefused(case_text("tap_strap.geom").replace("exit    out", ""), "no exit")

    def test_two_exits(self):
        self.assertRefused(case_text("tap_strap.geom") + "exit grid\n", "exit records")

    def test_unknown_record(self):
        self.assertRefused(case_text("tap_strap.geom") + "strap a b Metal1 1 1\n", "unknown record")

    def test_field_count(self):
        self.assertRefused(case_text("tap_strap.geom") + "wire a grid Metal1 1\n", "fields")

    def test_unknown_group(self):
        self.assertRefused(case_text("tap_strap.geom") + "finger c c1 0 0\n", "unknown group")

    def test_via_layer_as_wire(self):
        self.assertRefused(case_text("tap_strap.geom") + "wire a grid Via1 1 1\n", "unknown metal")

    def test_fractional_cuts(self):
        self.assertRefused(case_text("tap_strap.geom") + "via a grid Via1 1.5\n", "not whole")

    def test_zero_width(self):
        self.assertRefused(case_text("tap_strap.geom") + "wire a grid Metal1 1 0\n", "positive")

    def test_shares_short_of_one(self):
        text = case_text("tap_strap.geom").replace("source  a      a2     grid       0.75",
                                                   "source  a      a2     grid       0.7")
        self.assertRefused(text, "shares of unit a2")

    def test_unit_without_fingers(self):
        self.assertRefused(case_text("tap_strap.geom") + "source a a3 grid 1\n", "no finger")

    def test_unit_without_source(self):
        self.assertRefused(case_text("tap_strap.geom") + "finger a a3 0 0\n", "no source")

    def test_unequal_channels(self):
        text = case_text("tap_strap.geom") + "finger a a3 0 0\nsource a a3 grid 1\n"
        self.assertRefused(text, "channel 1 has 3 units")

    def test_no_replica(self):
        text = "\n".join(line for line in case_text("tap_strap.geom").splitlines()
                         if " rep " not in line)
        self.assertRefused(text, "no unit in group rep")


# ============================================================================
# Device count
# ============================================================================

class DeviceCount(unittest.TestCase):

    def test_through_hierarchy(self):
        # three units of three devices, one device of its own, a commented one left out
        self.assertEqual(layout_figures.read_device_count(case("array_small.spice"),
                                                          "array_small"), 10)

    def test_one_subcircuit(self):
        self.assertEqual(layout_figures.count_mos(case_text("array_small.spice"), "unit"), 3)

    def test_no_device(self):
        with self.assertRaises(LayoutError):
            layout_figures.read_device_count(case("array_small.spice"), "bias")

    def test_missing_netlist(self):
        with self.assertRaises(LayoutError):
            layout_figures.read_device_count(case("no_such.spice"), "array_small")


# ============================================================================
# Command line
# ============================================================================

class CommandLine(unittest.TestCase):

    def test_figures_printed(self):
        result = run_script("--geom", case("tap_strap.geom"), "--cell", "array_small",
                            netlist=case("array_small.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sense_offset_mv = 9.7051", result.stdout)
        self.assertIn("mos_devices = 10", result.stdout)

    def test_no_netlist_skips_count(self):
        result = run_script("--geom", case("tap_strap.geom"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("mos_devices =", result.stdout)
        self.assertIn("mos_devices is not counted", result.stdout)

    def test_geometry_only_ignores_netlist(self):
        result = run_script("--geom", case("tap_strap.geom"), "--geometry-only",
                            netlist=case("array_small.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sense_offset_mv = 9.7051", result.stdout)
        self.assertNotIn("mos_devices", result.stdout)

    def test_count_only(self):
        result = run_script("--geom", case("no_such.geom"), "--cell", "array_small", "--count-only",
                            netlist=case("array_small.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("mos_devices = 10", result.stdout)
        self.assertNotIn("sense_offset_mv", result.stdout)

    def test_count_only_without_netlist_fails(self):
        result = run_script("--cell", "array_small", "--count-only")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("mos_devices =", result.stdout)

    def test_bad_record_exits_non_zero(self):
        for name in ("garbled.geom", "unknown_layer.geom", "unreachable.geom", "no_such.geom"):
            result = run_script("--geom", case(name))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn(" = ", result.stdout, name)

    def test_missing_netlist_exits_non_zero(self):
        result = run_script("--geom", case("tap_strap.geom"), netlist=case("no_such.spice"))
        self.assertNotEqual(result.returncode, 0)

    def test_netlist_without_devices_exits_non_zero(self):
        result = run_script("--geom", case("tap_strap.geom"), "--cell", "bias",
                            netlist=case("array_small.spice"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
