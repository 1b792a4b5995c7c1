#!/usr/bin/env python3
"""Band drift bench"""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_codes"))
import dcocodes  # noqa: E402

dcobench = dcocodes.dcobench

# Every plate grounded before the switch, so that each open bank of the preset band opens at it
FROM_BAND = 0
FINE = 128
SWITCH_AT = 20e-9
HOLD = 2e-6
START = 100e-9
WINDOW = 190e-9


def write_deck(corner):
    """One deck that switches from FROM_BAND to the corner's band and holds every code"""
    band = corner["band"]
    wave = corner["folder"] / "drift.txt"
    if wave.exists():
        wave.unlink()
    before = dcobench.levels(FROM_BAND, FINE)
    after = dcobench.levels(band, FINE)
    body = "\n".join([dcocodes.drivers(before, after, SWITCH_AT, corner["vdd"]), "", dcocodes.CORE])
    path = corner["folder"] / "drift.sp"
    path.write_text(dcocodes.deck(f"Band {FROM_BAND} to {band} at fine code {FINE}, held {HOLD * 1e6:g} us",
                                  corner, body, SWITCH_AT + HOLD, dcocodes.max_step(corner["target"]), wave,
                                  ["v(ck1)"]))
    return path, wave


def window_mhz(corner, wave, start, stop):
    """Mean frequency of ck1 between two times after the switch"""
    figures = dcobench.measure("freq", wave, "--col", 0, "--from", SWITCH_AT + start, "--to", SWITCH_AT + stop)
    if figures["cycles"] < 0.5 * (stop - start) * corner["target"]:
        raise RuntimeError(f"only {figures['cycles']:.0f} cycles from {start * 1e9:.0f} ns")
    return figures["freq_mhz"]


def main():
    # Yield the cores to the loop bench, which runs longest, when both are running
    os.nice(10)

    corner = dcocodes.settings()
    started = time.time()
    cpu_start = dcocodes.cpu_seconds()
    print(f"band_drift {corner['corner']}: band {FROM_BAND} to {corner['band']} at {SWITCH_AT * 1e9:.0f} ns, "
          f"fine {FINE}, {HOLD * 1e6:g} us", flush=True)

    # simulate the switch and the hold
    path, wave = write_deck(corner)
    dcobench.run_deck(path)
    if not wave.is_file():
        raise RuntimeError(f"{path.name} wrote no waveform")
    print(f"band_drift {corner['corner']}: simulated in {time.time() - started:.0f} s", flush=True)

    # measure the frequency in windows after the switch
    starts = [START + index * WINDOW for index in range(int((HOLD - START) / WINDOW + 1e-6))]
    frequencies = [window_mhz(corner, wave, start, start + WINDOW) for start in starts]
    for start, frequency in zip(starts, frequencies):
        print(f"band_drift {corner['corner']}: {start * 1e9:5.0f} ns {frequency:.4f} MHz", flush=True)

    # drift from the first window to the last, and the steepest step between neighbours
    span_us = (starts[-1] - starts[0]) * 1e6
    drift = frequencies[-1] - frequencies[0]
    steepest = max(abs(later - earlier) for earlier, later in zip(frequencies, frequencies[1:])) / (WINDOW * 1e6)
    figures = {
        "f_mhz": frequencies[-1],
        "drift_mhz": drift,
        "drift_rate_mhz_us": drift / span_us,
        "peak_rate_mhz_us": steepest,
        "cpu_minutes": (dcocodes.cpu_seconds() - cpu_start) / 60.0,
    }
    dcocodes.print_figures("band_drift", corner, figures, started)


if __name__ == "__main__":
    dcocodes.run_bench("band_drift", main)
