import json
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"


def table_rows(text):
    """The cells of each table line by its first cell."""
    found = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| row "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            found.setdefault(cells[0], cells)
    return found


def prepare(test):
    test.folder = pathlib.Path(tempfile.mkdtemp())
    test.build = test.folder / "build"
    shutil.copytree(CASE, test.build)
    test.records = test.build / "records"
    for image, _ in datasheet.PLOTS:
        (test.folder / image).write_bytes(b"")


def arguments(test, run="a test run"):
    return ["--run", run, "--build", str(test.build), "--records", str(test.records), "--out", str(test.folder / "datasheet.md")]


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        prepare(self)
        self.out = self.folder / "datasheet.md"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self):
        datasheet.main(arguments(self))
        return self.out.read_text()

    def test_rows_by_corner_and_source(self):
        text = self.write()
        rows = table_rows(text)
        corners = {corner: 4 + place for place, corner in enumerate(datasheet.CORNERS)}
        self.assertEqual(rows["walk"][corners["tt"]], "1.235")
        self.assertEqual(rows["walk"][corners["slow_hot"]], "0.7834")
        self.assertEqual(rows["walk"][corners["slow_cold"]], "")
        self.assertEqual(rows["walk"][-2], "schematic, comparator extracted")
        self.assertEqual(rows["walk"][-1], "met")
        self.assertEqual(rows["jitter"][-1], "not met")
        self.assertEqual(rows["core_walk_budget"][-2], "extracted")
        self.assertEqual(rows["tac_inl"][-2], "schematic")
        self.assertEqual(rows["model_agreement"][-2], "model")
        self.assertEqual(rows["logic_bench"][-2], "RTL in Icarus")
        self.assertEqual(rows["enc"][-2], "not measured")
        self.assertEqual(rows["threshold"][corners["tt"]], "-0.0221 to 0.111 (3 samples)")
        self.assertIn("a test run", text)
        self.assertIn("SIGNOFF OPEN", text)
        self.assertIn("SIGNOFF PASS", text)

    def test_power_down_rows_name_the_stop_edge(self):
        rows = table_rows(self.write())
        for name in ("powerdown_current", "powerdown_corners"):
            self.assertTrue(rows[name][1].endswith("(STOP at 25 MHz with 0.5 ns rise and fall)"), rows[name][1])
        self.assertNotIn("STOP at 25 MHz", rows["walk"][1])

    def test_tac_section(self):
        text = self.write()
        self.assertIn("## TAC", text)
        rows = table_rows(text)
        self.assertEqual(rows["tac_core_inl"][4], "0.055")
        self.assertEqual(rows["tac_core_inl"][-2], "extracted")

    def test_tac_schematic_against_extraction(self):
        rows = table_rows(self.write().split("## Walk with test pulses")[0])
        self.assertEqual(rows["slow_cold"][1:5], ["10.94", "10.87", "0.032", "0.036"])
        self.assertEqual(rows["fast_hot"][1:5], ["18.81", "18.66", "0.289", "0.272"])

    def test_test_pulse_walk(self):
        text = self.write()
        line = next(line for line in text.splitlines() if line.startswith("| tt | 1.24 |"))
        self.assertEqual([cell.strip() for cell in line.strip("|").split("|")], ["tt", "1.24", "1.31", "yes"])
        line = next(line for line in text.splitlines() if line.startswith("| fast_hot |  | "))
        self.assertTrue(line.endswith("| 1.20 | no |"))

    def test_model_records(self):
        text = self.write()
        rows = table_rows(text.split("## Model records")[1])
        # walk spreads with the smallest charge late at slow_cold and early at fast_hot
        self.assertEqual(rows["tt"][1:], ["1.20", "0.210", "1.5 to 40.5", "1000", "-0.15 to +0.15"])
        self.assertEqual(rows["slow_cold"][1], "3.26")
        self.assertEqual(rows["fast_hot"][1], "0.80")
        self.assertIn("make model 2026-12-22 1a2b3c4", text)
        for image, _ in datasheet.PLOTS:
            self.assertIn(f"]({image})", text)

    def test_samples_in_both_orders(self):
        rising = [(-0.13, "schematic"), (0.05, "schematic"), (0.2, "schematic")]
        for order in (rising, rising[::-1]):
            self.assertEqual(datasheet.corner_cell(order), "-0.13 to 0.2 (3 samples)")

    def test_model_bench_is_model_whatever_signoff_says(self):
        values = self.build / "giro-cross" / "spec" / "values.csv"
        values.write_text(values.read_text().replace("model_agreement,tt,0.31,ns,schematic", "model_agreement,tt,0.31,ns,extracted"))
        self.assertEqual(table_rows(self.write())["model_agreement"][-2], "model")


