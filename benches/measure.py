import argparse
import math
import os
import sys

import numpy

TAC_GAIN_MV_NS = 15.0
TAC_GAIN_TOLERANCE = 0.30
TAC_QUIET_MV = 10.0
CHARGE_ONSET_A = 10e-9
QUIET_WINDOW_S = 250e-9
CHARGE_WINDOW_S = 1e-6
COLUMNS = ("time", "en", "ready", "arm", "zc", "stop", "tac_out", "fast", "vref_f", "i_charge", "i_vdda", "i_vddd")
EVENT_COLUMNS = ("time", "arm", "zc", "stop", "tac_out", "tp", "fast", "vref_f", "out", "slow", "i_charge")
# The events bench's detector charges in the order of arrival, by role and charge in fC. The test pulse
# comes between the 15 fC detector charge and the overload.
EVENT_ROLES = (("lone_5fc", 5.0), ("early_50fc", 50.0), ("early_5fc", 5.0), ("late_50fc", 50.0),
               ("late_5fc", 5.0), ("double_50fc", 50.0), ("double_50fc_2", 50.0), ("double_5fc", 5.0),
               ("detector_15fc", 15.0), ("overload_500fc", 500.0), ("overload_5fc", 5.0))
OVERLOAD_ROLES = ("overload_500fc",)
CHARGE_TOLERANCE = 0.05
TAC_START_MV_NS = 3.0
TAC_GAP_S = 2e-9
CHARGE_LEAD_S = 10e-9
TP_COLUMNS = ("time", "en", "ready", "arm", "zc", "stop", "tac_out", "tp", "fast", "vref_f")
TP_FC_PER_V = 50.0              # the 50 fF injection capacitor
TP_FALL_V_S = 10e6              # test-pulse edges fall at 0.1 to 1 V/ns, and its returns rise at under 1 mV/ns
TP_MIN_DROP_V = 0.05            # half the 5 fC pulse


class MeasureError(Exception):
    pass


def read_table(path, columns, abscissa="time"):
    """Named columns of a wrdata table, whose abscissa must not run backwards. Anything missing, short or not
    a number is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        rows = []
        for number, line in enumerate(stream, 2):
            if not line.strip():
                continue
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    if missing := [name for name in (abscissa, *columns) if name not in names]:
        raise MeasureError(f"{path} lacks the columns {', '.join(dict.fromkeys(missing))}")
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has too few or ragged rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, names.index(abscissa)]) < 0):
        raise MeasureError(f"{path} holds a value that is not finite, or its {abscissa} runs backwards")
    return {name: table[:, names.index(name)] for name in columns}


def load(path):
    """The channel benches' columns."""
    return read_table(path, COLUMNS)


def crossings(time, value, level, rising=True):
    """Times where value passes level, upwards or downwards, by linear interpolation."""
    above = value > level
    index = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return list(time[index] + share * (time[index + 1] - time[index]))


def at(time, value, when):
    return float(numpy.interp(when, time, value))


def event_starts(time, current):
    """Charge arrivals, where the injected current first passes 10 nA."""
    return crossings(time, current, CHARGE_ONSET_A)


def arm_window(wave, start, half):
    """The first ARM window after start, as its rise and fall, or None when ARM never rose."""
    time = wave["time"]
    arms = [edge for edge in crossings(time, wave["arm"], half) if edge > start]
    if not arms:
        return None
    falls = [edge for edge in crossings(time, wave["arm"], half, rising=False) if edge > arms[0]]
    return arms[0], falls[0] if falls else time[-1]


