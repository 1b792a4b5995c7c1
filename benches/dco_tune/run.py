#!/usr/bin/env python3
"""DCO tuning bench"""

import csv
import os
import resource
import sys
import time

import dcobench

CODES = (0, 255)
MIDDLE_CODES = (127, 128, 129)
STEP_CODES = (112, 144)
JOBS = int(os.environ.get("DCO_TUNE_JOBS", "2"))


def main():
    # Yield the cores to the loop bench, which runs longest, when both are running
    os.nice(10)

    settings = dcobench.environment()
    folder = settings["folder"]
    corner = settings["corner"]
    started = time.time()

    # list every operating point
    # Take the band ends at every band and the middle codes at the ends and the middle band.
    # Code 128 at every band cost a third of the run and set no row. The coarse table of the loop
    # model's fits holds every eighth band's ends and centre, and this bench runs it as its own decks.
    middle = dcobench.MIDDLE_BAND
    coarse = dcobench.table_points(settings)
    held = {(entry["band"], entry["code"]) for entry in coarse}
    wanted = [(band, code) for band in range(64) for code in CODES] + [(band, 128) for band in (0, middle, 63)]
    points = [dcobench.point(settings, band, code, f"b{band}_c{code}") for band, code in wanted
              if (band, code) not in held]
    points += [dcobench.point(settings, middle, code, f"b{middle}_c{code}") for code in MIDDLE_CODES
               if (middle, code) not in held]
    points.append(dcobench.point(settings, middle, 128, f"b{middle}_c128_up", prop_w=8, prop_up=1))
    points.append(dcobench.point(settings, middle, 128, f"b{middle}_c128_off", en=0))
    print(f"dco_tune {corner}: {len(points)} points in {JOBS} decks and {len(coarse)} in the coarse table's "
          f"{dcobench.TABLE_DECKS}", flush=True)

    # simulate the sweep and the fine code step
    step_deck = folder / "fine_step.sp"
    step_wave = folder / "wave_fine_step.txt"
    cycle = 1e-6 / dcobench.estimate_mhz(corner, middle)
    step_time, step_stop = 24 * cycle, 24 * cycle + 40 * cycle
    dcobench.write_step_deck(step_deck, settings, middle, STEP_CODES[0], STEP_CODES[1], step_time, step_stop,
                             cycle / (1.15 * dcobench.STEPS_PER_CYCLE), step_wave)
    dcobench.run_points(settings, points, "DCO tuning sweep", JOBS,
                        extra=[step_deck] + dcobench.table_decks(settings, coarse))
    print(f"dco_tune {corner}: simulated in {time.time() - started:.0f} s", flush=True)

    # measure frequencies
    frequency = {}
    for entry in points:
        if entry["bits"]["en"]:
            frequency[entry["tag"]] = dcobench.frequency_mhz(entry)
    for entry in coarse:
        frequency[f"b{entry['band']}_c{entry['code']}"] = dcobench.frequency_mhz(entry)
    table = {(band, code): frequency[f"b{band}_c{code}"] for band in range(64) for code in CODES}
    table.update({(band, 128): frequency[f"b{band}_c128"] for band in (0, middle, 63)})

    # write the table for the loop bench
    with open(folder / "dco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "f_mhz"])
        for (band, code), value in sorted(table.items()):
            writer.writerow([band, code, f"{value:.4f}"])

    # band figures
    overlap = min((table[band, 255] - table[band + 1, 0]) / (table[band, 255] - table[band, 0])
                  for band in range(63))
    centres = [0.5 * (table[band, 0] + table[band, 255]) for band in range(64)]
    step = max(100.0 * (centres[band + 1] / centres[band] - 1.0) for band in range(63))
    spans = [100.0 * (table[band, 255] - table[band, 0]) / centres[band] for band in range(64)]

    # gains at the middle band
    centre = table[middle, 128]
    k_lsb = (frequency[f"b{middle}_c129"] - frequency[f"b{middle}_c127"]) / 2.0 / centre
    prop = (frequency[f"b{middle}_c128_up"] - centre) / centre
    supply = next(entry for entry in points + coarse if (entry["band"], entry["code"]) == (middle, 128)
                  and entry["bits"] == dcobench.levels(middle, 128))
    power = dcobench.measure("power", supply["wave"], "--col", 1, "--vdd", settings["vdd"],
                             "--from", supply["settle"])["power_mw"]

    # fine code step response
    edges = dcobench.rising_edges(step_wave, 0.0, step_stop, 0.5 * settings["vdd"])
    tau = dcobench.lag_seconds(edges, step_time)

    # supply current while stopped
    stopped = next(entry for entry in points if entry["tag"] == f"b{middle}_c128_off")
    power_off = dcobench.measure("power", stopped["wave"], "--col", 1, "--vdd", settings["vdd"],
                                 "--from", stopped["settle"])["power_mw"]

    figures = {
        "f_low_mhz": table[0, 0],
        "f_high_mhz": table[63, 255],
        "overlap_frac": overlap,
        "band_step_max_pct": step,
        "fine_span_min_pct": min(spans),
        "fine_span_max_pct": max(spans),
        "k_lsb_rel": k_lsb,
        "prop_step_rel": prop,
        "idd_ma": power / settings["vdd"],
        "tau_ns": tau * 1e9,
        "idd_off_ua": 1e3 * power_off / settings["vdd"],
    }
    for name, value in figures.items():
        if value != value:
            raise RuntimeError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    with open(folder / "dco_figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        for name, value in figures.items():
            writer.writerow([name, f"{value:.6g}"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"dco_tune {corner}: done in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"dco_tune: {error}", file=sys.stderr)
        sys.exit(1)
