# ----------------------------------------------------------------------------
# test_tmc_bench.py    unit tests of the controller bench and reset test
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import tmc_bench  # noqa: E402
import tmc_reset  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LIBERTY = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                       "sg13g2_stdcell_typ_1p20V_25C.lib")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ============================================================================
# Bench output
# ============================================================================
class BenchOutput(unittest.TestCase):

    def test_clean_run(self):
        self.assertEqual(tmc_bench.failures(case("tmc_bench_clean.log")), (0, []))

    def test_swapped_selects_counted(self):
        count, messages = tmc_bench.failures(case("tmc_bench_swapped.log"))
        self.assertEqual(count, 4)
        self.assertTrue(messages[0].startswith("SET selects: SET wants"))

    def test_run_cut_before_end_fails(self):
        lines = case("tmc_bench_clean.log").splitlines()
        cut = "\n".join(lines[:len(lines) // 2]) + "\n"
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(cut)

    def test_missing_output_fails(self):
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures("")

    def test_dropped_check_fails(self):
        text = case("tmc_bench_clean.log").replace(
            "tmc_bench: pass GATE selects\n", "")
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(text)

    def test_fewer_checks_than_expected_fails(self):
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(case("tmc_bench_clean.log"), expected=tmc_bench.CHECKS + 1)

    def test_garbled_last_line_fails(self):
        text = case("tmc_bench_clean.log").replace(
            "done checks 64 failures 0", "done checks 64 failures none")
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(text)

    def test_missing_parameter_file_exits_non_zero(self):
        self.assertNotEqual(
            tmc_bench.main(["--rtl-only", "--params", os.path.join(CASES, "no_such_params.txt")]),
            0)


# ============================================================================
# Reset test output
# ============================================================================
RESET_CLEAN = """reset_test: before x x x
reset_test: output sel_rep 0
reset_test: output sel_set 0
reset_test: output sel_gate 0
reset_test: done 3
"""


class ResetOutput(unittest.TestCase):

    def test_all_reset(self):
        self.assertEqual(tmc_reset.unknown_outputs(RESET_CLEAN), [])

    def test_unknown_and_floating_counted(self):
        text = RESET_CLEAN.replace("sel_set 0", "sel_set x").replace("sel_gate 0", "sel_gate z")
        self.assertEqual(tmc_reset.unknown_outputs(text), ["sel_set", "sel_gate"])

    def test_missing_output_fails(self):
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs("")
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(RESET_CLEAN.replace("reset_test: output sel_set 0\n", ""))

    def test_cut_before_end_fails(self):
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(RESET_CLEAN.replace("reset_test: done 3\n", ""))

    def test_garbled_value_fails(self):
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(RESET_CLEAN.replace("sel_rep 0", "sel_rep ?"))


# ============================================================================
# Reset test in Icarus
# ============================================================================
class ResetRun(unittest.TestCase):

    def test_output_outside_reset_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            unknown = tmc_reset.run(os.path.join(CASES, "tmc_unreset.sv"), folder,
                                    "unreset", gates=False)
        self.assertEqual(unknown, ["sel_gate"])

    def test_output_outside_reset_counted_in_gates(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "unreset.v")
            environment = dict(os.environ,
                               TMC_LIBERTY=os.path.join(os.environ["PDK_ROOT"], LIBERTY),
                               TMC_SOURCE=os.path.join(CASES, "tmc_unreset.sv"),
                               TMC_NETLIST=netlist)
            subprocess.run(["yosys", "-q", "-c", os.path.join(ROOT, "flow", "synth_tmc.tcl")],
                           env=environment, cwd=folder, check=True, capture_output=True)
            unknown = tmc_reset.run(netlist, folder, "unreset_gates", gates=True)
        self.assertEqual(unknown, ["sel_gate"])

    def test_controller_rtl_all_reset(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(tmc_reset.run(tmc_reset.RTL, folder, "rtl", gates=False), [])

    def test_missing_design_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(tmc_reset.ResetError):
                tmc_reset.run(os.path.join(folder, "none.sv"), folder, "none", gates=False)


if __name__ == "__main__":
    unittest.main()
