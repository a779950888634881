import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDD = 1.2
CASES = os.path.join(os.path.dirname(__file__), "cases")


def step(time, edges, high=VDD, start_high=False):
    """A logic level that toggles at each edge, with 0.5 ns ramps."""
    level = numpy.full_like(time, high if start_high else 0.0)
    state = start_high
    for edge in edges:
        ramp = numpy.clip((time - edge) / 0.5e-9 + 0.5, 0, 1)
        level = level + (ramp * high if not state else -ramp * high)
        state = not state
    return level


def channel_wave(events, rate=15.0, zc_delay=None, extra_zc=(), tac_from_arm=False, latency=0.0):
    """Waveforms of a working channel: each event is (charge time, zero-cross delay, FAST lobe depth), and
    optionally the comparator's lag behind FAST's crossing, FAST's quiet offset before the charge, and the charge."""
    time = numpy.arange(0, 2e-6 + len(events) * 1e-6, 0.2e-9)
    wave = {name: numpy.zeros_like(time) for name in measure.COLUMNS}
    wave["time"] = time
    wave["en"] = step(time, [0.1e-6])
    wave["ready"] = step(time, [0.9e-6])
    wave["vref_f"][:] = 0.6
    wave["fast"][:] = 0.6
    wave["i_vdda"][:] = -500e-6
    wave["i_vddd"][:] = -200e-6
    wave["stop"] = step(time, [t for k in range(int(time[-1] / 20e-9)) for t in (k * 40e-9 + 7e-9, k * 40e-9 + 27e-9)])
    arm_edges, zc_edges = [], []
    for start, delay, depth, *more in events:
        lag, quiet, charge = more if more else (0.0, 0.0, 40e-15)
        wave["i_charge"] += numpy.where(time >= start, charge / 40e-9 * numpy.exp(-(time - start) / 40e-9), 0.0)
        wave["fast"][(time >= start - 0.3e-6) & (time < start + 0.7e-6)] += quiet
        arm_edges += [start + 60e-9, start + 800e-9]
        zc = start + delay + lag
        zc_edges += [zc, start + 700e-9]
        # FAST: a lobe of the given depth with its minimum half-way, crossing upwards at zc
        cross = start + delay
        lobe = (time > start) & (time < cross)
        wave["fast"][lobe] -= depth * numpy.sin(numpy.pi * (time[lobe] - start) / delay)
        after = (time >= cross) & (time < cross + 300e-9)
        wave["fast"][after] += depth * 0.3 * numpy.sin(numpy.pi * (time[after] - cross) / 300e-9)
        stop = min(t for t in numpy.arange(7e-9, time[-1], 40e-9) if t > zc)
        begin = start + 60e-9 if tac_from_arm else zc + latency
        charge = numpy.clip((time - begin) * 1e9 * rate * 1e-3, 0, None)
        held = (stop - begin) * 1e9 * rate * 1e-3
        tac = numpy.where(time < begin, 0.0, numpy.where(time < stop, charge, held))
        wave["tac_out"] += numpy.where((time > start + 60e-9) & (time < start + 800e-9), tac, 0.0)
    for extra in extra_zc:
        zc_edges += [extra, extra + 5e-9]
    wave["arm"] = step(time, sorted(arm_edges))
    wave["zc"] = step(time, sorted(zc_edges))
    return wave