def judge_event(wave, start, half):
    """One event: its figures, and the first reason it fails, if any."""
    time = wave["time"]
    window = arm_window(wave, start, half)
    if window is None:
        return {}, "ARM never rose after the charge"
    arm_rise, arm_fall = window
    edges = [edge for edge in crossings(time, wave["zc"], half) if arm_rise <= edge <= arm_fall]
    if len(edges) != 1:
        return {}, f"{len(edges)} ZC rising edges in the ARM window"
    zc = edges[0]
    window = (time >= start) & (time <= zc)
    lobe = time[window][numpy.argmin((wave["fast"] - wave["vref_f"])[window])]
    if zc <= lobe + 1e-9:
        return {}, "ZC rose before the end of FAST's first lobe"
    stops = [edge for edge in crossings(time, wave["stop"], half) if edge > zc]
    if not stops or stops[0] > arm_fall:
        return {}, "no STOP edge inside the ARM window after ZC"
    stop = stops[0]
    tac = wave["tac_out"]
    before = (time >= arm_rise + 5e-9) & (time <= zc - 1e-9)
    if before.any() and numpy.ptp(tac[before]) * 1e3 > TAC_QUIET_MV:
        return {}, "TAC moved before ZC"
    after = (time >= stop + 3e-9) & (time <= arm_fall - 1e-9)
    if after.any() and numpy.ptp(tac[after]) * 1e3 > TAC_QUIET_MV:
        return {}, "TAC moved after STOP"
    held = at(time, tac, stop + 3e-9)
    rate = charge_rate(time, tac, zc, stop)
    figures = {"zc_ns": (zc - start) * 1e9, "tac_v": held, "rate_mv_ns": rate}
    if abs(rate / TAC_GAIN_MV_NS - 1) > TAC_GAIN_TOLERANCE:
        return figures, f"TAC charged at {rate:.3g} mV/ns"
    return figures, ""


def charge_rate(time, tac, zc, stop):
    """TAC slope in mV/ns over the middle half of the charge, so that the latch's start and stop delays do not count."""
    middle = (time >= zc + 0.25 * (stop - zc)) & (time <= stop - 0.25 * (stop - zc))
    if stop - zc >= 4e-9 and middle.sum() >= 3:
        return numpy.polyfit(time[middle] * 1e9, tac[middle] * 1e3, 1)[0]
    return (at(time, tac, stop) - at(time, tac, zc)) * 1e3 / ((stop - zc) * 1e9)


def fast_slope(wave, start, zc):
    """FAST's slope at its upward zero crossing before zc, in mV/ns, from a 10 ns line fit."""
    time, fast = wave["time"], wave["fast"] - wave["vref_f"]
    ups = [edge for edge in crossings(time, fast, 0.0) if start < edge <= zc + 20e-9]
    if not ups:
        raise MeasureError("FAST never crossed VREF_F upwards")
    near = (time >= ups[0] - 5e-9) & (time <= ups[0] + 5e-9)
    if near.sum() < 3:
        raise MeasureError("too few points around FAST's crossing")
    return numpy.polyfit(time[near] * 1e9, fast[near] * 1e3, 1)[0]


def quiet_level(wave, start):
    """FAST against VREF_F, averaged over the 250 ns before start, in V."""
    time, fast = wave["time"], wave["fast"] - wave["vref_f"]
    before = (time >= start - QUIET_WINDOW_S) & (time <= start)
    if before.sum() < 3:
        raise MeasureError("too few points before the charge for FAST's quiet level")
    return float(numpy.trapezoid(fast[before], time[before]) / numpy.ptp(time[before]))


def event_parts(wave, start, zc):
    """FAST's quiet level before an event, the event's charge, FAST's upward crossings of its own quiet level
    and of VREF_F after the first lobe, and the comparator's delay from the latter to ZC."""
    time, fast = wave["time"], wave["fast"] - wave["vref_f"]
    quiet = quiet_level(wave, start)
    pulse = (time >= start) & (time <= start + CHARGE_WINDOW_S)
    charge = float(numpy.trapezoid(wave["i_charge"][pulse], time[pulse]))
    window = (time >= start) & (time <= zc)
    lobe = time[window][numpy.argmin(fast[window])]
    own = [edge for edge in crossings(time, fast, quiet) if edge > lobe]
    against = [edge for edge in crossings(time, fast, 0.0) if edge > lobe]
    if not own or not against:
        raise MeasureError("FAST did not cross back after its first lobe")
    return {"quiet_mv": quiet * 1e3, "charge_fc": charge * 1e15, "own_ns": (own[0] - start) * 1e9,
            "reference_ns": (against[0] - start) * 1e9, "delay_ns": (zc - against[0]) * 1e9}


