import argparse
import datetime
import math
import os
import re
import subprocess
import sys

import numpy

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
import measure  # noqa: E402
import noise_sizing  # noqa: E402

FITTED_FC = (5.0, 10.0, 20.0, 50.0)
PREDICTED_FC = 15.0
REFERENCE_FC = 15.0
WALK_FC = tuple(float(charge) for charge in range(5, 55, 5))
FRONTEND_FC = FITTED_FC + (PREDICTED_FC,)
FIRST_EVENT_S = 12.5e-6
GAP_S = 4e-6
ARM_OPEN_S = 60e-9
SLOPE_WINDOW_S = 5e-9
TAC_READ_S = 20e-9
FINE_STEP_S = 2e-9
CHANNEL_END = "12.955u"         # 455 ns after the charge, past the STOP edge at 418 ns and the 20 ns read after it
SEQUENCE_TOLERANCE_NS = 1.0
WAVEFORM_FC = (5.0, 15.0, 50.0)
MODEL_SOURCES = ("model/model_tb.sv", "model/giro_cross_model.sv", "rtl/giro_cal.sv", "build/rtl/kit_cells.v")
TAC_TERMS = ("tac_v0_v", "tac_gain_v_ns", "tac_c2_v_ns2")
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


class ModelError(Exception):
    pass


# TABLES

def load_table(path, columns):
    """Time and the named columns of a wrdata file."""
    try:
        return measure.read_table(path, ("time",) + tuple(columns))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# FITS

def fit_line(x, y):
    """Least-squares line: intercept, slope and the residuals."""
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if len(x) < 3 or len(x) != len(y) or not numpy.all(numpy.isfinite(x)) or not numpy.all(numpy.isfinite(y)):
        raise ModelError("a fit needs at least three finite points")
    if numpy.ptp(x) == 0:
        raise ModelError("a fit needs points at more than one abscissa")
    slope, intercept = numpy.polyfit(x, y, 1)
    return float(intercept), float(slope), y - (intercept + slope * x)


def fit_crossing(charges_fc, crossings_ns):
    """t_x(Q) = t_x0 + w_x ln(Q / 15 fC)."""
    return fit_line(numpy.log(numpy.asarray(charges_fc, float) / REFERENCE_FC), crossings_ns)


def fit_slope(charges_fc, slopes_mv_ns):
    """s(Q) = k_s Q, through the origin, with the residuals in percent of each slope."""
    charges, slopes = numpy.asarray(charges_fc, float), numpy.asarray(slopes_mv_ns, float)
    if len(charges) < 3 or len(charges) != len(slopes) or not numpy.all(numpy.isfinite(slopes)):
        raise ModelError("the slope fit needs at least three finite points")
    if numpy.any(charges <= 0) or numpy.any(slopes <= 0):
        raise ModelError("charges and FAST's slopes at the crossing must be positive")
    k_s = float(numpy.sum(charges * slopes) / numpy.sum(charges ** 2))
    return k_s, 100 * (slopes - k_s * charges) / slopes


def fit_delay(slopes_mv_ns, delays_ns):
    """d(s) = d_0 + d_1 / s."""
    slopes = numpy.asarray(slopes_mv_ns, float)
    if numpy.any(slopes <= 0):
        raise ModelError("the delay fit needs positive slopes")
    return fit_line(1 / slopes, delays_ns)


def fit_tac(intervals_ns, volts):
    """V = V_0 + G T + c_2 T^2, its residuals, and the INL of the best line in percent of its rise over the range."""
    intervals, volts = numpy.asarray(intervals_ns, float), numpy.asarray(volts, float)
    if len(intervals) < 4 or len(intervals) != len(volts) or not numpy.all(numpy.isfinite(volts)):
        raise ModelError("the TAC fit needs at least four finite conversions")
    c_2, gain, v_0 = numpy.polyfit(intervals, volts, 2)
    residuals = volts - (v_0 + gain * intervals + c_2 * intervals ** 2)
    _, line_gain, line_residuals = fit_line(intervals, volts)
    if not line_gain > 0:
        raise ModelError("the TAC does not rise with the interval")
    inl = 100 * numpy.max(numpy.abs(line_residuals)) / (line_gain * numpy.ptp(intervals))
    return {"tac_v0_v": float(v_0), "tac_gain_v_ns": float(gain), "tac_c2_v_ns2": float(c_2)}, residuals, float(inl)