class KnownAnswers(unittest.TestCase):
    def test_typical_event(self):
        figures, reasons = measure.measure(channel_wave([(1.2e-6, 266e-9, 0.072)]), VDD, "typical")
        self.assertEqual(reasons, [])
        self.assertEqual(figures["works"], 1)
        self.assertAlmostEqual(figures["zc_ns"], 266.0, delta=0.3)
        stop = min(t for t in numpy.arange(7e-9, 3e-6, 40e-9) if t > 1.466e-6)
        self.assertAlmostEqual(figures["tac_v"], (stop - 1.466e-6) * 1e9 * 0.015, delta=0.003)
        self.assertAlmostEqual(figures["ready_us"], 0.8, delta=0.002)
        self.assertAlmostEqual(figures["power_mw"], 700e-6 * VDD * 1e3, delta=0.001)

    def test_walk_in_both_orders(self):
        early_first = channel_wave([(1.2e-6, 262e-9, 0.024), (2.2e-6, 269e-9, 0.24)])
        late_first = channel_wave([(1.2e-6, 269e-9, 0.24), (2.2e-6, 262e-9, 0.024)])
        for wave in (early_first, late_first):
            figures, reasons = measure.measure(wave, VDD, "channel")
            self.assertEqual(reasons, [])
            self.assertAlmostEqual(figures["walk_ns"], 7.0, delta=0.3)

    def test_walk_parts_in_both_orders(self):
        # 5 fC: FAST crosses its quiet level (+0.05 mV) at 262 ns and VREF_F 0.17 ns earlier, ZC lags 6 ns;
        # 50 fC: 264 ns, VREF_F 0.11 ns later, 3 ns lag, -0.08 mV
        small = (262e-9, 0.024, 6e-9, 0.05e-3, 5e-15)
        large = (264e-9, 0.24, 3e-9, -0.08e-3, 50e-15)
        for first, second in ((small, large), (large, small)):
            wave = channel_wave([(1.2e-6, *first), (2.2e-6, *second)])
            figures, reasons = measure.measure(wave, VDD, "channel")
            self.assertEqual(reasons, [])
            self.assertAlmostEqual(figures["walk_ns"], 1.0, delta=0.3)
            self.assertAlmostEqual(figures["delay_walk_ns"], 3.28, delta=0.1)
            self.assertAlmostEqual(figures["delay_small_ns"], 6.17, delta=0.1)
            self.assertAlmostEqual(figures["delay_large_ns"], 2.89, delta=0.1)
            self.assertAlmostEqual(figures["fast_walk_ns"], 2.0, delta=0.1)
            quiet = [first[3] * 1e3, second[3] * 1e3]
            for value, expected in zip(figures["quiet_mv"], quiet):
                self.assertAlmostEqual(value, expected, delta=0.005)

    def test_zc_by_charge_in_both_orders(self):
        small = (262e-9, 0.024, 6e-9, 0.0, 5e-15)
        large = (264e-9, 0.24, 3e-9, 0.0, 50e-15)
        late = (265e-9, 0.024, 6e-9, 0.0, 5e-15)
        for events, expected in (([small, large, late], (268, 267, 271)), ([large, small, late], (268, 267, 271))):
            wave = channel_wave([(1.2e-6 + number * 1e-6, *event) for number, event in enumerate(events)])
            figures, reasons = measure.measure(wave, VDD, "channel")
            self.assertEqual(reasons, [])
            self.assertAlmostEqual(figures["zc_5fc_ns"], expected[0], delta=0.3)
            self.assertAlmostEqual(figures["zc_50fc_ns"], expected[1], delta=0.3)
            self.assertAlmostEqual(figures["zc_5fc_2_ns"], expected[2], delta=0.3)
            self.assertAlmostEqual(figures["walk_ns"], 4.0, delta=0.3)

    def test_zc_names(self):
        self.assertEqual(measure.event_names([5.02, 10.0, 2.5, 4.98, -5.0, 49.9]),
                         ["zc_5fc_ns", "zc_10fc_ns", "zc_2p5fc_ns", "zc_5fc_2_ns", "zc_5fc_3_ns", "zc_50fc_ns"])

    def test_typical_has_no_event_figures(self):
        figures, _ = measure.measure(channel_wave([(1.2e-6, 266e-9, 0.072)]), VDD, "typical")
        self.assertFalse([name for name in figures if name.endswith("fc_ns")])

    def test_quiet_level_moves_crossing(self):
        # FAST sits 0.1 mV below VREF_F around the 5 fC event, so it reaches VREF_F 0.1 mV after its own
        # level, on the 0.0754 mV/ns slope that follows the crossing in this wave
        wave = channel_wave([(1.2e-6, 262e-9, 0.024, 0.0, -0.1e-3, 5e-15), (2.2e-6, 264e-9, 0.24, 0.0, 0.0, 50e-15)])
        figures, reasons = measure.measure(wave, VDD, "channel")
        self.assertEqual(reasons, [])
        self.assertAlmostEqual(figures["baseline_walk_ns"], 1.33, delta=0.1)
        self.assertAlmostEqual(figures["quiet_mv"][0], -0.1, delta=0.005)

    def test_fast_slope(self):
        time = numpy.arange(0, 1e-6, 0.5e-9)
        wave = {"time": time, "vref_f": numpy.full_like(time, 0.6), "fast": 0.6 + 0.157e-3 * (time - 0.5e-6) * 1e9}
        self.assertAlmostEqual(measure.fast_slope(wave, 0.1e-6, 0.5e-6), 0.157, delta=0.001)

    def test_tac_twice_as_fast_fails(self):
        figures, reasons = measure.measure(channel_wave([(1.2e-6, 266e-9, 0.072)], rate=30.0), VDD, "typical")
        self.assertEqual(figures["works"], 0)
        self.assertIn("mV/ns", reasons[0])

    def test_latch_latency_keeps_rate(self):
        figures, reasons = measure.measure(channel_wave([(1.2e-6, 266e-9, 0.072)], rate=11.0, latency=2e-9), VDD, "typical")
        self.assertEqual(reasons, [])
        self.assertEqual(figures["works"], 1)

    def test_rate_just_outside_fails(self):
        figures, reasons = measure.measure(channel_wave([(1.2e-6, 266e-9, 0.072)], rate=10.2), VDD, "typical")
        self.assertEqual(figures["works"], 0)

    def test_tac_started_by_arm_fails(self):
        figures, _ = measure.measure(channel_wave([(1.2e-6, 266e-9, 0.072)], tac_from_arm=True), VDD, "typical")
        self.assertEqual(figures["works"], 0)

    def test_second_zc_edge_fails(self):
        figures, reasons = measure.measure(channel_wave([(1.2e-6, 266e-9, 0.072)], extra_zc=[1.3e-6]), VDD, "typical")
        self.assertEqual(figures["works"], 0)
        self.assertIn("2 ZC", reasons[0])

    def test_zc_inside_first_lobe_fails(self):
        wave = channel_wave([(1.2e-6, 266e-9, 0.072)])
        # a lobe that bottoms out after the edge
        lobe = (wave["time"] > 1.2e-6) & (wave["time"] < 1.5e-6)
        wave["fast"][lobe] = 0.6 - 0.05 * (wave["time"][lobe] - 1.2e-6) / 0.3e-6
        figures, reasons = measure.measure(wave, VDD, "typical")
        self.assertEqual(figures["works"], 0)
        self.assertIn("first lobe", reasons[0])

    def test_late_ready_fails(self):
        wave = channel_wave([(1.2e-6, 266e-9, 0.072)])
        wave["ready"][:] = 0.0
        figures, reasons = measure.measure(wave, VDD, "typical")
        self.assertEqual(figures["works"], 0)
        self.assertNotIn("ready_us", figures)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.load(os.path.join(CASES, "no_such_waves.txt"))

    def test_garbled_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.load(os.path.join(CASES, "garbled_waves.txt"))

    def test_missing_column(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as stream:
            stream.write("time en ready\n" + "".join(f"{k}e-9 0 0\n" for k in range(20)))
        try:
            with self.assertRaises(measure.MeasureError):
                measure.load(stream.name)
        finally:
            os.unlink(stream.name)

    def test_no_charge(self):
        wave = channel_wave([(1.2e-6, 266e-9, 0.072)])
        wave["i_charge"][:] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.measure(wave, VDD, "typical")


if __name__ == "__main__":
    unittest.main()
