#!/usr/bin/env python3
# Tracking gain table from the loop model, with the bias path's noise in

import argparse
import math
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/ring_noise"))
import biasnoise  # noqa: E402

GCMODEL = ROOT / "build/cmake/model/gcmodel"
CORNERS = ("tt", "ss", "ff")
RATIOS = (13, 19)
SEEDS = (1, 2, 3)
WEIGHTS = (1, 2, 3, 4, 6, 8)
KI_SHIFTS = (0, 1, 2, 3)
RELOCK_PHASES = 64
HOLD_CYCLES = 1_000_000
BANDWIDTH_AIM_MHZ = 2.0
DJ_AIM_PS = 17.5
RJ_AIM_PS = 8.4
RELOCK_LIMIT_US = 10.0
# Reductions of the bias path's frequency noise searched, in dB
REDUCTION_MAX_DB = 30
MARGIN_DB = 3
BUDGET_OFFSETS = ((1e5, "100 kHz"), (1e6, "1 MHz"), (1e7, "10 MHz"))
BEGIN = "<!-- gains: written by scripts/gain_table.py; do not edit by hand -->"
END = "<!-- gains end -->"
BUDGET_BEGIN = "<!-- budget: written by scripts/gain_table.py; do not edit by hand -->"
BUDGET_END = "<!-- budget end -->"
BIAS_KEYS = re.compile(r"^(bias_fm_(?:white|decade)_hz2 = )(.*)$", re.M)


