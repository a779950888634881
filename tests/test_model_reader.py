import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "giro_cross_model.sv")
BENCH = os.path.join(ROOT, "tests", "cases", "model_reader_tb.sv")
GOOD = os.path.join(ROOT, "tests", "cases", "model_reader.param")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


class ParameterFile(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = os.path.join(cls.folder.name, "reader.vvp")
        subprocess.run(["iverilog", "-g2012", "-s", "model_reader_tb", "-o", cls.program, BENCH, MODEL], check=True)
        with open(GOOD) as stream:
            cls.lines = stream.read().splitlines()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, *arguments):
        return subprocess.run(["vvp", "-n", self.program, *arguments], capture_output=True, text=True, timeout=60)

    def run_lines(self, lines):
        path = os.path.join(self.folder.name, "case.param")
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
        return self.run_model(f"+model_parameters={path}")

    def assertStops(self, result, words):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("FATAL", result.stdout + result.stderr)
        self.assertIn(words, result.stdout + result.stderr)

    def figures(self, result):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}

    def test_good_file(self):
        result = self.run_lines(self.lines)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        figures = self.figures(result)
        self.assertAlmostEqual(figures["lsb_mv"], 0.174)
        self.assertAlmostEqual(figures["v_os_mv"], -0.043)
        self.assertAlmostEqual(figures["zc_ns"], figures["expected_ns"], delta=0.002)

    def test_corner_files(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                path = os.path.join(ROOT, "tests", "cases", f"model_{corner}.param")
                result = self.run_model(f"+model_parameters={path}")
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                figures = self.figures(result)
                self.assertTrue(0.1 < figures["lsb_mv"] < 0.25)
                self.assertAlmostEqual(figures["zc_ns"], figures["expected_ns"], delta=0.002)

    def test_comments_and_blank_lines(self):
        result = self.run_lines(["# a comment", "", *self.lines, "   ", "#"])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_no_plusarg(self):
        self.assertStops(self.run_model(), "no parameter file")

    def test_missing_file(self):
        self.assertStops(self.run_model("+model_parameters=" + os.path.join(self.folder.name, "nokit.param")),
                         "cannot open")

    def test_missing_name(self):
        self.assertStops(self.run_lines([line for line in self.lines if not line.startswith("lsb_mv")]),
                         "lacks lsb_mv")

    def test_unknown_name(self):
        self.assertStops(self.run_lines(self.lines + ["lsb_volts 0.2"]), "unknown parameter lsb_volts")

    def test_repeated_name(self):
        self.assertStops(self.run_lines(self.lines + ["v_os_mv 0.1"]), "v_os_mv given twice")

    def test_not_a_number(self):
        for value in ("0.17x", "abc", "1e", ".", "--1", "nan"):
            with self.subTest(value=value):
                lines = [f"lsb_mv {value}" if line.startswith("lsb_mv") else line for line in self.lines]
                self.assertStops(self.run_lines(lines), "is not a number")

    def test_extra_word(self):
        lines = [f"{line} mV" if line.startswith("lsb_mv") else line for line in self.lines]
        self.assertStops(self.run_lines(lines), "not a line of name and value")

    def test_zero_lsb(self):
        lines = ["lsb_mv 0" if line.startswith("lsb_mv") else line for line in self.lines]
        self.assertStops(self.run_lines(lines), "positive lsb_mv")


if __name__ == "__main__":
    unittest.main()