def event_names(charges):
    """Figure names for each event's ZC time by its charge, with a count for a repeated charge. A charge within
    2 % of a whole fC is named by that, since the integral loses a little of the first nanosecond."""
    names, seen = [], {}
    for charge in charges:
        size = abs(charge)
        label = f"{round(size)}" if abs(size - round(size)) <= 0.02 * size else f"{size:.1f}".replace(".", "p")
        seen[label] = seen.get(label, 0) + 1
        names.append(f"zc_{label}fc_ns" if seen[label] == 1 else f"zc_{label}fc_{seen[label]}_ns")
    return names


def walk_parts(parts):
    """The spreads that make up walk: FAST's own crossing, its quiet level and the comparator's delay."""
    def spread(values):
        return max(values) - min(values)
    smallest = min(parts, key=lambda part: part["charge_fc"])
    largest = max(parts, key=lambda part: part["charge_fc"])
    return {
        "fast_walk_ns": spread([part["own_ns"] for part in parts]),
        "baseline_walk_ns": spread([part["reference_ns"] - part["own_ns"] for part in parts]),
        "delay_walk_ns": spread([part["delay_ns"] for part in parts]),
        "delay_small_ns": smallest["delay_ns"],
        "delay_large_ns": largest["delay_ns"],
    }


def measure(wave, vdd, bench):
    half = vdd / 2
    figures, reasons = {}, []
    starts = event_starts(wave["time"], wave["i_charge"])
    if not starts:
        raise MeasureError("no charge was injected")
    readies = crossings(wave["time"], wave["ready"], half)
    enables = crossings(wave["time"], wave["en"], half)
    if not enables:
        raise MeasureError("EN never rose")
    if not readies or readies[0] > starts[0]:
        reasons.append("READY had not risen before the first charge")
    else:
        figures["ready_us"] = (readies[0] - enables[0]) * 1e6
        quiet = (wave["time"] >= readies[0] + 0.1e-6) & (wave["time"] <= starts[0] - 0.05e-6)
        if quiet.sum() >= 2:
            supply = -(wave["i_vdda"] + wave["i_vddd"])[quiet]
            figures["power_mw"] = float(numpy.trapezoid(supply, wave["time"][quiet]) / numpy.ptp(wave["time"][quiet])) * vdd * 1e3
    times, parts = [], []
    for number, start in enumerate(starts, 1):
        event, reason = judge_event(wave, start, half)
        if reason:
            reasons.append(f"event {number}: {reason}")
        if "zc_ns" in event:
            times.append(event["zc_ns"])
            zc = start + event["zc_ns"] * 1e-9
            if number == 1:
                figures["zc_ns"], figures["tac_v"] = event["zc_ns"], event["tac_v"]
            if bench == "channel":
                parts.append(event_parts(wave, start, zc) | {"slope": fast_slope(wave, start, zc), "zc_ns": event["zc_ns"]})
    if bench == "channel" and len(times) == len(starts) and len(times) > 1:
        figures["walk_ns"] = max(times) - min(times)
        figures["fast_slope_5fc"] = min(parts, key=lambda part: part["charge_fc"])["slope"]
        figures |= walk_parts(parts)
        figures["quiet_mv"] = [part["quiet_mv"] for part in parts]
    figures["works"] = 0 if reasons else 1
    if bench == "typical":
        names = ("zc_ns", "tac_v", "works", "power_mw", "ready_us")
    else:
        names = ("walk_ns", "ready_us", "works", "fast_slope_5fc", "fast_walk_ns", "baseline_walk_ns",
                 "delay_walk_ns", "delay_small_ns", "delay_large_ns", "quiet_mv")
    chosen = {name: figures[name] for name in names if name in figures}
    if bench == "channel":
        chosen |= dict(zip(event_names([part["charge_fc"] for part in parts]), (part["zc_ns"] for part in parts)))
    return chosen, reasons


