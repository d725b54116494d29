# ----------------------------------------------------------------------------
# test_tmc_flow.py    unit tests of the controller flow's report reader
# ----------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import tmc_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(CASES, "tmc_params.txt")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def min_paths(report):
    """The report's min section split into its two paths."""
    body = tmc_flow.section(report, "report_checks -path_delay min")
    start = body.index("Startpoint:")
    second = body.index("Startpoint:", start + 1)
    return body, body[start:second], body[second:]


class Slack(unittest.TestCase):

    def test_known_answer(self):
        report = case("tmc_finish.rpt")
        self.assertAlmostEqual(tmc_flow.setup_slack(report), 48.18, places=6)
        self.assertAlmostEqual(tmc_flow.hold_slack(report), 0.17, places=6)

    def test_hold_least_in_both_orders(self):
        report = case("tmc_finish.rpt")
        body, first, second = min_paths(report)
        swapped = report.replace(body, second + first)
        self.assertAlmostEqual(tmc_flow.hold_slack(swapped), 0.17, places=6)
        larger = report.replace("0.17   slack (MET)", "0.45   slack (MET)")
        self.assertAlmostEqual(tmc_flow.hold_slack(larger), 0.29, places=6)

    def test_negative_slacks_keep_their_sign(self):
        report = case("tmc_finish.rpt")
        report = report.replace("worst slack max 48.18", "worst slack max -1.25")
        report = report.replace("0.17   slack (MET)", "-0.04   slack (VIOLATED)")
        self.assertAlmostEqual(tmc_flow.setup_slack(report), -1.25, places=6)
        self.assertAlmostEqual(tmc_flow.hold_slack(report), -0.04, places=6)

    def test_missing_section_fails(self):
        report = case("tmc_finish.rpt").replace("finish report_worst_slack", "finish report_other")
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.setup_slack(report)

    def test_garbled_setup_fails(self):
        report = case("tmc_finish.rpt").replace("worst slack max 48.18", "worst slack max n/a")
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.setup_slack(report)

    def test_path_without_slack_fails(self):
        report = case("tmc_finish.rpt").replace("0.17   slack (MET)", "")
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.hold_slack(report)

    def test_empty_report_fails(self):
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.setup_slack("")
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.hold_slack("")


class Routing(unittest.TestCase):

    def test_clean_route_reads_last_pass(self):
        self.assertEqual(tmc_flow.route_violations(case("tmc_route.log"), ""), 0)

    def test_unfinished_route_counts(self):
        count = tmc_flow.route_violations(case("tmc_route_unfinished.log"),
                                          case("tmc_route_drc.rpt"))
        self.assertEqual(count, 51)

    def test_log_and_report_disagree_fails(self):
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.route_violations(case("tmc_route.log"), case("tmc_route_drc.rpt"))
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.route_violations(case("tmc_route_unfinished.log"), "")

    def test_log_without_count_fails(self):
        log = case("tmc_route.log").replace("DRT-0199", "DRT-0000")
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.route_violations(log, "")

    def test_garbled_count_fails(self):
        log = case("tmc_route.log").replace("Number of violations = 0.",
                                            "Number of violations = many.")
        with self.assertRaises(tmc_flow.FlowError):
            tmc_flow.route_violations(log, "")


class Reports(unittest.TestCase):

    def test_missing_reports_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(tmc_flow.FlowError):
                tmc_flow.figures(folder)

    def test_reports_only_without_run_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(tmc_flow.main(["--work", folder, "--reports-only"]), 0)


# ============================================================================
# Routed netlist in the bench and the reset test
# ============================================================================
def place_netlist(work, source):
    folder = os.path.join(work, "results", tmc_flow.PLATFORM, tmc_flow.DESIGN, tmc_flow.VARIANT)
    os.makedirs(folder)
    shutil.copy(source, os.path.join(folder, "6_final.v"))


class Routed(unittest.TestCase):

    def test_good_netlist_passes(self):
        with tempfile.TemporaryDirectory() as work:
            place_netlist(work, os.path.join(ROOT, "rtl", "valsink_tmc.sv"))
            failed, messages, unknown = tmc_flow.routed_checks(work, PARAMS)
        self.assertEqual((failed, messages, unknown), (0, [], []))

    def test_pok_ignored_fails_both(self):
        with tempfile.TemporaryDirectory() as work:
            place_netlist(work, os.path.join(CASES, "tmc_pok_ignored.sv"))
            failed, messages, unknown = tmc_flow.routed_checks(work, PARAMS)
        self.assertGreater(failed, 0)
        self.assertIn("pok reset sel_rep", unknown)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(tmc_flow.FlowError):
                tmc_flow.routed_checks(work, PARAMS)


if __name__ == "__main__":
    unittest.main()
