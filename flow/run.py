#!/usr/bin/env python3
# Logic through the OpenROAD flow

import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = 2

PLATFORM_PATH = Path("sky130hd") / "gc_logic" / "base"
CORNER_FIGURES = [
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
]
DERATES = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]


class FlowError(Exception):
    pass


running = []


def stop_running(signal_number, frame):
    for process in running:
        os.killpg(process.pid, signal.SIGKILL)
    print(f"flow: FAILED: stopped by signal {signal_number}", file=sys.stderr, flush=True)
    sys.exit(1)


def run_stage(stage, flow_home):
    log = WORK / f"make_{stage}.log"
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
        f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}", stage,
    ]

    # Run in a session of its own so that a stop from sign-off's time limit reaches the tools too
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        running.append(process)
        try:
            status = process.wait()
        finally:
            running.remove(process)
    if status != 0:
        raise FlowError(f"{stage} exited with status {status} (log {log})")


def read_figures(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in {path}: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} given twice in {path}")
        figures[name] = float(value)
    return figures


COUNT_KEYS = {"detailedroute__route__drc_errors": "DRC", "detailedroute__antenna__violating__nets": "antenna"}


def route_violations(path):
    if not path.is_file():
        raise FlowError(f"missing routing metrics {path}")
    # The flow logs the antenna check again after each repair, so a count may repeat with its value.
    # A second routing pass logs its per-iteration keys again with new values, which are not read.
    def unique(pairs):
        values = {}
        for key, value in pairs:
            if key in COUNT_KEYS and key in values and values[key] != value:
                raise FlowError(f"{key} given twice with different values in {path}")
            values[key] = value
        return values

    try:
        metrics = json.loads(path.read_text(), object_pairs_hook=unique)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable routing metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"routing metrics {path} hold no object")
    counts = {}
    for key, kind in COUNT_KEYS.items():
        if not isinstance(metrics.get(key), int) or isinstance(metrics.get(key), bool):
            raise FlowError(f"no {kind} count in {path}")
        if metrics[key] < 0:
            raise FlowError(f"negative {kind} count in {path}")
        counts[kind] = metrics[key]
    print(f"flow: {counts['DRC']} DRC violations and {counts['antenna']} antenna nets after routing",
          flush=True)
    return counts["DRC"] + counts["antenna"]


def check_derates(path):
    if not path.is_file():
        raise FlowError(f"missing final constraints {path}")
    # Every derate in the written constraints must be one of the two set, each exactly once
    found = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("set_timing_derate")]
    if sorted(found) != sorted(DERATES):
        raise FlowError(f"final constraints {path} hold the derates {found}, not {list(DERATES)}")


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # Start from an empty work folder
    print(f"flow: work folder {WORK}", flush=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the stages one by one
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        stage_start = time.monotonic()
        run_stage(stage, flow_home)
        print(f"flow: {stage} done in {time.monotonic() - stage_start:.0f} s", flush=True)

    # Read the flow's reports
    reports = WORK / "reports" / PLATFORM_PATH
    results = WORK / "results" / PLATFORM_PATH
    logs = WORK / "logs" / PLATFORM_PATH
    check_derates(results / "6_final.sdc")
    figures = read_figures(reports / "6_figures.rpt")
    violations = route_violations(logs / "5_2_route.json")

    # Refuse a slack that no path gave
    printed = {"route_violations": violations}
    for name in CORNER_FIGURES:
        if name not in figures:
            raise FlowError(f"{name} missing from {reports / '6_figures.rpt'}")
        if abs(figures[name]) > 1e3:
            raise FlowError(f"{name} = {figures[name]} means no constrained path")
        printed[name] = figures[name]
    for name, source in [("cell_count", "cell_count"), ("core_area_um2", "core_area_um2"),
                         ("power_mw", "power_typical_mw")]:
        if source not in figures:
            raise FlowError(f"{source} missing from {reports / '6_figures.rpt'}")
        printed[name] = figures[source]
    if printed["cell_count"] <= 0 or printed["core_area_um2"] <= 0 or printed["power_mw"] <= 0:
        raise FlowError("cell count, core area and power must all be positive")

    # Print the figures
    printed["cell_count"] = int(printed["cell_count"])
    for name, value in printed.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    print(f"flow: wall time {(time.monotonic() - start) / 60:.1f} minutes", flush=True)


if __name__ == "__main__":
    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, stop_running)
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
