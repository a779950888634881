import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
CONFIGURATIONS = (("giro-cross", "signoff/giro-cross.toml"), ("comparator", "signoff/comparator.toml"),
                  ("tac", "signoff/tac.toml"))
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("schematic", "extracted", "layout", "configured")
STATUS = {"pass": "met", "fail": "not met", "error": "no result", "n/a": "not applicable"}
PRINTED = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)

# Benches whose figures come from something other than the transistor netlists
# that signoff names in values.csv.
SOURCE_BY_BENCH = {
    "model": "model",
    "model_walk": "model",
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
}

# What a bench's figures hold under, where its rows' own text does not say.
# The power-down current grows with STOP's edge time.
HELD_UNDER = {
    "powerdown": "STOP at 25 MHz with 0.5 ns rise and fall",
}


class DatasheetError(Exception):
    pass


def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"no report at {path}; the datasheet needs a whole signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path} has no verdict or checks")
    if report["verdict"] == "PARTIAL" or report.get("not_run") and "spec" in report["not_run"]:
        raise DatasheetError(f"{path} is from a partial run (--only), not a whole signoff run")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path} has no spec check")
    return report


def read_values(path):
    """Figures by row and corner, each with the netlist that signoff names."""
    if not path.is_file():
        raise DatasheetError(f"no figures at {path}")
    figures = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != VALUE_COLUMNS:
            raise DatasheetError(f"{path} does not have the columns {', '.join(VALUE_COLUMNS)}")
        for number, record in enumerate(reader, 2):
            corner = (record["where"] or "").split()[0] if record["where"] else ""
            if corner not in CORNERS:
                raise DatasheetError(f"{path}:{number}: unknown corner {record['where']!r}")
            if record["netlist"] not in NETLISTS:
                raise DatasheetError(f"{path}:{number}: unknown netlist {record['netlist']!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {record['value']} is not finite")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def rows(config):
    """The rows of a configuration and of the limits file it includes, in their order."""
    found = {}
    text = (ROOT / config).read_text()
    settings = tomllib.loads(text)
    for path in [settings["include"]] if isinstance(settings.get("include"), str) else settings.get("include", []):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            found[row["name"]] = row
    for row in settings.get("spec", []):
        found[row["name"]] = row
    return found


def limit(row):
    parts = [f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else ""]
    text = ", ".join(part for part in parts if part) or "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def bench_cells(spec_folder, bench, library):
    """The project's cells in the bench's netlists, split by whether they ran on their extraction."""
    extracted, schematic = set(), set()
    for netlist in spec_folder.glob(f"{bench}/*/cells.spice"):
        for name, how in re.findall(r"(?m)^\* (\S+?)(, extracted by Magic)?$", netlist.read_text(errors="replace")):
            if name in library:
                (extracted if how else schematic).add(name)
    return extracted, schematic - extracted


def source(bench, netlists, spec_folder, library):
    if not netlists:
        return "not measured"
    if bench in SOURCE_BY_BENCH:
        return SOURCE_BY_BENCH[bench]
    extracted, schematic = bench_cells(spec_folder, bench, library)
    if not extracted and not schematic:
        raise DatasheetError(f"the {bench} bench left no cells.spice under {spec_folder}, so its source is unknown")
    if extracted and not schematic:
        return "extracted"
    if extracted:
        return "schematic, " + ", ".join(sorted(extracted)) + " extracted"
    return "schematic"


def corner_cell(found):
    numbers = [value for value, _ in found]
    if not numbers:
        return ""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"


def statuses(report):
    return {item["name"]: item.get("status", "") for item in report["checks"]["spec"].get("items", [])
            if isinstance(item, dict) and "name" in item}


