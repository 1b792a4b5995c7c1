#!/usr/bin/env python3
"""Carry kick bench"""

import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_codes"))
import dcocodes  # noqa: E402

dcobench = dcocodes.dcobench

# Fine steps across the major carry, and steps of one LSB away from it as references
STEPS = {
    "up": (127, 128),
    "down": (128, 127),
    "reference_up": (125, 126),
    "reference_down": (126, 125),
}
STEP_AT = 40e-9
AFTER_STEP = 50e-9
JOBS = 2


def write_step(corner, tag, before, after):
    """One deck that holds the band and steps the fine code at STEP_AT"""
    band = corner["band"]
    wave = corner["folder"] / f"kick_{tag}.txt"
    if wave.exists():
        wave.unlink()
    body = "\n".join([
        dcocodes.drivers(dcobench.levels(band, before), dcobench.levels(band, after), STEP_AT, corner["vdd"]),
        "",
        dcocodes.CORE,
    ])
    path = corner["folder"] / f"kick_{tag}.sp"
    path.write_text(dcocodes.deck(f"Fine code {before} to {after} at band {band}", corner, body,
                                  STEP_AT + AFTER_STEP, dcocodes.max_step(corner["target"]), wave, ["v(ck1)"]))
    return path, wave


def main():
    corner = dcocodes.settings()
    started = time.time()
    cpu_start = dcocodes.cpu_seconds()
    print(f"carry_kick {corner['corner']}: band {corner['band']}, steps "
          + ", ".join(f"{before} to {after}" for before, after in STEPS.values()), flush=True)

    # simulate the four steps
    decks = {tag: write_step(corner, tag, *codes) for tag, codes in STEPS.items()}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(dcobench.run_deck, [path for path, _ in decks.values()]))
    print(f"carry_kick {corner['corner']}: simulated in {time.time() - started:.0f} s", flush=True)

    # fit each step
    fits = {}
    for tag, (path, wave) in decks.items():
        if not wave.is_file():
            raise RuntimeError(f"{path.name} wrote no waveform")
        fits[tag] = dcobench.measure("codestep", wave, "--at", STEP_AT, "--col", 0,
                                     "--threshold", 0.5 * corner["vdd"])
        fit = fits[tag]
        print(f"carry_kick {corner['corner']}: {tag} {fit['f_before_hz'] * 1e-6:.3f} to "
              f"{fit['f_after_hz'] * 1e-6:.3f} MHz, lag {fit['lag_cycles']:.5f} cycles", flush=True)

    # take out the phase that the frequency step explains
    # The reference step of the same direction gives the lag, and the carry step's own
    # frequency change scales it, so a long or short major carry does not read as a kick.
    kicks = {}
    for direction in ("up", "down"):
        step, reference = fits[direction], fits[f"reference_{direction}"]
        change = step["f_after_hz"] - step["f_before_hz"]
        explained = reference["lag_s"] * change
        kicks[direction] = (step["lag_cycles"] - explained) / step["f_after_hz"]

    # compare with one proportional decision
    # One LSB held for one reference cycle moves the phase by the LSB's relative gain times
    # the reference period, and the kick is judged as a share of that.
    reference_change = fits["reference_up"]["f_after_hz"] - fits["reference_up"]["f_before_hz"]
    reference_back = fits["reference_down"]["f_after_hz"] - fits["reference_down"]["f_before_hz"]
    carry_change = fits["up"]["f_after_hz"] - fits["up"]["f_before_hz"]
    k_lsb = reference_change / fits["reference_up"]["f_before_hz"]
    worst = max(abs(kicks["up"]), abs(kicks["down"]))
    decision = k_lsb / dcocodes.F_REF
    figures = {
        "f_mhz": fits["up"]["f_before_hz"] * 1e-6,
        "k_lsb_rel": k_lsb,
        "reference_step_up_mhz": reference_change * 1e-6,
        "reference_step_down_mhz": reference_back * 1e-6,
        "carry_step_lsb": carry_change / reference_change,
        "lag_up_ns": fits["reference_up"]["lag_s"] * 1e9,
        "lag_down_ns": fits["reference_down"]["lag_s"] * 1e9,
        "decision_phase_ps": decision * 1e12,
        "carry_kick_up_ps": kicks["up"] * 1e12,
        "carry_kick_down_ps": kicks["down"] * 1e12,
        "carry_kick_ps": worst * 1e12,
        "carry_kick_decisions": worst / decision,
        "cpu_minutes": (dcocodes.cpu_seconds() - cpu_start) / 60.0,
    }
    dcocodes.print_figures("carry_kick", corner, figures, started)


if __name__ == "__main__":
    dcocodes.run_bench("carry_kick", main)
