import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "build" / "rtl" / "giro_cal_tb.vvp"


def build_bench():
    subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), str(BENCH)], check=True)


class ParameterFile(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        build_bench()

    def run_bench(self, *plusargs):
        return subprocess.run(["vvp", "-n", str(BENCH), *plusargs],
                              capture_output=True, text=True, timeout=300)

    def assert_stopped(self, result, message):
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output[-2000:])
        self.assertIn(message, output)
        self.assertNotIn("failures = ", output)

    def edited_file(self, edit):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        lines = (CASES / "model_tt.param").read_text().splitlines()
        path = Path(folder.name) / "edited.param"
        path.write_text("\n".join(edit(lines)) + "\n")
        return path

    def test_good_file_runs_to_the_end(self):
        result = self.run_bench(f"+model_parameters={CASES / 'model_tt.param'}")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertIn("failures = 0", result.stdout)

    def test_missing_plusarg_stops(self):
        self.assert_stopped(self.run_bench(), "no parameter file")

    def test_missing_file_stops(self):
        self.assert_stopped(self.run_bench("+model_parameters=/nonexistent/model_tt.param"),
                            "cannot open parameter file")

    def test_garbled_value_stops(self):
        self.assert_stopped(self.run_bench(f"+model_parameters={CASES / 'garbled_model.param'}"),
                            "is not a number")

    def test_missing_name_stops(self):
        path = self.edited_file(lambda lines: [line for line in lines if not line.startswith("lsb_mv ")])
        self.assert_stopped(self.run_bench(f"+model_parameters={path}"), "lacks lsb_mv")

    def test_repeated_name_stops(self):
        path = self.edited_file(lambda lines: lines + ["v_os_mv 0.1"])
        self.assert_stopped(self.run_bench(f"+model_parameters={path}"), "given twice")

    def test_unknown_name_stops(self):
        path = self.edited_file(lambda lines: lines + ["offset_mv 0.1"])
        self.assert_stopped(self.run_bench(f"+model_parameters={path}"), "unknown parameter")

    def test_missing_corner_file_fails_the_make_target(self):
        result = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "test", "CORNERS=tt missing"],
                                capture_output=True, text=True, timeout=600)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("did not run to its end with model_missing.param", result.stderr)
        self.assertNotIn("failures = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