def gcmodel(*arguments):
    """Run the model and return its figures, or the reason it failed"""
    done = subprocess.run([str(GCMODEL), *map(str, arguments)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0:
        reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
        figures["failed"] = reason.removeprefix("gcmodel: ").removeprefix("run failed: ")
    return figures


def key_of(text, name, path):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise SystemExit(f"gain_table: {path} gives no {name}")
    return match.group(1)


class Files:
    """The model bench's parameter files a corner and ratio, and copies with the bias path's noise lowered"""

    def __init__(self, paths, folder):
        self.folder = folder
        self.writing = threading.Lock()
        self.texts = {}
        for path in paths:
            text = Path(path).read_text()
            corner, ratio = key_of(text, "corner", path), int(key_of(text, "ndiv", path))
            if len(BIAS_KEYS.findall(text)) != 2:
                raise SystemExit(f"gain_table: {path} holds no bias-path noise keys")
            self.texts[corner, ratio] = text
        wanted = {(corner, ratio) for corner in CORNERS for ratio in RATIOS}
        if set(self.texts) != wanted:
            raise SystemExit("gain_table: give one parameter file for each of tt, ss and ff at N = 13 and N = 19")

    def path(self, corner, ratio, reduction):
        """The corner's file at the ratio with every bias-path density reduction dB lower"""
        path = self.folder / f"{corner}_n{ratio}_down{reduction}.params"
        scale = 10 ** (-reduction / 10)

        def lowered(match):
            return match.group(1) + " ".join(f"{float(value) * scale:.6e}" for value in match.group(2).split())

        with self.writing:
            if not path.is_file():
                text = f"# bias-path noise {reduction} dB below the model bench's\n" + self.texts[corner, ratio]
                path.write_text(BIAS_KEYS.sub(lowered, text))
        return path

    def bias(self, corner, ratio):
        """White part and decade sources of the bias path's frequency noise"""
        text = self.texts[corner, ratio]
        white = float(key_of(text, "bias_fm_white_hz2", corner))
        decade = [float(value) for value in re.search(r"^bias_fm_decade_hz2 = (.*)$", text, re.M).group(1).split()]
        return white, decade


def case(files, corner, ratio, seed, weight, shift, reduction, stop_early):
    """One corner, ratio and seed of one gain point with the bias noise lowered: the noisy run, the relock over
    start phases and the long hold. With stop_early, the first failed condition ends the case."""
    path = files.path(corner, ratio, reduction)
    gains = ("--prop-w", weight, "--ki-track", shift, "--seed", seed)
    result = {"noise": gcmodel("noise", path, *gains)}
    if stop_early and not meets_noise(result["noise"]):
        return result
    result["relock"] = gcmodel("relock", path, "--ndiv", ratio, "--phases", RELOCK_PHASES, *gains)
    if stop_early and not meets_relock(result["relock"]):
        return result
    result["hold"] = gcmodel("hold", path, "--cycles", HOLD_CYCLES, *gains)
    return result


def meets_noise(noise):
    return "failed" not in noise and float(noise["rj_ps"]) <= RJ_AIM_PS and float(noise["dj_model_pp_ps"]) <= DJ_AIM_PS


def meets_relock(relock):
    return ("failed" not in relock and int(relock["unlocked_phases"]) == 0
            and float(relock["relock_us"]) <= RELOCK_LIMIT_US)


def meets_hold(hold):
    return "failed" not in hold and int(hold["lock_losses"]) == 0


def failure(result, corner, ratio):
    """The first condition that a case misses, or None"""
    where = f"{corner}, N = {ratio}"
    noise = result["noise"]
    if "failed" in noise:
        return f"no lock in the noisy run at {where}"
    if float(noise["dj_model_pp_ps"]) > DJ_AIM_PS:
        return f"DJ {float(noise['dj_model_pp_ps']):.1f} ps at {where}"
    if float(noise["rj_ps"]) > RJ_AIM_PS:
        return f"RJ {float(noise['rj_ps']):.1f} ps at {where}"
    if not meets_relock(result.get("relock", {"failed": "not run"})):
        return f"relock at {where}"
    if not meets_hold(result.get("hold", {"failed": "not run"})):
        return f"losses of lock at {where}"
    return None


def first_miss(files, weight, shift, reduction):
    """None where every corner, ratio and seed meets the conditions at this reduction, else the first miss"""
    for corner in CORNERS:
        for ratio in RATIOS:
            for seed in SEEDS:
                missed = failure(case(files, corner, ratio, seed, weight, shift, reduction, True), corner, ratio)
                if missed:
                    return missed
    return None


def least_reduction(files, weight, shift):
    """The least whole-dB reduction at which the point meets the conditions, by bisection, which takes a
    quieter bias path to pass wherever a louder one did; None past the searched range, with the miss there"""
    missed = None
    if not first_miss(files, weight, shift, 0):
        found = 0
    else:
        missed = first_miss(files, weight, shift, REDUCTION_MAX_DB)
        if missed:
            found = None
        else:
            low, high = 0, REDUCTION_MAX_DB
            while high - low > 1:
                middle = (low + high) // 2
                low, high = (low, middle) if not first_miss(files, weight, shift, middle) else (middle, high)
            found = high
    print(f"gain_table: prop_w {weight} ki_track {shift} needs "
          f"{found if found is not None else f'more than {REDUCTION_MAX_DB}'} dB"
          f"{f' ({missed} there)' if missed else ''}", flush=True)
    return found, missed


def measure(files, weight, shift, reduction):
    """Every case of one point at one reduction, run whole"""
    results = {(corner, ratio, seed): case(files, corner, ratio, seed, weight, shift, reduction, False)
               for corner in CORNERS for ratio in RATIOS for seed in SEEDS}
    print(f"gain_table: prop_w {weight} ki_track {shift} measured at {reduction} dB", flush=True)
    return results


def worst(results, corner, run, key, pick=max):
    """The worst value of a figure over a corner's ratios and seeds, or None where any run failed"""
    values = []
    for (where, _, _), result in results.items():
        if where != corner:
            continue
        figures = result[run]
        if "failed" in figures or key not in figures:
            return None
        values.append(float(figures[key]))
    return pick(values)


def verdict(results):
    """Why a point fails the design rules at the chosen reduction, or None"""
    reasons = []
    for corner in CORNERS:
        dj = worst(results, corner, "noise", "dj_model_pp_ps")
        rj = worst(results, corner, "noise", "rj_ps")
        if dj is None:
            reasons.append(f"no noise figures at {corner}")
            continue
        if dj > DJ_AIM_PS:
            reasons.append(f"DJ {dj:.1f} ps at {corner}")
        if rj > RJ_AIM_PS:
            reasons.append(f"RJ {rj:.1f} ps at {corner}")
        if not all(meets_relock(result["relock"]) for (where, _, _), result in results.items() if where == corner):
            reasons.append(f"relock at {corner}")
        if not all(meets_hold(result["hold"]) for (where, _, _), result in results.items() if where == corner):
            reasons.append(f"losses of lock at {corner}")
    return reasons


def distance(results):
    """Worst distance of the corners' bandwidths from the aim, in octaves"""
    spread = 0.0
    for corner in CORNERS:
        for pick in (min, max):
            bandwidth = worst(results, corner, "noise", "bw_mhz", pick)
            if bandwidth is None or bandwidth <= 0:
                return math.inf
            spread = max(spread, abs(math.log2(bandwidth / BANDWIDTH_AIM_MHZ)))
    return spread


def cell(results, run, key, form, pick=max):
    texts = []
    for corner in CORNERS:
        value = worst(results, corner, run, key, pick)
        texts.append("–" if value is None else format(value, form))
    return " / ".join(texts)


def relock_cell(results):
    texts = []
    for corner in CORNERS:
        runs = [result["relock"] for (where, _, _), result in results.items() if where == corner]
        if any("failed" in figures for figures in runs):
            texts.append("failed")
            continue
        text = f"{max(float(figures['relock_us']) for figures in runs):.2f}"
        unlocked = sum(int(figures["unlocked_phases"]) for figures in runs)
        texts.append(text + f" ({unlocked} unlocked)" if unlocked else text)
    return " / ".join(texts)


def losses_cell(results):
    texts = []
    for corner in CORNERS:
        runs = [result["hold"] for (where, _, _), result in results.items() if where == corner]
        texts.append("failed" if any("failed" in figures for figures in runs)
                     else str(sum(int(figures["lock_losses"]) for figures in runs)))
    return " / ".join(texts)


def fraction(weight):
    whole = math.gcd(weight, 8)
    return "1" if weight == 8 else f"{weight // whole}/{8 // whole}"


def gain_table(needs, misses, results, chosen, reduction, run):
    lines = [
        BEGIN,
        "",
        f"Run: {run}. The least reduction is the smallest cut of the bias path's frequency noise, every fitted "
        f"density lowered alike in whole dB up to {REDUCTION_MAX_DB} dB, at which the point holds random jitter "
        f"to {RJ_AIM_PS} ps and the noiseless DJ to {DJ_AIM_PS} ps, relocks from all {RELOCK_PHASES} start phases "
        f"within {RELOCK_LIMIT_US:g} µs, and keeps lock through {HOLD_CYCLES:,} noisy cycles, at tt, ss and ff, "
        f"N = 13 and 19 and seeds {', '.join(map(str, SEEDS))}. The other columns give every point at the chosen "
        f"point's least reduction, {reduction} dB, as tt / ss / ff, each the worst over both N and the three "
        f"seeds (the least and the most for `bw_mhz`). `bw_mhz`, `rj_ps` and `relock_us` are estimates from the "
        f"model's noisy runs, `dj_model_pp_ps` and `lc_spur_dbc` come from its noiseless records, and losses are "
        f"falls of `locked` summed over the six runs.",
        "",
        "| Weight (LSB) | Ki (LSB) | Least reduction | `bw_mhz` | `rj_ps` | `dj_model_pp_ps` | `lc_spur_dbc` "
        "| `relock_us` | Losses | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in sorted(results):
        weight, shift = point
        rows = results[point]
        reasons = verdict(rows)
        result = "chosen" if point == chosen else ("; ".join(reasons) if reasons else "meets the rules")
        need = (f"none within {REDUCTION_MAX_DB} dB ({misses[point]} there)" if needs[point] is None
                else f"{needs[point]} dB")
        bandwidth = " / ".join(
            "–" if worst(rows, corner, "noise", "bw_mhz", min) is None else
            f"{worst(rows, corner, 'noise', 'bw_mhz', min):.2f} to {worst(rows, corner, 'noise', 'bw_mhz', max):.2f}"
            for corner in CORNERS)
        lines.append(
            f"| {fraction(weight)} | 1/{32 << shift} | {need} | {bandwidth} | {cell(rows, 'noise', 'rj_ps', '.2f')} | "
            f"{cell(rows, 'noise', 'dj_model_pp_ps', '.1f')} | {cell(rows, 'noise', 'lc_spur_dbc', '.1f')} | "
            f"{relock_cell(rows)} | {losses_cell(rows)} | {result} |")
    lines += ["", END]
    return "\n".join(lines)


def budget_table(files, reduction, run):
    lines = [
        BUDGET_BEGIN,
        "",
        f"Run: {run}. Phase noise L(f) of the bias path alone, from the model bench's fit of its `.noise` run at "
        f"the band nearest each N (an estimate). The budget is the measured density {reduction} dB lower, the chosen "
        f"point's least reduction, and the circuits are built to it with {MARGIN_DB} dB to spare.",
        "",
        "| Corner | N | Measured, " + ", ".join(name for _, name in BUDGET_OFFSETS) + " (dBc/Hz) | Budget (dBc/Hz) "
        f"| Design target, {MARGIN_DB} dB inside (dBc/Hz) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for ratio in RATIOS:
            white, decade = files.bias(corner, ratio)
            measured = [10 * math.log10(biasnoise.density(white, decade, offset) / (2 * offset ** 2))
                        for offset, _ in BUDGET_OFFSETS]
            lines.append(f"| {corner} | {ratio} | " + " / ".join(f"{value:.1f}" for value in measured) + " | "
                         + " / ".join(f"{value - reduction:.1f}" for value in measured) + " | "
                         + " / ".join(f"{value - reduction - MARGIN_DB:.1f}" for value in measured) + " |")
    lines += ["", BUDGET_END]
    return "\n".join(lines)


def replace(readme, begin, end, text):
    content = readme.read_text()
    if begin not in content or end not in content:
        raise SystemExit(f"gain_table: {readme} has no markers {begin}")
    head, rest = content.split(begin, 1)
    readme.write_text(head + text + rest.split(end, 1)[1])


def main():
    parser = argparse.ArgumentParser(description="Sweep the tracking gains in the loop model with the bias noise in")
    parser.add_argument("--run", required=True, help="the run that wrote the parameter files")
    parser.add_argument("--params", nargs="+", required=True, metavar="FILE",
                        help="the model bench's parameter files at N = 13 and 19 of tt, ss and ff")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--readme", type=Path, help="replace the tables between the markers in this file")
    arguments = parser.parse_args()

    if not GCMODEL.is_file():
        raise SystemExit(f"gain_table: {GCMODEL} is missing; run make tools")
    for path in arguments.params:
        if not Path(path).is_file():
            raise SystemExit(f"gain_table: {path} is missing")

    with tempfile.TemporaryDirectory(prefix="gain_table_") as folder:
        files = Files(arguments.params, Path(folder))
        points = [(weight, shift) for weight in WEIGHTS for shift in KI_SHIFTS]

        # Find each point's least reduction
        with ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {point: pool.submit(least_reduction, files, *point) for point in points}
        found = {point: futures[point].result() for point in points}
        needs = {point: found[point][0] for point in points}
        misses = {point: found[point][1] for point in points}
        possible = [point for point in points if needs[point] is not None]
        if not possible:
            raise SystemExit(f"gain_table: no point meets the conditions within {REDUCTION_MAX_DB} dB")

        # Take the point that needs the least, nearest the aimed bandwidth among equals, and measure
        # every point at its reduction
        reduction = min(needs[point] for point in possible)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {point: pool.submit(measure, files, *point, reduction) for point in points}
        results = {point: futures[point].result() for point in points}
    candidates = [point for point in possible if needs[point] == reduction and not verdict(results[point])]
    if not candidates:
        raise SystemExit("gain_table: no point that needs the least reduction meets the rules when run whole")
    chosen = min(candidates, key=lambda point: (distance(results[point]), point))
    print(f"gain_table: chosen prop_w {chosen[0]}, ki_track {chosen[1]}, which needs {reduction} dB, "
          f"{distance(results[chosen]):.2f} octaves from {BANDWIDTH_AIM_MHZ} MHz at its worst", flush=True)

    gains = gain_table(needs, misses, results, chosen, reduction, arguments.run)
    budget = budget_table(files, reduction, arguments.run)
    if arguments.readme:
        replace(arguments.readme, BEGIN, END, gains)
        replace(arguments.readme, BUDGET_BEGIN, BUDGET_END, budget)
        print(f"gain_table: wrote the gain and budget tables into {arguments.readme}")
    else:
        print(gains)
        print(budget)


if __name__ == "__main__":
    sys.exit(main())