def threshold_code(v_os_mv, lsb_mv, offset_mv=0.0):
    """The noiseless search's final code: the largest code whose threshold with MUTE high is below zero."""
    if not lsb_mv > 0:
        raise ModelError("the LSB must be positive")
    code = math.ceil(32 + 0.5 - (v_os_mv + offset_mv) / lsb_mv) - 1
    return min(max(code, 0), 63)


# BLOCK RUNS

def frontend_events(wave, starts_s, v_os_mv, vdd):
    """Each event's quiet level, FAST's own crossing and slope there, its crossings of the mid-code threshold
    v_os downwards and upwards, and ZC, all in ns from the charge."""
    time, fast = wave["time"], wave["fast_mv"]
    events = []
    for start in starts_s:
        before = (time >= start - measure.QUIET_WINDOW_S) & (time <= start)
        pulse = (time >= start) & (time <= start + 1e-6)
        if before.sum() < 3 or pulse.sum() < 10:
            raise ModelError(f"the front-end run does not cover the event at {start * 1e6:.2f} us")
        quiet = float(numpy.trapezoid(fast[before], time[before]) / numpy.ptp(time[before]))
        lobe = time[pulse][numpy.argmin(fast[pulse])]
        own = [edge for edge in measure.crossings(time, fast, quiet) if lobe < edge < start + 1e-6]
        rise = [edge for edge in measure.crossings(time, fast, v_os_mv) if lobe < edge < start + 1e-6]
        fall = [edge for edge in measure.crossings(time, fast, v_os_mv, rising=False) if start <= edge < lobe]
        zc = [edge for edge in measure.crossings(time, wave["zc"], vdd / 2) if start + ARM_OPEN_S < edge < start + 1e-6]
        if not own or not rise or not zc:
            raise ModelError(f"FAST or ZC did not cross after the event at {start * 1e6:.2f} us")
        near = (time >= own[0] - SLOPE_WINDOW_S) & (time <= own[0] + SLOPE_WINDOW_S)
        if near.sum() < 3:
            raise ModelError("too few points around FAST's crossing")
        slope = float(numpy.polyfit(time[near] * 1e9, fast[near], 1)[0])
        fall_s = fall[0] if fall else start if fast[before][-1] < v_os_mv else None
        if fall_s is None:
            raise ModelError(f"FAST's first lobe did not reach v_os in the event at {start * 1e6:.2f} us")
        events.append({"quiet_mv": quiet, "crossing_ns": (own[0] - start) * 1e9, "slope_mv_ns": slope,
                       "fall_ns": (fall_s - start) * 1e9, "threshold_ns": (rise[0] - start) * 1e9,
                       "zc_ns": (zc[0] - start) * 1e9, "delay_ns": (zc[0] - rise[0]) * 1e9})
    return events


def check_steps(time, starts_s, events):
    """The solver's steps from each charge until just after its ZC edge, over everything that the fits read,
    must stay within 2 ns."""
    steps = numpy.diff(time)
    for start, event in zip(starts_s, events, strict=True):
        end = start + event["zc_ns"] * 1e-9 + SLOPE_WINDOW_S
        inside = (time[1:] > start) & (time[:-1] < end)
        if not inside.any():
            raise ModelError(f"the front-end run does not cover the event at {start * 1e6:.2f} us")
        if steps[inside].max() > FINE_STEP_S * (1 + 1e-6):
            raise ModelError(f"the front-end run took a {steps[inside].max() * 1e9:.2f} ns step in the event at "
                             f"{start * 1e6:.2f} us, over the {FINE_STEP_S * 1e9:g} ns that the fits need")


