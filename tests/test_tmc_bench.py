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
        self.assertEqual(tmc_bench.failures(case("tmc_bench_pass.log")), (0, []))

    def test_swapped_selects_counted(self):
        count, messages = tmc_bench.failures(case("tmc_bench_swapped_selects.log"))
        self.assertEqual(count, 8)
        self.assertTrue(messages[0].startswith("SET selects: SET wants"))
        self.assertTrue(messages[4].startswith("ATEST at the tap in SET"))

    def test_run_cut_before_end_fails(self):
        lines = case("tmc_bench_pass.log").splitlines()
        cut = "\n".join(lines[:len(lines) // 2]) + "\n"
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(cut)

    def test_missing_output_fails(self):
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures("")

    def test_dropped_check_fails(self):
        text = case("tmc_bench_pass.log").replace(
            "tmc_bench: pass GATE selects\n", "")
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(text)

    def test_fewer_checks_than_expected_fails(self):
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(case("tmc_bench_pass.log"), expected=tmc_bench.CHECKS + 1)

    def test_garbled_last_line_fails(self):
        text = case("tmc_bench_pass.log").replace(
            "done checks 74 failures 0", "done checks 74 failures none")
        with self.assertRaises(tmc_bench.BenchError):
            tmc_bench.failures(text)

    def test_missing_parameter_file_exits_non_zero(self):
        self.assertNotEqual(
            tmc_bench.main(["--rtl-only", "--params", os.path.join(CASES, "no_such_params.txt")]),
            0)


# ============================================================================
# Reset test output
# ============================================================================
def reset_output(unknown=()):
    """Reset test lines with every sample 0, or x for the samples named."""
    lines = ["reset_test: before xxx xxx"]
    for source, step, name in tmc_reset.SAMPLES:
        value = "x" if f"{source} {step} {name}" in unknown else "0"
        lines.append(f"reset_test: output {source} {step} {name} {value}")
    lines.append(f"reset_test: done {len(tmc_reset.SAMPLES)}")
    return "\n".join(lines) + "\n"


RESET_CLEAN = reset_output()


class ResetOutput(unittest.TestCase):

    def test_all_reset(self):
        self.assertEqual(tmc_reset.unknown_outputs(RESET_CLEAN), [])

    def test_unknown_and_floating_counted(self):
        text = RESET_CLEAN.replace("rst_n reset sel_set 0", "rst_n reset sel_set x")
        text = text.replace("pok edge4 sel_gate 0", "pok edge4 sel_gate z")
        self.assertEqual(tmc_reset.unknown_outputs(text),
                         ["rst_n reset sel_set", "pok edge4 sel_gate"])

    def test_every_step_counted(self):
        unknown = ["rst_n edge2 sel_rep", "pok reset sel_rep", "pok edge3 sel_set"]
        self.assertEqual(sorted(tmc_reset.unknown_outputs(reset_output(unknown))),
                         sorted(unknown))

    def test_sample_printed_twice_fails(self):
        text = RESET_CLEAN.replace("reset_test: done",
                                   "reset_test: output pok edge1 sel_rep 0\nreset_test: done")
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(text)

    def test_unknown_step_fails(self):
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(RESET_CLEAN.replace("pok edge4 sel_rep", "pok edge5 sel_rep"))

    def test_missing_output_fails(self):
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs("")
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(RESET_CLEAN.replace("reset_test: output rst_n edge3 sel_set 0\n", ""))

    def test_cut_before_end_fails(self):
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(RESET_CLEAN.replace("reset_test: done 30\n", ""))

    def test_garbled_value_fails(self):
        with self.assertRaises(tmc_reset.ResetError):
            tmc_reset.unknown_outputs(RESET_CLEAN.replace("pok edge1 sel_rep 0", "pok edge1 sel_rep ?"))


# ============================================================================
# Reset test in Icarus
# ============================================================================
UNRESET = ["rst_n reset sel_gate", "pok reset sel_gate"]


class ResetRun(unittest.TestCase):

    def test_output_outside_reset_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            unknown = tmc_reset.run(os.path.join(CASES, "tmc_unreset_pok.sv"), folder,
                                    "unreset", gates=False)
        self.assertEqual(unknown, UNRESET)

    def test_pok_ignored_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            unknown = tmc_reset.run(os.path.join(CASES, "tmc_pok_ignored.sv"), folder,
                                    "pok_ignored", gates=False)
        self.assertEqual(unknown, [f"pok {step} {name}" for step in ("reset", "edge1", "edge2")
                                   for name in tmc_reset.OUTPUTS])

    def test_output_outside_reset_counted_in_gates(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "unreset.v")
            environment = dict(os.environ,
                               TMC_LIBERTY=os.path.join(os.environ["PDK_ROOT"], LIBERTY),
                               TMC_SOURCE=os.path.join(CASES, "tmc_unreset_pok.sv"),
                               TMC_NETLIST=netlist)
            subprocess.run(["yosys", "-q", "-c", os.path.join(ROOT, "flow", "synth_tmc.tcl")],
                           env=environment, cwd=folder, check=True, capture_output=True)
            unknown = tmc_reset.run(netlist, folder, "unreset_gates", gates=True)
        self.assertEqual(unknown, UNRESET)

    def test_controller_rtl_all_reset(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(tmc_reset.run(tmc_reset.RTL, folder, "rtl", gates=False), [])

    def test_missing_design_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(tmc_reset.ResetError):
                tmc_reset.run(os.path.join(folder, "none.sv"), folder, "none", gates=False)


if __name__ == "__main__":
    unittest.main()
