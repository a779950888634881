import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
CONFIGURATIONS = (("giro-cross", "signoff/giro-cross.toml"), ("comparator", "signoff/comparator.toml"))
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("schematic", "extracted", "configured")
STATUS = {"pass": "met", "fail": "not met", "error": "no result", "n/a": "not applicable"}

# Benches whose figures come from something other than the transistor netlists
# that signoff names in values.csv.
SOURCE_BY_BENCH = {
    "model": "model",
    "model_walk": "model",
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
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
        tag = source(row["figure"].split(".")[0], netlists, folder / "spec", library)
        status = STATUS.get(judged.get(name), judged.get(name) or "not judged")
        lines.append(f"| {name} | {row.get('about', '')} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {tag} | {status} |")
    checks = [f"{check} {STATUS.get(entry.get('status'), entry.get('status'))}"
              for check, entry in report["checks"].items() if check in ("drc", "lvs", "pex")]
    return report["verdict"], lines, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from the last whole signoff run.")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    if not args.run.strip():
        raise DatasheetError("name the run that made the figures (make datasheet RUN=...)")
    text = ["# giro-cross datasheet", ""]
    for name, config in CONFIGURATIONS:
        verdict, lines, checks = table(config, args.build / name)
        text += [f"## {name} ({config})", "",
                 f"Figures of {args.run}, verdict SIGNOFF {verdict}."
                 + (f" Layout checks: {', '.join(checks)}." if checks else ""), ""] + lines + [""]
    args.out.write_text("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
