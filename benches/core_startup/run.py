#!/usr/bin/env python3
"""DCO core start-up from en"""

import pathlib
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_tune"))
import dcobench  # noqa: E402

BAND, CODE = 32, 128
EN_AT = 1e-6
# The logic holds fast high in reset and through all but the last of its wait's three units of
# 64 reference cycles, which start after its en synchroniser's three cycles
UNIT = 1.024e-6
LEAD = 48e-9
OPEN = LEAD + 2 * UNIT
WAIT = LEAD + 3 * UNIT
LATER = 8e-6
WINDOW = 100e-9
# The ring's slower step keeps a 12 us run within minutes; the settled deck takes the same step
STEPS_PER_CYCLE = 25
NODES = ("vbn_f", "vbp_f", "dacgate", "vctrl", "vbp")


def decks(settings):
    """A run from en low through the wait and 8 us more, and a run of the same length from the settled point"""
    folder = settings["folder"]
    low, charging = dcobench.levels(BAND, CODE, en=0, fast=1), dcobench.levels(BAND, CODE, fast=1)
    high = dcobench.levels(BAND, CODE)
    guess = dcobench.estimate_mhz(settings["corner"], BAND) * 1e6
    step = 1.0 / (guess * 1.15 * STEPS_PER_CYCLE)
    stop = EN_AT + WAIT + LATER + WINDOW
    probes = "v(ck1) " + " ".join(f"v(xdco.{node})" for node in NODES)
    runs = {}
    for tag, stages in (("start", [(0.0, low), (EN_AT, charging), (EN_AT + OPEN, high)]), ("settled", [(0.0, high)])):
        path = folder / f"startup_{tag}.sp"
        wave = folder / f"wave_startup_{tag}.txt"
        dcobench.write_sequence_deck(path, settings, stages, stop, step, wave, title=f"DCO core start-up, {tag}")
        # Save the common gate nodes beside the tap
        text = path.read_text().replace(f"wrdata {wave} v(ck1)", f"wrdata {wave} {probes}")
        path.write_text(text)
        runs[tag] = (path, wave)
    return runs


def window_average(wave, column, start, stop):
    """Mean of one saved vector over a window, from a single-scale wrdata file"""
    total, count = 0.0, 0
    for line in wave.read_text().splitlines():
        words = line.split()
        try:
            when = float(words[0])
        except (ValueError, IndexError):
            continue
        if start <= when <= stop:
            total += float(words[column])
            count += 1
    if count == 0:
        raise RuntimeError(f"{wave.name} holds no samples from {start:g} to {stop:g} s")
    return total / count


def main():
    settings = dcobench.environment()
    corner = settings["corner"]
    started = time.time()
    print(f"core_startup {corner}: en rises at {EN_AT * 1e6:g} us at band {BAND} code {CODE}; read at the end of "
          f"the {WAIT * 1e6:.2f} us wait and {LATER * 1e6:g} us later, against a run from the settled point", flush=True)
    runs = decks(settings)
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(dcobench.run_deck, [path for path, _ in runs.values()]))
    print(f"core_startup {corner}: simulated in {time.time() - started:.0f} s", flush=True)

    # compare frequency and gate nodes with the settled run over the same windows
    threshold = 0.5 * settings["vdd"]
    figures = {}
    for label, at in (("wait", EN_AT + WAIT), ("later", EN_AT + WAIT + LATER)):
        frequency = {tag: dcobench.measure("freq", wave, "--col", 0, "--threshold", threshold,
                                           "--from", at, "--to", at + WINDOW)["freq_mhz"]
                     for tag, (_, wave) in runs.items()}
        figures[f"freq_error_{label}_pct"] = 100.0 * (frequency["start"] / frequency["settled"] - 1.0)
        for index, node in enumerate(NODES, start=1):
            level = {tag: window_average(wave, 1 + index, at, at + WINDOW) for tag, (_, wave) in runs.items()}
            figures[f"{node}_error_{label}_mv"] = 1e3 * (level["start"] - level["settled"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"core_startup {corner}: done in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    main()