def tac_conversions(wave, vdd):
    """Interval from each ZC edge to the next STOP edge, and TAC_OUT 20 ns after that STOP edge."""
    time, half = wave["time"], vdd / 2
    arms = measure.crossings(time, wave["arm"], half)
    if not arms:
        raise ModelError("ARM never rose in the TAC run")
    intervals, volts = [], []
    for number, arm in enumerate(arms):
        end = arms[number + 1] if number + 1 < len(arms) else time[-1]
        zcs = [edge for edge in measure.crossings(time, wave["zc"], half) if arm < edge < end]
        if len(zcs) != 1:
            raise ModelError(f"conversion {number + 1} has {len(zcs)} ZC edges")
        stops = [edge for edge in measure.crossings(time, wave["stop"], half) if zcs[0] < edge < end]
        if not stops or stops[0] + TAC_READ_S > end:
            raise ModelError(f"conversion {number + 1} has no STOP edge after ZC")
        intervals.append((stops[0] - zcs[0]) * 1e9)
        volts.append(measure.at(time, wave["tac_out"], stops[0] + TAC_READ_S))
    return numpy.array(intervals), numpy.array(volts)


def quiet_points(events, starts_s, mute_fall_s):
    """FAST's quiet level before each event against the time since MUTE fell, in time order."""
    points = sorted(((start - mute_fall_s) * 1e6, event["quiet_mv"]) for start, event in zip(starts_s, events))
    if any(since <= 0 for since, _ in points):
        raise ModelError("an event of the front-end run comes before MUTE falls")
    return points


def deck_parameter(name, parameter):
    """A .param of a bench deck, in seconds."""
    with open(os.path.join(BENCHES, name)) as stream:
        match = re.search(rf"^\.param {parameter}=(\S+)u$", stream.read(), flags=re.M)
    if not match:
        raise ModelError(f"{name} has no .param {parameter} in us")
    return float(match.group(1)) * 1e-6


# PARAMETERS

def parameters(v_os_mv, lsb_mv, sigma_c_mv, events, points, tac):
    """The model's parameter set from the block runs. Only the fitted charges enter the fits."""
    fitted = [event for charge, event in zip(FRONTEND_FC, events) if charge in FITTED_FC]
    charges = [charge for charge in FRONTEND_FC if charge in FITTED_FC]
    t_x0, w_x, crossing_residuals = fit_crossing(charges, [event["crossing_ns"] for event in fitted])
    k_s, slope_residuals = fit_slope(charges, [event["slope_mv_ns"] for event in fitted])
    d_0, d_1, delay_residuals = fit_delay([event["slope_mv_ns"] for event in fitted],
                                          [event["delay_ns"] for event in fitted])
    fall0, fall_walk, _ = fit_crossing(charges, [event["fall_ns"] + d_0 for event in fitted])
    if len(points) != 5:
        raise ModelError(f"the model takes five quiet-level points, the run gave {len(points)}")
    values = {"v_os_mv": v_os_mv, "lsb_mv": lsb_mv, "sigma_c_mv": sigma_c_mv, "t_x0_ns": t_x0, "w_x_ns": w_x,
              "k_s_mv_ns_fc": k_s, "d_0_ns": d_0, "d_1_mv": d_1, "t_fall0_ns": max(fall0, 0.0), "w_fall_ns": fall_walk}
    for number, (since_us, level_mv) in enumerate(points, 1):
        values[f"quiet_{number}_us"] = since_us
        values[f"quiet_{number}_mv"] = level_mv
    residuals = {"fit_crossing_residual_ns": float(numpy.max(numpy.abs(crossing_residuals))),
                 "fit_slope_residual_pct": float(numpy.max(numpy.abs(slope_residuals))),
                 "fit_delay_residual_ns": float(numpy.max(numpy.abs(delay_residuals)))}
    # Each charge's misses, run minus fit, show where the fitted forms bend away from the front end.
    for charge, crossing, delay in zip(charges, crossing_residuals, delay_residuals, strict=True):
        residuals[f"fit_crossing_residual_{charge:g}fc_ns"] = float(crossing)
        residuals[f"fit_delay_residual_{charge:g}fc_ns"] = float(delay)
    return values | tac, residuals


