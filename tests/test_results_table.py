# ----------------------------------------------------------------------------
# test_results_table.py    unit tests of the results table script
# ----------------------------------------------------------------------------
import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402

CASES   = os.path.join(os.path.dirname(__file__), "cases", "results")
CONFIG  = "tests/cases/results/small.toml"
PENDING = os.path.join(CASES, "pending")


def results(reports="reports"):
    pending = results_table.read_pending(PENDING)
    report = os.path.join(CASES, reports, "small", "report.json")
    return results_table.config_results(CONFIG, report, pending)


def by_name(config):
    return {row["name"]: row for row in config["rows"]}


def quiet_main(arguments):
    with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
        return results_table.main(arguments)


# ============================================================================
# Rows
# ============================================================================
class Rows(unittest.TestCase):

    def test_every_row_in_order(self):
        names = [row["name"] for row in results()["rows"]]
        self.assertEqual(names, ["current", "margin", "untrimmed", "model_match",
                                 "regulation", "centroid", "code"])

    def test_met_row(self):
        row = by_name(results())["current"]
        self.assertEqual(row["status"], "met")
        self.assertEqual(row["worst"], 23.576)
        self.assertEqual(row["at"], "ss_cold")
        self.assertEqual(row["range"], "23.576 to 24.148")
        self.assertEqual(row["limit"], "22.8 to 25.2 mA")
        self.assertEqual(row["netlist"], "extracted array")
        self.assertTrue(row["locked"])

    def test_one_sided_limits(self):
        rows = by_name(results())
        self.assertEqual(rows["margin"]["limit"], "at least 45 deg")
        self.assertEqual(rows["regulation"]["limit"], "at most 1%")
        self.assertEqual(rows["code"]["limit"], "1 to 30")

    def test_missing_figure_is_not_run(self):
        # the item passes, but the run gave no figure
        row = by_name(results())["model_match"]
        self.assertEqual(row["status"], "not run, pending: the model is not built yet")
        self.assertIsNone(row["worst"])
        self.assertEqual(results_table.figure_text(row), "not run")
        self.assertEqual(row["netlist"], "model against extracted array")

    def test_failed_rows(self):
        rows = by_name(results())
        self.assertEqual(rows["regulation"]["status"], "missed")
        self.assertEqual(rows["code"]["status"],
                         "pending: the trim search stops on a rail at ss_cold")

    def stretch_from_note(self, note):
        # signoff gives a stretch row only as a note of the spec check
        with open(os.path.join(CASES, "reports", "small", "report.json")) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        spec["items"] = [item for item in spec["items"] if item["name"] != "untrimmed"]
        spec["figures"].pop("spec.untrimmed")
        report["figures"].pop("spec.untrimmed")
        spec["notes"] = [note]
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "small", "spec"))
            shutil.copy(os.path.join(CASES, "reports", "small", "spec", "values.csv"),
                        os.path.join(folder, "small", "spec", "values.csv"))
            with open(os.path.join(folder, "small", "report.json"), "w") as handle:
                json.dump(report, handle)
            pending = results_table.read_pending(PENDING)
            config = results_table.config_results(
                CONFIG, os.path.join(folder, "small", "report.json"), pending)
        return by_name(config)["untrimmed"]

    def test_stretch_row_from_note(self):
        row = self.stretch_from_note("stretch row untrimmed, measured on the schematic: "
                                     "0.549 mA (no limit) at ff_hot; 3 values from 0.458 to 0.549")
        self.assertEqual(row["status"], "reported")
        self.assertEqual(row["worst"], 0.549)
        self.assertEqual(row["at"], "ff_hot")

    def test_stretch_row_missed_in_note(self):
        row = self.stretch_from_note("stretch row untrimmed, missed on the schematic: "
                                     "0.458 mA (at least 0.5) at ss_cold; 3 values from 0.458 to 0.549")
        self.assertEqual(row["status"], "missed, stretch")
        self.assertEqual(row["worst"], 0.458)
        self.assertEqual(row["at"], "ss_cold")

    def test_stretch_note_without_number_fails(self):
        with self.assertRaises(results_table.TableError):
            self.stretch_from_note("stretch row untrimmed, met on the schematic: "
                                   "none mA (at most 1) at tt")

    def test_reported_row_without_limits(self):
        row = by_name(results())["untrimmed"]
        self.assertEqual(row["status"], "reported")
        self.assertEqual(row["limit"], "none, reported")
        self.assertEqual(row["at"], "ff_hot")
        self.assertTrue(row["stretch"])

    def test_own_rows(self):
        row = by_name(results())["centroid"]
        self.assertFalse(row["locked"])
        self.assertEqual(row["netlist"], "drawn layout")
        self.assertEqual(row["at"], "tt")

    def test_range_either_order(self):
        source = os.path.join(CASES, "reports")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(source, os.path.join(folder, "reports"))
            path = os.path.join(folder, "reports", "small", "spec", "values.csv")
            with open(path) as handle:
                lines = handle.read().splitlines()
            with open(path, "w") as handle:
                handle.write("\n".join([lines[0]] + lines[:0:-1]) + "\n")
            pending = results_table.read_pending(PENDING)
            config = results_table.config_results(
                CONFIG, os.path.join(folder, "reports", "small", "report.json"), pending)
        rows = by_name(config)
        self.assertEqual(rows["current"]["range"], "23.576 to 24.148")
        self.assertEqual(rows["regulation"]["range"], "0.5 to 1.2")

    def test_pending_keys(self):
        entries = [("small:spec:code", "rail"), ("array:lvs", "ports"), ("other:*", "all")]
        self.assertEqual(results_table.pending_reason(entries, "small:spec:code"), "rail")
        self.assertIsNone(results_table.pending_reason(entries, "small:spec:current"))
        self.assertEqual(results_table.pending_reason(entries, "array:lvs"), "ports")
        self.assertEqual(results_table.pending_reason(entries, "other:spec:x"), "all")
        self.assertEqual(results_table.pending_reason([("small:spec", "open")],
                                                      "small:spec:code"), "open")

    def test_flow_rows_at_flow_corners(self):
        # signoff runs the flow bench at tt, the flow times slow and fast
        rows = [("setup", "tmc_flow.setup_slack_ns", 48.18),
                ("hold", "tmc_flow.hold_slack_ns", 0.17),
                ("routing", "tmc_flow.route_violations", 0)]
        with tempfile.TemporaryDirectory() as folder:
            config = os.path.join(folder, "flow.toml")
            with open(config, "w") as handle:
                handle.write('kind = "models"\n')
                for name, figure, _ in rows:
                    handle.write(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nmin = 0\n')
            os.makedirs(os.path.join(folder, "flow", "spec"))
            with open(os.path.join(folder, "flow", "spec", "values.csv"), "w") as handle:
                handle.write("row,where,value\n")
                handle.writelines(f"{name},tt,{value}\n" for name, _, value in rows)
            items = [{"name": name, "status": "pass", "text": f"{value} (at least 0) at tt"}
                     for name, _, value in rows]
            report = {"name": "flow", "verdict": "PASS", "not_run": [],
                      "figures": {f"spec.{name}": value for name, _, value in rows},
                      "checks": {"spec": {"status": "pass", "items": items}}}
            path = os.path.join(folder, "flow", "report.json")
            with open(path, "w") as handle:
                json.dump(report, handle)
            found = by_name(results_table.config_results(config, path, []))
        self.assertEqual(found["setup"]["at"], "slow and fast")
        self.assertEqual(found["hold"]["at"], "slow and fast")
        self.assertEqual(found["routing"]["at"], "tt")
        self.assertEqual(found["setup"]["worst"], 48.18)

    def test_every_tag_has_words(self):
        self.assertEqual(set(results_table.NETLIST.values()), set(results_table.TAG_WORDS))


# ============================================================================
# Bad input
# ============================================================================
class BadInput(unittest.TestCase):

    def test_garbled_report_fails(self):
        with self.assertRaises(results_table.TableError):
            results("garbled")

    def test_figure_not_a_number_fails(self):
        with self.assertRaises(results_table.TableError):
            results("string_figure")

    def test_report_of_another_configuration_fails(self):
        with self.assertRaises(results_table.TableError):
            results("renamed")

    def test_missing_report_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            code = quiet_main(["--commit", "0000000", "--date", "2026-01-01",
                               "--config", CONFIG, "--pending", PENDING,
                               "--reports", folder, "--rst", os.path.join(folder, "x.rst")])
            self.assertEqual(code, 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "x.rst")))

    def test_unknown_bench_fails(self):
        with self.assertRaises(results_table.TableError):
            results_table.netlist_of({"name": "new", "figure": "newbench.value"})


