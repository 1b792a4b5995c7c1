#!/usr/bin/env python3
"""Flow report reader tests"""

import contextlib
import importlib.util
import io
import os
import shutil
import signal
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/flow"
GOOD_FIGURES = CASES / "good/6_figures.rpt"
GOOD_ROUTE = CASES / "good/5_2_route.json"
GOOD_SDC = CASES / "good/6_final.sdc"
failures = 0


def check(what, condition, shown=""):
    global failures
    print(f"flow readers test: {what}: {'ok' if condition else 'FAIL'}", flush=True)
    if not condition:
        failures += 1
        if shown:
            print(f"  {shown}", flush=True)


def reads(call, *arguments):
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            result = call(*arguments)
    except run.FlowError as error:
        return None, output.getvalue(), f"FlowError: {error}"
    return result, output.getvalue(), ""


def refuses(what, reason, call, *arguments):
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            result = call(*arguments)
    except run.FlowError as error:
        check(f"{what} is refused", reason in str(error), f"refused for another reason: {error}")
        print(f"  FlowError: {error}", flush=True)
        return
    except Exception as error:
        check(f"{what} is refused", False, f"{type(error).__name__} instead of FlowError: {error}")
        return
    check(f"{what} is refused", False, f"accepted, returning {result!r}")


def run_main(figures):
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        flow_home = scratch / "flow_home"
        flow_home.mkdir()
        (flow_home / "Makefile").write_text("")
        work = scratch / "work"

        # Leave the reports where the flow leaves them, once its last stage ends
        def stage(name, home):
            if name != run.STAGES[-1]:
                return
            for kind, source, target in [("reports", figures, "6_figures.rpt"),
                                         ("results", GOOD_SDC, "6_final.sdc"),
                                         ("logs", GOOD_ROUTE, "5_2_route.json")]:
                folder = work / kind / run.PLATFORM_PATH
                folder.mkdir(parents=True, exist_ok=True)
                shutil.copy(source, folder / target)

        # Point the work folder at scratch space, because main deletes it first
        saved = run.WORK, run.run_stage, dict(os.environ)
        run.WORK = work
        run.run_stage = stage
        os.environ.update(FLOW_HOME=str(flow_home), PDK_ROOT=str(scratch))
        output = io.StringIO()
        try:
            with contextlib.redirect_stdout(output):
                run.main()
        finally:
            run.WORK, run.run_stage = saved[0], saved[1]
            os.environ.clear()
            os.environ.update(saved[2])
        return output.getvalue()


# Import the flow script and check that nothing ran
handlers = {number: signal.getsignal(number) for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)}
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
run = importlib.util.module_from_spec(spec)
printed = io.StringIO()
with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
    spec.loader.exec_module(run)
check("importing the flow script prints nothing", printed.getvalue() == "", printed.getvalue())
check("importing the flow script sets no signal handler",
      all(signal.getsignal(number) == handler for number, handler in handlers.items()))

# Known figures land under their own names, in ns
expected = {
    "setup_slack_slow_ns": 0.4321, "hold_slack_slow_ns": 0.1234,
    "setup_slack_fast_ns": 2.8765, "hold_slack_fast_ns": -0.0125,
    "setup_slack_typical_ns": 1.9087, "hold_slack_typical_ns": 0.0654,
    "cell_count": 1234.0, "core_area_um2": 5678.9, "power_typical_mw": 0.3456,
}
figures, _, error = reads(run.read_figures, GOOD_FIGURES)
wrong = {name: (figures or {}).get(name) for name in expected if (figures or {}).get(name) != expected[name]}
check("the known report reads as written", not error and not wrong and len(figures) == len(expected),
      error or f"wrong: {wrong}, read {figures}")

# Known routing counts add up, each under its own name
violations, printed, error = reads(run.route_violations, GOOD_ROUTE)
check("3 DRC violations and 4 antenna nets add to 7", violations == 7, error or f"read {violations}")
check("the DRC and antenna counts are not swapped",
      "3 DRC violations and 4 antenna nets" in printed, error or printed.strip())

