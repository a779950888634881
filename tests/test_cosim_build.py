import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_sizing  # noqa: E402

DECK = """cal logic without its build
.param vdd=1.2
.include cal_cosim.inc
.subckt sg13g2_buf_1 X A VDD VSS
R1 A X 1k
.ends
Vdd VDDD 0 {vdd}
Vclk CLK 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
Ven EN 0 {vdd}
Vcomp COMP 0 0
Xcal VDDD 0 CLK EN COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY cal_logic
.control
set num_threads=1
tran 1n 200n
.endc
.end
"""


class MissingBuild(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.benches = os.path.join(self.root, "benches")
        os.mkdir(self.benches)
        shutil.copy(os.path.join(ROOT, "benches", "cal_cosim.inc"), self.benches)
        with open(os.path.join(self.benches, "deck.sp"), "w") as stream:
            stream.write(DECK)

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_ngspice_stops(self):
        result = subprocess.run(["ngspice", "-b", os.path.join(self.benches, "deck.sp")], cwd=self.root,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("Could not find include file ../build/rtl/giro_cal_cosim.inc", result.stdout + result.stderr)
        self.assertNotIn("Data Rows", result.stdout)

    def test_command_bench_stops(self):
        with self.assertRaisesRegex(noise_sizing.SizingError, r"build/rtl/giro_cal_cosim\.inc, which does not exist"):
            noise_sizing.inline(os.path.join(self.benches, "deck.sp"))


if __name__ == "__main__":
    unittest.main()