# ============================================================================
# Outputs
# ============================================================================
class Outputs(unittest.TestCase):

    def arguments(self, folder):
        return ["--commit", "abc1234", "--date", "2026-12-23", "--config", CONFIG,
                "--pending", PENDING, "--reports", os.path.join(CASES, "reports"),
                "--rst", os.path.join(folder, "table.rst")]

    def test_rst_names_script_and_run(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(quiet_main(self.arguments(folder)), 0)
            with open(os.path.join(folder, "table.rst")) as handle:
                text = handle.read()
        head = text.splitlines()[:4]
        self.assertIn("generated by doc/results_table.py", head[1])
        self.assertIn("commit abc1234 on 2026-12-23", head[3])
        self.assertIn("small FAIL", head[3])
        self.assertIn("not run, pending: the model is not built yet", text)

    def test_readme_section_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = os.path.join(folder, "README.md")
            shutil.copy(os.path.join(CASES, "readme_markers.md"), readme)
            self.assertEqual(quiet_main(self.arguments(folder) + ["--readme", readme]), 0)
            with open(readme) as handle:
                text = handle.read()
        self.assertNotIn("old table", text)
        self.assertIn("| current | 22.8 to 25.2 mA | 23.576 mA (range 23.576 to 24.148) "
                      "| ss_cold | extracted array | met |", text)
        self.assertIn("| model_match | -1 to 1% | not run |", text)
        self.assertTrue(text.rstrip().endswith("Text after the section."))
        self.assertEqual(text.count(results_table.BEGIN), 1)

    def test_readme_without_markers_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = os.path.join(folder, "README.md")
            shutil.copy(os.path.join(CASES, "readme_no_markers.md"), readme)
            self.assertEqual(quiet_main(self.arguments(folder) + ["--readme", readme]), 1)
            with open(readme) as handle:
                self.assertIn("old table", handle.read())


if __name__ == "__main__":
    unittest.main()
