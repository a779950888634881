"""Tests of benches/offset_table.py on sample logs written into a temporary folder."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "offset_table.py"


def write_sample(folder, corner, number, offset, lines=None):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    text = lines if lines is not None else (
        f"offset_mv = {offset}\nlsb_mv = 1.7e-01\nrange_low_mv = -5.0\nrange_high_mv = 5.2\n"
    )
    (run / "run.log").write_text(text)


class OffsetTable(unittest.TestCase):
    def run_script(self, folder, out):
        return subprocess.run([sys.executable, str(SCRIPT), str(out), str(folder)], capture_output=True, text=True)

    def table_for(self, corner, offsets):
        """Runs the script on one corner's samples and returns its exit code and table."""
        with tempfile.TemporaryDirectory() as temp:
            folder = pathlib.Path(temp) / "offset"
            for number, offset in enumerate(offsets, start=1):
                write_sample(folder, corner, number, offset)
            out = pathlib.Path(temp) / "table.md"
            result = self.run_script(folder, out)
            return result.returncode, out.read_text() if out.exists() else ""

    def test_mean_sigma_and_cover(self):
        code, table = self.table_for("tt", (-1.0, 0.0, 1.0))
        self.assertEqual(code, 0)
        row = [line for line in table.splitlines() if line.startswith("| tt ")][0]
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        self.assertEqual(cells[1], "3")
        self.assertEqual(cells[2], "+0.000")
        self.assertEqual(cells[3], "1.000")
        # 4.5 sigma is 4.5 mV, inside the range of -5.0 to +5.2 mV
        self.assertEqual(cells[-1], "yes")

    def test_range_short_of_the_spread(self):
        # 4.5 sigma is 9 mV, beyond the range of -5.0 to +5.2 mV
        code, table = self.table_for("fast_hot", (-2.0, 0.0, 2.0))
        self.assertEqual(code, 0)
        self.assertTrue(table.rstrip().endswith("| no |"))

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as temp:
            folder = pathlib.Path(temp) / "offset"
            write_sample(folder, "tt", 1, 0.0)
            write_sample(folder, "tt", 2, 0.0, lines="offset_mv = 0.1\n")
            result = self.run_script(folder, pathlib.Path(temp) / "table.md")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("lsb_mv", result.stderr)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as temp:
            folder = pathlib.Path(temp) / "offset"
            folder.mkdir()
            self.assertNotEqual(self.run_script(folder, pathlib.Path(temp) / "table.md").returncode, 0)


if __name__ == "__main__":
    unittest.main()
