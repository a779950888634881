import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CHARGES = [5.0, 10.0, 20.0, 50.0]


def event_wave(start, quiet, vdd, zc_delay):
    """FAST falls 0.5 mV/ns for 20 ns from its quiet level, then rises at 0.2 mV/ns; ZC rises zc_delay after
    FAST passes quiet - 0.06 mV."""
    time = numpy.arange(start - 400e-9, start + 1200e-9, 0.5e-9)
    since = (time - start) * 1e9
    fast = numpy.where(since < 0, quiet, numpy.where(since < 20, quiet - 0.5 * since, quiet - 10 + 0.2 * (since - 20)))
    fast = numpy.minimum(fast, quiet + 5)
    rise = start + (20 + (10 - 0.06) / 0.2) * 1e-9 + zc_delay
    zc = numpy.where(time >= rise, vdd, 0.0)
    return {"time": time, "fast_mv": fast, "comp": zc, "zc": zc}


class Fits(unittest.TestCase):
    def test_crossing(self):
        times = [300 + 0.8 * math.log(charge / 15) for charge in CHARGES]
        t_x0, w_x, residuals = model.fit_crossing(CHARGES, times)
        self.assertAlmostEqual(t_x0, 300, delta=1e-6)
        self.assertAlmostEqual(w_x, 0.8, delta=1e-6)
        self.assertLess(numpy.max(numpy.abs(residuals)), 1e-6)

    def test_crossing_sign(self):
        _, w_x, _ = model.fit_crossing(CHARGES, [300 - 0.8 * math.log(charge / 15) for charge in CHARGES])
        self.assertAlmostEqual(w_x, -0.8, delta=1e-6)

    def test_slope(self):
        k_s, residuals = model.fit_slope(CHARGES, [0.02 * charge for charge in CHARGES])
        self.assertAlmostEqual(k_s, 0.02, delta=1e-9)
        self.assertLess(numpy.max(numpy.abs(residuals)), 1e-6)

    def test_slope_residual_in_percent(self):
        _, residuals = model.fit_slope([5.0, 10.0, 20.0], [0.1, 0.2, 0.44])
        self.assertGreater(numpy.max(numpy.abs(residuals)), 1)

    def test_delay(self):
        slopes = [0.02 * charge for charge in CHARGES]
        d_0, d_1, _ = model.fit_delay(slopes, [4 + 0.5 / slope for slope in slopes])
        self.assertAlmostEqual(d_0, 4, delta=1e-6)
        self.assertAlmostEqual(d_1, 0.5, delta=1e-6)

    def test_tac(self):
        intervals = numpy.array([1, 2, 4, 8, 12, 16, 20, 25, 30, 35, 40, 45], float)
        values, residuals, _ = model.fit_tac(intervals, 0.02 + 0.015 * intervals - 1e-5 * intervals ** 2)
        self.assertAlmostEqual(values["tac_v0_v"], 0.02, delta=1e-9)
        self.assertAlmostEqual(values["tac_gain_v_ns"], 0.015, delta=1e-9)
        self.assertAlmostEqual(values["tac_c2_v_ns2"], -1e-5, delta=1e-11)

    def test_tac_inl(self):
        # A 0.1 bump in the middle of five points on a unit line leaves 0.08 against the best line, 2 % of 4.
        _, _, inl = model.fit_tac([0, 1, 2, 3, 4], [0, 1, 2.1, 3, 4])
        self.assertAlmostEqual(inl, 2.0, delta=1e-6)

    def test_residuals_by_charge(self):
        # FAST's crossing bows 0.3 ns late at 10 and 20 fC against the log line through 5 and 50 fC
        bow = {5.0: 0.0, 10.0: 0.3, 20.0: 0.3, 50.0: 0.0, 15.0: 0.3}
        events = [{"crossing_ns": 300 - 0.9 * math.log(charge / 15) + bow[charge], "slope_mv_ns": 0.02 * charge,
                   "delay_ns": 6 + 0.06 / (0.02 * charge), "fall_ns": 10.0} for charge in model.FRONTEND_FC]
        points = [(1.35 + 4 * number, 0.01) for number in range(5)]
        _, residuals = model.parameters(0.0, 0.15, 0.07, events, points, {})
        for charge in (10, 20):
            self.assertAlmostEqual(residuals[f"fit_crossing_residual_{charge}fc_ns"], 0.15, delta=0.02)
        for charge in (5, 50):
            self.assertAlmostEqual(residuals[f"fit_crossing_residual_{charge}fc_ns"], -0.15, delta=0.02)
            self.assertAlmostEqual(residuals[f"fit_delay_residual_{charge}fc_ns"], 0.0, delta=1e-6)

    def test_too_few_points(self):
        with self.assertRaises(model.ModelError):
            model.fit_crossing([5.0, 10.0], [300.0, 301.0])
        with self.assertRaises(model.ModelError):
            model.fit_delay([0.1, 0.2, float("nan")], [1, 2, 3])
        with self.assertRaises(model.ModelError):
            model.fit_slope([5.0, 10.0, 20.0], [0.1, -0.2, 0.4])


