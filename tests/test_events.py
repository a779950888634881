import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
from test_measure import VDD, step  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ZC_NS = 266.0
SPACING = 1e-6


def add_conversion(wave, stops, start, begin):
    """The TAC's charge from begin to the next STOP edge at 15 mV/ns, held until ARM closes 600 ns after start."""
    time = wave["time"]
    stop = min(t for t in stops if t > begin)
    ramp = numpy.clip((time - begin) * 1e9 * 15.0e-3, 0, (stop - begin) * 1e9 * 15.0e-3)
    wave["tac_out"] += numpy.where((time > start + 60e-9) & (time < start + 600e-9), ramp, 0.0)


def events_wave(shifts=None, tac_runs=None, lost=(), charges=None, tp_level=0.3):
    """Waveforms of the events bench, one arrival a microsecond in the bench's order. shifts moves a role's ZC
    from 266 ns after its reference, which is the onset for an exponential charge and the midpoint for the
    1 ns detector charge and the test pulse. tac_runs gives a role that many separate TAC charges, and a role
    in lost gets no ZC edge and no charge at all."""
    shifts, tac_runs = shifts or {}, tac_runs or {}
    roles = [role for role, _ in measure.EVENT_ROLES]
    roles.insert(roles.index("detector_15fc") + 1, "test_pulse_15fc")
    sizes = dict(measure.EVENT_ROLES) | {"test_pulse_15fc": 15.0} | (charges or {})
    time = numpy.arange(0, (len(roles) + 1.5) * SPACING, 0.25e-9)
    wave = {name: numpy.zeros_like(time) for name in measure.EVENT_COLUMNS}
    wave["time"] = time
    wave["vref_f"][:] = 0.6
    wave["fast"][:] = 0.6
    wave["tp"][:] = tp_level
    wave["stop"] = step(time, [t for k in range(int(time[-1] / 20e-9)) for t in (k * 40e-9 + 7e-9, k * 40e-9 + 27e-9)])
    stops = numpy.arange(7e-9, time[-1], 40e-9)
    arm_edges, zc_edges = [], []
    for number, role in enumerate(roles):
        start = SPACING * (number + 1)
        size = sizes[role]
        if role == "test_pulse_15fc":
            fall = numpy.clip((time - start) / 1e-9, 0, 1)
            back = numpy.clip((time - start - 0.65e-6) / 0.25e-6, 0, 1)
            wave["tp"] = wave["tp"] - tp_level * fall + tp_level * back
            reference = start + 0.5e-9
        elif role == "detector_15fc":
            # 1 ns at full current between 0.25 ns ramps, so the sampled charge is exact
            shape = numpy.clip((time - start) / 0.25e-9, 0, 1) * numpy.clip((start + 1.25e-9 - time) / 0.25e-9, 0, 1)
            wave["i_charge"] += size * 1e-15 / 1e-9 * shape
            reference = start + 0.625e-9
        else:
            wave["i_charge"] += numpy.where(time >= start, size * 1e-15 / 40e-9 * numpy.exp(-(time - start) / 40e-9), 0.0)
            reference = start
        arm_edges += [start + 60e-9, start + 600e-9]
        if role in lost:
            continue
        cross = reference + (ZC_NS + shifts.get(role, 0.0)) * 1e-9
        lobe = (time > start) & (time < cross)
        depth = min(size, 50.0) * 4.8e-3
        wave["fast"][lobe] -= depth * numpy.sin(numpy.pi * (time[lobe] - start) / (cross - start))
        zc_edges += [cross, start + 650e-9]
        begins = [cross] + [cross + 60e-9 * run for run in range(1, tac_runs.get(role, 1))]
        for begin in begins:
            add_conversion(wave, stops, start, begin)
    wave["arm"] = step(time, sorted(arm_edges))
    wave["zc"] = step(time, sorted(zc_edges))
    return wave