# EVENT STREAMS

def tac_starts(wave, begin, end):
    """How many times the TAC starts to charge between begin and end: runs where TAC_OUT rises faster than
    3 mV/ns, joined across gaps under 2 ns, that add more than 10 mV."""
    time, tac = wave["time"], wave["tac_out"]
    inside = numpy.nonzero((time >= begin) & (time <= end))[0]
    if len(inside) < 3:
        raise MeasureError("too few points in an ARM window to count TAC starts")
    t, v = time[inside], tac[inside]
    distinct = numpy.concatenate(([True], numpy.diff(t) > 0))
    t, v = t[distinct], v[distinct]
    slope = numpy.diff(v) * 1e3 / (numpy.diff(t) * 1e9)
    runs = []
    for index in numpy.nonzero(slope > TAC_START_MV_NS)[0]:
        if runs and t[index] - runs[-1][1] < TAC_GAP_S:
            runs[-1][1] = t[index + 1]
            runs[-1][3] = v[index + 1]
        else:
            runs.append([t[index], t[index + 1], v[index], v[index + 1]])
    return sum(1 for run in runs if (run[3] - run[2]) * 1e3 > TAC_QUIET_MV)


def charge_midpoint(time, current, start):
    """When half of the charge that arrives within 1 us of its onset has arrived."""
    pulse = (time >= start - CHARGE_LEAD_S) & (time <= start + CHARGE_WINDOW_S)
    if pulse.sum() < 3:
        raise MeasureError("too few points in a charge for its midpoint")
    t, i = time[pulse], current[pulse]
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (i[1:] + i[:-1]) * numpy.diff(t))))
    return float(numpy.interp(0.5 * cumulative[-1], cumulative, t))


def test_pulse_fall(wave):
    """The test pulse's falling edge at half its height, the only one in the run."""
    tp = wave["tp"]
    falls = crossings(wave["time"], tp, 0.5 * float(numpy.max(tp)), rising=False)
    if len(falls) != 1:
        raise MeasureError(f"the test pulse fell {len(falls)} times, where the bench gives it one fall")
    return falls[0]


def measure_events(wave, vdd):
    """Figures of the events bench: each event's ZC time and quiet level, the shifts of the 5 fC events after
    pile-up and overload against the lone one, the test pulse against the detector charge, and whether every
    ARM window held the TAC starts it should."""
    half = vdd / 2
    time = wave["time"]
    starts = event_starts(time, wave["i_charge"])
    if len(starts) != len(EVENT_ROLES):
        raise MeasureError(f"{len(starts)} detector charges, where the bench gives {len(EVENT_ROLES)}")
    for start, (role, expected) in zip(starts, EVENT_ROLES):
        pulse = (time >= start - CHARGE_LEAD_S) & (time <= start + CHARGE_WINDOW_S)
        charge = float(numpy.trapezoid(wave["i_charge"][pulse], time[pulse])) * 1e15
        if abs(charge / expected - 1) > CHARGE_TOLERANCE:
            raise MeasureError(f"the {role} event carries {charge:.3g} fC, where the bench gives {expected:g} fC")
    events = dict(zip((role for role, _ in EVENT_ROLES), starts))
    events["test_pulse_15fc"] = test_pulse_fall(wave)

    figures, reasons, zc = {}, [], {}
    for role, start in sorted(events.items(), key=lambda item: item[1]):
        figures[f"quiet_{role}_mv"] = quiet_level(wave, start) * 1e3
        window = arm_window(wave, start, half)
        if window is None:
            reasons.append(f"{role}: ARM never rose after the charge")
            continue
        count = tac_starts(wave, *window)
        if role in OVERLOAD_ROLES:
            if count > 1:
                reasons.append(f"{role}: {count} TAC starts in the ARM window")
            continue
        event, reason = judge_event(wave, start, half)
        if not reason and count != 1:
            reason = f"{count} TAC starts in the ARM window"
        if reason:
            reasons.append(f"{role}: {reason}")
        if "zc_ns" in event:
            figures[f"zc_{role}_ns"] = event["zc_ns"]
            zc[role] = start + event["zc_ns"] * 1e-9

    def shift(role):
        return (zc[role] - events[role]) * 1e9 - figures["zc_lone_5fc_ns"] if role in zc and "lone_5fc" in zc else None

    pileup = [value for value in (shift("early_5fc"), shift("late_5fc")) if value is not None]
    if len(pileup) == 2:
        figures["pileup_shift_ns"] = max(pileup, key=abs)
    for name, role in (("pileup_double_ns", "double_5fc"), ("overload_shift_ns", "overload_5fc")):
        if (value := shift(role)) is not None:
            figures[name] = value
    if "test_pulse_15fc" in zc and "detector_15fc" in zc:
        detector = zc["detector_15fc"] - charge_midpoint(time, wave["i_charge"], events["detector_15fc"])
        figures["tp_error_ns"] = (zc["test_pulse_15fc"] - events["test_pulse_15fc"] - detector) * 1e9
    figures["events_works"] = 0 if reasons else 1
    return figures, reasons