def table(config, folder):
    """One line a row of the configuration, every corner, with its source and status."""
    report = read_json(folder / "report.json")
    figures = read_values(folder / "spec" / "values.csv")
    settings = tomllib.loads((ROOT / config).read_text())
    library = set(settings.get("library", {}).get("cells", []))
    judged = statuses(report)
    specification = rows(config)
    if unknown := sorted(set(figures) - set(specification)):
        raise DatasheetError(f"{folder} has figures of rows that {config} lacks: {', '.join(unknown)}")
    lines = [
        "| row | about | limit | unit | " + " | ".join(CORNERS) + " | source | status |",
        "|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for name, row in specification.items():
        measured = figures.get(name, {})
        netlists = {netlist for found in measured.values() for _, netlist in found}
        cells = [corner_cell(measured.get(corner, [])) for corner in CORNERS]
        bench = row["figure"].split(".")[0]
        tag = source(bench, netlists, folder / "spec", library)
        status = STATUS.get(judged.get(name), judged.get(name) or "not judged")
        about = row.get("about", "") + (f" ({HELD_UNDER[bench]})" if bench in HELD_UNDER else "")
        lines.append(f"| {name} | {about} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {tag} | {status} |")
    checks = [f"{check} {STATUS.get(entry.get('status'), entry.get('status'))}"
              for check, entry in report["checks"].items() if check in ("drc", "lvs", "pex")]
    return report["verdict"], lines, checks


def read_records(path, columns):
    """Rows of one of make model's CSV records by corner, with the run that each names."""
    if not path.is_file():
        raise DatasheetError(f"no model record at {path}; run make model")
    found, runs = {}, set()
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if missing := [name for name in ("corner", "source", "run", *columns) if name not in (reader.fieldnames or [])]:
            raise DatasheetError(f"{path} lacks the columns {', '.join(missing)}")
        for number, record in enumerate(reader, 2):
            if record["corner"] not in CORNERS or record["source"] != "model" or not record["run"]:
                raise DatasheetError(f"{path}:{number}: not a model record of a known corner and run")
            try:
                values = [float(record[name]) for name in columns]
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: not a row of numbers") from None
            if not all(math.isfinite(value) for value in values):
                raise DatasheetError(f"{path}:{number}: a value is not finite")
            found.setdefault(record["corner"], []).append(values)
            runs.add(record["run"])
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise DatasheetError(f"{path} has no records at {', '.join(missing)}")
    return found, runs


def model_records(folder):
    """One line a corner from make model's records, and the run that made them."""
    walk, runs = read_records(folder / "model_walk.csv", ("charge_fc", "zc_ns"))
    tac, more = read_records(folder / "model_tac.csv", ("interval_ns", "tac_v", "inl_pct"))
    phase, most = read_records(folder / "model_stop_phase.csv", ("stop_phase_ns", "interval_ns", "tac_v"))
    residual, last = read_records(folder / "model_residual.csv", ("low_mv", "high_mv", "calibrations"))
    runs |= more | most | last
    if len(runs) != 1:
        raise DatasheetError(f"the model records come from {len(runs)} runs: {', '.join(sorted(runs))}")
    lines = [
        "| corner | walk, 5 to 50 fC (ns) | TAC INL (% FS) | ZC to STOP over the STOP phase (ns) | calibrations | residual threshold, filled bins (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        times = [zc for _, zc in walk[corner]]
        errors = [abs(inl) for _, _, inl in tac[corner]]
        intervals = [interval for _, interval, _ in phase[corner]]
        bins = [(low, high, count) for low, high, count in residual[corner] if count > 0]
        if not bins:
            raise DatasheetError(f"the residual record at {corner} holds no calibrations")
        lines.append(f"| {corner} | {max(times) - min(times):.2f} | {max(errors):.3f} | {min(intervals):.1f} to {max(intervals):.1f} "
                     f"| {sum(count for _, _, count in bins):.0f} | {min(low for low, _, _ in bins):+.2f} to {max(high for _, high, _ in bins):+.2f} |")
    return runs.pop(), lines


def printed(path, names):
    """Figures that a bench printed as name = value, each exactly once."""
    if not path.is_file():
        raise DatasheetError(f"no bench output at {path}")
    found = {}
    for name, text in PRINTED.findall(path.read_text(errors="replace")):
        if name in names:
            if name in found:
                raise DatasheetError(f"{path} prints {name} twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: {name} = {text} is not a number") from None
            if not math.isfinite(found[name]):
                raise DatasheetError(f"{path}: {name} = {text} is not finite")
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{path} does not print {', '.join(missing)}")
    return found


def tac_comparison(build):
    """The tac bench's gain and INL on the schematic (make tac-compare) against the extraction (the whole run)."""
    lines = ["| corner | gain, schematic (mV/ns) | gain, extracted (mV/ns) | INL, schematic (% FS) | INL, extracted (% FS) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        schematic = printed(build / "tac_schematic" / "spec" / "tac" / corner / "run.log", ("gain_mv_ns", "inl_pct"))
        extracted = printed(build / "giro-cross" / "spec" / "tac" / corner / "run.log", ("gain_mv_ns", "inl_pct"))
        lines.append(f"| {corner} | {schematic['gain_mv_ns']:.2f} | {extracted['gain_mv_ns']:.2f} "
                     f"| {schematic['inl_pct']:.3f} | {extracted['inl_pct']:.3f} |")
    return lines


def test_pulse_walk(build, values):
    """Walk over test pulses (make tpwalk) beside the channel bench's walk over detector charges."""
    channel = read_values(values).get("walk", {})
    lines = ["| corner | walk, detector charges (ns) | walk, test pulses (ns) | every test pulse started the TAC |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        found = printed(build / f"tp_walk_{corner}" / "spec" / "tp_walk" / corner / "post.log", ("walk_ns", "works"))
        detector = f"{channel[corner][0][0]:.2f}" if channel.get(corner) else ""
        lines.append(f"| {corner} | {detector} | {found['walk_ns']:.2f} "
                     f"| {'yes' if found['works'] == 1 else 'no'} |")
    return lines


BLOCKS = """| block | what it is |
|---|---|
| bias | constant-gm and V/R currents, references and start-up, all gated by EN |
| csa | boosted-cascode charge amplifier with Cf of 0.5 pF and a wake path switched by WAKE |
| shaper | CR-RC shaper of about 100 ns, which makes SLOW |
| differentiator | RC differentiator of about 120 ns, which makes FAST, shorted to VREF_F while MUTE is high |
| comparator | drawn: three resistively loaded pairs, a fourth pair with a swing-limited mirror load, a PMOS decision stage matched to that mirror, an inverter, and a 6-bit trim DAC with a half-LSB cell |
| tac | current source into a 1 pF MIM from the first ZC edge after ARM to the next STOP edge, drawn |
| giro_cal | wake-up and successive-approximation trim logic on the 10 MHz calibration clock |

The specification names three resistively loaded stages and an inverter for the comparator. With those, the
comparator's delay spread too much with the input slope at slow_hot, and the threshold followed VDDD through the
inverter's trip point, so a fourth pair with a mirror load and a decision stage were added. The design notes give
the attempts and their figures.
"""

PLOTS = (
    ("walk.png", "ZC time against charge at each corner, against the time at 50 fC. Lines are the model's walk "
                 "record (model), circles the channel bench's events (schematic, comparator extracted)."),
    ("fast_waves.png", "FAST at 5, 15 and 50 fC at tt, from the model bench's front-end run "
                       "(schematic, comparator extracted)."),
    ("tac.png", "The TAC's transfer and INL at each corner. Lines are the model's record (model), circles the "
                "tac bench's conversions against their best line (schematic bias, TAC extracted)."),
    ("threshold.png", "Threshold referred to FAST before and after calibration, 10 mismatch samples a corner "
                      "(threshold bench, schematic, comparator extracted)."),
    ("noise.png", "SLOW's output noise density with 20 pF at each corner (noise bench, .noise, "
                  "schematic, comparator extracted)."),
    ("comparator_layout.png", "The comparator and its trim DAC as drawn (layout)."),
    ("tac_layout.png", "The TAC as drawn (layout)."),
    ("giro_cal_layout.png", "The calibration logic as routed by the OpenROAD flow (routed layout)."),
)


def default_run(build):
    """A name for the last whole run when none is given: the time of its report and the last commit before it."""
    report = build / CONFIGURATIONS[0][0] / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no report at {report}; the datasheet needs a whole signoff run")
    made = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-list", "-1", f"--before={made.isoformat()}", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()[:7]
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no commit to name the run by: {error}") from None
    if not commit:
        raise DatasheetError(f"no commit before {report}'s time to name the run by")
    return f"the signoff run in build/signoff of {made:%Y-%m-%d %H:%M} UTC, on commit {commit} (the last commit before it)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from the last whole signoff run and make model's records.")
    parser.add_argument("--run", default="", help="the whole signoff run, as the datasheet names it; by default "
                                                  "named from its report's time and the commit")
    parser.add_argument("--side-run", default="", help="where make tpwalk and make tac-compare ran, as the datasheet "
                                                       "names them; by default the same build folder")
    parser.add_argument("--check", action="store_true", help="read every input and write nothing")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    run = args.run.strip() or default_run(args.build)
    side_run = args.side_run.strip() or "in the same build folder"
    channel_verdict, channel, _ = table(CONFIGURATIONS[0][1], args.build / CONFIGURATIONS[0][0])
    core_verdict, core, checks = table(CONFIGURATIONS[1][1], args.build / CONFIGURATIONS[1][0])
    tac_verdict, tac, tac_checks = table(CONFIGURATIONS[2][1], args.build / CONFIGURATIONS[2][0])
    comparison = tac_comparison(args.build)
    pulses = test_pulse_walk(args.build, args.build / CONFIGURATIONS[0][0] / "spec" / "values.csv")
    model_run, records = model_records(args.records)
    if args.check:
        print(f"datasheet: inputs read, from {run}")
        return
    text = [
        "# giro-cross datasheet",
        "",
        "giro-cross is the timing channel of an APD readout chip for a time-of-flight PET module, in IHP SG13G2 "
        "at 1.2 V. A charge amplifier and a CR-RC shaper make SLOW, a differentiator makes FAST, which crosses "
        "zero at SLOW's peak, and a trimmed comparator starts the TAC there. The next STOP edge ends the "
        "conversion. The channel trims its comparator each time it wakes.",
        "",
        "## Blocks",
        "",
        BLOCKS,
        "## Specification",
        "",
        f"Every figure below comes from {run}, whose verdict was SIGNOFF {channel_verdict}, at each corner "
        "(a mismatch row gives the range of its samples). The source is set by the bench that made the figure. "
        "The model and model_walk benches are model, the logic bench is RTL in Icarus and the flow is its routed "
        "netlist. A bench whose blocks all ran on their extraction is extracted, and one that held the drawn "
        "comparator among schematic blocks is schematic with the comparator extracted.",
        "",
        *channel,
        "",
        "## Comparator core",
        "",
        f"The drawn comparator alone, from the comparator configuration in the same run (SIGNOFF {core_verdict})."
        + (f" Layout checks: {', '.join(checks)}." if checks else ""),
        "",
        *core,
        "",
        "## TAC",
        "",
        f"The drawn TAC alone, from the TAC configuration in the same run (SIGNOFF {tac_verdict})."
        + (f" Layout checks: {', '.join(tac_checks)}." if tac_checks else ""),
        "",
        *tac,
        "",
        f"The tac bench's gain and INL with the bias block, on the TAC's schematic (`make tac-compare` {side_run}, "
        "outside CI) "
        f"and on its extraction ({run}):",
        "",
        *comparison,
        "",
        "## Walk with test pulses",
        "",
        f"Test pulses of 5 to 50 fC on TP after calibration (`make tpwalk` {side_run}, outside CI, schematic with "
        f"both drawn blocks extracted), beside the channel bench's walk over detector charges from {run}:",
        "",
        *pulses,
        "",
        "## Model records",
        "",
        f"These figures are all from the real-number model, in {model_run}, with the parameters fitted at each "
        "corner. Walk is over 5 to 50 fC in 1 fC steps, the TAC's INL is over its fitted range, the STOP phase "
        "is swept over one 40 ns period, and the residual threshold is taken over seeded calibrations drawn "
        "from the 300-sample offset spread with the comparator's noise. The model has no term for the latches' "
        "minimum interval, so its records are kept inside the TAC's fitted range.",
        "",
        *records,
        "",
        "## Plots",
        "",
        f"Drawn by `doc/plots.py` from {run} and the model records above.",
        "",
    ]
    for image, caption in PLOTS:
        if not (args.out.parent / image).is_file():
            raise DatasheetError(f"no plot {image} beside {args.out}; run doc/plots.py first")
        text += [f"![{pathlib.Path(image).stem}]({image})", "", caption, ""]
    args.out.write_text("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
