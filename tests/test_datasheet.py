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


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.build = self.folder / "build"
        shutil.copytree(CASE, self.build)
        self.out = self.folder / "datasheet.md"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self):
        datasheet.main(["--run", "a test run", "--build", str(self.build), "--out", str(self.out)])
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
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.build = self.folder / "build"
        shutil.copytree(CASE, self.build)
        self.values = self.build / "giro-cross" / "spec" / "values.csv"
        self.report = self.build / "giro-cross" / "report.json"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fails(self, run="a test run"):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.main(["--run", run, "--build", str(self.build), "--out", str(self.folder / "datasheet.md")])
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

    def test_unnamed_run(self):
        self.fails(run=" ")


if __name__ == "__main__":
    unittest.main()