def write_parameters(path, values, comment):
    with open(path, "w") as stream:
        for line in comment:
            stream.write(f"# {line}\n")
        for name, value in values.items():
            stream.write(f"{name} {value:.6e}\n")


def tree_name():
    """The commit that the tree holds, and whether it held uncommitted changes."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    if commit.endswith("-dirty"):
        return f"commit {commit.removesuffix('-dirty')} with uncommitted changes in the tree"
    return f"commit {commit} on a clean tree"


def run_name(corner, bench):
    today = datetime.date.today().isoformat()
    return [f"Written by benches/model.py from the block runs of signoff sim ... {bench} at corner {corner},",
            f"{today}, {tree_name()}."]


# MODEL IN ICARUS

def compile_model(folder):
    missing = [source for source in MODEL_SOURCES if not os.path.isfile(os.path.join(ROOT, source))]
    if missing:
        raise ModelError(f"missing {', '.join(missing)} (make rtl builds the kit cells)")
    program = os.path.join(folder, "model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Wno-timescale", "-s", "model_tb", "-o", program,
                             *[os.path.join(ROOT, source) for source in MODEL_SOURCES]], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"Icarus could not compile the model: {result.stderr.strip()}")
    return program


def run_model(program, parameter_path, *arguments):
    result = subprocess.run(["vvp", "-n", program, f"+model_parameters={parameter_path}", *arguments],
                            capture_output=True, text=True, timeout=3600)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def model_lines(text, kind):
    """The fields of each line that the model's bench printed for one kind of record."""
    records = []
    for line in text.splitlines():
        if line.startswith("event ") and "no_zc" in line:
            raise ModelError(f"the model gave no ZC: {line}")
        if line.startswith(kind + " "):
            fields = {}
            for name, value in FIGURE.findall(line):
                try:
                    fields[name] = float(value)
                except ValueError:
                    raise ModelError(f"the model printed {name} = {value}") from None
            records.append(fields)
    return records


def model_events(program, parameter_path, folder, charges_fc, phases_ns=None, name="events.txt"):
    """Wake-up, noiseless search, then one event of each charge (negative, as the APD's), 4 us apart."""
    phases_ns = phases_ns if phases_ns is not None else [0.0] * len(charges_fc)
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        for charge, phase in zip(charges_fc, phases_ns):
            stream.write(f"{-abs(charge):.4f} {phase:.4f}\n")
    text = run_model(program, parameter_path, "+mode=events", f"+events={path}")
    calibrated = model_lines(text, "calibrated")
    events = model_lines(text, "event")
    if len(calibrated) != 1 or len(events) != len(charges_fc):
        raise ModelError(f"the model ran {len(events)} of {len(charges_fc)} events")
    return calibrated[0], events


# WHOLE CHANNEL

def channel_deck():
    """The typical bench without its noise, ended after the STOP edge that follows ZC, with the trim saved."""
    text = noise_sizing.deck("typical.sp", {"en_input": 0})
    # A noise source of zero amplitude still sets a breakpoint every 2 ns, so it becomes a short.
    text, count = re.subn(r"^(Vnoise NOISE 0) dc 0 trrandom\(.*\)$", r"\1 0", text, flags=re.M)
    if count != 1:
        raise ModelError("the typical deck has no single trrandom source Vnoise")
    for old, new in (("tran 5n 13.6u 0 2n", f"tran 5n {CHANNEL_END} 0 2n"),
                     ("save v(en) ", "save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(en) "),
                     ("wrdata waves.txt", "wrdata trims.txt v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)\n"
                                          "wrdata waves.txt")):
        if text.count(old) != 1:
            raise ModelError(f"the typical deck has no single '{old.strip()}'")
        text = text.replace(old, new)
    return text


def final_code(path, vdd):
    """The trim code at the end of the run, from the six trim columns of wrdata."""
    table = load_table(path, tuple(f"v(trim{bit})" for bit in range(6)))
    return sum(1 << bit for bit in range(6) if table[f"v(trim{bit})"][-1] > vdd / 2)