class KnownAnswers(unittest.TestCase):
    def test_clean_stream(self):
        figures, reasons = measure.measure_events(events_wave(), VDD)
        self.assertEqual(reasons, [])
        self.assertEqual(figures["events_works"], 1)
        for name in ("pileup_shift_ns", "pileup_double_ns", "overload_shift_ns", "tp_error_ns"):
            self.assertAlmostEqual(figures[name], 0.0, delta=0.3)
        self.assertAlmostEqual(figures["zc_lone_5fc_ns"], ZC_NS, delta=0.3)
        self.assertAlmostEqual(figures["quiet_lone_5fc_mv"], 0.0, delta=1e-6)

    def test_shifts(self):
        wave = events_wave({"early_5fc": 0.4, "late_5fc": -0.9, "double_5fc": 1.6, "overload_5fc": -2.5,
                            "test_pulse_15fc": 0.8})
        figures, reasons = measure.measure_events(wave, VDD)
        self.assertEqual(reasons, [])
        self.assertAlmostEqual(figures["pileup_shift_ns"], -0.9, delta=0.3)
        self.assertAlmostEqual(figures["pileup_double_ns"], 1.6, delta=0.3)
        self.assertAlmostEqual(figures["overload_shift_ns"], -2.5, delta=0.3)
        self.assertAlmostEqual(figures["tp_error_ns"], 0.8, delta=0.3)

    def test_worse_pileup_in_both_orders(self):
        for early, late in ((2.0, -0.5), (-0.5, 2.0), (-3.0, 1.0), (1.0, -3.0)):
            figures, _ = measure.measure_events(events_wave({"early_5fc": early, "late_5fc": late}), VDD)
            self.assertAlmostEqual(figures["pileup_shift_ns"], max((early, late), key=abs), delta=0.3)

    def test_test_pulse_against_detector_charge(self):
        # the detector charge late by 1.2 ns reads as a test pulse 1.2 ns early
        figures, _ = measure.measure_events(events_wave({"detector_15fc": 1.2}), VDD)
        self.assertAlmostEqual(figures["tp_error_ns"], -1.2, delta=0.3)

    def test_one_overload_start_works(self):
        figures, reasons = measure.measure_events(events_wave(tac_runs={"overload_500fc": 1}), VDD)
        self.assertEqual(reasons, [])
        self.assertEqual(figures["events_works"], 1)

    def test_two_overload_starts_fail(self):
        figures, reasons = measure.measure_events(events_wave(tac_runs={"overload_500fc": 2}), VDD)
        self.assertEqual(figures["events_works"], 0)
        self.assertIn("2 TAC starts", reasons[0])

    def test_no_overload_start_works(self):
        figures, reasons = measure.measure_events(events_wave(lost=("overload_500fc",)), VDD)
        self.assertEqual(reasons, [])
        self.assertEqual(figures["events_works"], 1)

    def test_lost_event_has_no_shift(self):
        figures, reasons = measure.measure_events(events_wave(lost=("overload_5fc",)), VDD)
        self.assertEqual(figures["events_works"], 0)
        self.assertNotIn("overload_shift_ns", figures)
        self.assertIn("overload_5fc", reasons[0])

    def test_second_start_of_an_in_range_event_fails(self):
        figures, reasons = measure.measure_events(events_wave(tac_runs={"double_50fc_2": 2}), VDD)
        self.assertEqual(figures["events_works"], 0)
        self.assertTrue(any(reason.startswith("double_50fc_2") for reason in reasons))