class Timing(unittest.TestCase):
    def test_threshold_code(self):
        self.assertEqual(model.threshold_code(-0.043, 0.174), 32)
        self.assertEqual(model.threshold_code(0.2, 0.1), 30)
        self.assertEqual(model.threshold_code(-0.2, 0.1), 34)
        # exact tie: code 32's muted threshold is zero, not below it
        self.assertEqual(model.threshold_code(0.05, 0.1), 31)
        self.assertEqual(model.threshold_code(10.0, 0.1), 0)
        self.assertEqual(model.threshold_code(-10.0, 0.1), 63)

    def test_walk_both_orders(self):
        events = [{"zc_ns": 301.0}, {"zc_ns": 303.5}, {"zc_ns": 302.0}]
        self.assertAlmostEqual(model.walk(events), 2.5)
        self.assertAlmostEqual(model.walk(events[::-1]), 2.5)

    def test_frontend_event(self):
        wave = event_wave(12.5e-6, 0.01, 1.2, 5e-9)
        (event,) = model.frontend_events(wave, [12.5e-6], -0.05, 1.2)
        self.assertAlmostEqual(event["quiet_mv"], 0.01, delta=1e-6)
        self.assertAlmostEqual(event["crossing_ns"], 70.0, delta=0.01)
        self.assertAlmostEqual(event["slope_mv_ns"], 0.2, delta=1e-3)
        self.assertAlmostEqual(event["threshold_ns"], 69.7, delta=0.01)
        self.assertAlmostEqual(event["fall_ns"], 0.12, delta=0.01)
        self.assertAlmostEqual(event["delay_ns"], 5.05, delta=0.02)

    def test_frontend_without_zc(self):
        wave = event_wave(12.5e-6, 0.01, 1.2, 5e-9)
        wave["zc"] = numpy.zeros_like(wave["zc"])
        with self.assertRaises(model.ModelError):
            model.frontend_events(wave, [12.5e-6], -0.05, 1.2)

    def test_event_steps(self):
        fine = numpy.concatenate([numpy.arange(0, 12.5e-6, 20e-9), numpy.arange(12.5e-6, 12.9e-6, 1.9e-9),
                                  numpy.arange(12.9e-6, 13e-6, 20e-9)])
        model.check_steps(fine, [12.5e-6], [{"zc_ns": 380.0}])
        coarse = numpy.concatenate([fine[fine < 12.7e-6], [12.7025e-6], fine[fine > 12.7026e-6]])
        with self.assertRaises(model.ModelError):
            model.check_steps(coarse, [12.5e-6], [{"zc_ns": 310.0}])
        with self.assertRaises(model.ModelError):
            model.check_steps(fine, [14e-6], [{"zc_ns": 310.0}])
        # a ZC edge after the fine steps end, as at slow_cold, must fail
        with self.assertRaises(model.ModelError):
            model.check_steps(fine, [12.5e-6], [{"zc_ns": 410.0}])

    def test_wake_sequence(self):
        values = {"v_os_mv": -0.043, "lsb_mv": 0.174}
        calibrated = {"code": 32.0, "wake_fall_ns": 5151.0, "mute_rise_ns": 751.0, "mute_fall_ns": 11151.0}
        model.check_calibration(calibrated, values)
        for field, late in (("mute_rise_ns", 753.0), ("wake_fall_ns", 5149.0), ("mute_fall_ns", 11153.0)):
            with self.subTest(field=field), self.assertRaises(model.ModelError):
                model.check_calibration(calibrated | {field: late}, values)
        swapped = calibrated | {"mute_rise_ns": 11151.0, "mute_fall_ns": 751.0}
        with self.assertRaises(model.ModelError):
            model.check_calibration(swapped, values)
        with self.assertRaises(model.ModelError):
            model.check_calibration({key: value for key, value in calibrated.items() if key != "mute_rise_ns"}, values)
        with self.assertRaises(model.ModelError):
            model.check_calibration(calibrated | {"code": 33.0}, values)

    def test_tac_conversions(self):
        time = numpy.arange(0, 400e-9, 0.1e-9)
        arm = numpy.where((time > 10e-9) & (time < 150e-9) | (time > 210e-9) & (time < 350e-9), 1.2, 0.0)
        zc = numpy.where((time > 50e-9) & (time < 90e-9) | (time > 250e-9) & (time < 290e-9), 1.2, 0.0)
        stop = numpy.where((time > 20e-9) & (time < 30e-9) | (time > 62e-9) & (time < 80e-9)
                           | (time > 258e-9) & (time < 270e-9), 1.2, 0.0)
        tac = numpy.where(time > 62e-9, 0.2, 0.0) + numpy.where(time > 258e-9, 0.1, 0.0)
        intervals, volts = model.tac_conversions({"time": time, "arm": arm, "zc": zc, "stop": stop, "tac_out": tac}, 1.2)
        numpy.testing.assert_allclose(intervals, [12.0, 8.0], atol=0.15)
        numpy.testing.assert_allclose(volts, [0.2, 0.3], atol=1e-9)