def channel_run(folder, vdd, v_os_mv, lsb_mv):
    noise_sizing.simulate(folder, "channel.sp", channel_deck())
    wave = measure.load(os.path.join(folder, "waves.txt"))
    event, reason = measure.judge_event(wave, FIRST_EVENT_S, vdd / 2)
    if reason:
        raise ModelError(f"the whole-channel run failed: {reason}")
    zc_s = FIRST_EVENT_S + event["zc_ns"] * 1e-9
    parts = measure.event_parts(wave, FIRST_EVENT_S, zc_s)
    code = final_code(os.path.join(folder, "trims.txt"), vdd)
    threshold = v_os_mv + lsb_mv * (code - 32)
    fast = wave["fast"] - wave["vref_f"]
    lobe = FIRST_EVENT_S + (parts["own_ns"] - 50) * 1e-9
    rises = [edge for edge in measure.crossings(wave["time"], fast * 1e3, threshold) if lobe < edge < zc_s]
    if not rises:
        raise ModelError("FAST did not cross the model's threshold before ZC in the whole-channel run")
    return {"zc_ns": event["zc_ns"], "tac_v": event["tac_v"], "code": code, "crossing_ns": parts["own_ns"],
            "quiet_mv": parts["quiet_mv"], "delay_ns": (zc_s - rises[-1]) * 1e9}


# BENCH

def block_runs(folder, corner, vdd, walk_only=False):
    """The block decks and the model's parameter file. The walk's run leaves out the comparator's noise and the
    TAC, whose terms its noiseless events never read, and writes them as zero."""
    offset = noise_sizing.printed(noise_sizing.simulate(folder, "offset.sp", noise_sizing.deck("offset.sp")),
                                  ["offset_mv", "lsb_mv"])
    figures = {}
    if walk_only:
        sigma_c_mv, tac = 0.0, dict.fromkeys(TAC_TERMS, 0.0)
        comment = ["model_walk fits neither the comparator's noise nor the TAC, so their terms are zero."]
    else:
        noise = noise_sizing.printed(noise_sizing.simulate(folder, "threshold_noise.sp",
                                                           noise_sizing.deck("threshold_noise.sp")), ["noise_uv"])
        sigma_c_mv = noise["noise_uv"] * 1e-3
        noise_sizing.simulate(folder, "model_tac.sp", noise_sizing.deck("model_tac.sp"))
        table = load_table(os.path.join(folder, "tac.txt"), ("arm", "zc", "stop", "tac_out"))
        intervals, volts = tac_conversions(table, vdd)
        tac, tac_residuals, tac_inl = fit_tac(intervals, volts)
        figures |= {"sigma_c_mv": sigma_c_mv, "fit_tac_residual_mv": float(numpy.max(numpy.abs(tac_residuals))) * 1e3,
                    "tac_inl_pct": tac_inl, "tac_range_low_ns": float(intervals.min()),
                    "tac_range_high_ns": float(intervals.max())}
        comment = []

    noise_sizing.simulate(folder, "model_frontend.sp", noise_sizing.deck("model_frontend.sp"))
    wave = load_table(os.path.join(folder, "frontend.txt"), ("fast_mv", "comp", "zc"))
    starts = [FIRST_EVENT_S + number * GAP_S for number in range(len(FRONTEND_FC))]
    events = frontend_events(wave, starts, offset["offset_mv"], vdd)
    check_steps(wave["time"], starts, events)
    write_waveforms(os.path.join(folder, "fast_waves.txt"), wave, starts)
    mute_fall = deck_parameter("model_frontend.sp", "t_mute_off")
    points = quiet_points(events, starts, mute_fall)

    values, residuals = parameters(offset["offset_mv"], offset["lsb_mv"], sigma_c_mv, events, points, tac)
    path = os.path.join(folder, "model.param")
    write_parameters(path, values, run_name(corner, "model_walk" if walk_only else "model") + comment)
    predicted = events[FRONTEND_FC.index(PREDICTED_FC)]
    figures |= residuals | {"frontend_15fc_crossing_ns": predicted["crossing_ns"],
                            "frontend_15fc_slope_mv_ns": predicted["slope_mv_ns"],
                            "frontend_15fc_delay_ns": predicted["delay_ns"]}
    return path, values, figures