class BadInput(unittest.TestCase):
    def test_garbled_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "garbled_waves.txt"), measure.EVENT_COLUMNS)

    def test_channel_columns_are_not_enough(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as stream:
            stream.write(" ".join(measure.COLUMNS) + "\n" + "".join(
                " ".join(["%ge-9" % k] + ["0"] * (len(measure.COLUMNS) - 1)) + "\n" for k in range(20)))
        try:
            with self.assertRaises(measure.MeasureError):
                measure.read_table(stream.name, measure.EVENT_COLUMNS)
        finally:
            os.unlink(stream.name)

    def test_missing_charge(self):
        wave = events_wave()
        late = wave["time"] > 11.5e-6
        wave["i_charge"][late] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.measure_events(wave, VDD)

    def test_charges_out_of_order(self):
        with self.assertRaises(measure.MeasureError):
            measure.measure_events(events_wave(charges={"early_50fc": 5.0, "early_5fc": 50.0}), VDD)

    def test_no_test_pulse(self):
        wave = events_wave()
        wave["tp"][:] = 0.3
        with self.assertRaises(measure.MeasureError):
            measure.measure_events(wave, VDD)


def tp_walk_wave(pulses):
    """Waveforms of the tp_walk bench: each pulse is (drop in V, ZC delay from the fall's midpoint in ns)."""
    time = numpy.arange(0, (len(pulses) + 1.5) * SPACING, 0.25e-9)
    wave = {name: numpy.zeros_like(time) for name in measure.TP_COLUMNS}
    wave["time"] = time
    wave["en"] = step(time, [0.1e-6])
    wave["ready"] = step(time, [0.9e-6])
    wave["vref_f"][:] = 0.6
    wave["fast"][:] = 0.6
    wave["tp"][:] = 1.0
    wave["stop"] = step(time, [t for k in range(int(time[-1] / 20e-9)) for t in (k * 40e-9 + 7e-9, k * 40e-9 + 27e-9)])
    stops = numpy.arange(7e-9, time[-1], 40e-9)
    arm_edges, zc_edges = [], []
    for number, (drop, delay) in enumerate(pulses):
        start = SPACING * (number + 1)
        wave["tp"] -= drop * numpy.clip((time - start) / 1e-9, 0, 1) - drop * numpy.clip((time - start - 0.65e-6) / 0.3e-6, 0, 1)
        cross = start + 0.5e-9 + delay * 1e-9
        lobe = (time > start) & (time < cross)
        wave["fast"][lobe] -= 0.24 * drop * numpy.sin(numpy.pi * (time[lobe] - start) / (cross - start))
        arm_edges += [start + 60e-9, start + 600e-9]
        zc_edges += [cross, start + 650e-9]
        add_conversion(wave, stops, start, cross)
    wave["arm"] = step(time, sorted(arm_edges))
    wave["zc"] = step(time, sorted(zc_edges))
    return wave


class TestPulseWalk(unittest.TestCase):
    def test_walk_in_both_orders(self):
        for pulses in (((0.1, 268.0), (1.0, 265.5)), ((1.0, 265.5), (0.1, 268.0))):
            figures, reasons = measure.measure_tp_walk(tp_walk_wave(pulses), VDD)
            self.assertEqual(reasons, [])
            self.assertAlmostEqual(figures["walk_ns"], 2.5, delta=0.3)
            self.assertAlmostEqual(figures["zc_5fc_ns"], 268.0, delta=0.3)
            self.assertAlmostEqual(figures["zc_50fc_ns"], 265.5, delta=0.3)

    def test_charges_from_the_drop(self):
        wave = tp_walk_wave(((0.1, 268.0), (0.2, 267.0), (0.4, 266.0), (1.0, 265.0), (0.1, 268.4)))
        figures, reasons = measure.measure_tp_walk(wave, VDD)
        self.assertEqual(reasons, [])
        self.assertEqual([name for name in figures if name.startswith("zc_")],
                         ["zc_5fc_ns", "zc_10fc_ns", "zc_20fc_ns", "zc_50fc_ns", "zc_5fc_2_ns"])
        self.assertAlmostEqual(figures["walk_ns"], 3.4, delta=0.3)

    def test_missed_pulse_has_no_walk(self):
        wave = tp_walk_wave(((0.1, 268.0), (1.0, 265.5)))
        wave["zc"][wave["time"] > 1.5e-6] = 0.0
        figures, reasons = measure.measure_tp_walk(wave, VDD)
        self.assertEqual(figures["works"], 0)
        self.assertNotIn("walk_ns", figures)

    def test_repeated_time_points_and_small_steps_are_no_pulses(self):
        wave = tp_walk_wave(((0.1, 268.0), (1.0, 265.5)))
        index = numpy.searchsorted(wave["time"], 1.8e-6)
        for name in wave:
            wave[name] = numpy.insert(wave[name], index, wave[name][index])
        wave["tp"][index + 1:index + 3] -= 0.02
        self.assertEqual(len(measure.test_pulse_falls(wave)), 2)

    def test_one_pulse_is_not_enough(self):
        with self.assertRaises(measure.MeasureError):
            measure.measure_tp_walk(tp_walk_wave(((0.1, 268.0),)), VDD)


if __name__ == "__main__":
    unittest.main()
