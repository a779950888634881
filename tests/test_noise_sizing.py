import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_sizing  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class KnownAnswers(unittest.TestCase):
    def test_single_pole(self):
        # 10 nV/rtHz through a 1 MHz single pole gives 10n * sqrt(pi/2 * 1 MHz) = 12.53 uV rms
        frequency = numpy.logspace(0, 11, 4000)
        gain_squared = 1 / (1 + (frequency / 1e6) ** 2)
        rms = 10e-9 * math.sqrt(math.pi / 2 * 1e6)
        self.assertAlmostEqual(noise_sizing.white_density(rms, frequency, gain_squared), 10e-9, delta=0.1e-9)

    def test_gain_of_two(self):
        frequency = numpy.logspace(0, 11, 4000)
        gain_squared = 4 / (1 + (frequency / 1e6) ** 2)
        rms = 10e-9 * math.sqrt(math.pi / 2 * 1e6)
        self.assertAlmostEqual(noise_sizing.white_density(rms, frequency, gain_squared), 5e-9, delta=0.05e-9)

    def test_printed_figures(self):
        text = "Doing analysis at TEMP = 27.000000\nprecal_mv = 1.25\npostcal_mv = -4.000000e-02\ncode = 3.300000e+01\n"
        self.assertEqual(noise_sizing.printed(text, ["precal_mv", "postcal_mv", "code"]),
                         {"precal_mv": 1.25, "postcal_mv": -0.04, "code": 33.0})

    def test_gain_table(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as stream:
            stream.write("frequency frequency gain_squared\n" + "".join(f"{10 ** k} 0 {k}\n" for k in range(12)))
        try:
            frequency, gain_squared = noise_sizing.read_gain(stream.name)
            self.assertEqual(frequency[3], 1000.0)
            self.assertEqual(gain_squared[3], 3.0)
        finally:
            os.unlink(stream.name)


class BadInput(unittest.TestCase):
    def test_missing_figure(self):
        with self.assertRaises(noise_sizing.SizingError):
            noise_sizing.printed("precal_mv = 1.0\n", ["precal_mv", "postcal_mv"])

    def test_figure_not_a_number(self):
        with self.assertRaises(noise_sizing.SizingError):
            noise_sizing.printed("noise_uv = nan\n", ["noise_uv"])

    def test_garbled_gain_table(self):
        with self.assertRaises(noise_sizing.SizingError):
            noise_sizing.read_gain(os.path.join(CASES, "garbled_gain.txt"))

    def test_missing_gain_table(self):
        with self.assertRaises(noise_sizing.SizingError):
            noise_sizing.read_gain(os.path.join(CASES, "no_such_gain.txt"))

    def test_zero_gain(self):
        frequency = numpy.logspace(0, 9, 100)
        with self.assertRaises(noise_sizing.SizingError):
            noise_sizing.white_density(1e-6, frequency, numpy.zeros_like(frequency))

    def test_missing_parameter(self):
        os.environ.setdefault("SIGNOFF_HEADER", "header.spice")
        os.environ.setdefault("SIGNOFF_NETLIST", "cells.spice")
        with self.assertRaises(noise_sizing.SizingError):
            noise_sizing.deck("threshold.sp", {"no_such_parameter": 1.0})


if __name__ == "__main__":
    unittest.main()
