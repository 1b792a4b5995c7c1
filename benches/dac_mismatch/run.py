#!/usr/bin/env python3
"""DAC mismatch bench"""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_codes"))
import dcocodes  # noqa: E402

dcobench = dcocodes.dcobench

CARRIES = (64, 128, 192)
ENDS = (0, 255)
SETTLE_CYCLES = 10
MEASURE_CYCLES = 16


def codes():
    """Both sides of every major carry and the two ends, in rising order"""
    return sorted(set(ENDS) | {code for carry in CARRIES for code in (carry - 1, carry)})


def stretch(entry, corner):
    """Lengthen the run so that a tenth of an LSB stands clear of edge interpolation"""
    cycle = 1e-6 / dcobench.estimate_mhz(corner, entry["band"]) / 0.85
    entry["settle"] = SETTLE_CYCLES * cycle
    entry["stop"] = entry["settle"] + MEASURE_CYCLES * cycle
    return entry


def main():
    corner = dcocodes.settings()
    folder = corner["folder"]
    band = corner["band"]
    started = time.time()
    cpu_start = dcocodes.cpu_seconds()
    seed = os.environ.get("SIGNOFF_SEED", "unset")
    print(f"dac_mismatch {corner['corner']}: band {band}, seed {seed}, codes "
          + " ".join(map(str, codes())), flush=True)

    # write one deck that runs every code in turn
    # Every code must see the same mismatch draw, so all of them share one deck and one netlist.
    points = [stretch(dcobench.point(corner, band, code, f"b{band}_c{code}"), corner["corner"]) for code in codes()]
    deck = folder / "dac_mismatch.sp"
    dcobench.write_deck(deck, f"DAC codes at band {band}", corner, points, probes="v(ck1)")

    # simulate
    dcobench.run_deck(deck)
    print(f"dac_mismatch {corner['corner']}: simulated in {time.time() - started:.0f} s", flush=True)

    # measure each code
    frequency = {}
    for entry in points:
        frequency[entry["code"]] = dcobench.frequency_mhz(entry)
        print(f"dac_mismatch {corner['corner']}: code {entry['code']} {frequency[entry['code']]:.4f} MHz",
              flush=True)

    # step at each carry against the mean LSB
    lsb = (frequency[ENDS[1]] - frequency[ENDS[0]]) / (ENDS[1] - ENDS[0])
    if lsb <= 0.0:
        raise RuntimeError(f"frequency does not rise over the fine codes ({lsb * 1e3:.3f} kHz a code)")
    dnl = {carry: (frequency[carry] - frequency[carry - 1]) / lsb - 1.0 for carry in CARRIES}

    # step at each carry against the local LSB
    # The fine range bows, so its end-point LSB differs from the local one by more than a carry error.
    # The slopes of the spans on either side of a carry, which hold no carry, give the local LSB.
    edges = [ENDS[0], *CARRIES, ENDS[1] + 1]
    slopes = [(frequency[stop - 1] - frequency[start]) / (stop - 1 - start) for start, stop in zip(edges, edges[1:])]
    local = {carry: (frequency[carry] - frequency[carry - 1]) / (0.5 * (slopes[index] + slopes[index + 1])) - 1.0
             for index, carry in enumerate(CARRIES)}

    figures = {
        "f_code0_mhz": frequency[ENDS[0]],
        "f_code255_mhz": frequency[ENDS[1]],
        "lsb_khz": lsb * 1e3,
        **{f"dnl_{carry}_lsb": dnl[carry] for carry in CARRIES},
        "dnl_worst_lsb": max(abs(value) for value in dnl.values()),
        **{f"dnl_{carry}_local_lsb": local[carry] for carry in CARRIES},
        "dnl_worst_local_lsb": max(abs(value) for value in local.values()),
        "cpu_minutes": (dcocodes.cpu_seconds() - cpu_start) / 60.0,
    }
    dcocodes.print_figures("dac_mismatch", corner, figures, started)


if __name__ == "__main__":
    dcocodes.run_bench("dac_mismatch", main)
