#!/usr/bin/env python3
"""Time step convergence bench"""

import math
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_codes"))
import dcocodes  # noqa: E402

dcobench = dcocodes.dcobench

FINE = 128
SETTLE = 30e-9
FREQUENCY_WINDOW = 60e-9
JOBS = 2

# Steps a DCO cycle, and feedback periods of each run for the wander
RUNS = {50: 20, 100: 0, 200: 10}


def write_run(corner, steps, periods):
    """One held-code deck at a given number of steps a DCO cycle"""
    band = corner["band"]
    wave = corner["folder"] / f"steps_{steps}.txt"
    if wave.exists():
        wave.unlink()
    # The held band may run up to a fifth below the target, so the run is long enough for that too
    stop = SETTLE + max(FREQUENCY_WINDOW, (periods + 1) * corner["ndiv"] / (0.8 * corner["target"]))
    body = "\n".join([dcocodes.drivers(dcobench.levels(band, FINE)), "", dcocodes.CORE])
    path = corner["folder"] / f"steps_{steps}.sp"
    path.write_text(dcocodes.deck(f"Held codes, band {band}, fine {FINE}, {steps} steps a cycle", corner, body,
                                  stop, dcocodes.max_step(corner["target"], steps), wave, ["v(ck1)"]))
    return path, wave


def wander_ps(corner, wave, periods):
    """RMS change of the divided period about its mean, from every Nth rising edge"""
    rises = dcobench.measure_lines("rises", wave, "--col", 0, "--from", SETTLE).get("rise_s", [])
    edges = [float(value) for value in rises][::corner["ndiv"]]
    if len(edges) < periods + 1:
        raise RuntimeError(f"{wave.name}: {len(edges) - 1} divided periods, {periods} needed")
    edges = edges[:periods + 1]
    lengths = [later - earlier for earlier, later in zip(edges, edges[1:])]
    mean = sum(lengths) / len(lengths)
    return math.sqrt(sum((length - mean) ** 2 for length in lengths) / len(lengths)) * 1e12


def main():

    corner = dcocodes.settings()
    started = time.time()
    cpu_start = dcocodes.cpu_seconds()
    print(f"step_convergence {corner['corner']}: band {corner['band']}, fine {FINE}, "
          + ", ".join(f"{steps}" for steps in RUNS) + " steps a cycle", flush=True)

    # simulate each step size
    decks = {steps: write_run(corner, steps, periods) for steps, periods in RUNS.items()}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(dcobench.run_deck, [decks[steps][0] for steps in sorted(decks, reverse=True)]))
    print(f"step_convergence {corner['corner']}: simulated in {time.time() - started:.0f} s", flush=True)

    # measure the same window in every run
    frequencies = {}
    for steps, (path, wave) in decks.items():
        if not wave.is_file():
            raise RuntimeError(f"{path.name} wrote no waveform")
        figures = dcobench.measure("freq", wave, "--col", 0, "--from", SETTLE, "--to", SETTLE + FREQUENCY_WINDOW)
        if figures["cycles"] < 0.5 * FREQUENCY_WINDOW * corner["target"]:
            raise RuntimeError(f"{wave.name}: only {figures['cycles']:.0f} cycles")
        frequencies[steps] = figures["freq_mhz"]
        print(f"step_convergence {corner['corner']}: {steps} steps {frequencies[steps]:.4f} MHz", flush=True)

    figures = {f"f_{steps}_mhz": frequency for steps, frequency in frequencies.items()}
    finest = frequencies[200]
    figures["change_100_pct"] = 100.0 * abs(frequencies[100] - finest) / finest
    figures["change_50_pct"] = 100.0 * abs(frequencies[50] - finest) / finest
    for steps, periods in RUNS.items():
        if periods:
            wave = decks[steps][1]
            figures[f"wander_{steps}_ps"] = wander_ps(corner, wave, periods)
            figures[f"tie_{steps}_ps"] = dcobench.measure("dj", wave, "--col", 0, "--from", SETTLE)["tie_rms_ps"]
    figures["cpu_minutes"] = (dcocodes.cpu_seconds() - cpu_start) / 60.0
    dcocodes.print_figures("step_convergence", corner, figures, started)


if __name__ == "__main__":
    dcocodes.run_bench("step_convergence", main)
