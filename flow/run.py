#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "giro_cal"
PLATFORM = "ihp-sg13g2"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# EN is asynchronous and false-pathed, so it has no input delay and the latch
# gate's enable, which it drives alone, has no check. Any other warning of
# check_setup stops the run.
EXPECTED_WARNINGS = [
    "Warning: There is 1 input port missing set_input_delay.",
    "  EN",
    "Warning: There is 1 unconstrained endpoint.",
    "  clock_gate/GATE",
]

# OpenSTA reports an infinite slack where no path was timed.
LARGEST_SLACK_NS = 1.0e6


class FlowError(Exception):
    pass


def read_metric(metrics_file, name):
    try:
        metrics = json.loads(Path(metrics_file).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_file}: {error}")
    if not isinstance(metrics, dict) or name not in metrics:
        raise FlowError(f"{metrics_file} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{name} in {metrics_file} is not a number: {value!r}")
    return value


def route_violations(metrics_file):
    value = read_metric(metrics_file, "detailedroute__route__drc_errors")
    if value < 0 or value != int(value):
        raise FlowError(f"route violations in {metrics_file} are not a count: {value!r}")
    return int(value)


def read_timing(report):
    warnings = []
    slacks = {}
    for line in report.splitlines():
        if line.startswith("check_setup: "):
            warnings.append(line[len("check_setup: "):])
            continue
        match = re.fullmatch(r"(setup|hold)_slack_ns = (.*)", line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in slacks:
            raise FlowError(f"{kind} slack printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {text!r}")
        if not abs(value) < LARGEST_SLACK_NS:
            raise FlowError(f"{kind} slack {text} means that no path was timed")
        slacks[kind] = value

    if warnings != EXPECTED_WARNINGS:
        raise FlowError("unexpected constraint warnings:\n" + "\n".join(warnings))
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"no {kind} slack in the timing report")
    return slacks["setup"], slacks["hold"]


def run_flow(flow_home, work, cores):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-C", str(flow_home), "finish",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={cores}",
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def run_timing(work, results, corner):
    kit = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    environment = dict(
        os.environ,
        LIBERTY=str(kit / LIBERTY[corner]),
        NETLIST=str(results / "6_final.v"),
        SPEF=str(results / "6_final.spef"),
        SDC=str(FLOW / "constraint.sdc"),
    )
    for name in ("LIBERTY", "NETLIST", "SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    report = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(report)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner:\n{report[-2000:]}")
    return read_timing(report)


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow and timing of the calibration logic")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--timing-only", action="store_true", help="time the last routed design again")
    arguments = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"error: {name} is not set", file=sys.stderr)
            return 1
    work = arguments.work.resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        if not arguments.timing_only:
            run_flow(Path(os.environ["FLOW_HOME"]), work, arguments.cores)
        figures = {"route_violations": route_violations(logs / "5_2_route.json")}
        for corner in ("slow", "fast"):
            setup, hold = run_timing(work, results, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["cell_area_um2"] = read_metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
        figures["die_area_um2"] = read_metric(logs / "6_report.json", "finish__design__die__area")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
