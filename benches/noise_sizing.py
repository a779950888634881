import argparse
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

LEAF_CELLS = ("bias", "csa", "shaper", "differentiator", "comparator", "tac")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
THRESHOLD_FIGURES = ("precal_mv", "postcal_mv", "code")


class SizingError(Exception):
    pass


def printed(text, names):
    """The values that ngspice printed as 'name = value', for exactly the names asked for."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SizingError(f"{match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise SizingError(f"{match.group(1)} is not finite")
            values[match.group(1)] = value
    if missing := [name for name in names if name not in values]:
        raise SizingError(f"ngspice printed no {', '.join(missing)}")
    return values


def white_density(noise_rms, frequency, gain_squared):
    """The white density at the series source that gives the same rms output as .noise: the output's total
    noise over the square root of the integral of the squared gain."""
    if len(frequency) < 10 or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(gain_squared < 0):
        raise SizingError("the gain table is too short, unsorted or negative")
    area = numpy.trapezoid(gain_squared, frequency)
    if not area > 0:
        raise SizingError("the gain to the output is zero")
    return noise_rms / math.sqrt(area)


def read_gain(path):
    """Frequency and squared gain from wrdata, whose frequency scale may come with an imaginary column."""
    if not os.path.isfile(path):
        raise SizingError(f"no gain table {path}")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            table = numpy.array([[float(word) for word in line.split()] for line in stream if line.strip()])
        except ValueError:
            raise SizingError(f"{path} holds a row that is not numbers") from None
    if "gain_squared" not in names or table.ndim != 2 or table.shape[1] != len(names):
        raise SizingError(f"{path} lacks the gain column or is ragged")
    return table[:, 0], table[:, names.index("gain_squared")]


def inline(path, seen=()):
    """A deck's text with its includes inlined, leaving out the leaf cells, which the netlist supplies."""
    lines = []
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                target = os.path.normpath(os.path.join(os.path.dirname(path), words[1]))
                if os.path.splitext(os.path.basename(target))[0] in LEAF_CELLS:
                    continue
                if not os.path.isfile(target):
                    raise SizingError(f"{path} includes {target}, which does not exist")
                if target in seen:
                    raise SizingError(f"{target} includes itself")
                lines.append(inline(target, seen + (target,)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return "".join(lines)


def deck(name, parameters=None):
    """The bench's deck for this corner: title, the corner's header and netlist, then the body."""
    title, _, body = inline(os.path.join(BENCHES, name)).partition("\n")
    for parameter, value in (parameters or {}).items():
        body, count = re.subn(rf"^\.param {parameter}=\S+$", f".param {parameter}={value:.6g}", body, flags=re.M)
        if count != 1:
            raise SizingError(f"{name} has no single .param {parameter}")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SizingError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, name, text):
    """Run one deck in batch mode. Any error line, or a failed measure, stops the bench."""
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as stream:
        stream.write(log)
    bad = [line for line in log.splitlines() if line.lstrip().lower().startswith("error") or "meas" in line.lower() and "fail" in line.lower()]
    if result.returncode != 0 or bad:
        raise SizingError(f"{name} failed: {bad[0] if bad else 'exit ' + str(result.returncode)}")
    return log


def threshold(folder):
    noise = printed(simulate(folder, "threshold_noise.sp", deck("threshold_noise.sp")), ["noise_uv"])["noise_uv"]
    run = simulate(folder, "threshold.sp", deck("threshold.sp", {"vn_cmp": noise * 1e-6}))
    return {"comparator_noise_uv": noise} | printed(run, THRESHOLD_FIGURES)


def typical(folder, vdd):
    log = simulate(folder, "typical_noise.sp", deck("typical_noise.sp"))
    noise = printed(log, ["slow_noise_uv"])["slow_noise_uv"] * 1e-6
    density = white_density(noise, *read_gain(os.path.join(folder, "gain.txt")))
    simulate(folder, "typical.sp", deck("typical.sp", {"en_input": density}))
    figures, reasons = measure.measure(measure.load(os.path.join(folder, "waves.txt")), vdd, "typical")
    for reason in reasons:
        print(f"miss: {reason}")
    return {"series_noise_nv": density * 1e9} | figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold and typical benches with their noise sources sized from .noise.")
    parser.add_argument("bench", choices=("threshold", "typical"))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or "."
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise SizingError("SIGNOFF_VDD is not set")
    figures = threshold(folder) if args.bench == "threshold" else typical(folder, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SizingError, measure.MeasureError) as error:
        print(f"noise_sizing: {error}", file=sys.stderr)
        sys.exit(1)