# The antenna check logged again after a repair, with the same counts, reads once
violations, printed, error = reads(run.route_violations, CASES / "route" / "antenna_rechecked.json")
check("an antenna check logged twice alike reads 2 and 5", violations == 7
      and "2 DRC violations and 5 antenna nets" in printed, error or f"read {violations}: {printed.strip()}")

# A second routing pass logs its per-iteration keys again with new values, which are not read
violations, printed, error = reads(run.route_violations, CASES / "route" / "iterations_repeated.json")
check("per-iteration keys logged again read the final 1 and 6", violations == 7
      and "1 DRC violations and 6 antenna nets" in printed, error or f"read {violations}: {printed.strip()}")

# Final constraints with both derates pass
_, _, error = reads(run.check_derates, GOOD_SDC)
check("the known final constraints pass", not error, error)

# Known report through the flow script's own checks
printed, _, error = reads(run_main, GOOD_FIGURES)
printed = printed or ""
shown = dict(line.split(" = ", 1) for line in printed.splitlines() if " = " in line)
check("the flow script prints the known figures",
      shown.get("setup_slack_slow_ns") == "0.4321" and shown.get("hold_slack_slow_ns") == "0.1234"
      and shown.get("setup_slack_fast_ns") == "2.8765" and shown.get("hold_slack_fast_ns") == "-0.0125"
      and shown.get("cell_count") == "1234" and shown.get("core_area_um2") == "5678.9"
      and shown.get("power_mw") == "0.3456" and shown.get("route_violations") == "7",
      error or " | ".join(printed.splitlines()))

# Figures report
for what, reason, case in [
        ("a missing report", "missing report", "absent.rpt"),
        ("a unit after the value", "unparsed line", "unit_after_value.rpt"),
        ("a slack of Inf", "unparsed line", "infinite_slack.rpt"),
        ("a name without a value", "unparsed line", "no_value.rpt"),
        ("setup_slack_slow_ns given twice", "given twice", "slack_twice.rpt")]:
    refuses(f"figures: {what}", reason, run.read_figures, CASES / "figures" / case)

# Missing and unsigned figures, which only main refuses
for what, reason, case in [
        ("hold_slack_fast_ns left out", "hold_slack_fast_ns missing", "no_hold_fast.rpt"),
        ("core_area_um2 left out", "core_area_um2 missing", "no_core_area.rpt"),
        ("an empty report", "missing from", "empty.rpt"),
        ("a slack that no path gave", "no constrained path", "no_constrained_path.rpt"),
        ("a cell count of zero", "must all be positive", "zero_cells.rpt"),
        ("a core area of zero", "must all be positive", "zero_core_area.rpt"),
        ("a negative power", "must all be positive", "negative_power.rpt")]:
    refuses(f"figures: {what}", reason, run_main, CASES / "figures" / case)

# Routing metrics
for what, reason, case in [
        ("missing metrics", "missing routing metrics", "absent.json"),
        ("truncated metrics", "truncated.json", "truncated.json"),
        ("the DRC count given twice", "twice", "drc_twice.json"),
        ("no antenna count", "no antenna count", "no_antenna_count.json"),
        ("a DRC count in quotes", "no DRC count", "drc_as_text.json"),
        ("a DRC count of 3.0", "no DRC count", "drc_as_real.json"),
        ("a negative DRC count", "negative DRC count", "drc_negative.json")]:
    refuses(f"route: {what}", reason, run.route_violations, CASES / "route" / case)

# Final constraints
for what, reason, case in [
        ("missing final constraints", "missing final constraints", "absent.sdc"),
        ("no late derate", "-late 1.0500", "no_late.sdc"),
        ("an early derate of 0.95001", "-early", "early_extra_digit.sdc"),
        ("the late derate commented out", "-late", "late_commented.sdc"),
        ("the early derate set again to 1.0", "-early", "early_twice.sdc")]:
    refuses(f"derates: {what}", reason, run.check_derates, CASES / "derates" / case)

print(f"flow readers test: {failures} failures")
sys.exit(1 if failures else 0)
