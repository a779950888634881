import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "mismatch_table.py"
TABLE = "| Row | Limit |\n|---|---|\n| threshold | at least -0.5, at most 0.5 |\n"


def values(records):
    return "row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},mV,schematic\n" for row, where, value in records)


class MismatchTable(unittest.TestCase):
    def run_script(self, csv_text, table=TABLE):
        with tempfile.TemporaryDirectory() as temp:
            spec = pathlib.Path(temp) / "spec"
            spec.mkdir()
            if csv_text is not None:
                (spec / "values.csv").write_text(csv_text)
            if table is not None:
                (spec / "table.md").write_text(table)
            out = pathlib.Path(temp) / "out.md"
            result = subprocess.run([sys.executable, str(SCRIPT), str(out), str(spec), "--run", "a test run"],
                                    capture_output=True, text=True)
            return result.returncode, out.read_text() if out.exists() else "", result.stderr

    def row(self, text, corner):
        line = [line for line in text.splitlines() if line.startswith(f"| {corner} |")][0]
        return [cell.strip() for cell in line.strip("|").split("|")]

    def test_spread_and_misses_on_both_sides(self):
        records = [("threshold", f"tt sample {n}", v) for n, v in ((1, -0.1), (2, 0.0), (3, 0.1))]
        records += [("threshold_precal", f"tt sample {n}", v) for n, v in ((1, -2.0), (2, 0.0), (3, 2.0))]
        records += [("threshold", f"slow_hot sample {n}", v) for n, v in ((1, 0.6), (2, -0.7), (3, 0.2))]
        records += [("threshold_precal", f"slow_hot sample {n}", 1.0) for n in (1, 2, 3)]
        code, text, _ = self.run_script(values(records))
        self.assertEqual(code, 0)
        self.assertIn(TABLE.strip(), text)
        self.assertIn("a test run", text)
        tt = self.row(text, "tt")
        self.assertEqual(tt[1:7], ["3", "-0.100", "+0.100", "+0.000", "0.100", "0"])
        self.assertEqual(tt[7:], ["-2.000", "+2.000", "2.000"])
        self.assertEqual(self.row(text, "slow_hot")[6], "2")

    def test_missing_or_garbled_input_fails(self):
        good = values([("threshold", "tt sample 1", 0.1), ("threshold_precal", "tt sample 1", 1.0)])
        for csv_text, table in ((None, TABLE), (good, None), (good.replace("0.1,", "x,"), TABLE),
                                (values([("threshold", "tt sample 1", 0.1)]), TABLE),
                                (values([("walk", "tt", 1.0)]), TABLE),
                                (good.replace("tt sample 1", "tt"), TABLE)):
            code, text, error = self.run_script(csv_text, table)
            self.assertNotEqual(code, 0)
            self.assertIn("mismatch_table", error)


if __name__ == "__main__":
    unittest.main()