class Inputs(unittest.TestCase):
    def write(self, text):
        stream = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        stream.write(text)
        stream.close()
        self.addCleanup(os.remove, stream.name)
        return stream.name

    def test_missing_table(self):
        with self.assertRaises(model.ModelError):
            model.load_table("/nonexistent/frontend.txt", ("fast_mv",))

    def test_garbled_table(self):
        path = self.write("time fast_mv\n" + "".join(f"{k}e-9 0.1\n" for k in range(20)) + "3e-8 zero\n")
        with self.assertRaises(model.ModelError):
            model.load_table(path, ("fast_mv",))

    def test_missing_column(self):
        path = self.write("time fast_mv\n" + "".join(f"{k}e-9 0.1\n" for k in range(20)))
        with self.assertRaises(model.ModelError):
            model.load_table(path, ("fast_mv", "zc"))

    def test_waveforms_need_a_microsecond_after_each_charge(self):
        starts = [model.FIRST_EVENT_S + number * model.GAP_S for number in range(len(model.FRONTEND_FC))]
        time = numpy.arange(0, starts[-1] + 600e-9, 1e-9)
        wave = {"time": time, "fast_mv": numpy.zeros_like(time)}
        with self.assertRaises(model.ModelError):
            model.write_waveforms(os.devnull, wave, starts)
        longer = numpy.arange(0, starts[-1] + 1100e-9, 1e-9)
        model.write_waveforms(os.devnull, {"time": longer, "fast_mv": numpy.zeros_like(longer)}, starts)

    def test_garbled_model_output(self):
        with self.assertRaises(model.ModelError):
            model.model_lines("event charge_fc = -15 zc_ns = 3x0.1\n", "event")
        with self.assertRaises(model.ModelError):
            model.model_lines("event charge_fc = -15.0000 no_zc\n", "event")
        self.assertEqual(model.model_lines("event charge_fc = -15 zc_ns = 300.5\n", "event"),
                         [{"charge_fc": -15.0, "zc_ns": 300.5}])


if __name__ == "__main__":
    unittest.main()