# TEST-PULSE WALK

def test_pulse_falls(wave):
    """Each fall of TP as its midpoint and its drop in V: runs where TP falls faster than 10 mV/ns by at least
    50 mV."""
    time, tp = wave["time"], wave["tp"]
    step, change = numpy.diff(time), numpy.diff(tp)
    falling = numpy.concatenate(([False], (step > 0) & (change < -TP_FALL_V_S * step), [False]))
    changes = numpy.diff(falling.astype(int))
    begins, ends = numpy.nonzero(changes == 1)[0], numpy.nonzero(changes == -1)[0]
    falls = []
    for begin, end in zip(begins, ends):
        high, low = tp[begin], tp[end]
        middle = crossings(time[begin:end + 1], tp[begin:end + 1], 0.5 * (high + low), rising=False)
        if high - low >= TP_MIN_DROP_V:
            falls.append((middle[0], high - low))
    return falls


def measure_tp_walk(wave, vdd):
    """Walk over the test pulses of the tp_walk bench after calibration, each ZC time from its pulse's midpoint."""
    half = vdd / 2
    falls = test_pulse_falls(wave)
    if len(falls) < 2:
        raise MeasureError(f"{len(falls)} test pulses, where walk needs at least two")
    figures, reasons, times = {}, [], []
    readies = crossings(wave["time"], wave["ready"], half)
    if not readies or readies[0] > falls[0][0]:
        reasons.append("READY had not risen before the first test pulse")
    for number, (start, _) in enumerate(falls, 1):
        event, reason = judge_event(wave, start, half)
        if reason:
            reasons.append(f"pulse {number}: {reason}")
        times.append(event.get("zc_ns"))
    if None not in times:
        figures["walk_ns"] = max(times) - min(times)
        figures |= dict(zip(event_names([drop * TP_FC_PER_V for _, drop in falls]), times))
    figures["works"] = 0 if reasons else 1
    return figures, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel figures from the waveforms of the typical, channel, events and tp_walk benches.")
    parser.add_argument("bench", choices=("typical", "channel", "events", "tp_walk"))
    parser.add_argument("waves", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not math.isfinite(args.vdd):
        raise MeasureError("no supply voltage: give --vdd or SIGNOFF_VDD")
    if args.bench == "events":
        figures, reasons = measure_events(read_table(args.waves, EVENT_COLUMNS), args.vdd)
    elif args.bench == "tp_walk":
        figures, reasons = measure_tp_walk(read_table(args.waves, TP_COLUMNS), args.vdd)
    else:
        figures, reasons = measure(load(args.waves), args.vdd, args.bench)
    for reason in reasons:
        print(f"miss: {reason}")
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
