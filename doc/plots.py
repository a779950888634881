import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
FIGURE_SIZE = (5.0, 3.2)
DPI = 100
ZC_FIGURE = re.compile(r"^zc_(\d+(?:p\d+)?)fc(?:_\d+)?_ns\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# INPUTS

def read_columns(path, columns, abscissa):
    try:
        return measure.read_table(str(path), columns, abscissa)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_csv(path, columns):
    """Named columns of a CSV file with a header; the first column of each may be text, the rest numbers."""
    if not path.is_file():
        raise PlotError(f"no records at {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        if missing := [name for name in columns if name not in (reader.fieldnames or [])]:
            raise PlotError(f"{path} lacks the columns {', '.join(missing)}")
        records = list(reader)
    if not records:
        raise PlotError(f"{path} holds no records")
    return records


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


def zc_points(log):
    """Charge and ZC time of each event that the channel bench printed."""
    if not log.is_file():
        raise PlotError(f"no channel bench output at {log}")
    points = []
    for line in log.read_text().splitlines():
        if match := ZC_FIGURE.match(line):
            points.append((float(match.group(1).replace("p", ".")), number(match.group(2), log)))
    if len(points) < 2:
        raise PlotError(f"{log} has fewer than two ZC figures")
    return points


def sampled(values, row):
    """The samples of one row by corner, from signoff's values.csv."""
    found = {}
    for record in read_csv(values, ("row", "where", "value")):
        if record["row"] == row:
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise PlotError(f"{values}: unknown corner {record['where']!r}")
            found.setdefault(corner, []).append(number(record["value"], values))
    if not found:
        raise PlotError(f"{values} has no figures of {row}")
    return found


# PLOTS

def figure():
    plot, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    pyplot.close(plot)


def fast_waves(table, path):
    columns = {5: "fast_5fc_mv", 15: "fast_15fc_mv", 50: "fast_50fc_mv"}
    wave = read_columns(table, ["time_ns", *columns.values()], "time_ns")
    plot, axes = figure()
    for charge, column in columns.items():
        axes.plot(wave["time_ns"], wave[column], linewidth=1, label=f"{charge} fC")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time from the charge (ns)")
    axes.set_ylabel("FAST - VREF_F (mV)")
    axes.legend(fontsize=8)
    save(plot, path)


def walk_curves(records, logs):
    """By corner: the model's charges and ZC times, and the channel bench's events, each against its own ZC time
    at 50 fC."""
    curves, found = {}, {}
    for record in read_csv(records, ("corner", "charge_fc", "zc_ns")):
        if record["corner"] not in CORNERS:
            raise PlotError(f"{records}: unknown corner {record['corner']!r}")
        found.setdefault(record["corner"], []).append((number(record["charge_fc"], records), number(record["zc_ns"], records)))
    for corner in CORNERS:
        if corner not in found or corner not in logs:
            raise PlotError(f"walk needs the model's record and the channel bench at {corner}")
        charge, zc = numpy.array(sorted(found[corner])).T
        points = zc_points(logs[corner])
        large = [time for size, time in points if size == 50.0]
        if not large:
            raise PlotError(f"{logs[corner]} has no 50 fC event")
        curves[corner] = (charge, zc - numpy.interp(50.0, charge, zc), [(size, time - large[0]) for size, time in points])
    return curves


def walk(records, logs, path):
    plot, axes = figure()
    for corner, (charge, model, points) in walk_curves(records, logs).items():
        axes.plot(charge, model, color=COLOURS[corner], linewidth=1, label=corner)
        axes.plot([size for size, _ in points], [time for _, time in points], "o", color=COLOURS[corner],
                  markersize=4, markerfacecolor="none")
    axes.set_xscale("log")
    axes.set_xticks([5, 10, 20, 50], ["5", "10", "20", "50"])
    axes.minorticks_off()
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("ZC time from that at 50 fC (ns)")
    axes.legend(fontsize=7, title="lines model, circles channel bench", title_fontsize=7)
    save(plot, path)


def tac_points(tables):
    """By corner, the tac bench's own conversions: interval, TAC_OUT and distance from the best line."""
    points = {}
    for corner in CORNERS:
        if corner not in tables:
            raise PlotError(f"no tac bench conversions at {corner}")
        table = read_columns(tables[corner], ["interval_ns", "tac_v", "inl_pct"], "interval_ns")
        points[corner] = (table["interval_ns"], table["tac_v"], table["inl_pct"])
    return points


def tac(records, tables, path):
    curves = {}
    for record in read_csv(records, ("corner", "interval_ns", "tac_v", "inl_pct")):
        if record["corner"] not in CORNERS:
            raise PlotError(f"{records}: unknown corner {record['corner']!r}")
        curves.setdefault(record["corner"], []).append(
            [number(record[name], records) for name in ("interval_ns", "tac_v", "inl_pct")])
    points = tac_points(tables)
    plot, (transfer, inl) = pyplot.subplots(2, 1, sharex=True, figsize=(5.0, 4.0), dpi=DPI)
    for corner in CORNERS:
        if corner not in curves:
            raise PlotError(f"{records} has no TAC record at {corner}")
        interval, volts, error = numpy.array(sorted(curves[corner])).T
        transfer.plot(interval, volts, color=COLOURS[corner], linewidth=1, label=corner)
        inl.plot(interval, error, color=COLOURS[corner], linewidth=1)
        measured, level, distance = points[corner]
        transfer.plot(measured, level, "o", color=COLOURS[corner], markersize=3, markerfacecolor="none")
        inl.plot(measured, distance, "o", color=COLOURS[corner], markersize=3, markerfacecolor="none")
    for axes in (transfer, inl):
        axes.grid(True, linewidth=0.3)
    transfer.set_ylabel("TAC_OUT (V)")
    transfer.legend(fontsize=7, title="lines model, circles tac bench", title_fontsize=7)
    inl.set_ylabel("INL (% FS)")
    inl.set_xlabel("ZC to STOP (ns)")
    save(plot, path)


def threshold(values, path):
    before, after = sampled(values, "threshold_precal"), sampled(values, "threshold")
    plot, axes = figure()
    for place, corner in enumerate(CORNERS):
        for shift, found, marker, label in ((-0.12, before, "x", "before"), (0.12, after, "o", "after")):
            samples = found.get(corner, [])
            if not samples:
                raise PlotError(f"{values} has no {label}-calibration threshold at {corner}")
            axes.plot([place + shift] * len(samples), samples, marker, color=COLOURS[corner], markersize=4,
                      markerfacecolor="none", label=f"{label} calibration" if place == 0 else None)
    for level in (-0.5, 0.5):
        axes.axhline(level, color="black", linewidth=0.6, linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    axes.set_ylabel("threshold referred to FAST (mV)")
    axes.legend(fontsize=7)
    save(plot, path)


def noise(spectra, path):
    plot, axes = figure()
    for corner in CORNERS:
        if corner not in spectra:
            raise PlotError(f"no noise spectrum at {corner}")
        table = read_columns(spectra[corner], ["frequency", "onoise_spectrum"], "frequency")
        axes.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("SLOW noise (nV/rtHz)")
    axes.legend(fontsize=7)
    save(plot, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from a whole signoff run and the model's records.")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "signoff" / "giro-cross")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    fast_waves(spec / "model" / "tt" / "fast_waves.txt", args.out / "fast_waves.png")
    walk(args.records / "model_walk.csv", {corner: spec / "channel" / corner / "post.log" for corner in CORNERS},
         args.out / "walk.png")
    tac(args.records / "model_tac.csv", {corner: spec / "tac" / corner / "conversions.txt" for corner in CORNERS},
        args.out / "tac.png")
    threshold(spec / "values.csv", args.out / "threshold.png")
    noise({corner: spec / "noise" / corner / "slow_spectrum.txt" for corner in CORNERS}, args.out / "noise.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