class BadInput(unittest.TestCase):
    def setUp(self):
        prepare(self)
        self.values = self.build / "giro-cross" / "spec" / "values.csv"
        self.report = self.build / "giro-cross" / "report.json"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fails(self, run="a test run"):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.main(arguments(self, run))
        self.assertFalse((self.folder / "datasheet.md").exists())

    def test_missing_report(self):
        self.report.unlink()
        self.fails()

    def test_missing_values(self):
        (self.build / "comparator" / "spec" / "values.csv").unlink()
        self.fails()

    def test_partial_run(self):
        report = json.loads(self.report.read_text())
        report["verdict"] = "PARTIAL"
        self.report.write_text(json.dumps(report))
        self.fails()

    def test_garbled_report(self):
        self.report.write_text('{"verdict": "OPEN", "checks": ')
        self.fails()

    def test_garbled_value(self):
        self.values.write_text(self.values.read_text().replace("0.78340", "0.78.340"))
        self.fails()

    def test_unknown_corner(self):
        self.values.write_text(self.values.read_text().replace("walk,slow_hot", "walk,nokit_corner"))
        self.fails()

    def test_missing_column(self):
        self.values.write_text(self.values.read_text().replace("row,where,value,unit,netlist", "row,where,value,unit"))
        self.fails()

    def test_row_not_in_configuration(self):
        self.values.write_text(self.values.read_text() + "no_such_row,tt,1,,schematic\n")
        self.fails()

    def test_bench_without_netlists(self):
        shutil.rmtree(self.build / "giro-cross" / "spec" / "tac")
        self.fails()

    def test_missing_record(self):
        (self.records / "model_tac.csv").unlink()
        self.fails()

    def test_garbled_record(self):
        path = self.records / "model_walk.csv"
        path.write_text(path.read_text().replace(",5,310.2", ",5,310..2"))
        self.fails()

    def test_records_of_two_runs(self):
        path = self.records / "model_residual.csv"
        path.write_text(path.read_text().replace("1a2b3c4,-0.15", "9f8e7d6,-0.15", 1))
        self.fails()

    def test_record_missing_a_corner(self):
        path = self.records / "model_stop_phase.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("slow_hot")))
        self.fails()

    def test_missing_tac_schematic_run(self):
        (self.build / "tac_schematic" / "spec" / "tac" / "slow_hot" / "run.log").unlink()
        self.fails()

    def test_garbled_tac_figure(self):
        (self.build / "giro-cross" / "spec" / "tac" / "tt" / "run.log").write_text("inl_pct = 0.05\ngain_mv_ns = x\n")
        self.fails()

    def test_missing_test_pulse_walk(self):
        (self.build / "tp_walk_slow_cold" / "spec" / "tp_walk" / "slow_cold" / "post.log").write_text("works = 1\n")
        self.fails()

    def test_repeated_figure(self):
        path = self.build / "tp_walk_tt" / "spec" / "tp_walk" / "tt" / "post.log"
        path.write_text(path.read_text() + "walk_ns = 9.9\n")
        self.fails()

    def test_missing_plot(self):
        (self.folder / "walk.png").unlink()
        self.fails()

    def test_unnamed_run_is_named_by_its_report(self):
        datasheet.main(arguments(self, run=" "))
        text = (self.folder / "datasheet.md").read_text()
        self.assertIn("the signoff run in build/signoff of ", text)
        self.assertRegex(text, r"on commit [0-9a-f]{7} \(the last commit before it\)")

    def test_check_writes_nothing(self):
        datasheet.main(arguments(self) + ["--check"])
        self.assertFalse((self.folder / "datasheet.md").exists())

    def test_check_reads_the_report(self):
        (self.build / "giro-cross" / "report.json").unlink()
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.main(arguments(self) + ["--check"])


if __name__ == "__main__":
    unittest.main()
