#!/usr/bin/env python3
# Tracking gain table from the loop model

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GCMODEL = ROOT / "build/cmake/model/gcmodel"
CORNERS = ("tt", "ss", "ff")
WEIGHTS = (1, 2, 4, 8)
KI_SHIFTS = (0, 1, 2, 3)
RELOCK_RATIOS = (13, 19)
RELOCK_PHASES = 64
HOLD_CYCLES = 1_000_000
BANDWIDTH_AIM_MHZ = 2.0
DJ_AIM_PS = 17.5
RELOCK_LIMIT_US = 10.0
BEGIN = "<!-- gains: written by scripts/gain_table.py; do not edit by hand -->"
END = "<!-- gains end -->"


def gcmodel(*arguments):
    """Run the model and return its figures, or the reason it failed"""
    done = subprocess.run([str(GCMODEL), *map(str, arguments)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0:
        reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
        figures["failed"] = reason.removeprefix("gcmodel: ").removeprefix("run failed: ")
    return figures


def ndiv_of(path):
    match = re.search(r"^ndiv = (\d+)$", Path(path).read_text(), re.M)
    if not match:
        raise SystemExit(f"gain_table: {path} gives no ndiv")
    return int(match.group(1))


def measure(corner, path, weight, shift):
    """Every figure of one gain point at one corner"""
    gains = ("--prop-w", weight, "--ki-track", shift)
    row = {"noise": gcmodel("noise", path, *gains), "hold": gcmodel("hold", path, "--cycles", HOLD_CYCLES, *gains)}
    relock, unlocked, failed = 0.0, 0, None
    for ratio in sorted(set(RELOCK_RATIOS + (ndiv_of(path),))):
        figures = gcmodel("relock", path, "--ndiv", ratio, "--phases", RELOCK_PHASES, *gains)
        if "failed" in figures:
            failed = figures["failed"]
            continue
        relock = max(relock, float(figures["relock_us"]))
        unlocked += int(figures["unlocked_phases"])
    row["relock_us"], row["unlocked"], row["relock_failed"] = relock, unlocked, failed
    print(f"gain_table: {corner} prop_w {weight} ki_track {shift} done", flush=True)
    return row


def verdict(rows):
    """Why a point fails the design rules, or None"""
    reasons = []
    for corner, row in rows.items():
        noise = row["noise"]
        if "failed" in noise:
            reasons.append(f"no noise figures at {corner}")
            continue
        if float(noise["dj_model_pp_ps"]) > DJ_AIM_PS:
            reasons.append(f"DJ {float(noise['dj_model_pp_ps']):.1f} ps at {corner}")
        if row["relock_failed"] or row["unlocked"] or row["relock_us"] > RELOCK_LIMIT_US:
            reasons.append(f"relock at {corner}")
        losses = row["hold"].get("lock_losses")
        if losses is None or int(losses) != 0:
            reasons.append(f"losses of lock at {corner}")
    return reasons


def distance(rows):
    """Worst distance of the corners' bandwidths from the aim, in octaves"""
    worst = 0.0
    for row in rows.values():
        bandwidth = float(row["noise"].get("bw_mhz", "nan"))
        if not math.isfinite(bandwidth) or bandwidth <= 0:
            return math.inf
        worst = max(worst, abs(math.log2(bandwidth / BANDWIDTH_AIM_MHZ)))
    return worst


def cell(rows, pick):
    return " / ".join(pick(rows[corner]) for corner in CORNERS)


def figure(row, key, form):
    noise = row["noise"]
    return "–" if "failed" in noise or key not in noise else format(float(noise[key]), form)


def relock_text(row):
    if row["relock_failed"]:
        return "failed"
    text = f"{row['relock_us']:.2f}"
    return text + f" ({row['unlocked']} unlocked)" if row["unlocked"] else text


def losses_text(row):
    return row["hold"].get("lock_losses", "failed")


def table(results, chosen, run):
    fraction = {1: "1/8", 2: "1/4", 4: "1/2", 8: "1"}
    lines = [
        BEGIN,
        "",
        f"Run: {run}. Each cell gives tt / ss / ff. `bw_mhz`, `rj_ps` and `relock_us` are estimates from the model's"
        f" noisy runs; `dj_model_pp_ps` and `lc_spur_dbc` come from its noiseless records. Relock is the worst over"
        f" {RELOCK_PHASES} start phases at N = 13, 19 and the corner's N, and losses are falls of `locked` over"
        f" {HOLD_CYCLES:,} noisy cycles after lock.",
        "",
        "| Weight (LSB) | Ki (LSB) | `bw_mhz` | `rj_ps` | `dj_model_pp_ps` | `lc_spur_dbc` | `relock_us` | Losses | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (weight, shift), rows in sorted(results.items(), key=lambda item: (item[0][0], item[0][1])):
        reasons = verdict(rows)
        result = "chosen" if (weight, shift) == chosen else ("; ".join(reasons) if reasons else "meets the rules")
        lines.append(
            f"| {fraction[weight]} | 1/{32 << shift} | {cell(rows, lambda r: figure(r, 'bw_mhz', '.2f'))} | "
            f"{cell(rows, lambda r: figure(r, 'rj_ps', '.2f'))} | {cell(rows, lambda r: figure(r, 'dj_model_pp_ps', '.1f'))} | "
            f"{cell(rows, lambda r: figure(r, 'lc_spur_dbc', '.1f'))} | {cell(rows, relock_text)} | "
            f"{cell(rows, losses_text)} | {result} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Sweep the tracking gains in the loop model")
    parser.add_argument("--run", required=True, help="the run that wrote the parameter files")
    parser.add_argument("--params", nargs=3, required=True, metavar="CORNER=FILE")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--readme", type=Path, help="replace the table between the markers in this file")
    arguments = parser.parse_args()

    if not GCMODEL.is_file():
        raise SystemExit(f"gain_table: {GCMODEL} is missing; run make tools")
    files = dict(item.split("=", 1) for item in arguments.params)
    if sorted(files) != sorted(CORNERS):
        raise SystemExit("gain_table: give one parameter file for each of tt, ss and ff")
    for path in files.values():
        if not Path(path).is_file():
            raise SystemExit(f"gain_table: {path} is missing")

    # Measure every point at every corner
    points = [(weight, shift) for weight in WEIGHTS for shift in KI_SHIFTS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {(point, corner): pool.submit(measure, corner, files[corner], *point)
                   for point in points for corner in CORNERS}
    results = {point: {corner: futures[point, corner].result() for corner in CORNERS} for point in points}

    # Take the point nearest the aimed bandwidth that meets every rule
    passing = [point for point in points if not verdict(results[point])]
    if not passing:
        print(table(results, None, arguments.run))
        raise SystemExit("gain_table: no point meets the rules")
    chosen = min(passing, key=lambda point: (distance(results[point]), point))
    print(f"gain_table: chosen prop_w {chosen[0]}, ki_track {chosen[1]}, "
          f"{distance(results[chosen]):.2f} octaves from {BANDWIDTH_AIM_MHZ} MHz at its worst corner", flush=True)

    text = table(results, chosen, arguments.run)
    if arguments.readme:
        readme = arguments.readme.read_text()
        if BEGIN not in readme or END not in readme:
            raise SystemExit(f"gain_table: {arguments.readme} has no gain table markers")
        head, rest = readme.split(BEGIN, 1)
        arguments.readme.write_text(head + text + rest.split(END, 1)[1])
        print(f"gain_table: wrote the table into {arguments.readme}")
    else:
        print(text)


if __name__ == "__main__":
    sys.exit(main())
