import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402

TABLE = """| corner | samples | mean (mV) | sigma (mV) | least (mV) |
|---|---|---|---|---|
| tt | 300 | +0.068 | 0.868 | -2.559 |
| slow_cold | 300 | +0.010 | 0.846 | -2.502 |
| slow_hot | 300 | +0.012 | 0.905 | -2.746 |
| fast_hot | 300 | +0.127 | 0.895 | -2.597 |
"""


class Records(unittest.TestCase):
    def write(self, text):
        stream = tempfile.NamedTemporaryFile("w", suffix=".md", delete=False)
        stream.write(text)
        stream.close()
        self.addCleanup(os.remove, stream.name)
        return stream.name

    def test_offset_spread(self):
        spread = records.offset_spread(self.write(TABLE))
        self.assertEqual(spread["fast_hot"], (0.127, 0.895))
        self.assertEqual(spread["slow_cold"], (0.010, 0.846))

    def test_offset_spread_garbled(self):
        with self.assertRaises(records.model.ModelError):
            records.offset_spread(self.write(TABLE.replace("0.905", "n/a")))
        with self.assertRaises(records.model.ModelError):
            records.offset_spread(self.write("\n".join(TABLE.splitlines()[:-1])))

    def test_stop_phases(self):
        # ZC 300 ns after the charge: the edge at 98.25 + 40 k + phase must land at 301.25, 302.25, ... 339.25
        phases = records.stop_phases(300.0)
        self.assertEqual(len(phases), 39)
        self.assertAlmostEqual(phases[0], 3.0)
        self.assertAlmostEqual(phases[36], 39.0)
        self.assertAlmostEqual(phases[37], 0.0)
        self.assertAlmostEqual(phases[38], 1.0)
        self.assertTrue(all(0 <= phase < 40 for phase in phases))

    def test_tac_transfer(self):
        linear = {"tac_v0_v": 0.01, "tac_gain_v_ns": 0.015, "tac_c2_v_ns2": 0.0}
        _, volts, inl = records.tac_transfer(linear)
        self.assertAlmostEqual(volts[0], 0.04)
        self.assertLess(numpy.max(numpy.abs(inl)), 1e-9)
        bent = dict(linear, tac_c2_v_ns2=-2e-5)
        _, _, inl = records.tac_transfer(bent)
        # 43 points 1 ns apart: the best line's slope is the parabola's at the middle (23 ns), and the ends lie
        # c (21^2 - (43^2 - 1) / 12) from it
        slope = 0.015 - 2 * 2e-5 * 23
        expected = 100 * 2e-5 * (21 ** 2 - (43 ** 2 - 1) / 12) / (slope * 42)
        self.assertAlmostEqual(numpy.max(numpy.abs(inl)), expected, delta=1e-6)

    def test_residual_summary(self):
        summary = records.residual_summary([0.1, -0.6, 0.2, 0.55])
        self.assertEqual(summary["outside"], 2)
        self.assertAlmostEqual(summary["least"], -0.6)
        self.assertAlmostEqual(summary["greatest"], 0.55)
        with self.assertRaises(records.model.ModelError):
            records.residual_summary([0.1, float("nan")])


if __name__ == "__main__":
    unittest.main()