def write_waveforms(path, wave, starts):
    """FAST at 5, 15 and 50 fC against the time from the charge, 1 ns apart, for the datasheet's plot."""
    grid = numpy.arange(-50e-9, 1000e-9, 1e-9)
    columns = []
    for charge in WAVEFORM_FC:
        start = starts[FRONTEND_FC.index(charge)]
        if start + grid[-1] > wave["time"][-1]:
            raise ModelError(f"the front-end run ends {(wave['time'][-1] - start) * 1e9:.0f} ns after the {charge:g} fC "
                             f"charge, short of the {grid[-1] * 1e9:.0f} ns that the waveform plot draws")
        columns.append(numpy.interp(start + grid, wave["time"], wave["fast_mv"]))
    with open(path, "w") as stream:
        stream.write("time_ns " + " ".join(f"fast_{charge:g}fc_mv" for charge in WAVEFORM_FC) + "\n")
        for index, moment in enumerate(grid):
            stream.write(f"{moment * 1e9:.1f} " + " ".join(f"{column[index]:.5f}" for column in columns) + "\n")


def check_calibration(calibrated, values):
    """The front-end deck's wake sequence must be the logic's own, and the noiseless search must end on the
    code of the model's threshold equation."""
    expected = threshold_code(values["v_os_mv"], values["lsb_mv"])
    if calibrated["code"] != expected:
        raise ModelError(f"the model's search ended on code {calibrated['code']:g}, its equation gives {expected}")
    sequence = (("wake_fall_ns", "t_wake"), ("mute_rise_ns", "t_mute_on"), ("mute_fall_ns", "t_mute_off"))
    for field, parameter in sequence:
        deck_ns = deck_parameter("model_frontend.sp", parameter) * 1e9
        if field not in calibrated:
            raise ModelError(f"the model printed no {field}")
        if abs(calibrated[field] - deck_ns) > SEQUENCE_TOLERANCE_NS:
            raise ModelError(f"the logic's {field} is {calibrated[field]:.1f} ns, the front-end deck's {deck_ns:.1f} ns")


def walk(events):
    times = [event["zc_ns"] for event in events]
    return max(times) - min(times)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The channel's model against its block runs and the transistors.")
    parser.add_argument("mode", choices=("model", "model_walk"))
    args = parser.parse_args(argv)
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or ".")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise ModelError("SIGNOFF_VDD is not set")

    program = compile_model(folder)
    path, values, figures = block_runs(folder, corner, vdd, walk_only=args.mode == "model_walk")
    for name in ("v_os_mv", "lsb_mv", "t_x0_ns", "w_x_ns", "k_s_mv_ns_fc", "d_0_ns", "d_1_mv"):
        figures[name] = values[name]

    if args.mode == "model_walk":
        calibrated, events = model_events(program, path, folder, WALK_FC)
        check_calibration(calibrated, values)
        figures |= {"model_code": calibrated["code"], "walk_ns": walk(events)}
        figures |= {f"model_zc_{charge:g}fc_ns": event["zc_ns"] for charge, event in zip(WALK_FC, events)}
    else:
        calibrated, (event,) = model_events(program, path, folder, [PREDICTED_FC])
        check_calibration(calibrated, values)
        channel = channel_run(folder, vdd, values["v_os_mv"], values["lsb_mv"])
        figures |= {"zc_error_ns": abs(event["zc_ns"] - channel["zc_ns"]),
                    "model_zc_ns": event["zc_ns"], "channel_zc_ns": channel["zc_ns"],
                    "model_code": calibrated["code"], "channel_code": channel["code"],
                    "model_tac_v": event["tac_v"], "channel_tac_v": channel["tac_v"],
                    "model_crossing_ns": event["crossing_ns"], "channel_crossing_ns": channel["crossing_ns"],
                    "model_quiet_mv": event["quiet_mv"], "channel_quiet_mv": channel["quiet_mv"],
                    "model_delay_ns": event["delay_ns"], "channel_delay_ns": channel["delay_ns"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, noise_sizing.SizingError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
